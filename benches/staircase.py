#!/usr/bin/env python3
# ============================================================================
# staircase.py    Staircase bench: pixel levels, whole-converter run, figures
# ============================================================================

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saflo import blocks  # noqa: E402
from saflo import model  # noqa: E402
from saflo import staircase as sc  # noqa: E402

TCLK = 1 / 10.24e6
CYCLES = 16
COLUMNS = 16
TRESET = 300e-9
SUPPLIES = ("vdda", "vrefp", "vrefn", "vcm")

# chosen by the convergence table in the design notes
OPTIONS = "reltol=1e-4 chgtol=1e-13 bypass=0 klu"


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"staircase: {name} is not set; run this bench through signoff")
    return value


def run_ngspice(deck, log):
    try:
        return blocks.run(deck, log)
    except blocks.BlockError as error:
        sys.exit(f"staircase: {error}")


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
    return sc.solve_gate_levels(data[:, 0], data[:, 1], column_levels())


# ----------------------------------------------------------------------------
# Transient
# ----------------------------------------------------------------------------

def sample_time(conversion):
    # The clock rises at TCLK/2 + n TCLK. The logic leaves reset two rising
    # edges after rst_n through its synchroniser and waits in c1, so the
    # warm-up conversion (number 0) samples five edges after rst_n rises.
    first_edge = math.ceil((TRESET - TCLK / 2) / TCLK)
    return TCLK / 2 + (first_edge + 5 + conversion * CYCLES) * TCLK


def column_levels():
    # Scan mode converts column 0 first: at 1.5 V it is the warm-up, so the
    # 0.3 V level on column 1 follows a full-scale fall of the array. Columns
    # 9 to 15 are not converted and load the mux at both ends of the span.
    levels = [sc.VREFP] + sc.target_levels()
    levels += [sc.VREFN if column % 2 else sc.VREFP for column in range(len(levels), COLUMNS)]
    return levels


def pixels(gates):
    lines = []
    for column, gate in enumerate(gates):
        lines.append(f"vvpix{column} vpix{column} 0 {{vpix}}")
        lines.append(f"vgate{column} gate_src{column} 0 {gate:.6f}")
        lines.append(f"rgate{column} gate_src{column} gate{column} 1k")
        lines.append(f"xpixel{column} gate{column} col{column} vpix{column} nbias 0 pixel_bench")
    return "\n".join(lines)


LOGIC_LINK = "saflo_sar.vvp"


def write_deck(folder, header, netlist, vdd, vpix, gates, options, source_ohms):
    template = (ROOT / "benches" / "staircase.sp").read_text()
    conversions = sc.LEVELS
    # the last code is strobed at c1 of the next conversion, 12 cycles after its sampling
    stop = sample_time(conversions) + 13 * TCLK
    vvp = ROOT / "build" / "saflo_sar.vvp"
    if not vvp.is_file():
        sys.exit(f"staircase: {vvp} is missing; run make first")
    # ngspice lowers the case of a path in sim_args, and Icarus then waits
    # for ever on a file it cannot open, so the logic is linked into the run
    # folder, where ngspice runs, under a name in lower case.
    link = folder / LOGIC_LINK
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    tokens = {
        "HEADER": header,
        "NETLIST": netlist,
        "ROOT": str(ROOT),
        "VVP": LOGIC_LINK,
        "OPTIONS": options,
        "RSOURCE": f"{source_ohms:g}",
        "TCLK": f"{TCLK:.9e}",
        "TRST": f"{TRESET:.6e}",
        "TSTOP": f"{stop:.6e}",
        "PIXELS": pixels(gates),
        "COLUMNS": " ".join(f"v(col{column})" for column in range(1, conversions + 1)),
        "PIXEL_SUPPLIES": " ".join(f"i(vvpix{column})" for column in range(1, conversions + 1)),
        "CONVERSIONS": str(conversions),
        "VDD": f"{vdd}",
        "VPIX": f"{vpix}",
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
# Model on the sampled levels
# ----------------------------------------------------------------------------

def start_block_runs(folder, header, netlist, vdd, nominal):
    tokens = {"HEADER": header, "NETLIST": netlist, "ROOT": str(ROOT), "VDD": vdd}
    array = blocks.fill(ROOT / "benches" / "array_weights.sp", tokens, folder / "array_weights.sp")
    runs = {"array": blocks.start(array, folder / "array_weights.log")}
    if nominal:
        offset = blocks.fill(ROOT / "benches" / "core_offset.sp", tokens, folder / "core_offset.sp")
        runs["offset"] = blocks.start(offset, folder / "core_offset.log")
    return runs


def model_levels(folder, runs, volts, codes):
    """The model's unquantized codes at the sampled levels, and its parameters."""
    caps = blocks.array_capacitances(blocks.finish(runs["array"]))
    trip_mv, race_ns, hold_ns, threshold_mv = blocks.core_offset(blocks.finish(runs["offset"]))
    parameters = dict(caps, offset_mv=blocks.model_offset_mv(trip_mv, caps), noise_uv=0.0,
                      temp_c=float(environment("SIGNOFF_TEMP")),
                      decision_ns=race_ns, hold_ns=hold_ns)
    start = time.monotonic()
    output, _ = model.run(folder, "model_staircase", volts, parameters, seed=1, noiseless=True, trace=True)
    elapsed = time.monotonic() - start
    converted = model.conversions(output)
    if len(converted) != len(volts):
        raise model.ModelError(f"the model converted {len(converted)} of {len(volts)} levels")
    unquantized = model.unquantized_codes(output, len(volts))
    parameters["trip_mv"] = trip_mv
    parameters["threshold_mv"] = threshold_mv
    return parameters, unquantized, [code for _, code, _ in converted], elapsed


def print_model_table(volts, codes, model_codes, unquantized, residues, threshold_mv):
    """Per level, the model against the transistors' codes; the worst continuous difference and its level.

    The transistors' unquantized code is the residue code plus the
    comparator's threshold over that level's top-plate step per LSB.
    """
    continuous = [value for value, _ in residues]
    thresholds = [1e-3 * threshold_mv / step for _, step in residues]
    differences = model.continuous_differences(unquantized, continuous, thresholds)
    worst, worst_level = model.continuous_error_lsb(unquantized, continuous, thresholds)
    distances = [model.bin_distance(u, int(k)) for u, k in zip(unquantized, codes)]
    print(f"transistors' unquantized code: residue code plus the threshold of {threshold_mv:+.3f} mV "
          f"on the top plate")
    print("level   column V   transistor code   model code   model unquantized   distance LSB"
          "   transistor unquantized   difference LSB")
    for number, (volt, code, mcode, value, distance, reference, threshold, difference) in enumerate(
            zip(volts, codes, model_codes, unquantized, distances, continuous, thresholds, differences), 1):
        print(f"{number:5d}   {volt:.6f}   {code:15d}   {mcode:10d}   {value:17.4f}   {distance:12.3f}"
              f"   {reference + threshold:22.4f}   {difference:+14.4f}")
    return worst, worst_level


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="SAFLO staircase bench")
    parser.add_argument("--options", default=OPTIONS,
                        help="transient options, for convergence runs outside sign-off")
    parser.add_argument("--source-ohms", type=float, default=100.0,
                        help="source resistance of vrefp, vrefn and vcm")
    arguments = parser.parse_args()

    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    vpix = float(environment("SIGNOFF_VPIX"))

    try:
        gates = solve_gates(folder, header, vpix)
    except sc.MeasurementError as error:
        sys.exit(f"staircase: {error}")

    # The model is judged against the transistors at the nominal corners
    # only, so mismatch samples skip the core-level offset run and the model.
    nominal = not os.environ.get("SIGNOFF_SEED")
    deck = write_deck(folder, header, netlist, vdd, vpix, gates, arguments.options,
                      arguments.source_ohms)
    try:
        runs = start_block_runs(folder, header, netlist, vdd, nominal)
    except blocks.BlockError as error:
        sys.exit(f"staircase: {error}")
    start = time.monotonic()
    output = run_ngspice(deck, folder / "staircase_run.log")
    elapsed = time.monotonic() - start

    try:
        samples, currents = sc.read_log(output, supplies=SUPPLIES)
        currents["vpix"] = sc.live_pixel_supply(output)
        residues = [sc.continuous_code(trials, top) for trials, top in sc.read_residues(output)]
        counts = sc.solver_counts(output)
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
    continuous = np.array([code for code, _ in residues])
    continuous_slope, continuous_intercept = sc.best_fit(volts, continuous)

    print(f"Staircase at {os.environ.get('SIGNOFF_CORNER', '?')}, scan mode, options {arguments.options}, "
          f"references and vcm through {arguments.source_ohms:g} Ohm")
    print("level   column   gate V     column V   target error mV   code   fit error LSB"
          "   continuous code   top per LSB mV")
    for number, (volt, code, target, (value, step)) in enumerate(
            zip(volts, codes, targets, residues), 1):
        error = code - (intercept + slope * volt)
        print(f"{number:5d}   {number:6d}   {gates[number]:.4f}   {volt:.6f}"
              f"   {1e3 * (volt - target):+15.3f}   {code:4d}   {error:+13.3f}"
              f"   {value:15.3f}   {1e3 * step:14.4f}")
    print(f"gain error {100 * sc.gain_error(volts, codes):+.3f} %")
    print(f"continuous code: gain error {100 * sc.gain_error(volts, continuous):+.4f} %, "
          f"offset {sc.offset_mv(volts, continuous - 0.5) / (1e3 * sc.LSB_V):+.3f} LSB")
    for name in ("vrefp", "vrefn", "vcm"):
        charge = currents[name][1] * CYCLES * TCLK
        print(f"{name} delivers {1e12 * -charge:+.3f} pC per conversion")
    print(f"transient took {elapsed / 60:.1f} min on one core, {counts['iterations']} Newton iterations, "
          f"{counts['accepted']} accepted and {counts['rejected']} rejected time points")

    power = sc.power_uw({name: currents[name] for name in SUPPLIES + ("vpix",)})
    print(f"inl_lsb = {sc.inl_lsb(volts, codes):.4f}")
    print(f"offset_mv = {sc.offset_mv(volts, codes):.4f}")
    print(f"power_uw = {power:.3f}")
    print(f"core_power_uw = {sc.power_uw({name: currents[name] for name in SUPPLIES}):.3f}")
    print(f"level_error_mv = {1e3 * float(np.max(np.abs(volts - targets))):.4f}")

    if not nominal:
        try:
            blocks.array_capacitances(blocks.finish(runs["array"]))
        except blocks.BlockError as error:
            sys.exit(f"staircase: {error}")
        print("mismatch sample: the core-level offset run and the model are skipped, "
              "because the model is judged at the nominal corners only")
        return

    try:
        parameters, unquantized, model_codes, model_time = model_levels(folder, runs, volts, codes)
    except (blocks.BlockError, model.ModelError) as error:
        sys.exit(f"staircase: {error}")
    print()
    print("Model on the sampled levels, noiseless")
    print(f"core-level trip point {parameters['trip_mv']:+.3f} mV, of which the array's MSB ratio "
          f"gives {parameters['trip_mv'] - parameters['offset_mv']:+.3f} mV, so the model's offset is "
          f"{parameters['offset_mv']:+.3f} mV")
    print(f"decision {parameters['decision_ns']:.2f} ns from the core-level run, hold {parameters['hold_ns']:.2f} ns, "
          f"attenuation {blocks.attenuation(parameters):.4f} from the array run")
    try:
        worst, worst_level = print_model_table(volts, codes, model_codes, unquantized, residues,
                                               parameters["threshold_mv"])
    except model.ModelError as error:
        sys.exit(f"staircase: {error}")
    print(f"model took {1e3 * model_time / len(volts):.2f} ms per conversion, "
          f"the transistors {elapsed / (len(volts) + 1):.1f} s")
    print(f"model_err_lsb = {model.model_error_lsb(unquantized, [int(k) for k in codes]):.4f}")
    print(f"model_continuous_lsb = {worst:.4f}")
    print(f"widest continuous difference at level {worst_level}")


if __name__ == "__main__":
    main()
