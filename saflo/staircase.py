# ============================================================================
# staircase.py    Staircase figures: best-fit error, offset, power
# ============================================================================

import math
import re

import numpy as np

VREFN = 0.3
VREFP = 1.5
LSB_V = (VREFP - VREFN) / 1024
CODE_AT_VREFN = 16
LEVELS = 8


class MeasurementError(Exception):
    pass


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def target_levels(count=LEVELS):
    step = (VREFP - VREFN) / (count - 1)
    return [VREFN + k * step for k in range(count)]


def solve_gate_levels(gate, column, targets):
    """Gate voltages that put the column on each target, from a DC sweep."""
    gate = np.asarray(gate, dtype=float)
    column = np.asarray(column, dtype=float)
    if gate.size < 2 or gate.size != column.size:
        raise MeasurementError("pixel sweep is empty or its columns differ in length")
    if not np.all(np.isfinite(column)):
        raise MeasurementError("pixel sweep holds a non-finite column voltage")
    if np.any(np.diff(column) <= 0):
        raise MeasurementError("pixel column voltage does not rise with its gate")

    levels = []
    for target in targets:
        if not column[0] <= target <= column[-1]:
            raise MeasurementError(
                f"column target {target:.4f} V is outside the pixel's range "
                f"{column[0]:.4f} to {column[-1]:.4f} V")
        levels.append(float(np.interp(target, column, gate)))
    return levels


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def _check_pairs(volts, codes):
    volts = np.asarray(volts, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if volts.size != codes.size:
        raise MeasurementError("levels and codes differ in number")
    if volts.size < 3:
        raise MeasurementError("a best-fit line needs at least three levels")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(codes))):
        raise MeasurementError("a level or code is not a number")
    if np.ptp(volts) <= 0:
        raise MeasurementError("the levels do not span any input range")
    return volts, codes


def best_fit(volts, codes):
    """Least-squares line code = intercept + slope * volts."""
    volts, codes = _check_pairs(volts, codes)
    slope, intercept = np.polyfit(volts, codes, 1)
    return float(slope), float(intercept)


def inl_lsb(volts, codes):
    """Largest distance of a code from the best-fit line, in LSB."""
    volts, codes = _check_pairs(volts, codes)
    slope, intercept = best_fit(volts, codes)
    return float(np.max(np.abs(codes - (intercept + slope * volts))))


def offset_mv(volts, codes):
    """Best-fit code at vrefn less its nominal code, in mV of input."""
    slope, intercept = best_fit(volts, codes)
    return (intercept + slope * VREFN - CODE_AT_VREFN) * LSB_V * 1e3


def gain_error(volts, codes):
    slope, _ = best_fit(volts, codes)
    return slope * LSB_V - 1.0


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def power_uw(sources):
    """Power drawn from the supplies, from each source's voltage and mean current.

    A source that takes charge back (vrefn can) is counted at its magnitude,
    because a reference buffer burns that power rather than returning it.
    """
    if not sources:
        raise MeasurementError("no supply currents were measured")
    total = 0.0
    for name, (volts, amps) in sources.items():
        if not (math.isfinite(volts) and math.isfinite(amps)):
            raise MeasurementError(f"supply {name} has no valid voltage or current")
        total += abs(volts * amps)
    return total * 1e6


# ----------------------------------------------------------------------------
# Top-plate residue
# ----------------------------------------------------------------------------

DECISIONS = 11


def continuous_code(trials, top):
    """Input in code units, from the top plate at each trial level.

    Before each decision the top plate sits at k LSB (trial - input) from
    vcm, where k is the array's attenuation. A straight fit over the eleven
    trials gives k, and the last trial, whose residue is the smallest, gives
    the input. The result is the code that an ideal quantizer would floor.
    """
    trials = np.asarray(trials, dtype=float)
    top = np.asarray(top, dtype=float)
    if trials.size != DECISIONS or top.size != DECISIONS:
        raise MeasurementError(f"a conversion needs {DECISIONS} trials, got {trials.size} and {top.size}")
    if not (np.all(np.isfinite(trials)) and np.all(np.isfinite(top))):
        raise MeasurementError("a trial level or top-plate voltage is not a number")
    if np.ptp(trials) <= 0:
        raise MeasurementError("the trial levels do not move")
    slope, _ = np.polyfit(trials, top, 1)
    if slope <= 0:
        raise MeasurementError(f"the top plate does not follow the trial level (slope {slope:.3e} V/LSB)")
    return float(trials[-1] - top[-1] / slope), float(slope)


def _unique_matches(text, pattern, key, what):
    """Matches of a line pattern by key, each key printed once."""
    found = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        name = key(match)
        if name in found:
            raise MeasurementError(f"{what(name)} printed twice")
        found[name] = match
    return found


def read_residues(text, conversions=LEVELS):
    """Per conversion, the trial levels and top-plate voltages against vcm."""
    trials = {}
    matches = _unique_matches(text, _TRIAL, lambda m: (int(m.group(1)), int(m.group(2))),
                              lambda k: f"trial {k[1]} of conversion {k[0]}")
    for (conversion, decision), match in matches.items():
        level = float(match.group(3))
        if abs(level - round(level)) > 0.05:
            raise MeasurementError(f"trial {decision} of conversion {conversion} has no whole level")
        trials[(conversion, decision)] = (round(level), float(match.group(4)))

    result = []
    for conversion in range(1, conversions + 1):
        missing = [d for d in range(1, DECISIONS + 1) if (conversion, d) not in trials]
        if missing:
            raise MeasurementError(f"conversion {conversion} printed no trial {missing}")
        result.append(([trials[(conversion, d)][0] for d in range(1, DECISIONS + 1)],
                       [trials[(conversion, d)][1] for d in range(1, DECISIONS + 1)]))
    return result


def live_pixel_supply(text, conversions=LEVELS):
    """Voltage and mean current of the live pixel's supply over the conversions.

    Each column's pixel has its own supply, and each is averaged over the one
    conversion in which its column is live, so the figure holds one sink.
    """
    matches = _unique_matches(text, _PIXEL, lambda m: int(m.group(1)), lambda k: f"pixel {k}")
    found = {index: (float(m.group(2)), float(m.group(3))) for index, m in matches.items()}
    missing = [k for k in range(1, conversions + 1) if k not in found]
    if missing:
        raise MeasurementError(f"the simulation printed no pixel supply for conversion {missing}")
    volts = {found[k][0] for k in range(1, conversions + 1)}
    if len(volts) != 1:
        raise MeasurementError("the pixel supplies differ in voltage")
    amps = [found[k][1] for k in range(1, conversions + 1)]
    if not all(math.isfinite(a) for a in amps):
        raise MeasurementError("a pixel supply current is not a number")
    return volts.pop(), sum(amps) / len(amps)


# ----------------------------------------------------------------------------
# Simulation log
# ----------------------------------------------------------------------------

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SAMPLE = re.compile(rf"^sample\s+(\d+)\s+t\s*=\s*({_NUMBER})\s+vcol\s*=\s*({_NUMBER})\s+code\s*=\s*({_NUMBER})\s*$")
_TRIAL = re.compile(rf"^trial\s+(\d+)\s+(\d+)\s+level\s*=\s*({_NUMBER})\s+top\s*=\s*({_NUMBER})\s*$")
_PIXEL = re.compile(rf"^pixel\s+(\d+)\s+v\s*=\s*({_NUMBER})\s+i\s*=\s*({_NUMBER})\s*$")
_SUPPLY = re.compile(rf"^supply\s+(\w+)\s+v\s*=\s*({_NUMBER})\s+i\s*=\s*({_NUMBER})\s*$")
_COUNT = re.compile(r"^(Transient iterations|Accepted timepoints|Rejected timepoints)\s*=\s*(\d+)\s*$")
COUNTS = {"Transient iterations": "iterations", "Accepted timepoints": "accepted",
          "Rejected timepoints": "rejected"}


def read_log(text, conversions=LEVELS, supplies=()):
    """Samples and supply currents that the transient deck printed.

    Every expected line must be present exactly once, and codes must be
    whole numbers within the converter's range.
    """
    samples = {}
    currents = {}
    for line in text.splitlines():
        line = line.strip()
        match = _SAMPLE.match(line)
        if match:
            index = int(match.group(1))
            if index in samples:
                raise MeasurementError(f"sample {index} printed twice")
            code = float(match.group(4))
            if abs(code - round(code)) > 0.05 or not 0 <= round(code) <= 1055:
                raise MeasurementError(f"sample {index} has no valid code: {match.group(4)}")
            samples[index] = (float(match.group(2)), float(match.group(3)), int(round(code)))
            continue
        match = _SUPPLY.match(line)
        if match:
            name = match.group(1)
            if name in currents:
                raise MeasurementError(f"supply {name} printed twice")
            currents[name] = (float(match.group(2)), float(match.group(3)))

    missing = [k for k in range(1, conversions + 1) if k not in samples]
    if missing:
        raise MeasurementError(f"the simulation printed no sample for conversion {missing}")
    extra = sorted(set(samples) - set(range(1, conversions + 1)))
    if extra:
        raise MeasurementError(f"unexpected sample numbers {extra}")
    absent = [name for name in supplies if name not in currents]
    if absent:
        raise MeasurementError(f"the simulation printed no current for supply {absent}")

    times = [samples[k][0] for k in range(1, conversions + 1)]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasurementError("sampling instants are not in order")
    return [samples[k] for k in range(1, conversions + 1)], currents


def solver_counts(text):
    """Newton iterations and accepted and rejected time points of the transient.

    ngspice prints them after the transient when the deck asks for rusage.
    """
    found = _unique_matches(text, _COUNT, lambda m: COUNTS[m.group(1)], lambda k: f"the {k} count")
    missing = [name for name in COUNTS.values() if name not in found]
    if missing:
        raise MeasurementError(f"the simulation printed no {', '.join(missing)} count")
    counts = {name: int(match.group(2)) for name, match in found.items()}
    if counts["iterations"] < counts["accepted"] or counts["accepted"] == 0:
        raise MeasurementError(f"the solver counts do not add up: {counts}")
    return counts
