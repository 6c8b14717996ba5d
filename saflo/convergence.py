# ============================================================================
# convergence.py    Staircase runs compared against a tighter setting
# ============================================================================

import re
import sys
from pathlib import Path

import numpy as np

from saflo import staircase as sc

TOLERANCE_LSB = 0.05

_MODEL_ROW = re.compile(r"^(\d+)\s+(\S+)\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s*$")
_MODEL_LINE = re.compile(r"^model\s+level\s+(\d+)\s+unquantized\s*=\s*(\S+)\s*$")


def model_codes(text):
    """The model's unquantized code at each level, from the staircase's printout.

    Reads either the bench's model table or the model lines of a yardstick
    extract; None when neither is there.
    """
    found = {}
    in_table = False
    for line in text.splitlines():
        line = line.strip()
        match = _MODEL_LINE.match(line)
        if match:
            found[int(match.group(1))] = match.group(2)
            continue
        if line.startswith("level") and "model unquantized" in line:
            in_table = True
            continue
        match = _MODEL_ROW.match(line) if in_table else None
        if match:
            found[int(match.group(1))] = match.group(5)
        elif in_table and line:
            in_table = False
    if not found:
        return None
    if sorted(found) != list(range(1, sc.LEVELS + 1)):
        raise sc.MeasurementError(f"the model's unquantized codes cover levels {sorted(found)}")
    try:
        values = np.array([float(found[level]) for level in range(1, sc.LEVELS + 1)])
    except ValueError:
        raise sc.MeasurementError("a model unquantized code is not a number") from None
    if not np.all(np.isfinite(values)):
        raise sc.MeasurementError("a model unquantized code is not a number")
    return values


def extract(run_text, command_text):
    """The lines of a staircase run that a later comparison needs, as one text."""
    keep = [line.strip() for line in run_text.splitlines()
            if sc._SAMPLE.match(line.strip()) or sc._TRIAL.match(line.strip())]
    model = model_codes(command_text)
    if model is None:
        raise sc.MeasurementError("the bench's printout holds no model table")
    keep += [f"model level {level} unquantized = {value:.3f}" for level, value in enumerate(model, 1)]
    summary("\n".join(keep))
    return "\n".join(keep) + "\n"


def summary(text):
    """Levels, codes and continuous codes of one staircase transient log."""
    samples, _ = sc.read_log(text)
    volts = np.array([s[1] for s in samples])
    codes = np.array([s[2] for s in samples])
    continuous, last, trial_levels, residues = [], [], [], []
    for trials, top in sc.read_residues(text):
        value, step = sc.continuous_code(trials, top)
        continuous.append(value)
        last.append(value - trials[-1])
        trial_levels.append(list(trials))
        residues.append([-volts_on_top / step for volts_on_top in top])
    continuous = np.array(continuous)
    slope, _ = sc.best_fit(volts, continuous)
    return {
        "volts": volts,
        "codes": codes,
        "continuous": continuous,
        "last_residue": np.array(last),
        "trials": trial_levels,
        "residues": np.array(residues),
        "offset_lsb": sc.offset_mv(volts, continuous - 0.5) / (1e3 * sc.LSB_V),
        "gain_codes": slope * (sc.VREFP - sc.VREFN),
        "model": model_codes(text),
        "counts": sc.solver_counts(text) if "Accepted timepoints" in text else None,
    }


def parting_decision(reference_trials, candidate_trials):
    """The decision at which two conversions of one level first decide apart.

    Each trial level follows from the decisions before it, so the first
    trial that differs names the decision before it; with every trial
    alike the runs part at the last decision.
    """
    for number, (mine, theirs) in enumerate(zip(reference_trials, candidate_trials), 1):
        if mine != theirs:
            if number == 1:
                raise sc.MeasurementError("the two runs start a conversion at different trial levels")
            return number - 1
    return len(reference_trials)


def transition_bracket(reference, candidate, level):
    """How far a level whose code differs can lie from its transition, in LSB.

    At the decision where the runs part, one run decided each way, so the
    comparator's threshold lies between the two inputs that it weighed
    there, each in LSB from its trial level. The bracket is their distance
    apart, the comparator being taken as the same in both runs.
    """
    decision = parting_decision(reference["trials"][level - 1], candidate["trials"][level - 1])
    gap = abs(reference["residues"][level - 1][decision - 1] - candidate["residues"][level - 1][decision - 1])
    return decision, float(gap)


def transition_distance(model_code, reference_code, candidate_code):
    """Distance in LSB of a level from the transition between two codes.

    The model's unquantized code carries the core-level trip point, so it
    places the level against the comparator's own threshold, which the
    transistors' residue alone does not.
    """
    edge = max(reference_code, candidate_code)
    if abs(reference_code - candidate_code) != 1:
        return float("inf")
    return abs(model_code - edge)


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
    inl = sc.inl_lsb(reference["volts"], reference["codes"])
    differing = []
    for level in range(1, reference["codes"].size + 1):
        ref_code = int(reference["codes"][level - 1])
        code = int(candidate["codes"][level - 1])
        if code == ref_code:
            continue
        model = None
        if reference["model"] is not None:
            model = transition_distance(reference["model"][level - 1], ref_code, code)
        decision, bracket = transition_bracket(reference, candidate, level)
        flipped = reference["codes"].copy()
        flipped[level - 1] = code
        differing.append({
            "level": level, "reference_code": ref_code, "code": code,
            "decision": decision, "bracket_lsb": bracket, "model_lsb": model,
            "residue_lsb": float(reference["residues"][level - 1][decision - 1]),
            "inl_change_lsb": sc.inl_lsb(reference["volts"], flipped) - inl,
        })
    return {
        "level_shift_lsb": float(np.max(np.abs(moved))),
        "offset_shift_lsb": float(candidate["offset_lsb"] - reference["offset_lsb"]),
        "gain_shift_lsb": float(candidate["gain_codes"] - reference["gain_codes"]),
        "differing_codes": differing,
    }


def holds(result, tolerance=TOLERANCE_LSB, codes_judged=False):
    """Continuous shifts within the tolerance; with codes_judged, also every
    differing code within the tolerance of its transition."""
    continuous = (result["level_shift_lsb"] <= tolerance
                  and abs(result["offset_shift_lsb"]) <= tolerance
                  and abs(result["gain_shift_lsb"]) <= tolerance)
    if not codes_judged:
        return continuous
    return continuous and all(entry["bracket_lsb"] <= tolerance for entry in result["differing_codes"])


def read(path):
    try:
        return summary(Path(path).read_text())
    except OSError as error:
        raise sc.MeasurementError(f"cannot read {path}: {error}") from error


def counts_text(run):
    counts = run["counts"]
    if counts is None:
        return "solver counts not recorded"
    return (f"{counts['iterations']} Newton iterations, {counts['accepted']} accepted and "
            f"{counts['rejected']} rejected time points")


def main(arguments):
    if arguments[:1] == ["extract"]:
        if len(arguments) != 3:
            sys.exit("usage: python3 -m saflo.convergence extract RUN_LOG COMMAND_LOG")
        try:
            texts = [Path(path).read_text() for path in arguments[1:]]
            sys.stdout.write(extract(*texts))
        except (OSError, sc.MeasurementError) as error:
            sys.exit(f"convergence: {error}")
        return

    judged = arguments[:1] == ["--codes"]
    arguments = arguments[1:] if judged else arguments
    if len(arguments) < 2:
        sys.exit("usage: python3 -m saflo.convergence [--codes] REFERENCE_LOG CANDIDATE_LOG ...")
    try:
        reference = read(arguments[0])
        print(f"reference {arguments[0]}: {counts_text(reference)}")
        print("  codes " + " ".join(str(c) for c in reference["codes"]))
        print(f"  offset {reference['offset_lsb']:+.3f} LSB, full-scale span {reference['gain_codes']:.3f} codes")
        for path in arguments[1:]:
            candidate = read(path)
            result = compare(reference, candidate)
            verdict = "holds" if holds(result, codes_judged=judged) else "does not hold"
            print(f"candidate {path}: {verdict}")
            print(f"  {counts_text(candidate)}")
            print(f"  largest level shift {result['level_shift_lsb']:.4f} LSB, "
                  f"offset {result['offset_shift_lsb']:+.4f} LSB, span {result['gain_shift_lsb']:+.4f} LSB")
            for entry in result["differing_codes"]:
                model = "no model code" if entry["model_lsb"] is None else \
                    f"the model puts it {entry['model_lsb']:.3f} LSB from the transition"
                print(f"  level {entry['level']}: code {entry['code']} against {entry['reference_code']}, "
                      f"the runs part at decision {entry['decision']}, where the reference weighs "
                      f"{entry['residue_lsb']:+.3f} LSB from its trial and the transition lies within "
                      f"{entry['bracket_lsb']:.3f} LSB ({model}); inl_lsb {entry['inl_change_lsb']:+.3f} LSB")
    except sc.MeasurementError as error:
        sys.exit(f"convergence: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
