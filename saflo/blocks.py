# ============================================================================
# blocks.py    Block runs that give the model its parameters
# ============================================================================

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from saflo import noise

ROOT = Path(__file__).resolve().parent.parent
ARRAY_FREQUENCY = 10e3

# dac bit, model name and nominal weight in LSB, in decision order
BANKS = ((10, "cap_512", 512), (9, "cap_256", 256), (8, "cap_128", 128), (7, "cap_64", 64),
         (6, "cap_32", 32), (5, "cap_32r", 32), (4, "cap_16", 16), (3, "cap_8", 8),
         (2, "cap_4", 4), (1, "cap_2", 2), (0, "cap_1", 1))


class BlockError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks and ngspice
# ----------------------------------------------------------------------------

def fill(template, tokens, deck):
    """Write a deck from a template whose @NAME@ tokens are all given."""
    text = Path(template).read_text()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.search(r"@[A-Z_0-9]+@", text)
    if leftover:
        raise BlockError(f"unfilled token {leftover.group(0)} in {Path(template).name}")
    Path(deck).write_text(text)
    return Path(deck)


def start(deck, log):
    stream = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=stream,
                               stderr=subprocess.STDOUT, cwd=Path(deck).parent)
    return process, stream, Path(deck), Path(log)


def finish(run):
    """Wait for a run from start(); its log, or an error if ngspice failed."""
    process, stream, deck, log = run
    status = process.wait()
    stream.close()
    output = log.read_text()
    if status != 0:
        raise BlockError(f"ngspice failed on {deck.name} (exit {status}), see {log}")
    for line in output.splitlines():
        if "simulation(s) aborted" in line or "Timestep too small" in line:
            raise BlockError(f"ngspice aborted {deck.name}: {line.strip()}")
    return output


def run(deck, log):
    return finish(start(deck, log))


# ----------------------------------------------------------------------------
# Array: bank capacitances from top-plate transfers
# ----------------------------------------------------------------------------

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_BANK = re.compile(rf"^bank\s+(\d+)\s+transfer\s*=\s*({_NUMBER})\s+current\s*=\s*({_NUMBER})\s*$")
_ALL = re.compile(rf"^all\s+transfer\s*=\s*({_NUMBER})\s*$")


def array_capacitances(text, frequency=ARRAY_FREQUENCY):
    """Model capacitances in fF from the array deck's log.

    Each bank alone on vrefp moves the top plate by C_bank / C_total, and
    every bank together by C_banks / C_total; the rest of C_total is the
    top plate's parasitic. The 512 bank's reference current, which charges
    C_512 (1 - its transfer), sets the absolute scale. The two halves of 32r
    follow one bit in conversion, so they are taken as equal halves; their
    difference is a fixed offset, which the core-level trip point and the
    tester's offset term both carry.
    """
    transfers = {}
    currents = {}
    total = None
    for line in text.splitlines():
        line = line.strip()
        match = _BANK.match(line)
        if match:
            bit = int(match.group(1))
            if bit in transfers:
                raise BlockError(f"array: bank {bit} printed twice")
            transfers[bit] = float(match.group(2))
            currents[bit] = float(match.group(3))
            continue
        match = _ALL.match(line)
        if match:
            if total is not None:
                raise BlockError("array: the transfer of every bank printed twice")
            total = float(match.group(1))

    missing = [bit for bit, _, _ in BANKS if bit not in transfers]
    if missing:
        raise BlockError(f"array: no transfer for bank {missing}")
    if total is None:
        raise BlockError("array: no transfer of every bank together")
    values = [transfers[bit] for bit, _, _ in BANKS] + [total, currents[10]]
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise BlockError("array: a transfer or current is not a positive number")
    if total >= 1:
        raise BlockError(f"array: every bank together moves the top plate by {total:.4f}, at least 1")
    if not transfers[10] > 1.5 * max(transfers[bit] for bit, _, _ in BANKS[1:]):
        raise BlockError("array: the 512 bank does not stand out from the others, "
                         "so the banks were not switched one at a time")
    banks = sum(transfers.values())
    if banks >= total:
        raise BlockError("array: the banks add up to more than every bank together")

    c_512 = currents[10] / (2 * math.pi * frequency * (1 - transfers[10]))
    c_total = c_512 / transfers[10]
    caps = {name: transfers[bit] * c_total * 1e15 for bit, name, _ in BANKS if bit != 5}
    caps["cap_32rp"] = caps["cap_32rn"] = transfers[5] * c_total * 1e15 / 2
    caps["cap_term"] = (total - banks) * c_total * 1e15
    caps["cap_parasitic"] = (1 - total) * c_total * 1e15
    return caps


def sampled_cap(caps):
    """Capacitance that samples the input, in fF: every bank but 32r, and the termination."""
    return sum(caps[name] for _, name, _ in BANKS if name != "cap_32r") + caps["cap_term"]


def input_weights(caps):
    """Weights of the eleven decisions in input-referred LSB, C x 1024 / C_sampled."""
    sampled = sampled_cap(caps)
    weights = []
    for _, name, _ in BANKS:
        cap = caps["cap_32rp"] + caps["cap_32rn"] if name == "cap_32r" else caps[name]
        weights.append(cap * 1024 / sampled)
    return np.array(weights)


def attenuation(caps):
    """Top-plate swing per volt of input, C_sampled / C_total."""
    total = sum(value for name, value in caps.items() if name.startswith("cap_"))
    return sampled_cap(caps) / total


_PLATE = re.compile(rf"^plate\s+(\w+)\s+transfer\s*=\s*({_NUMBER})\s*$")
_HELD = re.compile(rf"^held\s+b9\s+current\s*=\s*({_NUMBER})\s*$")

# bottom plate of the calibration deck for every model capacitance
PLATES = {"b9": "cap_512", "b8": "cap_256", "b7": "cap_128", "b6": "cap_64", "b5": "cap_32",
          "brp": "cap_32rp", "brn": "cap_32rn", "b4": "cap_16", "b3": "cap_8", "b2": "cap_4",
          "b1": "cap_2", "b0": "cap_1", "bt": "cap_term"}
PLATE_WEIGHTS = {"b9": 512, "b8": 256, "b7": 128, "b6": 64, "b5": 32, "brp": 16, "brn": 16,
                 "b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "bt": 1}


def plate_capacitances(text, frequency=ARRAY_FREQUENCY):
    """Model capacitances in fF from the calibration deck's plate transfers.

    As in array_capacitances, but every bottom plate has its own transfer,
    so the halves of 32r and the termination are measured, not inferred.
    The absolute scale comes from the 512 bank's current into the top plate
    held at vcm, because its source current also charges the bank's wiring
    to ground in a drawn array. The transfer of every plate driven together
    must equal the sum of the plates' own transfers.
    """
    transfers = {}
    total = None
    held = None
    for line in text.splitlines():
        line = line.strip()
        match = _HELD.match(line)
        if match:
            if held is not None:
                raise BlockError("array: the held-plate current printed twice")
            held = float(match.group(1))
            continue
        match = _PLATE.match(line)
        if match:
            plate = match.group(1)
            if plate in transfers:
                raise BlockError(f"array: plate {plate} printed twice")
            transfers[plate] = float(match.group(2))
            continue
        match = _ALL.match(line)
        if match:
            if total is not None:
                raise BlockError("array: the transfer of every plate printed twice")
            total = float(match.group(1))

    missing = [plate for plate in PLATES if plate not in transfers]
    if missing:
        raise BlockError(f"array: no transfer for plate {', '.join(missing)}")
    if total is None:
        raise BlockError("array: no transfer of every plate together")
    if held is None:
        raise BlockError("array: no current of the 512 bank into the held top plate")
    values = list(transfers.values()) + [total, held]
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise BlockError("array: a transfer or current is not a positive number")
    if not transfers["b9"] > 1.5 * max(v for plate, v in transfers.items() if plate != "b9"):
        raise BlockError("array: the 512 bank does not stand out from the others, "
                         "so the plate transfers were not read one plate at a time")
    plates = sum(transfers.values())
    if not total < 1 or abs(plates - total) > 1e-4 * total:
        raise BlockError(f"array: every plate together moves the top plate by {total:.6f}, "
                         f"the plates' own transfers add up to {plates:.6f}")

    c_total = held / (2 * math.pi * frequency) / transfers["b9"]
    caps = {name: transfers[plate] * c_total * 1e15 for plate, name in PLATES.items()}
    caps["cap_parasitic"] = (1 - total) * c_total * 1e15
    return caps


# ----------------------------------------------------------------------------
# Core-level trip point
# ----------------------------------------------------------------------------

# The core run bisects the MSB decision about its nominal trial level,
# 0.3 V + 496 LSB, and prints the trip point against it.
MSB_TRIAL_V = 0.3 + 496 * 1.2 / 1024


def msb_trial_v(caps):
    """Input at which the model's own capacitances put the MSB trial, with no offset.

    In the first decision the 512 bank sits on vrefp and the 32r half that
    sampled vrefp moves to vrefn, so the trial level is
    vrefn + (C_512 - C_32rp) / C_sampled x (vrefp - vrefn).
    """
    return 0.3 + 1.2 * (caps["cap_512"] - caps["cap_32rp"]) / sampled_cap(caps)


def model_offset_mv(trip_mv, caps):
    """The model's offset in mV at the input, from the core-level trip point.

    The core's trip point holds the array's own MSB ratio error, and the
    model's capacitances, taken from the same array, hold it again. Only the
    part of the trip point that those capacitances do not explain is the
    model's offset, so that no ratio error counts twice.
    """
    return trip_mv - 1e3 * (msb_trial_v(caps) - MSB_TRIAL_V)


_TRIP = re.compile(rf"^trip_mv\s*=\s*({_NUMBER})\s*$")
_BRACKET = re.compile(rf"^bracket_mv\s*=\s*({_NUMBER})\s+({_NUMBER})\s*$")
_RACE = re.compile(rf"^race_ns\s*=\s*({_NUMBER})\s*$")
_HOLD = re.compile(rf"^hold_ns\s*=\s*({_NUMBER})\s*$")
_THRESHOLD = re.compile(rf"^threshold_mv\s*=\s*({_NUMBER})\s*$")
BRACKET_MV = 5.0


def core_offset(text):
    """Trip point (mV at the input), race and hold times (ns) of the core run,
    and the comparator's threshold (mV on the top plate against vcm)."""
    found = {}
    for line in text.splitlines():
        for key, pattern in (("trip", _TRIP), ("bracket", _BRACKET), ("race", _RACE), ("hold", _HOLD),
                             ("threshold", _THRESHOLD)):
            match = pattern.match(line.strip())
            if match:
                if key in found:
                    raise BlockError(f"core offset: {key} printed twice")
                found[key] = [float(group) for group in match.groups()]
    missing = [key for key in ("trip", "bracket", "race", "hold", "threshold") if key not in found]
    if missing:
        raise BlockError(f"core offset: no {', '.join(missing)} in the log")
    low, high = found["bracket"]
    if not (-BRACKET_MV < low < high < BRACKET_MV):
        raise BlockError(f"core offset: the trip point left the search window ({low:+.3f} to {high:+.3f} mV)")
    race = found["race"][0]
    if not 0 < race < 48.8:
        raise BlockError(f"core offset: no decision within the half cycle (race {race:.2f} ns)")
    hold = found["hold"][0]
    if not 0 < hold < 30:
        raise BlockError(f"core offset: rdy released {hold:.2f} ns after cmp_clk fell, outside 0 to 30 ns")
    threshold = found["threshold"][0]
    if not -BRACKET_MV < threshold < BRACKET_MV:
        raise BlockError(f"core offset: top plate {threshold:+.3f} mV from vcm at the trip point, "
                         f"outside the search window")
    return found["trip"][0], race, hold, threshold


# ----------------------------------------------------------------------------
# Comparator noise, discharge-path estimate
# ----------------------------------------------------------------------------

_DELAY = re.compile(rf"^line_delay_ns\s*=\s*({_NUMBER})\s*$")


def path_noise_uv(text, spectrum):
    """Noise of both lines (uV rms) and the line delay (ns) from the path deck.

    The discharge path's input-referred density is integrated as in the
    full estimate (flicker from one spectrum's bin, white to 1/(2 T_d)),
    and the two lines add in power.
    """
    delays = [float(m.group(1)) for m in map(_DELAY.match, (l.strip() for l in text.splitlines())) if m]
    if len(delays) != 1:
        raise BlockError(f"path noise: {len(delays)} line delays printed, expected one")
    delay = delays[0] * 1e-9
    if not 1e-9 < delay < 48.8e-9:
        raise BlockError(f"path noise: line delay {delays[0]:.3f} ns is out of range")
    try:
        data = noise.read_spectrum(spectrum, ("frequency", "inoise_spectrum"))
        power = noise.band_power(data["frequency"], data["inoise_spectrum"] ** 2,
                                 noise.F_LOW, 1 / (2 * delay))
    except noise.NoiseDataError as error:
        raise BlockError(f"path noise: {error}") from None
    return math.sqrt(2 * power) * 1e6, delays[0]
