# ============================================================================
# test_staircase_bench.py    Staircase deck writer, no SPICE
# ============================================================================

import importlib.util
import re
import shutil
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("staircase_bench", PROJECT / "benches" / "staircase.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


@pytest.fixture
def root(tmp_path, monkeypatch):
    """A project root in a folder with capitals, holding the deck and a stand-in logic."""
    top = tmp_path / "Design Root" / "SAFLO"
    (top / "benches").mkdir(parents=True)
    (top / "build").mkdir()
    shutil.copy(PROJECT / "benches" / "staircase.sp", top / "benches" / "staircase.sp")
    (top / "build" / "saflo_sar.vvp").write_text("stand-in for the compiled logic\n")
    monkeypatch.setattr(bench, "ROOT", top)
    return top


def deck_in(root, name):
    folder = root / "build" / "Runs" / name
    folder.mkdir(parents=True)
    gates = [1.0] * bench.COLUMNS
    return folder, bench.write_deck(folder, "header.spice", "cells.spice", "1.8", "3.3", gates,
                                    "reltol=1e-4", 100.0)


def test_logic_is_named_in_lower_case_beside_the_deck(root):
    folder, deck = deck_in(root, "TT_Sample_1")
    arguments = re.search(r'sim_args=\["([^"]*)"\]', deck.read_text()).group(1)
    assert arguments == arguments.lower() == "saflo_sar.vvp"
    link = folder / arguments
    assert link.is_symlink()
    assert link.resolve() == (root / "build" / "saflo_sar.vvp").resolve()


def test_deck_written_twice_keeps_one_link(root):
    folder, _ = deck_in(root, "ss_cold")
    bench.write_deck(folder, "header.spice", "cells.spice", "1.62", "3.0", [1.0] * bench.COLUMNS,
                     "reltol=1e-4", 100.0)
    assert (folder / "saflo_sar.vvp").read_text() == "stand-in for the compiled logic\n"


def test_missing_logic_stops_the_bench(root):
    (root / "build" / "saflo_sar.vvp").unlink()
    with pytest.raises(SystemExit, match="saflo_sar.vvp is missing"):
        deck_in(root, "tt")


# ----------------------------------------------------------------------------
# Model table
# ----------------------------------------------------------------------------

def test_model_table_adds_the_threshold_over_each_step(capsys):
    # 0.45 mV on the top plate is half an LSB at 0.9 mV a step, a quarter at 1.8 mV
    residues = [(100.2, 0.9e-3), (500.7, 1.8e-3)]
    worst, level = bench.print_model_table([0.4, 0.869], [100, 500], [100, 500], [100.75, 500.85],
                                           residues, 0.45)
    assert (worst, level) == pytest.approx((0.1, 2))
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if line.startswith("    ")]
    assert [row[0] for row in rows] == ["1", "2"]
    assert [float(row[6]) for row in rows] == pytest.approx([100.7, 500.95])
    assert [float(row[7]) for row in rows] == pytest.approx([0.05, -0.1])


def test_model_table_with_a_level_missing_fails():
    with pytest.raises(bench.model.ModelError):
        bench.print_model_table([0.4, 0.869], [100, 499], [99, 498], [99.25, 499.6], [(100.2, 0.9e-3)], 0.0)
