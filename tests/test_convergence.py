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
    assert [entry["level"] for entry in result["differing_codes"]] == [1]


def test_a_missing_log_fails():
    with pytest.raises(sc.MeasurementError, match="cannot read"):
        cv.read("/nonexistent/staircase_run.log")


# ----------------------------------------------------------------------------
# Codes judged against their transitions
# ----------------------------------------------------------------------------

def model_lines(values):
    return "\n".join(f"model level {level} unquantized = {value:.3f}"
                     for level, value in enumerate(values, 1))


def model_table(values):
    rows = ["level   column V   transistor code   model code   model unquantized   distance LSB"]
    rows += [f"{level:5d}   0.300000   {int(value):15d}   {int(value):10d}   {value:17.3f}   {0:12.3f}"
             for level, value in enumerate(values, 1)]
    return "\n".join(rows) + "\nmodel took 0.54 ms per conversion"


MODEL = [16.176, 162.431, 308.749, 455.007, 601.349, 747.605, 893.925, 1040.343]


def test_model_codes_read_the_table_and_the_extract_alike():
    table = cv.model_codes(model_table(MODEL))
    lines = cv.model_codes(model_lines(MODEL))
    assert list(table) == pytest.approx(MODEL, abs=1e-6)
    assert list(lines) == pytest.approx(MODEL, abs=1e-6)


def test_model_codes_are_none_without_a_model():
    assert cv.model_codes(log()) is None


def test_model_codes_refuse_a_missing_level():
    with pytest.raises(sc.MeasurementError, match="cover levels"):
        cv.model_codes(model_lines(MODEL[:7]))


def test_model_codes_refuse_a_garbled_value():
    with pytest.raises(sc.MeasurementError, match="not a number"):
        cv.model_codes(model_lines(MODEL).replace("455.007", "455.0x7"))


def test_transition_distance_in_both_orders():
    assert cv.transition_distance(455.007, 454, 455) == pytest.approx(0.007)
    assert cv.transition_distance(455.007, 455, 454) == pytest.approx(0.007)
    assert cv.transition_distance(454.70, 454, 455) == pytest.approx(0.30)
    assert cv.transition_distance(455.007, 453, 455) == float("inf")


def code_in(level):
    return (sc.target_levels()[level - 1] - sc.VREFN) / sc.LSB_V + 16 + 0.37


def edge_pair(level, below, above):
    """Shift lists that put a level just below and just above its next code edge."""
    to_edge = 1 - code_in(level) % 1
    under, over = [0.0] * 8, [0.0] * 8
    under[level - 1] = to_edge - below
    over[level - 1] = to_edge + above
    return under, over


def test_a_code_flipped_at_its_transition_holds():
    under, over = edge_pair(4, 0.01, 0.01)
    result = cv.compare(cv.summary(log(under)), cv.summary(log(over)))
    entry = result["differing_codes"][0]
    assert (entry["level"], entry["code"] - entry["reference_code"]) == (4, 1)
    assert entry["bracket_lsb"] == pytest.approx(0.02, abs=1e-4)
    assert entry["residue_lsb"] == pytest.approx(-0.01, abs=1e-4)
    assert cv.holds(result, codes_judged=True)


def test_the_parting_decision_is_the_one_that_weighs_the_edge():
    # 455 is first weighed at the fifth trial of 454.99 (512 256 128 64 ...)
    under, over = edge_pair(4, 0.01, 0.01)
    reference, candidate = cv.summary(log(under)), cv.summary(log(over))
    decision = cv.parting_decision(reference["trials"][3], candidate["trials"][3])
    edge = int(code_in(4) + under[3]) + 1
    assert reference["trials"][3][decision - 1] == edge
    assert reference["trials"][3][:decision] == candidate["trials"][3][:decision]


def test_parting_decision_of_alike_trials_is_the_last():
    trials = [512, 256, 384, 448, 480, 480, 464, 456, 452, 454, 455]
    assert cv.parting_decision(trials, list(trials)) == 11
    other = trials[:4] + [416] + trials[5:]
    assert cv.parting_decision(trials, other) == 4
    with pytest.raises(sc.MeasurementError, match="different trial levels"):
        cv.parting_decision(trials, [256] + trials[1:])


def test_a_code_flipped_far_from_its_transition_fails():
    # the candidate weighed the edge 0.2 LSB away from where the reference did
    under, over = edge_pair(4, 0.01, 0.01)
    reference = cv.summary(log(under))
    text = log(over)
    decision = cv.parting_decision(reference["trials"][3], cv.summary(text)["trials"][3])
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.startswith(f"trial 4 {decision} "):
            head, value = line.rsplit("= ", 1)
            lines[number] = f"{head}= {float(value) - 0.2e-3:.9e}"
    result = cv.compare(reference, cv.summary("\n".join(lines)))
    assert result["differing_codes"][0]["bracket_lsb"] == pytest.approx(0.22, abs=2e-3)
    assert cv.holds(result) and not cv.holds(result, codes_judged=True)


def test_model_distance_is_printed_beside_the_bracket():
    under, over = edge_pair(4, 0.01, 0.01)
    edge = int(code_in(4) + under[3]) + 1
    model = list(MODEL)
    model[3] = edge + 0.007
    reference = cv.summary(log(under) + "\n" + model_lines(model))
    entry = cv.compare(reference, cv.summary(log(over)))["differing_codes"][0]
    assert entry["model_lsb"] == pytest.approx(0.007, abs=1e-6)
    without = cv.compare(cv.summary(log(under)), cv.summary(log(over)))["differing_codes"][0]
    assert without["model_lsb"] is None


def test_inl_change_of_a_flipped_code_is_that_of_the_flipped_staircase():
    reference = cv.summary(log())
    changes = []
    for step in (1.0, -1.0):
        shifts = [0.0] * 8
        shifts[7] = step
        change = cv.compare(reference, cv.summary(log(shifts)))["differing_codes"][0]["inl_change_lsb"]
        flipped = reference["codes"].copy()
        flipped[7] += int(step)
        expected = sc.inl_lsb(reference["volts"], flipped) - sc.inl_lsb(reference["volts"], reference["codes"])
        assert change == pytest.approx(expected, abs=1e-9)
        changes.append(change)
    assert changes[0] != pytest.approx(changes[1], abs=1e-3)


def test_extract_keeps_what_a_comparison_needs():
    text = cv.extract(log() + "\nsupply vdda v = 1.8 i = -1e-5\n", model_table(MODEL))
    assert "supply" not in text
    again = cv.summary(text)
    assert list(again["codes"]) == list(cv.summary(log())["codes"])
    assert list(again["model"]) == pytest.approx(MODEL, abs=1e-6)


def test_extract_refuses_a_printout_without_a_model():
    with pytest.raises(sc.MeasurementError, match="no model table"):
        cv.extract(log(), "transient took 4.7 min on one core\n")
