# ============================================================================
# test_calibration_bench.py    Calibration bench's ramp and figures, no SPICE
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from saflo import tester
from synthetic_converter import NOMINAL, SyntheticConverter

BENCH = Path(__file__).resolve().parent.parent / "benches" / "calibration.py"
SPEC = importlib.util.spec_from_file_location("calibration_bench", BENCH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def sweeps():
    """The ramp as one row a sweep, with the kind of every conversion."""
    x = bench.ramp()
    forced = (np.arange(len(x)) % 2 == 1).reshape(bench.SWEEPS, -1)
    return x.reshape(bench.SWEEPS, -1), forced


# ----------------------------------------------------------------------------
# Ramp placement
# ----------------------------------------------------------------------------

def test_ramp_spans_the_codes_in_its_steps():
    x, _ = sweeps()
    assert x.shape[1] % 2 == 1
    assert x[0, 0] == bench.RAMP_LOW
    assert x[0, -1] >= bench.RAMP_HIGH - bench.RAMP_STEP
    assert np.allclose(np.diff(x, axis=1), bench.RAMP_STEP)
    assert np.allclose(x[1:, 0] - x[:-1, 0], bench.RAMP_STEP / bench.SWEEPS)


def test_every_ramp_step_gets_both_kinds():
    _, forced = sweeps()
    assert np.all(forced.sum(axis=0) == bench.SWEEPS // 2)


def test_both_kinds_sit_alike_within_the_steps():
    # With an even sweep length the normal conversions take the first step
    # of every pair in all four sweeps, 1/32 LSB below the forced ones.
    x, forced = sweeps()
    normal_mean = np.mean(x[~forced])
    forced_mean = np.mean(x[forced])
    assert abs(normal_mean - forced_mean) < 1e-3 * bench.RAMP_STEP

    steps = bench.RAMP_STEP * np.arange(x.shape[1] - 1)
    even = np.concatenate([bench.RAMP_LOW + steps + sweep * bench.RAMP_STEP / bench.SWEEPS
                           for sweep in range(bench.SWEEPS)])
    kinds = np.arange(len(even)) % 2 == 1
    assert np.mean(even[kinds]) - np.mean(even[~kinds]) == pytest.approx(bench.RAMP_STEP, rel=1e-3)


# ----------------------------------------------------------------------------
# Figures of a sample
# ----------------------------------------------------------------------------

def sample(weights, sigma=0.19, seed=41):
    """Ramp record and held-input codes of a synthetic converter on the bench's stimulus."""
    converter = SyntheticConverter(weights, offset=0.8, sigma=sigma, seed=seed)
    x = bench.ramp()
    raw, forced = converter.test_mode(x)
    data = tester.Record(bench.volts(x), tester.nominal_code(raw), raw, forced)
    normal = ~forced
    held = bench.held_inputs(data.vin[normal], data.code[normal])
    held_raw = converter.convert(held, np.zeros(len(held), dtype=bool))
    return data, bench.volts(held), tester.nominal_code(held_raw)


def test_good_converter_is_solved_and_passes():
    weights = NOMINAL + np.array([0.3, -0.2, 0.1, 0.05, -0.04, 0.03, 0.02, -0.01, 0.01, 0.0, 0.0])
    result = bench.tester_figures(*sample(weights))
    lines = bench.figures(result, weights)
    assert result["refusal"] is None
    assert lines["refused"] == "0"
    assert float(lines["weight_err_lsb"]) < 0.02
    assert lines["dnl_ok"] == "1"
    assert result["noise"] == pytest.approx(0.19, rel=0.15)


def test_doubled_16_bank_is_refused_and_fails():
    # The 16 LSB bank with 32 units, as in the planted fault bank16_double:
    # the 16 outweighs the bits after it by 17 LSB.
    weights = NOMINAL.copy()
    weights[6] = 32.0
    result = bench.tester_figures(*sample(weights))
    lines = bench.figures(result, weights)
    assert "leave a gap" in result["refusal"]
    assert lines["refused"] == "1"
    assert lines["dnl_ok"] == "0"
    assert "weight_err_lsb" not in lines and "dnl_max_lsb" not in lines
    assert lines["raw_dnl_ok"] == "0"
    assert float(lines["raw_dnl_max_lsb"]) > 10


def test_record_errors_are_not_refusals():
    data, held_vin, held_codes = sample(NOMINAL)
    with pytest.raises(tester.MeasurementError) as error:
        bench.tester_figures(data, held_vin[:10], held_codes[:10])
    assert not isinstance(error.value, tester.Refusal)


def test_solution_file_holds_full_precision(tmp_path):
    weights = NOMINAL + np.pi / 1000
    injected = NOMINAL - np.e / 1000
    path = tmp_path / "solved_weights.txt"
    bench.write_solution(path, "ss_cold", 187, injected, weights, -1 / 3)
    text = path.read_text().splitlines()
    assert text[0].startswith("# Solved weights of one calibration sample, written by benches/calibration.py")
    assert "corner ss_cold, seed 187, commit " in text[1]
    rows = [line.split() for line in text if not line.startswith("#")]
    assert [row[0] for row in rows[:-1]] == ["512", "256", "128", "64", "32", "32r", "16", "8", "4", "2", "1"]
    assert np.array_equal([float(row[1]) for row in rows[:-1]], injected)
    assert np.array_equal([float(row[2]) for row in rows[:-1]], weights)
    assert float(rows[-1][2]) == -1 / 3


# ----------------------------------------------------------------------------
# Sine
# ----------------------------------------------------------------------------

def sine_record(converter):
    x, cycles = bench.sine()
    raw = converter.convert(x, np.zeros(len(x), dtype=bool))
    return tester.Record(bench.volts(x), tester.nominal_code(raw), raw, np.zeros(len(x), dtype=bool)), cycles


def test_sine_is_coherent_near_full_scale_at_the_top_of_the_band():
    x, cycles = bench.sine()
    assert len(x) == 4096 and cycles == 127
    assert cycles * bench.SAMPLE_RATE / len(x) == pytest.approx(19.84e3, abs=10)
    assert np.max(x) - np.min(x) == pytest.approx(2 * 512 * 10 ** (-0.5 / 20), rel=1e-3)
    assert np.min(x) > tester.FIRST_CODE and np.max(x) < tester.LAST_CODE + 1


def test_calibration_restores_the_sine_of_a_short_512_bank():
    # two LSB short: codes 510 and 511 are missing on the nominal code
    weights = NOMINAL.copy()
    weights[0] = 510.0
    data, held_vin, held_codes = sample(weights, sigma=0.05)
    sine_data, cycles = sine_record(SyntheticConverter(weights, offset=0.8, sigma=0.05, seed=42))
    result = bench.tester_figures(data, held_vin, held_codes, sine_data, cycles)
    lines = bench.figures(result, weights)
    # an ideal 10-bit quantiser at -0.5 dBFS reads 61.5 dB
    assert 61.0 < float(lines["sndr_db"]) < 62.0
    assert float(lines["sndr_raw_db"]) < float(lines["sndr_db"]) - 1.0
    assert float(lines["sfdr_raw_db"]) < float(lines["sfdr_db"])
    assert float(lines["raw_inl_max_lsb"]) > 0.9 and float(lines["inl_max_lsb"]) < 0.3
    assert int(lines["codes_changed"]) > 400
    # codes 510 and 511 have no width on the injected weights' own transfer
    assert float(lines["raw_dnl_noiseless_lsb"]) == 1.0


def test_refused_sample_has_only_the_raw_sine():
    weights = NOMINAL.copy()
    weights[6] = 32.0
    data, held_vin, held_codes = sample(weights)
    sine_data, cycles = sine_record(SyntheticConverter(weights, offset=0.8, sigma=0.19, seed=42))
    lines = bench.figures(bench.tester_figures(data, held_vin, held_codes, sine_data, cycles), weights)
    assert "sndr_raw_db" in lines and "sndr_db" not in lines
    assert "inl_max_lsb" not in lines and "codes_changed" not in lines
    assert float(lines["sndr_raw_db"]) < 50
