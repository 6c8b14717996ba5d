# ============================================================================
# model.py    Runs of the real-number model and its agreement
# ============================================================================

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from saflo import staircase as sc

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "saflo_model"

PARAMETERS = ("cap_512", "cap_256", "cap_128", "cap_64", "cap_32", "cap_32rp", "cap_32rn",
              "cap_16", "cap_8", "cap_4", "cap_2", "cap_1", "cap_term", "cap_parasitic",
              "offset_mv", "noise_uv", "temp_c", "decision_ns", "hold_ns")


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Running the model
# ----------------------------------------------------------------------------

def run(folder, name, inputs, parameters, seed, noiseless=False, test_mode=False,
        col_hold=False, col_addr=0, trace=False, quiet=False, record=False, binary=BINARY):
    """Convert one input voltage per conversion; returns stdout and the record path.

    A test-mode run always writes the raw record, and a normal one when
    record is set. A quiet run prints no line per conversion, so it must
    write a record.
    """
    record = record or test_mode
    if quiet and not record:
        raise ModelError("a quiet run must write a record")
    folder = Path(folder)
    binary = Path(binary)
    if not binary.is_file():
        raise ModelError(f"{binary} is missing; run make first")
    missing = [key for key in PARAMETERS if key not in parameters]
    if missing:
        raise ModelError(f"model parameters missing: {', '.join(missing)}")
    values = [parameters[key] for key in PARAMETERS]
    if not all(math.isfinite(v) for v in values):
        raise ModelError("a model parameter is not a number")

    stimulus = folder / f"{name}_inputs.txt"
    values = np.asarray(inputs, dtype=float).ravel().tolist()
    stimulus.write_text("".join(f"{value:.9f}\n" for value in values))
    record_path = folder / f"{name}_record.txt"
    command = [str(binary), f"+inputs={stimulus}", f"+seed={int(seed)}"]
    command += [f"+{key}={parameters[key]:.9g}" for key in PARAMETERS]
    if noiseless:
        command.append("+noiseless")
    if trace:
        command.append("+trace")
    if quiet:
        command.append("+quiet")
    if test_mode:
        command.append("+test_mode=1")
    if record:
        command.append(f"+record={record_path}")
    command += [f"+col_hold={int(col_hold)}", f"+col_addr={int(col_addr)}"]

    (folder / f"{name}.cmd").write_text(" ".join(command) + "\n")

    # A ramp prints megabytes, so stdout goes straight to the log, stderr after it
    log = folder / f"{name}.log"
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.PIPE, text=True, cwd=folder)
    output = log.read_text()
    if result.stderr:
        with log.open("a") as stream:
            stream.write(result.stderr)
    if result.returncode != 0 or "saflo_model_tb:" not in output:
        raise ModelError(f"the model run {name} failed (exit {result.returncode}), see {log}")
    return output, record_path if record else None


_CONVERSION = re.compile(r"^conversion\s+(\d+)\s+vin\s+(\S+)\s+code\s+(\d+)\s+column\s+(\d+)\s*$")
_TRIAL = re.compile(r"^trial\s+(\d+)\s+(\d+)\s+level\s*=\s*(\d+)\s+top\s*=\s*(\S+)\s+threshold\s*=\s*(\S+)\s*$")


def conversions(text):
    """Input, code and column of every conversion that the model printed, in order."""
    found = []
    for line in text.splitlines():
        match = _CONVERSION.match(line.strip())
        if match:
            if int(match.group(1)) != len(found) + 1:
                raise ModelError(f"model conversion {match.group(1)} out of order")
            found.append((float(match.group(2)), int(match.group(3)), int(match.group(4))))
    if not found:
        raise ModelError("the model printed no conversion")
    return found


def unquantized_codes(text, count):
    """The model's noiseless, unquantized code of each of the first count conversions.

    Before every decision the model prints its trial level, its top plate
    against vcm and the comparator's threshold on the top plate. The top
    plate less the threshold is what the comparator weighs, so the residue
    fit of the staircase (saflo.staircase.continuous_code) on it gives the
    input in code units, offset included, at which the model's code would
    change.
    """
    trials = {}
    for line in text.splitlines():
        match = _TRIAL.match(line.strip())
        if match:
            key = (int(match.group(1)), int(match.group(2)))
            if key in trials:
                raise ModelError(f"model trial {key[1]} of conversion {key[0]} printed twice")
            trials[key] = (int(match.group(3)), float(match.group(4)) + float(match.group(5)))
    codes = []
    for number in range(1, count + 1):
        missing = [j for j in range(1, sc.DECISIONS + 1) if (number, j) not in trials]
        if missing:
            raise ModelError(f"model conversion {number} printed no trial {missing}")
        levels = [trials[(number, j)][0] for j in range(1, sc.DECISIONS + 1)]
        residues = [trials[(number, j)][1] for j in range(1, sc.DECISIONS + 1)]
        try:
            codes.append(sc.continuous_code(levels, residues)[0])
        except sc.MeasurementError as error:
            raise ModelError(f"model conversion {number}: {error}") from None
    return codes


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

def bin_distance(unquantized, code):
    """Distance in LSB from an unquantized code to the bin [code, code + 1), 0 inside."""
    if not math.isfinite(unquantized):
        raise ModelError("an unquantized code is not a number")
    return max(code - unquantized, unquantized - (code + 1), 0.0)


def model_error_lsb(unquantized, codes):
    """Largest distance of the model's unquantized codes from the transistor codes' bins."""
    unquantized = list(unquantized)
    codes = list(codes)
    if not codes or len(unquantized) != len(codes):
        raise ModelError("model and transistor levels differ in number")
    return max(bin_distance(u, k) for u, k in zip(unquantized, codes))


# ----------------------------------------------------------------------------
# Continuous agreement
# ----------------------------------------------------------------------------

def continuous_differences(unquantized, continuous, threshold_lsb):
    """Model's unquantized code less the transistors' own, per level in LSB.

    The transistors' unquantized code is their continuous code from the
    top-plate residues, which holds the pedestal and the array's ratios,
    plus their comparator's threshold on the top plate over the step per
    LSB (threshold_lsb, one value or one a level). A comparator that
    decides 1 while the top plate is below +t converts the input t/k LSB
    higher than a zero threshold would. The input-referred trip point of
    the core-level run would count the pedestal twice.
    """
    unquantized = list(unquantized)
    continuous = list(continuous)
    if not continuous or len(unquantized) != len(continuous):
        raise ModelError("model and transistor levels differ in number")
    thresholds = np.asarray(threshold_lsb, dtype=float)
    if thresholds.ndim == 0:
        thresholds = np.full(len(continuous), thresholds)
    if thresholds.shape != (len(continuous),):
        raise ModelError("give one threshold, or one for every level")
    thresholds = thresholds.tolist()
    if not all(math.isfinite(v) for v in unquantized + continuous + thresholds):
        raise ModelError("an unquantized code, continuous code or threshold is not a number")
    return [u - (c + t) for u, c, t in zip(unquantized, continuous, thresholds)]


def continuous_error_lsb(unquantized, continuous, threshold_lsb):
    """Largest magnitude of continuous_differences, and its level counted from 1."""
    differences = continuous_differences(unquantized, continuous, threshold_lsb)
    level = max(range(len(differences)), key=lambda index: abs(differences[index]))
    return abs(differences[level]), level + 1
