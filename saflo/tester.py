# ============================================================================
# tester.py    Production weight solve, DNL and noise
# ============================================================================

"""Tester procedure on raw test-mode records of one held column.

Run as ``python3 -m saflo.tester RECORD [--noise RECORD]``: the first record
is a ramp, the second holds inputs stepped across one code.
"""

import argparse
import io
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

VREFN              = 0.3
VREFP              = 1.5
LSB                = (VREFP - VREFN) / 1024
CODE_AT_VREFN      = 16

DECISIONS          = 11
NOMINAL_WEIGHTS    = np.array([512, 256, 128, 64, 32, 32, 16, 8, 4, 2, 1])
DECISION_NAMES     = ("512", "256", "128", "64", "32", "32r", "16", "8", "4", "2", "1")
FORCED_DECISION    = 4
REDUNDANT_DECISION = 5

FIRST_CODE         = 16
LAST_CODE          = 1039

# Weight solve, in input LSB and conversions of one kind per LSB
DENSITY_WINDOW     = 4.0
END_MARGIN         = 1.0
MINIMUM_WIDTH      = 0.5
MINIMUM_DENSITY    = 32.0

# Refusal of a solve, in input LSB and steps (see solve_weights)
MAXIMUM_RESIDUAL   = 0.5
MAXIMUM_CLASS_BIAS = 0.05
CLASS_DECISIONS    = 3
MINIMUM_CLASS      = 32
MAXIMUM_GAP        = 0.5

# Calibrated codes: the 0.3 V to 1.5 V span in input LSB, and the widest
# group of patterns that the code boundaries try, in steps
SPAN_LOW           = CODE_AT_VREFN
SPAN_HIGH          = CODE_AT_VREFN + 1024
WIDEST_GROUP       = 2.5

# Noise fit
MINIMUM_LEVELS      = 8
MINIMUM_CONVERSIONS = 50

Record = namedtuple("Record", "vin code raw forced")
Transitions = namedtuple("Transitions", "rows values hits forced dropped density")


class RecordError(Exception):
    pass


class MeasurementError(Exception):
    pass


class Refusal(MeasurementError):
    """A record whose weights the solve does not give: a result, not a fault of the record."""


def input_lsb(vin):
    return (np.asarray(vin, dtype=float) - VREFN) / LSB + CODE_AT_VREFN


def nominal_code(raw):
    return np.asarray(raw, dtype=int) @ NOMINAL_WEIGHTS


def pattern_bits(patterns):
    """Decisions of each pattern held as an integer, first decision as the top bit."""
    return (np.asarray(patterns, dtype=int)[:, None] >> np.arange(DECISIONS - 1, -1, -1)) & 1


# ----------------------------------------------------------------------------
# Raw record
# ----------------------------------------------------------------------------

def parse_line(fields, number):
    """Conversion number, vin, code and decisions of one record line."""
    keys = ("conversion", "vin", "code", "raw")
    if len(fields) != 8 or tuple(fields[0::2]) != keys:
        raise RecordError(f"line {number}: expected 'conversion N vin V code C raw "
                          f"DECISIONS', read '{' '.join(fields)}'")
    conversion, vin, code, bits = fields[1::2]

    try:
        conversion = int(conversion)
    except ValueError:
        raise RecordError(f"line {number}: conversion number '{conversion}' is not an integer") from None
    try:
        vin = float(vin)
    except ValueError:
        raise RecordError(f"line {number}: vin '{vin}' is not a number") from None
    if not math.isfinite(vin):
        raise RecordError(f"line {number}: vin '{fields[3]}' is not finite")
    try:
        code = int(code)
    except ValueError:
        raise RecordError(f"line {number}: code '{code}' is not an integer") from None

    if len(bits) != DECISIONS:
        raise RecordError(f"line {number}: raw '{bits}' holds {len(bits)} decisions, "
                          f"{DECISIONS} expected")
    if set(bits) - {"0", "1"}:
        raise RecordError(f"line {number}: raw '{bits}' holds a character other than 0 and 1")
    return conversion, vin, code, bits


# A record line exactly as the model writes it. Every field of such a line
# reads the same in numpy's text reader as in int() and float().
_MODEL_LINE = re.compile(rb"conversion \d+ vin -?\d+\.\d+ code \d+ raw [01]{11}\n")
_MODEL_FIELDS = [("conversion", "S10"), ("number", "i8"), ("vin_key", "S3"), ("vin", "f8"),
                 ("code_key", "S4"), ("code", "i8"), ("raw_key", "S3"), ("raw", "S11")]


def model_fields(path):
    """Numbers, inputs, codes and decisions of a record written by the model, or None.

    A record with any other line, a blank or a comment included, returns
    None and is left to read_lines, which also names the first bad line.
    """
    data = path.read_bytes()
    if not data or _MODEL_LINE.sub(b"", data):
        return None
    try:
        table = np.loadtxt(io.BytesIO(data), dtype=_MODEL_FIELDS, comments=None, ndmin=1)
    except (ValueError, OverflowError):
        return None
    numbers = table["number"]
    vin = np.array(table["vin"])
    if np.any(np.diff(numbers) != 1) or not np.all(np.isfinite(vin)):
        return None
    raw = np.ascontiguousarray(table["raw"]).view(np.uint8).reshape(-1, DECISIONS) - ord("0")
    return numbers, vin, np.array(table["code"]), raw.astype(int)


def read_lines(path):
    """Numbers, inputs, codes and decisions of a record, line by line."""
    numbers, vins, codes, raws = [], [], [], []
    with path.open() as lines:
        for number, line in enumerate(lines, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            try:
                conversion, vin, code, bits = parse_line(fields, number)
                if numbers and conversion != numbers[-1] + 1:
                    raise RecordError(f"line {number}: conversion {conversion} follows "
                                      f"conversion {numbers[-1]}, numbers must increase by one")
            except RecordError as error:
                raise RecordError(f"{path}: {error}") from None
            numbers.append(conversion)
            vins.append(vin)
            codes.append(code)
            raws.append(bits)
    if not numbers:
        raise RecordError(f"{path}: record holds no conversions")

    # one conversion of the whole field, since a record holds 10^5 lines
    raw = (np.frombuffer("".join(raws).encode(), dtype=np.uint8) - ord("0")).reshape(-1, DECISIONS).astype(int)
    return numbers, np.array(vins), np.array(codes), raw


def read_record(path, test_mode=True):
    """Arrays of a raw record, with the forced position of every conversion.

    A test-mode record alternates normal and forced conversions, the first
    one normal; a record of normal mode has no forced conversion.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: record file is missing")

    fields = model_fields(path)
    numbers, vin, code, raw = fields if fields is not None else read_lines(path)
    forced = (np.arange(len(vin)) % 2 == 1) & bool(test_mode)

    # Consistency with the logic
    sums = nominal_code(raw)
    wrong = np.flatnonzero(sums != code)
    if len(wrong):
        first = wrong[0]
        raise RecordError(f"{path}: conversion {numbers[first]}: code {code[first]} does not "
                          f"match its raw decisions, whose nominal sum is {sums[first]}")
    unforced = np.flatnonzero(forced & (raw[:, FORCED_DECISION] == 1))
    if len(unforced):
        first = unforced[0]
        raise RecordError(f"{path}: conversion {numbers[first]} is in a forced position but "
                          f"its 32 LSB decision is 1, so the logic did not force it")
    return Record(vin, code, raw, forced)


# ----------------------------------------------------------------------------
# Weight solve
# ----------------------------------------------------------------------------

def saturated(raw, forced):
    """Forced conversions whose decisions after the forced one are all 1."""
    raw = np.asarray(raw)
    return np.asarray(forced, dtype=bool) & np.all(raw[:, FORCED_DECISION + 1:] == 1, axis=1)


def lower_transitions(vin, raw, forced):
    """Input at the lower transition of every raw pattern, per conversion kind.

    The hits of one pattern lie in its input interval. With an even sample
    density d across it, the mean hit sits at the interval's middle and the
    count n gives its width n / d, so the lower transition is the mean less
    n / (2 d). Comparator noise blurs both edges of the interval with the
    same Gaussian, which leaves the expected count and the expected mean
    unchanged, so the estimate stays unbiased. Patterns that only noise
    reaches have intervals that are empty or narrower than the noise, where
    this no longer holds, and are dropped by their width.
    """
    x = input_lsb(vin)
    raw = np.asarray(raw, dtype=int)
    forced = np.asarray(forced, dtype=bool)
    if raw.ndim != 2 or raw.shape[1] != DECISIONS or len(raw) != len(x) or len(forced) != len(x):
        raise MeasurementError(f"raw decisions must be N x {DECISIONS} with one input and "
                               f"one forced flag a conversion")

    # The density counts every conversion of a kind, the saturated ones too:
    # it describes the ramp, and a hole where those were dropped would read
    # as a slower ramp and widen the patterns beside it.
    inputs = {kind: np.sort(x[forced == kind]) for kind in (False, True)}
    start, stop = x.min(), x.max()

    kept = ~saturated(raw, forced)
    dropped = int(np.count_nonzero(~kept))
    x, raw, forced = x[kept], raw[kept], forced[kept]
    if len(x) == 0:
        raise MeasurementError("no conversions left after the saturated ones were dropped")

    # Group by pattern and kind
    key = (raw @ (1 << np.arange(DECISIONS - 1, -1, -1))) * 2 + forced
    groups, inverse, hits = np.unique(key, return_inverse=True, return_counts=True)
    mean = np.bincount(inverse, weights=x) / hits
    low = np.full(len(groups), np.inf)
    high = np.full(len(groups), -np.inf)
    np.minimum.at(low, inverse, x)
    np.maximum.at(high, inverse, x)
    group_forced = (groups % 2).astype(bool)
    rows = pattern_bits(groups // 2)

    # Samples per LSB of the same kind around each pattern
    density = np.zeros(len(groups))
    for kind in (False, True):
        members = group_forced == kind
        above = np.searchsorted(inputs[kind], mean[members] + DENSITY_WINDOW, side="right")
        below = np.searchsorted(inputs[kind], mean[members] - DENSITY_WINDOW, side="left")
        # intervals between the first and last input of the window over its
        # span, which a uniform ramp gives exactly whatever the grid's phase
        first = np.clip(below, 0, len(inputs[kind]) - 1)
        last = np.clip(above - 1, 0, len(inputs[kind]) - 1)
        span = inputs[kind][last] - inputs[kind][first]
        density[members] = np.where(span > 0, (last - first) / np.where(span > 0, span, 1), 0.0)

    width = hits / np.maximum(density, 1e-12)
    values = mean - width / 2

    # Patterns cut by the ramp ends, and rare ones
    usable = ((mean - DENSITY_WINDOW >= start) & (mean + DENSITY_WINDOW <= stop)
              & (low > start + END_MARGIN) & (high < stop - END_MARGIN)
              & (width >= MINIMUM_WIDTH))
    if not np.any(usable):
        raise MeasurementError("no raw pattern lies clear of the ramp ends")
    # A window holds a whole number of conversions, so on an even ramp the
    # local density reads up to one conversion in the window's span low.
    sparsest = int(np.argmin(np.where(usable, density, np.inf)))
    sparse = density[sparsest]
    if sparse < MINIMUM_DENSITY - 1 / (2 * DENSITY_WINDOW):
        kind = bool(group_forced[sparsest])
        whole = (len(inputs[kind]) - 1) / (inputs[kind][-1] - inputs[kind][0])
        raise MeasurementError(f"ramp too fast: {sparse:.2f} {'forced' if kind else 'normal'} "
                               f"conversions per LSB where sparsest, {whole:.2f} over the whole "
                               f"ramp, at least {MINIMUM_DENSITY:.0f} of each kind needed")

    return Transitions(rows[usable], values[usable], hits[usable], group_forced[usable], dropped,
                       density[usable])


def least_squares(rows, targets, offset=True):
    """W = (A^T A)^-1 A^T D, with a column of ones for the offset if asked."""
    rows = np.asarray(rows, dtype=float)
    targets = np.asarray(targets, dtype=float)
    matrix = np.column_stack([rows, np.ones(len(rows))]) if offset else rows
    solution, _, rank, _ = np.linalg.lstsq(matrix, targets, rcond=None)
    if rank < matrix.shape[1]:
        never = [DECISION_NAMES[index] for index in range(rows.shape[1])
                 if np.all(rows[:, index] == rows[0, index])]
        detail = f" (decisions {', '.join(never)} never change)" if never else ""
        raise Refusal(f"weights not solvable: rank {rank} of {matrix.shape[1]}{detail}")
    if offset:
        return solution[:-1], float(solution[-1])
    return solution, 0.0


def worst_residual(transitions, weights, offset):
    """Largest distance, with its sign and pattern, between a measured lower
    transition and the one the weights put it at."""
    residual = transitions.values - calibrated_value(transitions.rows, weights, offset)
    index = int(np.argmax(np.abs(residual)))
    pattern = "".join(str(bit) for bit in transitions.rows[index])
    kind = "forced" if transitions.forced[index] else "normal"
    return float(residual[index]), pattern, kind


def worst_class_bias(transitions, weights, offset):
    """Largest mean residual over the patterns of one kind that share their
    first or their last CLASS_DECISIONS decisions, with the class.

    Least squares leaves the residuals uncorrelated with every decision on
    its own, so a misfit that a weight could take up never shows here; one
    that hangs on a combination of decisions (a comparator that leans
    towards its last decision, a threshold that moves with the level) does,
    in every pattern of the class alike, while the noise averages out over
    the class.
    """
    residual = transitions.values - calibrated_value(transitions.rows, weights, offset)
    rows = np.asarray(transitions.rows, dtype=int)
    powers = 1 << np.arange(CLASS_DECISIONS - 1, -1, -1)
    worst = (0.0, "none", 0)
    for where, decisions in (("first", rows[:, :CLASS_DECISIONS]), ("last", rows[:, -CLASS_DECISIONS:])):
        key = (decisions @ powers) * 2 + np.asarray(transitions.forced, dtype=int)
        classes, inverse, members = np.unique(key, return_inverse=True, return_counts=True)
        mean = np.bincount(inverse, weights=residual) / members
        mean[members < MINIMUM_CLASS] = 0.0
        index = int(np.argmax(np.abs(mean)))
        if abs(mean[index]) > abs(worst[0]):
            bits = format(int(classes[index] // 2), f"0{CLASS_DECISIONS}b")
            kind = "forced" if classes[index] % 2 else "normal"
            worst = (float(mean[index]), f"{kind} patterns with {where} decisions {bits}",
                     int(members[index]))
    return worst


def widest_gap(weights, offset):
    """Width over one step of the widest pattern in the span, and that pattern.

    A bit that outweighs the bits after it by more than a step leaves the
    pattern just below its threshold wider than a step. No code holds less
    than a whole pattern, so that excess is a DNL that no choice of codes
    removes.
    """
    patterns, lows, highs = transfer(weights, offset)
    inside = span_patterns(lows, highs)
    step = step_of(weights)
    widths = (highs[inside] - lows[inside]) / step
    index = int(np.argmax(widths))
    return float(widths[index] - 1), format(int(patterns[inside][index]), f"0{DECISIONS}b")


def check_solution(transitions, weights, offset):
    """Refuse weights that do not explain the record, or leave a gap.

    Three rules, each in input LSB or steps:

    - A transition more than MAXIMUM_RESIDUAL (half an LSB) from where the
      weights put it moves a calibrated code edge by the DNL limit on its
      own. On a converter that the weights describe, the transitions
      scatter about the fit by the noise of the estimate,
      sqrt(sigma / (d sqrt(pi))) LSB rms for noise sigma and d conversions
      of a kind per LSB: 0.073 LSB at the slowest ramp (32 of each kind)
      and the largest noise (0.3 LSB) that the procedure admits, so half an
      LSB is 6.8 times that.
    - A class of patterns whose transitions lie more than
      MAXIMUM_CLASS_BIAS (0.05 LSB, half the weight-match limit) off on
      average (worst_class_bias). Its noise is the above over the root of
      the class size, under 0.01 LSB at 32 members and more.
    - A gap: a pattern more than MAXIMUM_GAP (half a step) over one step
      wide (widest_gap). The bits after 32r have no redundancy, so a 16 LSB
      bit a few hundredths over the bits after it is normal.

    A rank below full is refused by least_squares.
    """
    residual, pattern, kind = worst_residual(transitions, weights, offset)
    if abs(residual) > MAXIMUM_RESIDUAL:
        raise Refusal(f"the solved weights do not explain the record: the {kind} pattern "
                      f"{pattern} has its lower transition {residual:+.3f} LSB from theirs, "
                      f"more than {MAXIMUM_RESIDUAL} LSB")
    bias, members, count = worst_class_bias(transitions, weights, offset)
    if abs(bias) > MAXIMUM_CLASS_BIAS:
        raise Refusal(f"the solved weights do not explain the record: the {count} {members} "
                      f"have their lower transitions {bias:+.3f} LSB from theirs on average, "
                      f"more than {MAXIMUM_CLASS_BIAS} LSB")
    gap, pattern = widest_gap(weights, offset)
    if gap > MAXIMUM_GAP:
        raise Refusal(f"the solved weights leave a gap: pattern {pattern} is {gap + 1:.3f} steps "
                      f"wide, more than {1 + MAXIMUM_GAP}, and no code can be narrower than its pattern")


def solve_transitions(transitions):
    """Weights and offset in input LSB from the lower transitions, or Refusal."""
    weights, offset = least_squares(transitions.rows, transitions.values)
    check_solution(transitions, weights, offset)
    return weights, offset


def solve_weights(vin, raw, forced):
    """Weights and offset in input LSB from a ramp record, or Refusal."""
    return solve_transitions(lower_transitions(vin, raw, forced))


# ----------------------------------------------------------------------------
# Calibrated output
# ----------------------------------------------------------------------------

def calibrated_value(raw, weights, offset):
    """Lower transition of each conversion's pattern, in input LSB."""
    return np.asarray(raw, dtype=float) @ np.asarray(weights, dtype=float) + offset


def transfer(weights, offset):
    """Patterns of a noiseless conversion with these weights and their intervals.

    Returns the patterns as integers (first decision as the top bit) with the
    lower and upper input of each, in rising order.
    """
    weights = np.asarray(weights, dtype=float)
    bottom = offset - 8.0
    top = offset + weights.sum() + 8.0
    patterns, lows, highs = [], [], []

    # Depth first, the 0 branch ahead of the 1 branch, so the output rises
    stack = [(0, offset, bottom, top, 0)]
    while stack:
        index, level, low, high, pattern = stack.pop()
        if index == DECISIONS:
            patterns.append(pattern)
            lows.append(low)
            highs.append(high)
            continue
        threshold = level + weights[index]
        if max(low, threshold) < high:
            stack.append((index + 1, threshold, max(low, threshold), high, 2 * pattern + 1))
        if low < min(high, threshold):
            stack.append((index + 1, level, low, min(high, threshold), 2 * pattern))
    return np.array(patterns), np.array(lows), np.array(highs)


def step_of(weights):
    """One step of the converter: the sum of the weights over 1055 codes."""
    return float(np.sum(weights)) / NOMINAL_WEIGHTS.sum()


def span_patterns(lows, highs):
    """Patterns whose interval has its middle in the 0.3 V to 1.5 V span."""
    middle = (np.asarray(lows) + np.asarray(highs)) / 2
    return (middle >= SPAN_LOW) & (middle < SPAN_HIGH)


def code_widths(labels, widths):
    """Width of every code from the first label to the last, from the widths
    of the patterns that carry each label; a label that no pattern carries
    is a code of width 0."""
    labels = np.asarray(labels, dtype=int)
    return np.bincount(labels - labels.min(), weights=np.asarray(widths, dtype=float))


def greedy_groups(widths):
    """Groups in turn, each pattern joining the group being built while that
    brings the group's width closer to one (widths in steps)."""
    groups = np.zeros(len(widths), dtype=int)
    group, filled = 0, 0.0
    for index, width in enumerate(widths):
        if filled > 0 and abs(filled + width - 1) >= abs(filled - 1):
            group += 1
            filled = 0.0
        groups[index] = group
        filled += width
    return groups


def minimax_groups(widths):
    """Groups of whole contiguous patterns, their count free, that minimise
    the largest |group width - 1| and then the sum of the squares of those
    errors (widths in steps).

    Two passes of dynamic programming over the patterns in turn: the first
    finds the least largest error M over every grouping of the patterns up
    to each one; the second, among the groupings whose every error stays
    within M, the one of least sum of squares. A group wider than
    WIDEST_GROUP steps is tried only as a single pattern, since splitting it
    would lower its error.
    """
    widths = np.asarray(widths, dtype=float)
    count = len(widths)
    ends = np.concatenate([[0.0], np.cumsum(widths)])

    def starts(last):
        first = last
        while first > 0 and ends[last + 1] - ends[first - 1] <= WIDEST_GROUP:
            first -= 1
        return range(first, last + 1)

    def error(first, last):
        return abs(ends[last + 1] - ends[first] - 1)

    largest = np.full(count + 1, np.inf)
    largest[0] = 0.0
    for last in range(count):
        largest[last + 1] = min(max(largest[first], error(first, last)) for first in starts(last))
    bound = largest[count] + 1e-12

    squares = np.full(count + 1, np.inf)
    squares[0] = 0.0
    begins = np.zeros(count + 1, dtype=int)
    for last in range(count):
        for first in starts(last):
            size = error(first, last)
            if size <= bound and squares[first] + size ** 2 < squares[last + 1]:
                squares[last + 1] = squares[first] + size ** 2
                begins[last + 1] = first

    groups = np.zeros(count, dtype=int)
    last, group = count, 0
    while last > 0:
        groups[begins[last]:last] = group
        last = begins[last]
        group -= 1
    return groups - groups.min()


def code_table(weights, offset):
    """Calibrated code of every pattern that a noiseless conversion reaches.

    A code is a run of whole patterns in rising order. Over the 0.3 V to
    1.5 V span the runs are chosen to minimise the largest error of a code's
    width against one step, and then the sum of the squared errors
    (minimax_groups). The grouping by nominal code is one such choice
    wherever the nominal codes rise over the span, so the calibrated codes
    are then never worse than the nominal ones on the solved transfer. The
    transfer's end patterns, bounded by the offset and by the full sum of
    the weights, are several steps wide and lie outside the span; taken in,
    they alone would set the largest error and leave every inner choice
    tied. Outside the span the patterns are grouped in turn outward from it
    (greedy_groups), which only numbers the codes there. Rounding the
    calibrated value instead returns the nominal code wherever the weight
    errors are below half a step, and where the value sits near a half
    step the LSB mismatch makes neighbouring patterns round apart, which
    reads as a missing code.
    """
    patterns, lows, highs = transfer(weights, offset)
    widths = (highs - lows) / step_of(weights)
    inside = np.flatnonzero(span_patterns(lows, highs))
    if len(inside) == 0:
        raise MeasurementError(f"the solved transfer has no pattern in the span, offset {offset:.3f} LSB")
    first, last = inside[0], inside[-1] + 1

    below = greedy_groups(widths[:first][::-1])[::-1]
    span = minimax_groups(widths[first:last])
    above = greedy_groups(widths[last:])
    below_count = below.max() + 1 if first else 0
    groups = np.concatenate([below_count - 1 - below, below_count + span,
                             below_count + span.max() + 1 + above]).astype(int)

    # Numbered on the nominal code's scale over the span
    bits = pattern_bits(patterns)
    shift = int(np.round(np.median(nominal_code(bits[first:last]) - groups[first:last])))
    return patterns, groups + shift, lows


def codes_changed(weights, offset):
    """Patterns of the span whose calibrated code differs from their nominal
    code, on the solved transfer; 0 means that calibration changes no code."""
    patterns, codes, lows = code_table(weights, offset)
    _, _, highs = transfer(weights, offset)
    inside = span_patterns(lows, highs)
    bits = pattern_bits(patterns[inside])
    return int(np.sum(codes[inside] != nominal_code(bits)))


def calibrated_code(raw, weights, offset):
    """Code from the pattern table, on the nominal code's scale and gain.

    A pattern that the table lacks (noise, or a forced conversion) takes the
    code of the pattern whose interval holds the middle of its own interval,
    half a step above its calibrated value. Its lower edge alone would fall
    into the code below wherever the solved weights put it a hair low.
    """
    patterns, codes, lows = code_table(weights, offset)
    raw = np.asarray(raw, dtype=int)
    keys = raw @ (1 << np.arange(DECISIONS - 1, -1, -1))
    order = np.argsort(patterns)
    position = np.clip(np.searchsorted(patterns[order], keys), 0, len(patterns) - 1)
    known = patterns[order][position] == keys
    step = np.sum(weights) / NOMINAL_WEIGHTS.sum()
    middle = calibrated_value(raw, weights, offset) + step / 2
    holder = np.clip(np.searchsorted(lows, middle, side="right") - 1, 0, len(patterns) - 1)
    return np.where(known, codes[order][position], codes[holder])


# ----------------------------------------------------------------------------
# DNL by code density
# ----------------------------------------------------------------------------

def code_density_dnl(codes, first=FIRST_CODE, last=LAST_CODE):
    """DNL of codes first to last, against their mean hit count.

    The ramp must run past both ends of the range, so that the end codes are
    not cut short, and codes on either side of it must have hits.
    """
    codes = np.asarray(codes)
    if codes.size == 0:
        raise MeasurementError("no codes to take a density from")
    if last <= first:
        raise MeasurementError(f"code range {first} to {last} is empty")
    if not (np.any(codes < first) and np.any(codes > last)):
        raise MeasurementError(f"the ramp does not run past codes {first} to {last}: "
                               f"codes {codes.min()} to {codes.max()} were hit")
    hits = np.bincount(codes[(codes >= first) & (codes <= last)] - first, minlength=last - first + 1)
    average = hits.mean()
    if average < 1:
        raise MeasurementError(f"{hits.sum()} hits over codes {first} to {last}, "
                               f"fewer than one a code")
    return hits / average - 1


def transfer_dnl(weights, first=FIRST_CODE, last=LAST_CODE):
    """DNL of the nominal codes first to last on the noiseless transfer of
    these weights, against their mean width: what code density reads with
    no noise and unlimited hits. The offset moves every code alike and
    drops out."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (DECISIONS,) or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise MeasurementError(f"give {DECISIONS} positive weights, not {weights.tolist()}")
    patterns, lows, highs = transfer(weights, 0.0)
    bits = pattern_bits(patterns)
    labels = nominal_code(bits)
    if labels.min() >= first or labels.max() <= last:
        raise MeasurementError(f"the transfer's codes {labels.min()} to {labels.max()} do not run past "
                               f"codes {first} to {last}")
    widths = code_widths(labels, highs - lows)[first - labels.min():last + 1 - labels.min()]
    return widths / widths.mean() - 1


def code_density_inl(dnl):
    """End-point INL at the lower transition of each code, from its DNL.

    The DNL is taken against the mean hit count, so it sums to zero and the
    INL is zero at both ends of the range.
    """
    dnl = np.asarray(dnl, dtype=float)
    if dnl.size < 2:
        raise MeasurementError("an INL needs the DNL of at least two codes")
    if not np.all(np.isfinite(dnl)):
        raise MeasurementError("a DNL value is not a number")
    return np.concatenate([[0.0], np.cumsum(dnl[:-1])])


def largest_dnl(dnl, first=FIRST_CODE):
    """Code and signed DNL of the largest magnitude."""
    dnl = np.asarray(dnl)
    index = int(np.argmax(np.abs(dnl)))
    return first + index, float(dnl[index])


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

_erfc = np.frompyfunc(math.erfc, 1, 1)


def normal_cdf(z):
    """Phi(z) and 1 - Phi(z), each to full precision in its own tail."""
    scaled = np.asarray(z, dtype=float) / math.sqrt(2)
    below = 0.5 * _erfc(-scaled).astype(float)
    above = 0.5 * _erfc(scaled).astype(float)
    return np.maximum(below, 1e-300), np.maximum(above, 1e-300)


def log_likelihood(levels, trials, ups, intercept, slope):
    below, above = normal_cdf(intercept + slope * levels)
    return float(np.sum(ups * np.log(below) + (trials - ups) * np.log(above)))


def fit_transition(levels, trials, ups):
    """Threshold, sigma and the variance of sigma of a Gaussian CDF.

    Maximum likelihood of the probit model P(up) = Phi(a + b x) by Fisher
    scoring, with the step halved wherever the likelihood would fall.
    """
    fraction = ups / trials
    partial = np.count_nonzero((fraction > 0) & (fraction < 1))
    crossing = levels[np.argmax(fraction >= 0.5)]
    if partial < 2:
        raise MeasurementError(f"transition near {crossing:.3f} LSB is sharper than the "
                               f"input step, noise not measurable")

    # Partial levels span about 6 sigma at a few hundred conversions a level.
    # The fit runs on inputs relative to the crossing, because the intercept
    # at the absolute input (hundreds of LSB over sigma) leaves the scoring
    # step ill-conditioned.
    centred = levels - crossing
    step = np.min(np.diff(levels))
    slope = 6 / (partial * step)
    intercept = 0.0
    design = np.column_stack([np.ones(len(levels)), centred])
    likelihood = log_likelihood(centred, trials, ups, intercept, slope)
    for _ in range(100):
        eta = intercept + slope * centred
        probability, complement = normal_cdf(eta)
        density = np.exp(-0.5 * eta ** 2) / math.sqrt(2 * math.pi)
        variance = probability * complement
        residual = fraction * complement - (1 - fraction) * probability
        score = design.T @ (trials * density * residual / variance)
        information = design.T @ (design * (trials * density ** 2 / variance)[:, None])
        change = np.linalg.solve(information, score)
        if abs(change[0]) < 1e-9 and abs(change[1]) < 1e-9 * slope:
            break

        scale = 1.0
        while scale > 1e-6:
            trial_intercept = intercept + scale * change[0]
            trial_slope = slope + scale * change[1]
            if trial_slope > 0:
                trial = log_likelihood(centred, trials, ups, trial_intercept, trial_slope)
                if trial >= likelihood - 1e-9 * abs(likelihood):
                    break
            scale /= 2
        else:
            raise MeasurementError(f"transition fit near {crossing:.3f} LSB found no better step")
        intercept, slope, likelihood = trial_intercept, trial_slope, trial
    else:
        raise MeasurementError(f"transition fit near {crossing:.3f} LSB did not converge in 100 steps")

    covariance = np.linalg.inv(information)
    return crossing - intercept / slope, 1 / slope, covariance[1, 1] / slope ** 4


def noise_sigma(vin, codes):
    """Input-referred noise in LSB from held inputs stepped across a code."""
    x = input_lsb(vin)
    codes = np.asarray(codes, dtype=int)
    if len(x) != len(codes) or len(x) == 0:
        raise MeasurementError("noise needs one code for every held input, and at least one")
    levels, inverse, trials = np.unique(x, return_inverse=True, return_counts=True)
    if len(levels) < MINIMUM_LEVELS:
        raise MeasurementError(f"{len(levels)} held inputs, at least {MINIMUM_LEVELS} stepped "
                               f"across a code are needed to fit a transition")
    if trials.min() < MINIMUM_CONVERSIONS:
        raise MeasurementError(f"{trials.min()} conversions at one held input, at least "
                               f"{MINIMUM_CONVERSIONS} needed")

    # Every code edge whose midpoint lies inside the steps
    sigmas, variances = [], []
    for boundary in range(codes.min() + 1, codes.max() + 1):
        ups = np.bincount(inverse, weights=codes >= boundary, minlength=len(levels))
        fraction = ups / trials
        if not (fraction[0] < 0.5 < fraction[-1]):
            continue
        threshold, sigma, variance = fit_transition(levels, trials, ups)
        if levels[0] < threshold < levels[-1]:
            sigmas.append(sigma)
            variances.append(variance)
    if not sigmas:
        raise MeasurementError(f"no code transition lies inside the held inputs "
                               f"{levels[0]:.3f} to {levels[-1]:.3f} LSB")
    precision = 1 / np.array(variances)
    return float(np.sum(precision * np.array(sigmas)) / np.sum(precision))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saflo.tester",
                                     description="Weights, DNL and noise from raw records")
    parser.add_argument("record", help="raw record of a ramp on one held column")
    parser.add_argument("--noise", metavar="RECORD",
                        help="raw record of held inputs stepped across one code")
    arguments = parser.parse_args(argv)

    refusal = None
    try:
        record = read_record(arguments.record)
        normal = ~record.forced
        raw_dnl = code_density_dnl(record.code[normal])
        transitions = lower_transitions(record.vin, record.raw, record.forced)
        try:
            weights, offset = solve_transitions(transitions)
            calibrated_dnl = code_density_dnl(calibrated_code(record.raw[normal], weights, offset))
        except Refusal as error:
            refusal = error
        noise = None
        if arguments.noise:
            held = read_record(arguments.noise)
            noise = noise_sigma(held.vin[~held.forced], held.code[~held.forced])
    except (RecordError, MeasurementError) as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1

    print(f"Weights from {arguments.record}: {len(record.vin)} conversions, "
          f"{transitions.dropped} saturated dropped, {len(transitions.values)} patterns")
    if refusal is None:
        print(f"{'decision':<10}{'nominal':>9}{'solved':>10}")
        for name, nominal, weight in zip(DECISION_NAMES, NOMINAL_WEIGHTS, weights):
            print(f"{name:<10}{nominal:>9d}{weight:>10.3f}")
    else:
        print(f"refused: {refusal}")
    raw_worst_code, raw_worst = largest_dnl(raw_dnl)
    span = (record.code >= FIRST_CODE) & (record.code <= LAST_CODE) & normal
    hits = np.count_nonzero(span) / (LAST_CODE - FIRST_CODE + 1)
    if refusal is None:
        print(f"offset_lsb = {offset:.3f}")
    print(f"dnl_raw_lsb = {raw_worst:.3f}  (code {raw_worst_code}, {hits:.0f} hits a code)")
    if refusal is None:
        calibrated_worst_code, calibrated_worst = largest_dnl(calibrated_dnl)
        print(f"dnl_calibrated_lsb = {calibrated_worst:.3f}  (code {calibrated_worst_code})")
    if noise is not None:
        print(f"noise_lsb = {noise:.4f}")
    return 0 if refusal is None else 2


if __name__ == "__main__":
    sys.exit(main())
