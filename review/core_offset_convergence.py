#!/usr/bin/env python3
# ============================================================================
# core_offset_convergence.py    Core-level trip run against a tighter reltol
# ============================================================================

"""The core-level trip run of a staircase against the same deck at a
tighter reltol, and what the difference in the comparator's threshold does
to model_continuous.

``core_offset_convergence.py BASE_LOG TIGHT_LOG STAIRCASE_LOG`` prints the
trip point, threshold, race and hold of both runs, and the threshold's
difference over the smallest top-plate step per LSB of the staircase, the
most by which it can move the continuous difference of any level, and the
trip point's difference in input LSB, which moves the model's offset. The
setting holds, as the staircase's does, when both are within the
tolerance of saflo.convergence on continuous quantities; it exits 1
otherwise.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from saflo import blocks  # noqa: E402
from saflo import convergence  # noqa: E402
from saflo import staircase as sc  # noqa: E402

_STEP_HEADER = re.compile(r"^level\s.*top per LSB mV\s*$")


class ConvergenceError(Exception):
    pass


def smallest_step_mv(text, source):
    """Smallest top-plate step per LSB (mV) in the staircase's residue table."""
    lines = text.splitlines()
    headers = [number for number, line in enumerate(lines) if _STEP_HEADER.match(line.strip())]
    if len(headers) != 1:
        raise ConvergenceError(f"{source}: expected one residue table, found {len(headers)}")
    steps = []
    for line in lines[headers[0] + 1:]:
        fields = line.split()
        if not fields or not fields[0].isdigit():
            break
        try:
            steps.append(float(fields[-1]))
        except ValueError:
            raise ConvergenceError(f"{source}: unreadable step in {line.strip()!r}") from None
    if not steps or min(steps) <= 0:
        raise ConvergenceError(f"{source}: no positive top-plate step in the residue table")
    return min(steps)


def compare(base_text, tight_text, staircase_text):
    """Lines of the comparison, and whether model_continuous_lsb would print unchanged."""
    try:
        base = blocks.core_offset(base_text)
        tight = blocks.core_offset(tight_text)
    except blocks.BlockError as error:
        raise ConvergenceError(str(error)) from None
    step = smallest_step_mv(staircase_text, "staircase log")
    lines = [f"{'':24} {'trip mV':>9} {'race ns':>8} {'hold ns':>8} {'threshold mV':>13}"]
    for name, values in (("deck's reltol", base), ("ten times tighter", tight)):
        lines.append(f"{name:24} {values[0]:+9.3f} {values[1]:8.2f} {values[2]:8.2f} {values[3]:+13.4f}")
    change = tight[3] - base[3]
    bound = abs(change) / step
    threshold_holds = bound <= convergence.TOLERANCE_LSB
    lines.append(f"threshold moved {change:+.4f} mV; over the smallest step of {step:.4f} mV a LSB "
                 f"it moves model_continuous_lsb by at most {bound:.4f} LSB: "
                 f"{'holds' if threshold_holds else 'does not hold'} within {convergence.TOLERANCE_LSB} LSB")
    # the trip point is the model's offset at the input
    trip_change = tight[0] - base[0]
    trip_lsb = abs(trip_change) / (1e3 * sc.LSB_V)
    trip_holds = trip_lsb <= convergence.TOLERANCE_LSB
    lines.append(f"trip point moved {trip_change:+.4f} mV, {trip_lsb:.4f} LSB at the input: "
                 f"{'holds' if trip_holds else 'does not hold'} within {convergence.TOLERANCE_LSB} LSB")
    return lines, threshold_holds and trip_holds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("base", type=Path)
    parser.add_argument("tight", type=Path)
    parser.add_argument("staircase", type=Path)
    arguments = parser.parse_args(argv)
    try:
        for path in (arguments.base, arguments.tight, arguments.staircase):
            if not path.is_file():
                raise ConvergenceError(f"{path}: missing")
        lines, holds = compare(arguments.base.read_text(), arguments.tight.read_text(),
                               arguments.staircase.read_text())
    except ConvergenceError as error:
        sys.exit(f"core_offset_convergence: {error}")
    print("\n".join(lines))
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
