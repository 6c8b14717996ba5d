# ============================================================================
# test_staircase.py    Staircase figures against known answers
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from saflo import staircase as sc

CASES = Path(__file__).parent / "cases"


def ideal_codes(volts):
    return [int(math.floor((v - sc.VREFN) / sc.LSB_V)) + sc.CODE_AT_VREFN for v in volts]


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def test_target_levels_span_the_references():
    levels = sc.target_levels()
    assert len(levels) == 8
    assert levels[0] == pytest.approx(0.3)
    assert levels[-1] == pytest.approx(1.5)
    assert levels[1] - levels[0] == pytest.approx(1.2 / 7)


def test_gate_levels_invert_a_follower():
    gate = np.linspace(0.5, 3.0, 2501)
    column = 0.85 * (gate - 0.8)
    levels = sc.solve_gate_levels(gate, column, [0.3, 1.5])
    assert levels[0] == pytest.approx(0.3 / 0.85 + 0.8, abs=1e-6)
    assert levels[1] == pytest.approx(1.5 / 0.85 + 0.8, abs=1e-6)


def test_gate_levels_refuse_an_unreachable_target():
    gate = np.linspace(0.5, 1.0, 11)
    with pytest.raises(sc.MeasurementError, match="outside"):
        sc.solve_gate_levels(gate, gate - 0.4, [1.5])


def test_gate_levels_refuse_a_falling_sweep():
    gate = np.linspace(0.5, 3.0, 11)
    with pytest.raises(sc.MeasurementError, match="does not rise"):
        sc.solve_gate_levels(gate, 3.0 - gate, [1.0])


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def test_ideal_converter_is_within_half_an_lsb():
    volts = [v + 0.25 * sc.LSB_V for v in sc.target_levels()]
    assert sc.inl_lsb(volts, ideal_codes(volts)) < 0.5


def test_one_code_off_by_two_is_seen_at_its_size():
    volts = np.array(sc.target_levels())
    codes = np.round((volts - sc.VREFN) / sc.LSB_V + 16)
    codes[3] += 2
    inl = sc.inl_lsb(volts, codes)
    # the fit takes up about one eighth of the step, so about 1.75 LSB remain
    assert 1.6 < inl < 1.9


def test_bow_is_measured_not_halved_or_doubled():
    volts = np.array(sc.target_levels())
    ideal = (volts - sc.VREFN) / sc.LSB_V + 16
    x = (volts - 0.9) / 0.6
    codes = ideal + 2.0 * (x * x - np.mean(x * x))
    # a parabola of peak-to-peak 2 LSB leaves its end points at 2 LSB from a chord
    inl = sc.inl_lsb(volts, codes)
    assert 0.9 < inl < 1.4


def test_offset_sign_and_size():
    volts = np.array(sc.target_levels())
    ideal = (volts - sc.VREFN) / sc.LSB_V + 16
    assert sc.offset_mv(volts, ideal + 4) == pytest.approx(4 * sc.LSB_V * 1e3, rel=1e-6)
    assert sc.offset_mv(volts, ideal - 4) == pytest.approx(-4 * sc.LSB_V * 1e3, rel=1e-6)


def test_gain_error():
    volts = np.array(sc.target_levels())
    codes = 1.02 * (volts - sc.VREFN) / sc.LSB_V + 16
    assert sc.gain_error(volts, codes) == pytest.approx(0.02, rel=1e-6)


def test_linearity_refuses_bad_input():
    with pytest.raises(sc.MeasurementError):
        sc.inl_lsb([0.3, 0.5], [16, 200])
    with pytest.raises(sc.MeasurementError):
        sc.inl_lsb([0.3, 0.5, 0.7], [16, float("nan"), 350])
    with pytest.raises(sc.MeasurementError):
        sc.inl_lsb([0.3, 0.3, 0.3], [16, 16, 16])


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_power_sums_every_supply():
    power = sc.power_uw({"vpix": (3.3, -10.5e-6), "vdda": (1.8, -5e-6)})
    assert power == pytest.approx(34.65 + 9.0, rel=1e-6)


def test_power_counts_returned_charge_in_either_order():
    first = sc.power_uw({"vrefp": (1.5, -2e-6), "vrefn": (0.3, 1e-6)})
    second = sc.power_uw({"vrefn": (0.3, 1e-6), "vrefp": (1.5, -2e-6)})
    assert first == second == pytest.approx(3.3, rel=1e-6)


def test_power_refuses_missing_currents():
    with pytest.raises(sc.MeasurementError):
        sc.power_uw({})
    with pytest.raises(sc.MeasurementError):
        sc.power_uw({"vdda": (1.8, float("nan"))})


# ----------------------------------------------------------------------------
# Simulation log
# ----------------------------------------------------------------------------

def test_log_reads_samples_and_supplies():
    samples, currents = sc.read_log((CASES / "staircase_log_good.txt").read_text(),
                                    supplies=("vdda", "vpix"))
    assert len(samples) == 8
    assert samples[0][2] == 16
    assert samples[-1][2] == 1040
    assert currents["vpix"] == (3.3, -1.05e-05)


def test_log_with_a_missing_sample_fails():
    text = (CASES / "staircase_log_good.txt").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("sample 5 "))
    with pytest.raises(sc.MeasurementError, match="no sample"):
        sc.read_log(text)


def test_log_with_a_garbled_code_fails():
    text = (CASES / "staircase_log_good.txt").read_text().replace("code = 601", "code = 6x1")
    with pytest.raises(sc.MeasurementError):
        sc.read_log(text)


def test_log_with_a_missing_supply_fails():
    text = (CASES / "staircase_log_good.txt").read_text()
    with pytest.raises(sc.MeasurementError, match="vcm"):
        sc.read_log(text, supplies=("vdda", "vcm"))


def test_empty_log_fails():
    with pytest.raises(sc.MeasurementError):
        sc.read_log("")


# ----------------------------------------------------------------------------
# Top-plate residue
# ----------------------------------------------------------------------------

def sar_trials(code_in, step=1.0e-3, offset=0.0):
    """Trial levels and top-plate voltages of an ideal redundant SAR."""
    weights = [512, 256, 128, 64, 32, 32, 16, 8, 4, 2, 1]
    kept = 0
    trials, top = [], []
    for weight in weights:
        trial = kept + weight
        trials.append(trial)
        top.append(step * (trial - code_in) + offset)
        if code_in > trial:
            kept = trial
    return trials, top


def test_continuous_code_returns_the_input_and_the_step():
    trials, top = sar_trials(300.3)
    code, step = sc.continuous_code(trials, top)
    assert code == pytest.approx(300.3, abs=1e-6)
    assert step == pytest.approx(1.0e-3, rel=1e-6)


def test_continuous_code_is_not_fooled_by_the_step_size():
    # a top plate with half the attenuation must give the same input
    trials, top = sar_trials(711.8, step=0.5e-3)
    code, step = sc.continuous_code(trials, top)
    assert code == pytest.approx(711.8, abs=1e-6)
    assert step == pytest.approx(0.5e-3, rel=1e-6)


def test_continuous_code_moves_with_the_top_plate_the_right_way():
    trials, top = sar_trials(500.0)
    low = sc.continuous_code(trials, [t + 0.2e-3 for t in top])[0]
    high = sc.continuous_code(trials, [t - 0.2e-3 for t in top])[0]
    # a top plate 0.2 LSB above vcm means an input 0.2 LSB below the trial
    assert low == pytest.approx(499.8, abs=0.01)
    assert high == pytest.approx(500.2, abs=0.01)


def test_continuous_code_refuses_bad_trials():
    trials, top = sar_trials(100.0)
    with pytest.raises(sc.MeasurementError, match="11 trials"):
        sc.continuous_code(trials[:-1], top[:-1])
    with pytest.raises(sc.MeasurementError, match="not a number"):
        sc.continuous_code(trials, top[:-1] + [float("nan")])
    with pytest.raises(sc.MeasurementError, match="does not follow"):
        sc.continuous_code(trials, [-t for t in top])


def trial_lines(conversion, code_in):
    trials, top = sar_trials(code_in)
    return [f"trial {conversion} {number} level = {trial} top = {volts:.6e}"
            for number, (trial, volts) in enumerate(zip(trials, top), 1)]


def test_residues_are_read_per_conversion():
    lines = []
    for conversion in range(1, 9):
        lines += trial_lines(conversion, 100.0 * conversion + 0.25)
    residues = sc.read_residues("\n".join(lines))
    assert len(residues) == 8
    assert sc.continuous_code(*residues[2])[0] == pytest.approx(300.25, abs=1e-3)


def test_residues_with_a_missing_trial_fail():
    lines = []
    for conversion in range(1, 9):
        lines += trial_lines(conversion, 100.0 * conversion)
    lines = [line for line in lines if not line.startswith("trial 4 7 ")]
    with pytest.raises(sc.MeasurementError, match="conversion 4"):
        sc.read_residues("\n".join(lines))


def test_residues_with_a_failed_measure_fail():
    lines = []
    for conversion in range(1, 9):
        lines += trial_lines(conversion, 100.0 * conversion)
    lines[5] = lines[5].split(" top = ")[0] + " top = "
    with pytest.raises(sc.MeasurementError):
        sc.read_residues("\n".join(lines))


# ----------------------------------------------------------------------------
# Live pixel supply
# ----------------------------------------------------------------------------

def pixel_lines(amps):
    return "\n".join(f"pixel {k} v = 3.3 i = {a:.4e}" for k, a in enumerate(amps, 1))


def test_live_pixel_supply_is_the_mean_over_conversions():
    amps = [-10e-6, -11e-6, -10e-6, -11e-6, -10e-6, -11e-6, -10e-6, -13e-6]
    volts, mean = sc.live_pixel_supply(pixel_lines(amps))
    assert volts == 3.3
    assert mean == pytest.approx(-10.75e-6, rel=1e-6)


def test_live_pixel_supply_with_a_missing_conversion_fails():
    text = pixel_lines([-10e-6] * 7)
    with pytest.raises(sc.MeasurementError, match="conversion \\[8\\]"):
        sc.live_pixel_supply(text)


# ----------------------------------------------------------------------------
# Solver counts
# ----------------------------------------------------------------------------

RUSAGE = """Total iterations = 202400
Transient iterations = 202336
Transient iterations for the last time point = 0
Transient timepoints = 48426
Accepted timepoints = 34610
Rejected timepoints = 13816
"""


def test_solver_counts_read_the_transient_lines():
    counts = sc.solver_counts(RUSAGE)
    assert counts == {"iterations": 202336, "accepted": 34610, "rejected": 13816}


def test_solver_counts_keep_accepted_and_rejected_apart():
    swapped = RUSAGE.replace("Accepted timepoints = 34610", "Accepted timepoints = 13816") \
                    .replace("Rejected timepoints = 13816", "Rejected timepoints = 34610")
    counts = sc.solver_counts(swapped)
    assert counts["accepted"] == 13816 and counts["rejected"] == 34610


def test_solver_counts_refuse_a_missing_line():
    with pytest.raises(sc.MeasurementError, match="no rejected"):
        sc.solver_counts(RUSAGE.replace("Rejected timepoints = 13816\n", ""))


def test_solver_counts_refuse_a_line_printed_twice():
    with pytest.raises(sc.MeasurementError, match="twice"):
        sc.solver_counts(RUSAGE + "Accepted timepoints = 1\n")


def test_solver_counts_refuse_fewer_iterations_than_points():
    with pytest.raises(sc.MeasurementError, match="do not add up"):
        sc.solver_counts(RUSAGE.replace("Transient iterations = 202336", "Transient iterations = 3461"))
