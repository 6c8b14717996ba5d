# ============================================================================
# noise.py    Comparator input noise from .noise and .tran data
# ============================================================================

"""Input-referred noise of the time-domain comparator.

ngspice devices are silent in a transient, so the figure is an estimate built
from small-signal .noise spectra at frozen operating points and from line
timing taken in a .tran of the same deck. Run as ``python3 -m saflo.noise``
from the project root; it reads the files that benches/comparator_noise.sp
wrote into $SIGNOFF_DIR and prints ``vn_uv = ...``.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

F_LOW = 156.0          # one 256-point spectrum of the imager

PATH_FILE = "noise_path.txt"
SENSE_FILE = "noise_sense.txt"
ARBITER_FILE = "noise_arbiter.txt"
TIMING_FILE = "timing.txt"

TIMING_KEYS = ("stages", "line_delay_s", "dtdv_s_per_v", "slope_x_v_per_s",
               "slope_end_v_per_s")


class NoiseDataError(Exception):
    pass


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def read_spectrum(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise NoiseDataError(f"{path}: file is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise NoiseDataError(f"{path}: fewer than two data rows")

    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise NoiseDataError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise NoiseDataError(f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseDataError(f"{path}: line {number} is not numeric") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise NoiseDataError(f"{path}: holds a non-finite value")
    return {name: table[:, header.index(name)] for name in columns}


def read_timing(path):
    """Scalars written by the deck, one 'name value' pair a line."""
    path = Path(path)
    if not path.is_file():
        raise NoiseDataError(f"{path}: file is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise NoiseDataError(f"{path}: line {number} is not 'name value'")
        try:
            value = float(fields[1])
        except ValueError:
            raise NoiseDataError(f"{path}: line {number} value '{fields[1]}' is not numeric") from None
        if not math.isfinite(value):
            raise NoiseDataError(f"{path}: {fields[0]} is not finite")
        values[fields[0]] = value
    missing = [key for key in TIMING_KEYS if key not in values]
    if missing:
        raise NoiseDataError(f"{path}: no value for {', '.join(missing)}")
    for key in TIMING_KEYS:
        if values[key] <= 0:
            raise NoiseDataError(f"{path}: {key} = {values[key]} must be positive")
    return values


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def band_power(freq, density, f_low, f_high):
    """Integral of a one-sided density (unit^2/Hz) from f_low to f_high.

    Between points the density is taken as a power law, which is exact for
    white and for 1/f noise. The band must lie inside the data.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or freq.size != density.size:
        raise NoiseDataError("spectrum is empty or its columns differ in length")
    if not f_low < f_high:
        raise NoiseDataError(f"band edges out of order: {f_low:g} Hz to {f_high:g} Hz")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise NoiseDataError("frequencies must be positive and rising")
    if np.any(density <= 0):
        raise NoiseDataError("spectral density must be positive")
    if f_low < freq[0] * (1 - 1e-9) or f_high > freq[-1] * (1 + 1e-9):
        raise NoiseDataError(
            f"band {f_low:g} to {f_high:g} Hz reaches outside the data, "
            f"{freq[0]:g} to {freq[-1]:g} Hz")

    log_f = np.log(freq)
    log_s = np.log(density)
    inside = (freq > f_low) & (freq < f_high)
    points = np.concatenate(([math.log(f_low)], log_f[inside], [math.log(f_high)]))
    levels = np.interp(points, log_f, log_s)

    total = 0.0
    for k in range(points.size - 1):
        f0 = math.exp(points[k])
        ratio = math.exp(points[k + 1] - points[k])
        slope = (levels[k + 1] - levels[k]) / (points[k + 1] - points[k])
        s0 = math.exp(levels[k])
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(ratio)
        else:
            total += s0 * f0 * (ratio ** (slope + 1) - 1) / (slope + 1)
    return total


def referred_rms(spectrum):
    """Rms noise at a gain stage's input: whole-band output noise over DC gain."""
    freq = spectrum["frequency"]
    onoise = spectrum["onoise_spectrum"]
    inoise = spectrum["inoise_spectrum"]
    gain = onoise[0] / inoise[0]
    output = band_power(freq, onoise ** 2, freq[0], freq[-1])
    return math.sqrt(output) / gain


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def estimate(folder):
    """Figures in volts and seconds from the files in one run folder."""
    folder = Path(folder)
    timing = read_timing(folder / TIMING_FILE)
    columns = ("frequency", "onoise_spectrum", "inoise_spectrum")
    path = read_spectrum(folder / PATH_FILE, columns)
    sense = read_spectrum(folder / SENSE_FILE, columns)
    arbiter = read_spectrum(folder / ARBITER_FILE, columns)

    # Discharge path, averaged over the line. Flicker is taken over the
    # same band as one device, which is conservative: it is independent in
    # the eight input devices of a line.
    f_high = 1 / (2 * timing["line_delay_s"])
    path_sq = band_power(path["frequency"], path["inoise_spectrum"] ** 2, F_LOW, f_high)

    # timing noise, referred through dT/dVin
    dtdv = timing["dtdv_s_per_v"]
    sense_v = referred_rms(sense) / timing["slope_x_v_per_s"] / dtdv
    arbiter_v = referred_rms(arbiter) / timing["slope_end_v_per_s"] / dtdv
    line_sq = path_sq + timing["stages"] * sense_v ** 2 + arbiter_v ** 2

    return {
        "vn": math.sqrt(2 * line_sq),
        "path": math.sqrt(path_sq),
        "sense": math.sqrt(timing["stages"]) * sense_v,
        "arbiter": arbiter_v,
        "f_high": f_high,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = estimate(folder)
    except NoiseDataError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"vn_uv = {figures['vn'] * 1e6:.2f}")
    print(f"vn_path_uv = {figures['path'] * 1e6:.2f}")
    print(f"vn_sense_uv = {figures['sense'] * 1e6:.3f}")
    print(f"vn_arbiter_uv = {figures['arbiter'] * 1e6:.4f}")
    print(f"band_mhz = {figures['f_high'] * 1e-6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
