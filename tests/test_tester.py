# ============================================================================
# test_tester.py    Tester procedure against a synthetic converter
# ============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from saflo import tester
from synthetic_converter import (NOMINAL, SyntheticConverter, ramp, record_lines,
                                 staircase_codes, volts, write_record)

CASES = Path(__file__).resolve().parent / "cases"
MISMATCHED = np.array([512.35, 255.78, 128.22, 63.86, 32.14, 31.83, 16.07, 7.96, 4.03, 1.98, 1.01])
REDUNDANT = tester.REDUNDANT_DECISION


def drawn_weights(seed, spread=0.3):
    """Nominal weights with mismatch spread LSB rms on the 512, scaled by sqrt(C)."""
    generator = np.random.default_rng(seed)
    return NOMINAL + spread * np.sqrt(NOMINAL / 512) * generator.standard_normal(len(NOMINAL))


def ramp_run(weights, offset=1.3, sigma=0.25, seed=1, **ramp_options):
    converter = SyntheticConverter(weights, offset=offset, sigma=sigma, seed=seed)
    x = ramp(**ramp_options)
    raw, forced = converter.test_mode(x)
    return volts(x), raw, forced


def short_record(path, conversions=40, forcing=True):
    converter = SyntheticConverter(MISMATCHED, offset=1.3, sigma=0.25, seed=3, forcing=forcing)
    x = np.linspace(100.0, 900.0, conversions)
    raw, _ = converter.test_mode(x)
    return write_record(path, x, raw, first=17)


def replace_line(path, index, text):
    lines = path.read_text().splitlines()
    lines[index] = text
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Weight solve
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("seed", [None, 11, 12, 13])
def test_known_weights_are_solved_on_every_bit(seed):
    weights = MISMATCHED if seed is None else drawn_weights(seed)
    vin, raw, forced = ramp_run(weights, seed=seed or 1)
    solved, offset = tester.solve_weights(vin, raw, forced)
    assert np.max(np.abs(solved - weights)) < 0.1
    assert offset == pytest.approx(1.3, abs=0.1)


def test_weights_are_solved_at_the_largest_noise():
    vin, raw, forced = ramp_run(MISMATCHED, sigma=0.3, seed=4)
    solved, _ = tester.solve_weights(vin, raw, forced)
    assert np.max(np.abs(solved - MISMATCHED)) < 0.1


@pytest.mark.xfail(strict=True, reason="the normal conversions alone give 32r to 0.008 LSB, "
                   "because the ramp's codes from 1024 up set it; the 0.2 LSB error that the "
                   "design review expects does not appear in this model")
def test_redundant_weight_fails_without_forced_conversions():
    vin, raw, forced = ramp_run(MISMATCHED)
    normal = ~forced
    solved, _ = tester.solve_weights(vin[normal], raw[normal], forced[normal])
    assert abs(solved[REDUNDANT] - MISMATCHED[REDUNDANT]) > 0.1


def test_forced_conversions_solve_the_redundant_weight_below_the_top_codes():
    # A ramp that stops at 1.48 V never reaches code 1024. These weights
    # leave no sliver below it where a normal conversion sets 32r.
    weights = drawn_weights(12)
    vin, raw, forced = ramp_run(weights, high=1.48)
    normal = ~forced
    with pytest.raises(tester.MeasurementError, match="decisions 32r never change"):
        tester.solve_weights(vin[normal], raw[normal], forced[normal])
    solved, _ = tester.solve_weights(vin, raw, forced)
    assert abs(solved[REDUNDANT] - weights[REDUNDANT]) < 0.1


def test_injected_lsb_weight_is_returned():
    weights = MISMATCHED.copy()
    weights[-1] = 0.8
    vin, raw, forced = ramp_run(weights, seed=5)
    solved, _ = tester.solve_weights(vin, raw, forced)
    assert solved[-1] == pytest.approx(0.8, abs=0.1)
    assert np.max(np.abs(solved - weights)) < 0.1


def test_offset_moves_every_weight_without_the_column_of_ones():
    vin, raw, forced = ramp_run(MISMATCHED, offset=3.0, seed=6)
    transitions = tester.lower_transitions(vin, raw, forced)

    with_ones, offset = tester.least_squares(transitions.rows, transitions.values)
    assert np.max(np.abs(with_ones - MISMATCHED)) < 0.1
    assert offset == pytest.approx(3.0, abs=0.1)

    without, _ = tester.least_squares(transitions.rows, transitions.values, offset=False)
    assert np.min(np.abs(without - MISMATCHED)) > 0.3


def test_every_ramp_sample_as_target_halves_the_next_weight():
    weights = MISMATCHED.copy()
    weights[-2:] = [2.00, 0.84]
    vin, raw, forced = ramp_run(weights, seed=7)
    kept = ~tester.saturated(raw, forced)

    every_sample, _ = tester.least_squares(raw[kept], tester.input_lsb(vin[kept]))
    assert every_sample[-1] == pytest.approx(1.00, abs=0.05)

    solved, _ = tester.solve_weights(vin, raw, forced)
    assert solved[-1] == pytest.approx(0.84, abs=0.1)


def test_saturated_forced_conversions_are_dropped():
    raw = np.array([[0, 1, 0, 0, 0, 1, 1, 1, 1, 1, 1],
                    [0, 1, 0, 0, 0, 1, 1, 1, 1, 1, 1],
                    [0, 1, 0, 0, 0, 1, 0, 1, 1, 1, 1],
                    [1, 0, 0, 1, 0, 1, 1, 1, 1, 1, 1]])
    forced = np.array([False, True, True, True])
    assert list(tester.saturated(raw, forced)) == [False, True, False, True]


def test_ramp_too_fast_is_refused():
    vin, raw, forced = ramp_run(MISMATCHED, sweeps=1, per_lsb=8)
    with pytest.raises(tester.MeasurementError, match="ramp too fast"):
        tester.solve_weights(vin, raw, forced)


# ----------------------------------------------------------------------------
# Density where saturated forced conversions are dropped
# ----------------------------------------------------------------------------

def forced_edges(weights, offset):
    """Forced patterns next to a multiple of 64 (lower decisions 111110) and
    the top forced pattern below full scale, with their true lower transitions."""
    converter = SyntheticConverter(weights, offset=offset, sigma=0.0)
    x = ramp()
    raw, forced = converter.test_mode(x)
    transitions = tester.lower_transitions(volts(x), raw, forced)
    truth = transitions.rows @ np.asarray(weights) + offset
    below_64 = transitions.forced & np.all(transitions.rows[:, 5:] == [1, 1, 1, 1, 1, 0], axis=1)
    top = transitions.forced & np.all(transitions.rows[:, :4] == 1, axis=1)
    top &= transitions.values == np.max(transitions.values[top])
    return transitions, truth, below_64, top


def test_density_beside_dropped_conversions_is_the_ramps():
    # The ramp has 32 forced conversions per LSB everywhere, and the forced
    # conversions within 1 LSB below each multiple of 64, and all of them
    # above the top forced pattern, saturate and are dropped.
    transitions, truth, below_64, top = forced_edges(NOMINAL, 0.4)
    assert np.count_nonzero(below_64) >= 14 and np.count_nonzero(top) == 1
    for chosen in (below_64, top):
        assert np.all(np.abs(transitions.density[chosen] - 32) < 0.2)
        assert np.max(np.abs(transitions.values[chosen] - truth[chosen])) < 0.02


def test_density_beside_dropped_conversions_with_mismatch():
    transitions, truth, below_64, top = forced_edges(MISMATCHED, 1.3)
    for chosen in (below_64, top):
        assert np.max(np.abs(transitions.values[chosen] - truth[chosen])) < 0.03


def test_slowest_admitted_ramp_is_solved():
    # 4 sweeps of 16 per LSB: 32 conversions of each kind per LSB, the least
    # that the solve takes, with 1 LSB of dropped forced ones below every 64
    vin, raw, forced = ramp_run(MISMATCHED, sweeps=4, per_lsb=16, sigma=0.0)
    transitions = tester.lower_transitions(vin, raw, forced)
    assert np.min(transitions.density) == pytest.approx(32, abs=0.13)
    solved, _ = tester.solve_weights(vin, raw, forced)
    assert np.max(np.abs(solved - MISMATCHED)) < 0.03


def test_slower_ramp_is_refused_with_its_true_density():
    vin, raw, forced = ramp_run(MISMATCHED, sweeps=3, per_lsb=16)
    with pytest.raises(tester.MeasurementError,
                       match=r"ramp too fast: 2[34]\.\d\d .* 24\.0\d over the whole ramp, at least 32"):
        tester.solve_weights(vin, raw, forced)


# ----------------------------------------------------------------------------
# Refusal of what the weights do not explain
# ----------------------------------------------------------------------------

def gapped_weights():
    """2.6 LSB for the 4 and 1.8 for the 2: the 8 outweighs the bits after it
    by 2.6, leaving a pattern 2.6 steps wide."""
    weights = NOMINAL.copy()
    weights[[8, 9]] = [2.6, 1.8]
    return weights


@pytest.mark.parametrize("weights, width", [(gapped_weights(), 2.6), (NOMINAL + 2, 3.0)],
                         ids=["1.8 and 2.6", "every weight 2 LSB high"])
def test_gap_is_refused(weights, width):
    vin, raw, forced = ramp_run(weights, seed=21)
    with pytest.raises(tester.Refusal, match=r"leave a gap: pattern [01]{11} is (\d\.\d+) steps wide") as refusal:
        tester.solve_weights(vin, raw, forced)
    steps = float(re.search(r"is (\d\.\d+) steps", str(refusal.value)).group(1))
    assert steps == pytest.approx(width / (np.sum(weights) / 1055), abs=0.05)


@pytest.mark.parametrize("memory", [0.1, 0.2])
def test_comparator_memory_is_refused(memory):
    # A threshold that leans 0.1 LSB towards the decision before it moves
    # the solved 2 LSB weight by 0.1 LSB, and only the class means show it;
    # at 0.2 LSB single patterns lie more than half an LSB off.
    converter = SyntheticConverter(NOMINAL, offset=1.3, sigma=0.25, seed=22, memory=memory)
    x = ramp()
    raw, forced = converter.test_mode(x)
    with pytest.raises(tester.Refusal, match="do not explain the record"):
        tester.solve_weights(volts(x), raw, forced)


def test_one_pattern_far_off_is_refused():
    vin, raw, forced = ramp_run(MISMATCHED, seed=23)
    transitions = tester.lower_transitions(vin, raw, forced)
    weights, offset = tester.least_squares(transitions.rows, transitions.values)
    tester.check_solution(transitions, weights, offset)
    moved = transitions._replace(values=transitions.values.copy())
    moved.values[len(moved.values) // 2] += 0.8
    with pytest.raises(tester.Refusal, match=r"lower transition \+0\.\d+ LSB from theirs"):
        tester.check_solution(moved, weights, offset)
    moved.values[len(moved.values) // 2] -= 1.6
    with pytest.raises(tester.Refusal, match=r"lower transition -0\.\d+ LSB from theirs"):
        tester.check_solution(moved, weights, offset)


def planted_classes(normal_bias, forced_bias):
    """Transitions on nominal weights, the normal patterns ending 010 moved
    by normal_bias and the forced ones starting 101 by forced_bias."""
    generator = np.random.default_rng(26)
    rows = generator.integers(0, 2, size=(1200, tester.DECISIONS))
    forced = np.arange(len(rows)) % 2 == 1
    values = rows @ NOMINAL + 0.5
    values[~forced & np.all(rows[:, -3:] == [0, 1, 0], axis=1)] += normal_bias
    values[forced & np.all(rows[:, :3] == [1, 0, 1], axis=1)] += forced_bias
    return tester.Transitions(rows, values, np.ones(len(rows)), forced, 0, np.ones(len(rows)))


@pytest.mark.parametrize("normal_bias, forced_bias, bias, members", [
    (0.09, -0.06, 0.09, "normal patterns with last decisions 010"),
    (0.06, -0.09, -0.09, "forced patterns with first decisions 101"),
])
def test_worst_class_is_the_largest_either_way(normal_bias, forced_bias, bias, members):
    worst, name, count = tester.worst_class_bias(planted_classes(normal_bias, forced_bias), NOMINAL, 0.5)
    assert worst == pytest.approx(bias, abs=1e-9)
    assert name == members and count >= 32


def test_class_of_fewer_than_32_patterns_is_left_out(monkeypatch):
    # Every pattern starts 000 but 20 normal ones that start 111 and lie
    # 0.3 LSB off; in the classes of their last decisions they are a few
    # among some 75.
    generator = np.random.default_rng(27)
    rows = generator.integers(0, 2, size=(1200, tester.DECISIONS))
    rows[:, :3] = 0
    forced = np.arange(len(rows)) % 2 == 1
    rows[np.flatnonzero(~forced)[:20], :3] = 1
    values = rows @ NOMINAL + 0.5 + 0.3 * np.all(rows[:, :3] == 1, axis=1)
    transitions = tester.Transitions(rows, values, np.ones(len(rows)), forced, 0, np.ones(len(rows)))
    worst, _, _ = tester.worst_class_bias(transitions, NOMINAL, 0.5)
    assert abs(worst) < 0.05
    monkeypatch.setattr(tester, "MINIMUM_CLASS", 16)
    worst, name, count = tester.worst_class_bias(transitions, NOMINAL, 0.5)
    assert worst == pytest.approx(0.3) and count == 20
    assert name == "normal patterns with first decisions 111"


@pytest.mark.parametrize("over_16, over_2, suffix", [(1.9, 0.7, "01111"), (1.9, 1.2, "01")])
def test_widest_gap_is_the_largest_either_way(over_16, over_2, suffix):
    # The 16 pattern below its threshold is 1 + over_16 - over_2 wide and
    # the 2 pattern 1 + over_2: 2.2 and 1.7 steps, or 1.7 and 2.2.
    weights = NOMINAL.copy()
    weights[6] += over_16
    weights[9] += over_2
    gap, pattern = tester.widest_gap(weights, 0.0)
    assert gap == pytest.approx(2.2 / tester.step_of(weights) - 1, abs=1e-9)
    assert pattern.endswith(suffix)
    assert pattern.endswith("01111") == (suffix == "01111")


def test_rank_deficiency_is_a_refusal():
    assert issubclass(tester.Refusal, tester.MeasurementError)
    rows = np.ones((20, tester.DECISIONS), dtype=int)
    with pytest.raises(tester.Refusal, match="weights not solvable"):
        tester.least_squares(rows, np.arange(20.0))


def seed_187():
    """Injected and solved weights and the solved offset of the recorded case.

    The file was written by the calibration bench's write_solution, added to
    the bench of commit c5c6395 (hence "dirty" in its commit), on sample 187
    at ss_cold with the header and netlist of that commit's CI run; every
    figure that the bench printed equals that CI run's.
    """
    lines = [line.split() for line in CASES.joinpath("calibration_seed187_ss_cold.txt").read_text().splitlines()
             if line and not line.startswith("#")]
    injected = np.array([float(line[1]) for line in lines[:-1]])
    solved = np.array([float(line[2]) for line in lines[:-1]])
    return injected, solved, float(lines[-1][2])


MUST_SOLVE = {"512 bank one unit short": lambda: np.concatenate([[511.0], NOMINAL[1:]]),
              "16 bit 0.05 over the bits after it": lambda: NOMINAL + np.eye(11)[6] * 0.05,
              "seed 187 as injected": lambda: seed_187()[0]}


@pytest.mark.parametrize("name", MUST_SOLVE)
def test_converters_that_must_be_solved(name):
    weights = MUST_SOLVE[name]()
    vin, raw, forced = ramp_run(weights, sigma=0.19, seed=24)
    solved, _ = tester.solve_weights(vin, raw, forced)
    assert np.max(np.abs(solved - weights)) < 0.03


# ----------------------------------------------------------------------------
# Calibrated output
# ----------------------------------------------------------------------------

def test_calibrated_value_is_the_lower_transition():
    converter = SyntheticConverter(MISMATCHED, offset=1.3, sigma=0.0)
    x = ramp()
    raw, forced = converter.test_mode(x)
    normal = ~forced
    value = tester.calibrated_value(raw[normal], MISMATCHED, 1.3)
    below = x[normal] - value
    assert np.min(below) >= 0
    assert np.max(below) < 1.5
    assert np.mean(below) == pytest.approx(0.5, abs=0.05)


def test_calibrated_code_is_the_nominal_code_for_nominal_weights():
    converter = SyntheticConverter(NOMINAL, offset=1.3, sigma=0.0)
    raw, forced = converter.test_mode(ramp())
    codes = tester.calibrated_code(raw[~forced], NOMINAL, 1.3)
    assert np.array_equal(codes, tester.nominal_code(raw[~forced]))


@pytest.mark.parametrize("weight, code, raw_dnl", [(512.6, 512, 0.6), (511.4, 511, -0.6)])
def test_calibration_removes_a_wrong_512_weight(weight, code, raw_dnl):
    weights = NOMINAL.copy()
    weights[0] = weight
    vin, raw, forced = ramp_run(weights, offset=0.0, sigma=0.0, per_lsb=32)
    normal = ~forced

    before = tester.code_density_dnl(tester.nominal_code(raw[normal]))
    assert tester.largest_dnl(before) == (code, pytest.approx(raw_dnl, abs=0.03))

    solved, offset = tester.solve_weights(vin, raw, forced)
    after = tester.code_density_dnl(tester.calibrated_code(raw[normal], solved, offset))
    assert np.max(np.abs(after)) < 0.45


def test_calibrated_code_does_not_round_the_value():
    # Half an LSB on the 512 puts the upper half on the rounding point, and
    # the mismatch of the 2 and the 1 rounds neighbouring patterns apart.
    weights = NOMINAL.copy()
    weights[[0, 9, 10]] = [512.5, 2.04, 0.98]
    vin, raw, forced = ramp_run(weights, offset=0.0, sigma=0.0, per_lsb=32)
    normal = ~forced
    solved, offset = tester.solve_weights(vin, raw, forced)

    rounded = np.floor(tester.calibrated_value(raw[normal], solved, offset) + 0.5).astype(int)
    assert np.count_nonzero(tester.code_density_dnl(rounded) == -1) > 100

    table = tester.code_density_dnl(tester.calibrated_code(raw[normal], solved, offset))
    assert np.count_nonzero(table == -1) == 0
    assert np.max(np.abs(table)) < 0.5


def span_width_errors(weights, offset, labels_of):
    """Largest |code width - 1 step| over the span on the transfer of these
    weights, the codes given by labels_of(patterns, widths), and whether
    the nominal codes rise over the span."""
    patterns, lows, highs = tester.transfer(weights, offset)
    inside = tester.span_patterns(lows, highs)
    widths = (highs - lows)[inside] / tester.step_of(weights)
    bits = (patterns[inside][:, None] >> np.arange(tester.DECISIONS - 1, -1, -1)) & 1
    nominal = tester.nominal_code(bits)
    labels = labels_of(patterns, widths, nominal, inside, weights, offset)
    return np.max(np.abs(tester.code_widths(labels, widths) - 1)), bool(np.all(np.diff(nominal) >= 0))


def nominal_labels(patterns, widths, nominal, inside, weights, offset):
    return nominal


def calibrated_labels(patterns, widths, nominal, inside, weights, offset):
    table, codes, _ = tester.code_table(weights, offset)
    assert np.array_equal(table, patterns)
    return codes[inside]


def greedy_labels(patterns, widths, nominal, inside, weights, offset):
    return tester.greedy_groups(widths)


def test_seed_187_is_never_made_worse():
    _, solved, offset = seed_187()
    nominal, monotone = span_width_errors(solved, offset, nominal_labels)
    calibrated, _ = span_width_errors(solved, offset, calibrated_labels)
    assert monotone
    assert calibrated <= nominal
    assert nominal == pytest.approx(0.504, abs=0.001)


@pytest.mark.xfail(strict=True, reason="on seed 187's solved transfer code 511 is 0.496 steps wide "
                   "(-0.504) and the greedy merge with 512 is 1.498 wide (+0.498), so the greedy "
                   "grouping is not worse than the nominal code there; the measured -0.39 and "
                   "+0.56 LSB of the ramp hold its count noise")
def test_seed_187_greedy_grouping_is_worse_than_nominal():
    _, solved, offset = seed_187()
    nominal, _ = span_width_errors(solved, offset, nominal_labels)
    greedy, _ = span_width_errors(solved, offset, greedy_labels)
    assert greedy > nominal


def test_minimax_keeps_what_greedy_grouping_loses():
    # A code 0.6 wide, then a code split over two patterns of 0.5: the greedy
    # grouping adds the first 0.5 to the 0.6 and leaves the second alone.
    widths = np.array([1.0, 0.6, 0.5, 0.5, 1.0, 1.0])
    nominal = np.array([0, 1, 2, 2, 3, 4])
    errors = {name: np.max(np.abs(tester.code_widths(labels, widths) - 1)) for name, labels in
              (("nominal", nominal), ("greedy", tester.greedy_groups(widths)),
               ("minimax", tester.minimax_groups(widths)))}
    assert errors["greedy"] == pytest.approx(0.5)
    assert errors["nominal"] == pytest.approx(0.4)
    assert errors["minimax"] == pytest.approx(0.4)
    assert list(tester.minimax_groups(widths)) == list(nominal)


def test_minimax_then_least_squares():
    # Both groupings of these widths have a worst error of 0.3; the second
    # pass takes the one whose other codes are closer to a step.
    widths = np.array([0.7, 0.5, 0.5, 1.3, 0.9, 0.1, 1.0])
    groups = tester.minimax_groups(widths)
    sizes = tester.code_widths(groups, widths)
    assert np.max(np.abs(sizes - 1)) == pytest.approx(0.3)
    assert list(sizes) == pytest.approx([0.7, 1.0, 1.3, 1.0, 1.0])


def test_code_widths_counts_a_skipped_label_as_empty():
    assert list(tester.code_widths([3, 3, 5, 6], [0.4, 0.5, 1.0, 1.1])) == pytest.approx([0.9, 0, 1.0, 1.1])


def test_bank_one_unit_short_is_repaired():
    weights = NOMINAL.copy()
    weights[0] = 511.0
    nominal, monotone = span_width_errors(weights, 0.0, nominal_labels)
    calibrated, _ = span_width_errors(weights, 0.0, calibrated_labels)
    assert monotone and nominal == pytest.approx(1.0, abs=0.002)
    assert calibrated < 0.002

    vin, raw, forced = ramp_run(weights, offset=0.0, sigma=0.0, per_lsb=32)
    normal = ~forced
    before = tester.code_density_dnl(tester.nominal_code(raw[normal]))
    assert tester.largest_dnl(before) == (511, -1.0)
    solved, offset = tester.solve_weights(vin, raw, forced)
    after = tester.code_density_dnl(tester.calibrated_code(raw[normal], solved, offset))
    assert np.max(np.abs(after)) < 0.05


@pytest.mark.parametrize("short", [0.0, 0.3])
def test_calibration_changes_no_code_within_half_a_step(short):
    weights = NOMINAL.copy()
    weights[0] -= short
    assert tester.codes_changed(weights, 0.3) == 0


@pytest.mark.parametrize("short, changed", [(1.0, 495), (2.0, 494)])
def test_a_short_512_bank_renumbers_the_codes_below_it(short, changed):
    # the nominal code skips 511 (and 510), so the calibrated codes 16 up to
    # the gap read one (two) lower; the codes above it, the majority, agree
    weights = NOMINAL.copy()
    weights[0] -= short
    assert tester.codes_changed(weights, 0.0) == changed


@pytest.mark.parametrize("seed", range(31, 41))
def test_calibrated_codes_are_never_worse_than_nominal(seed):
    weights = drawn_weights(seed, spread=0.6)
    nominal, monotone = span_width_errors(weights, 0.7, nominal_labels)
    calibrated, _ = span_width_errors(weights, 0.7, calibrated_labels)
    assert monotone
    assert calibrated <= nominal + 1e-12


# ----------------------------------------------------------------------------
# DNL by code density
# ----------------------------------------------------------------------------

def staircase_dnl(widths, per_lsb=64):
    x = np.arange(0.0, 1056.0, 1.0 / per_lsb)
    return tester.code_density_dnl(staircase_codes(x, widths))


def widths_with(changes):
    widths = np.ones(1056)
    for code, width in changes.items():
        widths[code] = width
    return widths


@pytest.mark.parametrize("wide, missing", [(300, 700), (700, 300)])
def test_wide_and_missing_codes(wide, missing):
    dnl = staircase_dnl(widths_with({wide: 1.6, missing: 0.0}))
    assert dnl[wide - tester.FIRST_CODE] == pytest.approx(0.6, abs=0.02)
    assert dnl[missing - tester.FIRST_CODE] == -1.0
    assert tester.largest_dnl(dnl) == (missing, -1.0)


@pytest.mark.parametrize("wide, narrow", [(300, 700), (700, 300)])
def test_largest_dnl_keeps_its_sign(wide, narrow):
    dnl = staircase_dnl(widths_with({wide: 1.8, narrow: 0.7}))
    code, value = tester.largest_dnl(dnl)
    assert code == wide
    assert value == pytest.approx(0.8, abs=0.02)
    assert dnl[narrow - tester.FIRST_CODE] == pytest.approx(-0.3, abs=0.02)


def test_gain_error_alone_gives_no_dnl():
    dnl = staircase_dnl(np.full(1056, 0.97))
    assert np.max(np.abs(dnl)) < 0.02


def test_dnl_needs_the_ramp_past_both_ends():
    codes = staircase_codes(np.arange(0.0, 1030.0, 1 / 64), np.ones(1056))
    with pytest.raises(tester.MeasurementError, match="does not run past codes 16 to 1039"):
        tester.code_density_dnl(codes)
    with pytest.raises(tester.MeasurementError, match="no codes"):
        tester.code_density_dnl([])


def test_inl_of_one_wide_and_one_narrow_code():
    dnl = staircase_dnl(widths_with({300: 1.5, 700: 0.5}))
    inl = tester.code_density_inl(dnl)
    assert inl[0] == 0.0
    assert inl[300 - tester.FIRST_CODE] == pytest.approx(0.0, abs=0.02)
    assert inl[301 - tester.FIRST_CODE] == pytest.approx(0.5, abs=0.02)
    assert inl[700 - tester.FIRST_CODE] == pytest.approx(0.5, abs=0.02)
    assert inl[701 - tester.FIRST_CODE] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_inl_of_a_bow_keeps_its_sign_and_size(sign):
    # widths 1 + a (k - mid) give an end-point INL of -a n^2 / 8 at mid-range
    codes = np.arange(1056)
    middle = (tester.FIRST_CODE + tester.LAST_CODE + 1) / 2
    slope = sign * 5e-5
    dnl = staircase_dnl(1 + slope * (codes + 0.5 - middle))
    inl = tester.code_density_inl(dnl)
    span = tester.LAST_CODE - tester.FIRST_CODE + 1
    peak = inl[int(middle) - tester.FIRST_CODE]
    assert peak == pytest.approx(-slope * span ** 2 / 8, rel=0.03)
    assert abs(peak) == pytest.approx(np.max(np.abs(inl)), rel=1e-3)


@pytest.mark.parametrize("dnl", [[], [0.1], [0.0, float("nan"), 0.0]])
def test_inl_of_too_short_or_garbled_dnl_fails(dnl):
    with pytest.raises(tester.MeasurementError):
        tester.code_density_inl(dnl)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def held_run(sigma, start=301.2 - 0.5, seed=8, conversions=1000, levels=33):
    converter = SyntheticConverter(MISMATCHED, offset=1.3, sigma=sigma, seed=seed)
    x, codes = converter.held(start + np.arange(levels) / 16, conversions)
    return volts(x), codes


@pytest.mark.parametrize("sigma", [0.15, 0.3])
def test_noise_sigma_is_returned(sigma):
    vin, codes = held_run(sigma)
    assert tester.noise_sigma(vin, codes) == pytest.approx(sigma, rel=0.1)


def test_noise_sigma_tells_a_factor_of_two():
    low = tester.noise_sigma(*held_run(0.15, seed=9))
    high = tester.noise_sigma(*held_run(0.3, seed=9))
    assert high / low == pytest.approx(2.0, rel=0.1)


def test_noise_at_one_held_input_is_refused():
    converter = SyntheticConverter(MISMATCHED, offset=1.3, sigma=0.15, seed=10)
    x, codes = converter.held([301.7], 4000)
    with pytest.raises(tester.MeasurementError, match="1 held inputs, at least 8"):
        tester.noise_sigma(volts(x), codes)


def test_noise_without_a_transition_is_refused():
    vin, codes = held_run(0.15, start=301.4, levels=9)
    with pytest.raises(tester.MeasurementError, match="no code transition"):
        tester.noise_sigma(vin, codes)


def test_noise_below_the_step_is_refused():
    vin, codes = held_run(0.002)
    with pytest.raises(tester.MeasurementError, match="sharper than the input step"):
        tester.noise_sigma(vin, codes)


# ----------------------------------------------------------------------------
# Raw record
# ----------------------------------------------------------------------------

def test_record_reads_back(tmp_path):
    x = ramp(sweeps=1, per_lsb=2)
    raw, forced = SyntheticConverter(MISMATCHED, offset=1.3, seed=2).test_mode(x)
    record = tester.read_record(write_record(tmp_path / "ramp.txt", x, raw))
    assert np.allclose(record.vin, volts(x), atol=1e-8)
    assert np.array_equal(record.raw, raw)
    assert np.array_equal(record.forced, forced)
    assert np.array_equal(record.code, tester.nominal_code(raw))


def test_normal_mode_record_has_no_forced_conversion(tmp_path):
    x = np.linspace(100.0, 900.0, 40)
    raw = SyntheticConverter(MISMATCHED, offset=1.3, seed=2).convert(x, np.zeros(len(x)))
    record = tester.read_record(write_record(tmp_path / "sine.txt", x, raw), test_mode=False)
    assert not np.any(record.forced)
    assert np.array_equal(record.raw, raw)
    assert np.any(record.raw[1::2, tester.FORCED_DECISION] == 1)
    with pytest.raises(tester.RecordError, match="forced position"):
        tester.read_record(tmp_path / "sine.txt")


def test_missing_record(tmp_path):
    with pytest.raises(tester.RecordError, match="record file is missing"):
        tester.read_record(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "# header only\n\n"])
def test_empty_record(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(tester.RecordError, match="holds no conversions"):
        tester.read_record(path)


@pytest.mark.parametrize("line, message", [
    ("conversion 19 vin 0.37207031 code 77 raw 0001000110", "line 4: raw '0001000110' holds 10 decisions"),
    ("conversion 19 vin 0.37207031 code 77 raw 000100011x1", "line 4: raw .* other than 0 and 1"),
    ("conversion 19 vin 0.37z07031 code 77 raw 00010001101", "line 4: vin '0.37z07031' is not a number"),
    ("conversion 19 vin nan code 77 raw 00010001101", "line 4: vin 'nan' is not finite"),
    ("conversion 19 vin 0.37207031 code 77", "line 4: expected 'conversion N vin V code C raw"),
    ("conversion 20 vin 0.37207031 code 77 raw 00010001101", "line 4: conversion 20 follows conversion 18"),
])
def test_garbled_line(tmp_path, line, message):
    path = short_record(tmp_path / "garbled.txt")
    replace_line(path, 3, line)
    with pytest.raises(tester.RecordError, match=message):
        tester.read_record(path)


def model_record(path, conversions=40):
    """A record with no header, every line as the model writes it."""
    converter = SyntheticConverter(MISMATCHED, offset=1.3, sigma=0.25, seed=3)
    x = np.linspace(-300.0, 1060.0, conversions)
    raw, _ = converter.test_mode(x)
    return write_record(path, x, raw, first=17, header=False)


def test_model_record_reads_as_it_does_line_by_line(tmp_path):
    path = model_record(tmp_path / "model.txt")
    assert "vin -0." in path.read_text()
    fields = tester.model_fields(path)
    assert fields is not None
    for quick, lines in zip(fields, tester.read_lines(path)):
        assert np.array_equal(quick, lines)
    record = tester.read_record(path)
    assert np.array_equal(record.vin, fields[1])


@pytest.mark.parametrize("edit", [
    lambda text: "# header\n" + text,
    lambda text: text.replace("\n", "\n\n", 1),
    lambda text: text.replace(" vin ", "  vin ", 1),
    lambda text: text.replace(" code ", "\tcode ", 1),
    lambda text: text.rstrip("\n"),
    lambda text: text.replace("conversion 17 ", "conversion +17 ", 1),
])
def test_other_layouts_are_read_line_by_line(tmp_path, edit):
    path = model_record(tmp_path / "model.txt")
    expected = tester.read_record(path)
    path.write_text(edit(path.read_text()))
    assert tester.model_fields(path) is None
    record = tester.read_record(path)
    for name in ("vin", "code", "raw", "forced"):
        assert np.array_equal(getattr(record, name), getattr(expected, name))


@pytest.mark.parametrize("line, message", [
    ("conversion 19 vin 0.37207031 code 77 raw 00010001101 # note", "line 3: expected 'conversion N"),
    ("conversion 19 vin 0.37207031 code 77 raw 000100011011", "line 3: raw '000100011011' holds 12 decisions"),
    ("conversion 21 vin 0.37207031 code 77 raw 00010001101", "line 3: conversion 21 follows conversion 18"),
    ("conversion 19 vin " + "9" * 400 + ".0 code 77 raw 00010001101", "line 3: vin .* is not finite"),
    ("conversion 19 vin 0.37207031 code " + "9" * 30 + " raw 00010001101", "conversion 19: code 9+ does not"),
    ("conversion 19 vin 0.37207031 code 77 raw 0001000110l", "line 3: raw .* other than 0 and 1"),
])
def test_garbled_model_record(tmp_path, line, message):
    path = model_record(tmp_path / "model.txt")
    replace_line(path, 2, line)
    with pytest.raises(tester.RecordError, match=message):
        tester.read_record(path)


def test_code_that_does_not_match_its_decisions(tmp_path):
    path = short_record(tmp_path / "code.txt")
    replace_line(path, 3, "conversion 19 vin 0.37207031 code 78 raw 00010001101")
    with pytest.raises(tester.RecordError, match="conversion 19: code 78 does not match .* sum is 77"):
        tester.read_record(path)


def test_forced_conversion_with_its_32_decision_set(tmp_path):
    path = short_record(tmp_path / "forced.txt")
    replace_line(path, 2, "conversion 18 vin 0.37207031 code 109 raw 00011001101")
    with pytest.raises(tester.RecordError, match="conversion 18 is in a forced position"):
        tester.read_record(path)


def test_logic_that_never_forces(tmp_path):
    path = short_record(tmp_path / "unforced.txt", forcing=False)
    with pytest.raises(tester.RecordError, match="forced position but its 32 LSB decision is 1"):
        tester.read_record(path)


def test_record_lines_follow_the_format():
    raw = np.array([[0, 0, 0, 1, 0, 0, 0, 1, 1, 0, 1]])
    line = record_lines(np.array([tester.input_lsb(0.37207031)]), raw, first=17)[0]
    assert line == "conversion 17 vin 0.37207031 code 77 raw 00010001101"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_line_prints_weights_dnl_and_noise(tmp_path, capsys):
    converter = SyntheticConverter(MISMATCHED, offset=1.3, sigma=0.25, seed=14)
    x = ramp()
    raw, _ = converter.test_mode(x)
    ramp_path = write_record(tmp_path / "ramp.txt", x, raw)
    held = np.repeat(301.2 - 0.5 + np.arange(33) / 16, 1000)
    held_raw, _ = converter.test_mode(held)
    noise_path = write_record(tmp_path / "held.txt", held, held_raw)

    assert tester.main([str(ramp_path), "--noise", str(noise_path)]) == 0
    output = capsys.readouterr().out
    rows = {line.split()[0]: line.split() for line in output.splitlines() if line.split()}
    for name, weight in zip(tester.DECISION_NAMES, MISMATCHED):
        assert float(rows[name][2]) == pytest.approx(weight, abs=0.1)
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert float(figures["offset_lsb"]) == pytest.approx(1.3, abs=0.1)
    assert float(figures["noise_lsb"]) == pytest.approx(0.25, rel=0.1)
    assert "dnl_raw_lsb" in figures and "dnl_calibrated_lsb" in figures


def test_command_line_fails_on_a_missing_record(tmp_path, capsys):
    assert tester.main([str(tmp_path / "absent.txt")]) == 1
    assert "record file is missing" in capsys.readouterr().err


def test_command_line_prints_a_refusal_and_ends_with_2(tmp_path, capsys):
    converter = SyntheticConverter(gapped_weights(), offset=1.3, sigma=0.25, seed=25)
    x = ramp()
    raw, _ = converter.test_mode(x)
    assert tester.main([str(write_record(tmp_path / "ramp.txt", x, raw))]) == 2
    output = capsys.readouterr().out
    assert "refused: the solved weights leave a gap" in output
    assert "dnl_raw_lsb = " in output
    assert "dnl_calibrated_lsb" not in output and "offset_lsb" not in output


# ----------------------------------------------------------------------------
# DNL of a noiseless transfer
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("msb, code, value", [(512.3, 512, 0.3), (511.7, 511, -0.3), (511.0, 511, -1.0)])
def test_transfer_dnl_of_a_known_msb_error(msb, code, value):
    # the MSB's transition at 512.3 LSB widens code 512, which the bits
    # below it reach from 512 on; at 511.7 it cuts code 511 short
    weights = tester.NOMINAL_WEIGHTS.astype(float)
    weights[0] = msb
    dnl = tester.transfer_dnl(weights)
    assert len(dnl) == tester.LAST_CODE - tester.FIRST_CODE + 1
    worst, signed = tester.largest_dnl(dnl)
    assert worst == code
    assert signed == pytest.approx(value, abs=0.002)


def test_transfer_dnl_of_nominal_weights_is_zero():
    assert np.max(np.abs(tester.transfer_dnl(tester.NOMINAL_WEIGHTS))) < 1e-12


@pytest.mark.parametrize("weights", [tester.NOMINAL_WEIGHTS[:10], np.r_[tester.NOMINAL_WEIGHTS[:10], np.nan],
                                     np.r_[tester.NOMINAL_WEIGHTS[:10], -1.0], [0.0] * 11])
def test_transfer_dnl_of_garbled_weights_fails(weights):
    with pytest.raises(tester.MeasurementError):
        tester.transfer_dnl(weights)
