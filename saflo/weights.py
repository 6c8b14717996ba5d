# ============================================================================
# weights.py    Bank weights of the capacitor array
# ============================================================================

import math
import os
import sys
from pathlib import Path

TRANSFER_FILE = "cdac_transfers.txt"
SAMPLED_LSB = 1024

# plates that sample the input, with their nominal weights in LSB
SAMPLED = (("b9", 512), ("b8", 256), ("b7", 128), ("b6", 64), ("b5", 32), ("b4", 16),
           ("b3", 8), ("b2", 4), ("b1", 2), ("b0", 1), ("bt", 1))
REDUNDANT = (("brp", 16), ("brn", 16))
PLATES = tuple(name for name, _ in SAMPLED + REDUNDANT)

# The plates are driven one at a time, so their transfers must add up to the
# run with every plate driven. A miss means a source was left on or a plate
# was not driven.
SUPERPOSITION = 1e-4

# rshunt and rounding may leave the run with every plate a hair above 1
UNITY_MARGIN = 1e-6


class WeightDataError(Exception):
    pass


# ----------------------------------------------------------------------------
# Transfers
# ----------------------------------------------------------------------------

def read_transfers(path):
    """Transfer of every plate and of all together, from the deck's wrdata file.

    The file holds one block for each run, a header 'frequency transfer_NAME'
    and one row of two numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise WeightDataError(f"{path}: file is missing")
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text().splitlines(), start=1) if line.strip()]

    transfers = {}
    index = 0
    while index < len(lines):
        number, header = lines[index]
        if len(header) != 2 or header[0] != "frequency" or not header[1].startswith("transfer_"):
            raise WeightDataError(f"{path}: line {number} is not a 'frequency transfer_NAME' header")
        name = header[1][len("transfer_"):]
        if name not in PLATES and name != "all":
            raise WeightDataError(f"{path}: line {number} names an unknown plate '{name}'")
        if name in transfers:
            raise WeightDataError(f"{path}: transfer of {name} written twice")
        if index + 1 >= len(lines):
            raise WeightDataError(f"{path}: no data row after the header of {name}")

        number, fields = lines[index + 1]
        if len(fields) != 2:
            raise WeightDataError(f"{path}: line {number} has {len(fields)} fields, expected 2")
        try:
            frequency, value = (float(field) for field in fields)
        except ValueError:
            raise WeightDataError(f"{path}: line {number} is not numeric") from None
        if not (math.isfinite(frequency) and frequency > 0):
            raise WeightDataError(f"{path}: line {number} frequency {fields[0]} is not a positive number")
        if not (math.isfinite(value) and value > 0):
            raise WeightDataError(f"{path}: transfer of {name} is {fields[1]}, not a positive number")
        transfers[name] = value
        index += 2

    missing = [name for name in PLATES + ("all",) if name not in transfers]
    if missing:
        raise WeightDataError(f"{path}: no transfer for {', '.join(missing)}")
    return transfers


def check_transfers(transfers):
    """Refuse transfers that no passive array on a floating top plate gives."""
    for name in PLATES:
        if transfers[name] >= 1:
            raise WeightDataError(f"transfer of {name} is {transfers[name]:.6f}, at least 1")
    if transfers["all"] > 1 + UNITY_MARGIN:
        raise WeightDataError(f"every plate together moves the top plate by {transfers['all']:.6f}, above 1")
    plates = sum(transfers[name] for name in PLATES)
    if abs(plates - transfers["all"]) > SUPERPOSITION * transfers["all"]:
        raise WeightDataError(f"the plates one at a time add up to {plates:.6f}, "
                              f"every plate together to {transfers['all']:.6f}")


# ----------------------------------------------------------------------------
# Weights
# ----------------------------------------------------------------------------

def attenuation(transfers):
    """Top-plate swing per volt of input: the sampled plates' transfer sum."""
    return sum(transfers[name] for name, _ in SAMPLED)


def bank_weights(transfers):
    """Weight of every plate in LSB of the sampled capacitance, and of 32r."""
    check_transfers(transfers)
    sampled = attenuation(transfers)
    weights = {name: SAMPLED_LSB * transfers[name] / sampled for name in PLATES}
    weights["32r"] = weights["brp"] + weights["brn"]
    return weights


def bank_errors(weights):
    """Distance from nominal of every decision weight, in LSB, signed."""
    errors = {name: weights[name] - nominal for name, nominal in SAMPLED}
    errors["32r"] = weights["32r"] - sum(nominal for _, nominal in REDUNDANT)
    return errors


def worst_error(errors):
    """Bank with the largest |error|, and that magnitude."""
    bank = max(errors, key=lambda name: abs(errors[name]))
    return bank, abs(errors[bank])


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def table(weights, errors):
    nominal = dict(SAMPLED + REDUNDANT)
    nominal["32r"] = nominal["brp"] + nominal["brn"]
    rows = [f"{'bank':<6}{'nominal':>9}{'weight':>13}{'error':>11}"]
    for name in [name for name, _ in SAMPLED] + ["32r"]:
        rows.append(f"{name:<6}{nominal[name]:>9}{weights[name]:>13.5f}{errors[name]:>+11.5f}")
    for name, _ in REDUNDANT:
        half = weights[name] - nominal[name]
        rows.append(f"{name:<6}{nominal[name]:>9}{weights[name]:>13.5f}{half:>+11.5f}  half of 32r, not judged")
    return "\n".join(rows)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("weights: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        transfers = read_transfers(Path(folder) / TRANSFER_FILE)
        weights = bank_weights(transfers)
    except WeightDataError as error:
        print(f"weights: {error}", file=sys.stderr)
        return 1

    errors = bank_errors(weights)
    bank, worst = worst_error(errors)
    print(table(weights, errors))
    print(f"attenuation {attenuation(transfers):.6f} (sampled transfer sum)")
    print(f"worst bank {bank}")
    print(f"weight_err_lsb = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
