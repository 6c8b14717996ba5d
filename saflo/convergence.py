# ============================================================================
# convergence.py    Staircase runs compared against a tighter setting
# ============================================================================

import sys
from pathlib import Path

import numpy as np

from saflo import staircase as sc

TOLERANCE_LSB = 0.05


def summary(text):
    """Levels, codes and continuous codes of one staircase transient log."""
    samples, _ = sc.read_log(text)
    volts = np.array([s[1] for s in samples])
    codes = np.array([s[2] for s in samples])
    continuous, last = [], []
    for trials, top in sc.read_residues(text):
        value, _ = sc.continuous_code(trials, top)
        continuous.append(value)
        last.append(value - trials[-1])
    continuous = np.array(continuous)
    slope, _ = sc.best_fit(volts, continuous)
    return {
        "volts": volts,
        "codes": codes,
        "continuous": continuous,
        "last_residue": np.array(last),
        "offset_lsb": sc.offset_mv(volts, continuous - 0.5) / (1e3 * sc.LSB_V),
        "gain_codes": slope * (sc.VREFP - sc.VREFN),
    }


def compare(reference, candidate):
    """Shifts of a candidate run against the reference run, in LSB.

    The continuous codes are compared at the column voltage that each run
    sampled, through the reference's own slope, so a level that settled
    differently is not counted as a numerical error.
    """
    if reference["volts"].size != candidate["volts"].size:
        raise sc.MeasurementError("the two runs converted different numbers of levels")
    slope = reference["gain_codes"] / (sc.VREFP - sc.VREFN)
    moved = candidate["continuous"] - reference["continuous"] \
        - slope * (candidate["volts"] - reference["volts"])
    differing = [
        (level, int(reference["codes"][level - 1]), int(candidate["codes"][level - 1]),
         float(reference["last_residue"][level - 1]))
        for level in range(1, reference["codes"].size + 1)
        if reference["codes"][level - 1] != candidate["codes"][level - 1]
    ]
    return {
        "level_shift_lsb": float(np.max(np.abs(moved))),
        "offset_shift_lsb": float(candidate["offset_lsb"] - reference["offset_lsb"]),
        "gain_shift_lsb": float(candidate["gain_codes"] - reference["gain_codes"]),
        "differing_codes": differing,
    }


def holds(result, tolerance=TOLERANCE_LSB):
    return (result["level_shift_lsb"] <= tolerance
            and abs(result["offset_shift_lsb"]) <= tolerance
            and abs(result["gain_shift_lsb"]) <= tolerance)


def read(path):
    try:
        return summary(Path(path).read_text())
    except OSError as error:
        raise sc.MeasurementError(f"cannot read {path}: {error}") from error


def main(arguments):
    if len(arguments) < 2:
        sys.exit("usage: python3 -m saflo.convergence REFERENCE_LOG CANDIDATE_LOG ...")
    try:
        reference = read(arguments[0])
        print(f"reference {arguments[0]}")
        print("  codes " + " ".join(str(c) for c in reference["codes"]))
        print(f"  offset {reference['offset_lsb']:+.3f} LSB, full-scale span {reference['gain_codes']:.3f} codes")
        for path in arguments[1:]:
            result = compare(reference, read(path))
            verdict = "holds" if holds(result) else "does not hold"
            print(f"candidate {path}: {verdict}")
            print(f"  largest level shift {result['level_shift_lsb']:.4f} LSB, "
                  f"offset {result['offset_shift_lsb']:+.4f} LSB, span {result['gain_shift_lsb']:+.4f} LSB")
            for level, ref_code, code, residue in result["differing_codes"]:
                print(f"  level {level}: code {code} against {ref_code}, "
                      f"reference residue {residue:+.3f} LSB from its last trial")
    except sc.MeasurementError as error:
        sys.exit(f"convergence: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
