#!/usr/bin/env python3
# ============================================================================
# staircase.py    Staircase bench: pixel levels, whole-converter run, figures
# ============================================================================

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saflo import staircase as sc  # noqa: E402

TCLK = 1 / 10.24e6
CYCLES = 16
LIVE_COLUMN = 6
TRESET = 300e-9
SUPPLIES = ("vdda", "vpix", "vrefp", "vrefn", "vcm")


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"staircase: {name} is not set; run this bench through signoff")
    return value


def run_ngspice(deck, log):
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=stream,
                                stderr=subprocess.STDOUT, cwd=deck.parent)
    output = log.read_text()
    if result.returncode != 0:
        sys.exit(f"staircase: ngspice failed on {deck.name} (exit {result.returncode}), see {log}")
    for line in output.splitlines():
        if "simulation(s) aborted" in line or "Timestep too small" in line:
            sys.exit(f"staircase: ngspice aborted {deck.name}: {line.strip()}")
    return output


# ----------------------------------------------------------------------------
# Pixel gate levels
# ----------------------------------------------------------------------------

def solve_gates(folder, header, vpix):
    sweep = folder / "pixel_sweep.txt"
    deck = folder / "pixel_solve.sp"
    deck.write_text(f"""SAFLO bench pixel: column voltage against gate
.include {header}
.include {ROOT}/benches/lib/pixel.spice
vvpix vpix 0 {{vpix}}
xbias nbias 0 pixel_bias
vgate gate 0 1
xpixel gate col vpix nbias 0 pixel_bench
.control
set num_threads=1
dc vgate 0.4 {vpix} 0.5m
wrdata {sweep} v(col)
.endc
.end
""")
    run_ngspice(deck, folder / "pixel_solve.log")
    try:
        data = np.loadtxt(sweep)
    except (OSError, ValueError) as error:
        sys.exit(f"staircase: cannot read the pixel sweep: {error}")
    if data.ndim != 2 or data.shape[1] < 2:
        sys.exit("staircase: the pixel sweep has no column data")
    return sc.solve_gate_levels(data[:, 0], data[:, 1], sc.target_levels())


# ----------------------------------------------------------------------------
# Transient
# ----------------------------------------------------------------------------

def sample_time(conversion):
    # The clock rises at TCLK/2 + n TCLK. The logic leaves reset two rising
    # edges after rst_n through its synchroniser and waits in c1, so the
    # warm-up conversion (number 0) samples five edges after rst_n rises.
    first_edge = math.ceil((TRESET - TCLK / 2) / TCLK)
    return TCLK / 2 + (first_edge + 5 + conversion * CYCLES) * TCLK


def gate_pwl(levels):
    # each level is applied at c9 of the conversion before its own, which
    # leaves the column more than 0.6 us to settle before it is sampled
    points = [(0.0, levels[0])]
    for number, level in enumerate(levels, start=1):
        step = sample_time(number) - 12 * TCLK
        points.append((step, points[-1][1]))
        points.append((step + 1e-9, level))
    return " ".join(f"{t:.6e} {v:.6f}" for t, v in points)


def other_columns():
    lines = []
    for column in range(16):
        if column == LIVE_COLUMN:
            continue
        # column 0 at 1.5 V: the warm-up after reset converts it, so the first
        # live conversion at 0.3 V follows a full-scale fall of the array
        level = 1.5 if column % 2 == 0 else 0.3
        lines.append(f"vcol{column} colsrc{column} 0 {level}")
        lines.append(f"rcol{column} colsrc{column} col{column} 5k")
    return "\n".join(lines)


def write_deck(folder, header, netlist, vdd, vpix, gates):
    template = (ROOT / "benches" / "staircase.sp").read_text()
    conversions = sc.LEVELS
    stop = sample_time(conversions + 1) + 2 * TCLK
    address = [(LIVE_COLUMN >> bit) & 1 for bit in range(4)]
    vvp = ROOT / "build" / "saflo_sar.vvp"
    if not vvp.is_file():
        sys.exit(f"staircase: {vvp} is missing; run make first")
    tokens = {
        "HEADER": header,
        "NETLIST": netlist,
        "ROOT": str(ROOT),
        "VVP": str(vvp),
        "TCLK": f"{TCLK:.9e}",
        "TRST": f"{TRESET:.6e}",
        "TSTOP": f"{stop:.6e}",
        "GATE_PWL": gate_pwl(gates),
        "OTHER_COLUMNS": other_columns(),
        "LIVE": str(LIVE_COLUMN),
        "CONVERSIONS": str(conversions),
        "VDD": f"{vdd}",
        "VPIX": f"{vpix}",
        "ADDR3": f"{address[3] * vdd}",
        "ADDR2": f"{address[2] * vdd}",
        "ADDR1": f"{address[1] * vdd}",
        "ADDR0": f"{address[0] * vdd}",
    }
    for key, value in tokens.items():
        template = template.replace(f"@{key}@", value)
    leftover = re.search(r"@[A-Z_0-9]+@", template)
    if leftover:
        sys.exit(f"staircase: unfilled token {leftover.group(0)} in the deck")
    deck = folder / "staircase_run.sp"
    deck.write_text(template)
    return deck


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    vpix = float(environment("SIGNOFF_VPIX"))

    try:
        gates = solve_gates(folder, header, vpix)
    except sc.MeasurementError as error:
        sys.exit(f"staircase: {error}")

    deck = write_deck(folder, header, netlist, vdd, vpix, gates)
    start = time.monotonic()
    output = run_ngspice(deck, folder / "staircase_run.log")
    elapsed = time.monotonic() - start

    try:
        samples, currents = sc.read_log(output, supplies=SUPPLIES)
    except sc.MeasurementError as error:
        sys.exit(f"staircase: {error}")

    for number, (instant, _, _) in enumerate(samples, start=1):
        if abs(instant - sample_time(number)) > 2 * TCLK:
            sys.exit(f"staircase: conversion {number} sampled at {instant * 1e9:.1f} ns, "
                     f"expected near {sample_time(number) * 1e9:.1f} ns")

    volts = np.array([s[1] for s in samples])
    codes = np.array([s[2] for s in samples])
    targets = np.array(sc.target_levels())
    slope, intercept = sc.best_fit(volts, codes)

    print(f"Staircase at {os.environ.get('SIGNOFF_CORNER', '?')}, live column {LIVE_COLUMN}")
    print("level   gate V     column V   target error mV   code   fit error LSB")
    for number, (gate, volt, code, target) in enumerate(zip(gates, volts, codes, targets), 1):
        error = code - (intercept + slope * volt)
        print(f"{number:5d}   {gate:.4f}   {volt:.6f}   {1e3 * (volt - target):+15.3f}"
              f"   {code:4d}   {error:+13.3f}")
    print(f"gain error {100 * sc.gain_error(volts, codes):+.3f} %")
    print(f"transient took {elapsed / 60:.1f} min on one core")

    power = sc.power_uw({name: currents[name] for name in SUPPLIES})
    print(f"inl_lsb = {sc.inl_lsb(volts, codes):.4f}")
    print(f"offset_mv = {sc.offset_mv(volts, codes):.4f}")
    print(f"power_uw = {power:.3f}")
    print(f"level_error_mv = {1e3 * float(np.max(np.abs(volts - targets))):.4f}")


if __name__ == "__main__":
    main()
