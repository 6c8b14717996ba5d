# ============================================================================
# test_weights.py    Array bank weights against known answers
# ============================================================================

from pathlib import Path

import pytest

from saflo import weights

CASES = Path(__file__).resolve().parent / "cases"

# bank capacitances in LSB
NOMINAL = {"b9": 512, "b8": 256, "b7": 128, "b6": 64, "b5": 32, "b4": 16, "b3": 8,
           "b2": 4, "b1": 2, "b0": 1, "bt": 1, "brp": 16, "brn": 16}


def transfers_of(caps, parasitic=0.0):
    """Top-plate transfers of an ideal array with a parasitic to ground."""
    total = sum(caps.values()) + parasitic
    transfers = {plate: value / total for plate, value in caps.items()}
    transfers["all"] = sum(caps.values()) / total
    return transfers


def write_transfers(path, transfers):
    """A file in the layout that the deck's wrdata gives."""
    rows = []
    for plate, value in transfers.items():
        rows.append(f" frequency         transfer_{plate:<10}")
        rows.append(f" 1.0000000000e+04  {value:.10e} ")
    path.write_text("\n".join(rows) + "\n")
    return path


def figure(tmp_path, caps, parasitic=0.0):
    path = write_transfers(tmp_path / weights.TRANSFER_FILE, transfers_of(caps, parasitic))
    found = weights.bank_weights(weights.read_transfers(path))
    errors = weights.bank_errors(found)
    return found, errors, weights.worst_error(errors)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_nominal_array_gives_zero(tmp_path):
    found, _, (_, worst) = figure(tmp_path, NOMINAL)
    assert worst == pytest.approx(0.0, abs=1e-7)
    assert found["32r"] == pytest.approx(32.0, abs=1e-7)


def test_schematic_run_gives_zero():
    # transfers of the schematic at tt, ideal units
    transfers = weights.read_transfers(CASES / "cdac_transfers_schematic_tt.txt")
    errors = weights.bank_errors(weights.bank_weights(transfers))
    assert weights.worst_error(errors)[1] < 1e-4
    assert weights.attenuation(transfers) == pytest.approx(1024 / 1056, rel=1e-6)


def test_redundant_bank_high_by_0p3(tmp_path):
    # 32r samples nothing, so its error is exactly the capacitance it gained
    _, errors, (bank, worst) = figure(tmp_path, dict(NOMINAL, brp=16.3))
    assert bank == "32r"
    assert errors["32r"] == pytest.approx(0.3, abs=1e-6)
    assert worst == pytest.approx(0.3, abs=1e-6)


def test_redundant_bank_low_by_0p3(tmp_path):
    _, errors, (bank, worst) = figure(tmp_path, dict(NOMINAL, brn=15.7))
    assert bank == "32r"
    assert errors["32r"] == pytest.approx(-0.3, abs=1e-6)
    assert worst == pytest.approx(0.3, abs=1e-6)


def test_sampled_bank_high_by_0p3(tmp_path):
    # b1 takes 2.3 of 1024.3 LSB sampled, and b9 drops by half as much
    _, errors, (bank, worst) = figure(tmp_path, dict(NOMINAL, b1=2.3))
    assert bank == "b1"
    assert errors["b1"] == pytest.approx(1024 * 2.3 / 1024.3 - 2, abs=1e-6)
    assert errors["b9"] == pytest.approx(1024 * 512 / 1024.3 - 512, abs=1e-6)
    assert worst == pytest.approx(0.2993, abs=1e-4)


def test_sampled_bank_low_by_0p3(tmp_path):
    _, errors, (bank, worst) = figure(tmp_path, dict(NOMINAL, b1=1.7))
    assert bank == "b1"
    assert errors["b1"] == pytest.approx(1024 * 1.7 / 1023.7 - 2, abs=1e-6)
    assert errors["b1"] < 0
    assert worst == pytest.approx(0.2995, abs=1e-4)


def test_larger_of_two_wins_sampled_first(tmp_path):
    _, errors, (bank, worst) = figure(tmp_path, dict(NOMINAL, brp=16.2, b2=3.65))
    assert bank == "b2"
    assert worst == pytest.approx(4 - 1024 * 3.65 / 1023.65, abs=1e-6)
    assert errors["32r"] == pytest.approx(1024 * 32.2 / 1023.65 - 32, abs=1e-6)


def test_larger_of_two_wins_redundant_first(tmp_path):
    _, errors, (bank, worst) = figure(tmp_path, dict(NOMINAL, brp=15.65, b2=4.2))
    assert bank == "32r"
    assert worst == pytest.approx(32 - 1024 * 31.65 / 1024.2, abs=1e-6)
    assert errors["b2"] == pytest.approx(1024 * 4.2 / 1024.2 - 4, abs=1e-6)


def test_top_plate_parasitic_leaves_weights(tmp_path):
    caps = dict(NOMINAL, b7=128.4, b0=0.9)
    bare, _, (_, worst_bare) = figure(tmp_path, caps)
    loaded, _, (_, worst_loaded) = figure(tmp_path, caps, parasitic=300.0)
    for name in bare:
        assert loaded[name] == pytest.approx(bare[name], rel=1e-8)
    assert worst_loaded == pytest.approx(worst_bare, rel=1e-6)


def test_attenuation_follows_the_parasitic(tmp_path):
    path = write_transfers(tmp_path / weights.TRANSFER_FILE, transfers_of(NOMINAL, 300.0))
    assert weights.attenuation(weights.read_transfers(path)) == pytest.approx(1024 / 1356, rel=1e-8)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(weights.WeightDataError, match="missing"):
        weights.read_transfers(tmp_path / weights.TRANSFER_FILE)


def test_missing_bank_fails(tmp_path):
    transfers = transfers_of(NOMINAL)
    del transfers["b4"]
    path = write_transfers(tmp_path / weights.TRANSFER_FILE, transfers)
    with pytest.raises(weights.WeightDataError, match="no transfer for b4"):
        weights.read_transfers(path)


def test_garbled_number_fails(tmp_path):
    path = write_transfers(tmp_path / weights.TRANSFER_FILE, transfers_of(NOMINAL))
    text = path.read_text()
    path.write_text(text.replace("e-01", "e-0x", 1))
    with pytest.raises(weights.WeightDataError, match="not numeric"):
        weights.read_transfers(path)


def test_nan_transfer_fails(tmp_path):
    path = write_transfers(tmp_path / weights.TRANSFER_FILE, dict(transfers_of(NOMINAL), b6=float("nan")))
    with pytest.raises(weights.WeightDataError, match="not a positive number"):
        weights.read_transfers(path)


@pytest.mark.parametrize("value", [0.0, -0.0606])
def test_non_positive_transfer_fails(tmp_path, value):
    path = write_transfers(tmp_path / weights.TRANSFER_FILE, dict(transfers_of(NOMINAL), b6=value))
    with pytest.raises(weights.WeightDataError, match="not a positive number"):
        weights.read_transfers(path)


def test_header_without_row_fails(tmp_path):
    # a run cut short after the header of its last block
    path = write_transfers(tmp_path / weights.TRANSFER_FILE, transfers_of(NOMINAL))
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(weights.WeightDataError, match="no data row after the header of all"):
        weights.read_transfers(path)


def test_plate_written_twice_fails(tmp_path):
    path = write_transfers(tmp_path / weights.TRANSFER_FILE, transfers_of(NOMINAL))
    path.write_text(path.read_text() + " frequency  transfer_b9\n 1.0e+04  4.8e-01\n")
    with pytest.raises(weights.WeightDataError, match="b9 written twice"):
        weights.read_transfers(path)


def test_stray_line_fails(tmp_path):
    path = write_transfers(tmp_path / weights.TRANSFER_FILE, transfers_of(NOMINAL))
    path.write_text("Error: no such vector top\n" + path.read_text())
    with pytest.raises(weights.WeightDataError, match="line 1"):
        weights.read_transfers(path)


def test_plate_left_driven_fails(tmp_path):
    # b8 still driven when b7 ran: the plates no longer add up to all together
    transfers = transfers_of(NOMINAL)
    transfers["b7"] += transfers["b8"]
    path = write_transfers(tmp_path / weights.TRANSFER_FILE, transfers)
    with pytest.raises(weights.WeightDataError, match="add up"):
        weights.bank_weights(weights.read_transfers(path))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_main_prints_one_figure(monkeypatch, tmp_path, capsys):
    write_transfers(tmp_path / weights.TRANSFER_FILE, transfers_of(dict(NOMINAL, b3=8.3)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert weights.main() == 0
    named = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert named == [f"weight_err_lsb = {1024 * 8.3 / 1024.3 - 8:.4f}"]


def test_main_fails_without_a_file(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert weights.main() == 1
    assert "missing" in capsys.readouterr().err


def test_main_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert weights.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
