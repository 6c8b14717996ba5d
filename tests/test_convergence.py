# ============================================================================
# test_convergence.py    Convergence comparison against known shifts
# ============================================================================

import pytest

from saflo import convergence as cv
from saflo import staircase as sc

from test_staircase import sar_trials


def log(shifts=None, volts_moved=None):
    shifts = shifts or [0.0] * 8
    volts_moved = volts_moved or [0.0] * 8
    lines = []
    for level, volts in enumerate(sc.target_levels(), 1):
        volts += volts_moved[level - 1]
        code_in = (volts - sc.VREFN) / sc.LSB_V + 16 + 0.37 + shifts[level - 1]
        lines.append(f"sample {level} t = {level * 1e-6:.6e} vcol = {volts:.7f} code = {int(code_in)}")
        trials, top = sar_trials(code_in)
        lines += [f"trial {level} {number} level = {trial} top = {value:.9e}"
                  for number, (trial, value) in enumerate(zip(trials, top), 1)]
    return "\n".join(lines)


def test_identical_runs_hold():
    result = cv.compare(cv.summary(log()), cv.summary(log()))
    assert result["level_shift_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["differing_codes"] == []
    assert cv.holds(result)


def test_one_level_moved_by_a_tenth_fails():
    shifts = [0.0] * 8
    shifts[4] = 0.1
    result = cv.compare(cv.summary(log()), cv.summary(log(shifts)))
    assert result["level_shift_lsb"] == pytest.approx(0.1, abs=1e-3)
    assert not cv.holds(result)


def test_offset_shift_has_its_sign_in_both_orders():
    reference = cv.summary(log())
    moved = cv.summary(log([0.03] * 8))
    assert cv.compare(reference, moved)["offset_shift_lsb"] == pytest.approx(0.03, abs=1e-3)
    assert cv.compare(moved, reference)["offset_shift_lsb"] == pytest.approx(-0.03, abs=1e-3)
    assert cv.holds(cv.compare(reference, moved))


def test_a_level_that_settled_elsewhere_is_not_a_numerical_shift():
    # the candidate sampled 0.5 LSB higher on level 3, and its code followed
    moved = [0.0] * 8
    moved[2] = 0.5 * sc.LSB_V
    result = cv.compare(cv.summary(log()), cv.summary(log(volts_moved=moved)))
    assert result["level_shift_lsb"] == pytest.approx(0.0, abs=2e-3)


def test_a_flipped_code_is_listed_with_its_residue():
    shifts = [0.0] * 8
    shifts[0] = 0.7
    result = cv.compare(cv.summary(log()), cv.summary(log(shifts)))
    assert [entry[0] for entry in result["differing_codes"]] == [1]


def test_a_missing_log_fails():
    with pytest.raises(sc.MeasurementError, match="cannot read"):
        cv.read("/nonexistent/staircase_run.log")
