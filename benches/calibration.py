#!/usr/bin/env python3
# ============================================================================
# calibration.py    Calibration bench: array run, model ramp, tester solve
# ============================================================================

import os
import subprocess
import sys
import time
from pathlib import Path

# one core a sample, since signoff runs the samples side by side
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saflo import blocks  # noqa: E402
from saflo import model  # noqa: E402
from saflo import spectrum  # noqa: E402
from saflo import tester  # noqa: E402

LSB_V = 1.2 / 1024

# Ramp from 8 LSB below code 0 to 8 LSB above code 1055, in four sweeps of
# 1/32 LSB steps, each shifted by 1/128 LSB. Normal and forced conversions
# alternate, so every code gets 64 normal hits. A sweep has an odd number of
# steps, so that each sweep starts on the other kind and every step gets
# two conversions of each kind; with an even number every sweep would put
# the normal conversions on the same steps. Both DNL densities take the
# normal conversions only, because a forced conversion that reaches the top
# of its lower bits cannot be told from a saturated one and is dropped,
# which would starve every code just below a multiple of 64.
RAMP_LOW = -8.0
RAMP_HIGH = 1064.0
RAMP_STEP = 1 / 32
SWEEPS = 4

# Held inputs in 1/16 LSB steps from 1 LSB below to 2 LSB above the lower
# transition of a code near mid-scale, 128 conversions each
NOISE_CODE = 528
NOISE_STEPS = 49
NOISE_REPEATS = 128

# Coherent sine on the held column near full scale, at the top of the
# Doppler band (127 cycles in 4096 conversions, 19.84 kHz at 640 kS/s)
SAMPLE_RATE = 640e3
SINE_COUNT = 4096
SINE_FREQUENCY = 20e3
SINE_DBFS = -0.5

# No decision of the model depends on the hold once it is positive, because
# the logic samples at the edge on which cmp_clk falls. 1 ns is the least
# hold that the conversion timing asks of the arbiter.
HOLD_NS = 1.0


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"calibration: {name} is not set; run this bench through signoff")
    return value


def volts(code_units):
    """Column voltage of an input in code units, 0.3 V being code 16."""
    return 0.3 + (np.asarray(code_units, dtype=float) - 16) * LSB_V


def ramp():
    count = int(round((RAMP_HIGH - RAMP_LOW) / RAMP_STEP))
    steps = RAMP_LOW + RAMP_STEP * np.arange(count + 1 - count % 2)
    return np.concatenate([steps + sweep * RAMP_STEP / SWEEPS for sweep in range(SWEEPS)])


def sine():
    """Inputs in code units of a coherent sine about mid-span, and its cycles."""
    cycles = spectrum.coherent_cycles(SINE_COUNT, SINE_FREQUENCY / SAMPLE_RATE)
    amplitude = spectrum.FULL_SCALE * 10 ** (SINE_DBFS / 20)
    return spectrum.sine_input(SINE_COUNT, cycles, amplitude, spectrum.SPAN_CENTRE), cycles


def held_inputs(vin, codes):
    """Held inputs about the lower transition of the code nearest mid-scale whose
    width in the ramp is within 20 % of the mean, so that a converter that
    skips codes still offers a transition to fit."""
    x = tester.input_lsb(vin)
    hits = np.bincount(codes, minlength=1056)
    density = len(codes) / (RAMP_HIGH - RAMP_LOW)
    for code in sorted(range(17, 1039), key=lambda k: abs(k - NOISE_CODE)):
        if abs(hits[code] / density - 1) < 0.2 and abs(hits[code - 1] / density - 1) < 0.2:
            lower = float(np.mean(x[codes == code])) - hits[code] / (2 * density)
            levels = lower - 1 + np.arange(NOISE_STEPS) / 16
            return np.repeat(levels, NOISE_REPEATS)
    raise tester.MeasurementError("the ramp has no pair of codes of about one LSB to hold inputs at")


def span_codes(vin, codes):
    """Calibrated codes at the two ends of the 0.3 V to 1.5 V span.

    The calibrated code table numbers its codes in turn, so a converter
    that skips codes ends short of 1039; the DNL is then taken over the
    codes that the span really reaches, where the skipped codes show as
    wide ones.
    """
    ends = []
    for low in (0.3, 1.5 - LSB_V):
        inside = (vin >= low) & (vin < low + LSB_V)
        if not np.any(inside):
            raise tester.MeasurementError(f"the ramp has no conversion within an LSB above {low:.4f} V")
        values, counts = np.unique(codes[inside], return_counts=True)
        ends.append(int(values[np.argmax(counts)]))
    if ends[1] - ends[0] < 2:
        raise tester.MeasurementError(f"the span reaches calibrated codes {ends[0]} to {ends[1]} only")
    return ends[0], ends[1]


def tester_figures(data, held_vin, held_codes, sine_data=None, cycles=None):
    """The tester procedure on a ramp record and the codes of held inputs,
    and the spectra of a sine record before and after calibration.

    A solve that the tester refuses is a result: the sample then has no
    solved weights, no calibrated DNL and no calibrated spectrum, and it
    counts as failing.
    """
    normal = ~data.forced
    result = {"raw_dnl": tester.code_density_dnl(data.code[normal]),
              "noise": tester.noise_sigma(held_vin, held_codes),
              "refusal": None}
    result["raw_inl"] = tester.code_density_inl(result["raw_dnl"])
    if sine_data is not None:
        result["raw_sine"] = spectrum.analyse(sine_data.code, cycles, count=SINE_COUNT)
    try:
        weights, offset = tester.solve_weights(data.vin, data.raw, data.forced)
    except tester.Refusal as refusal:
        result["refusal"] = str(refusal)
        return result
    calibrated = tester.calibrated_code(data.raw[normal], weights, offset)
    first, last = span_codes(data.vin[normal], calibrated)
    dnl = tester.code_density_dnl(calibrated, first, last)
    result.update(weights=weights, offset=offset, first=first, last=last, dnl=dnl,
                  inl=tester.code_density_inl(dnl), changed=tester.codes_changed(weights, offset))
    if sine_data is not None:
        result["sine"] = spectrum.analyse(tester.calibrated_code(sine_data.raw, weights, offset),
                                          cycles, count=SINE_COUNT)
    return result


def figures(result, injected):
    """Figures of one sample, in the order printed; a refused sample has no
    weight error, no calibrated DNL, INL or spectrum, and its dnl_ok is 0."""
    raw_dnl_max = float(np.max(np.abs(result["raw_dnl"])))
    lines = {}
    if result["refusal"] is None:
        dnl_max = float(np.max(np.abs(result["dnl"])))
        lines["weight_err_lsb"] = f"{float(np.max(np.abs(result['weights'] - injected))):.4f}"
        lines["dnl_max_lsb"] = f"{dnl_max:.4f}"
        lines["dnl_ok"] = str(int(dnl_max <= 0.5))
        lines["inl_max_lsb"] = f"{float(np.max(np.abs(result['inl']))):.4f}"
        lines["codes_changed"] = str(result["changed"])
    else:
        lines["dnl_ok"] = "0"
    lines["refused"] = str(int(result["refusal"] is not None))
    lines["raw_dnl_max_lsb"] = f"{raw_dnl_max:.4f}"
    lines["raw_dnl_ok"] = str(int(raw_dnl_max <= 0.5))
    lines["raw_inl_max_lsb"] = f"{float(np.max(np.abs(result['raw_inl']))):.4f}"
    # the injected weights' own DNL, with no noise and unlimited hits
    lines["raw_dnl_noiseless_lsb"] = f"{float(np.max(np.abs(tester.transfer_dnl(injected)))):.4f}"
    for key, suffix in (("raw_sine", "_raw"), ("sine", "")):
        if key in result:
            figures_of = result[key]
            lines[f"sndr{suffix}_db"] = f"{figures_of.sndr_db:.2f}"
            lines[f"enob{suffix}"] = f"{figures_of.enob:.3f}"
            lines[f"sfdr{suffix}_db"] = f"{figures_of.sfdr_db:.2f}"
    return lines


def git_commit():
    """The project's commit, marked dirty where its files differ from it."""
    try:
        # no optional index lock, since the samples run side by side
        found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                               capture_output=True, text=True, timeout=30,
                               env=dict(os.environ, GIT_OPTIONAL_LOCKS="0"))
    except (OSError, subprocess.TimeoutExpired):
        return "unknown (git did not run)"
    return found.stdout.strip() if found.returncode == 0 else "unknown (not a git work tree)"


def write_solution(path, corner, seed, injected, weights, offset):
    """Injected and solved weights and the solved offset, at full precision."""
    lines = ["# Solved weights of one calibration sample, written by benches/calibration.py",
             f"# corner {corner}, seed {seed}, commit {git_commit()}",
             "# decision, injected and solved weight in input LSB; last line the solved offset"]
    for (_, name, _), value, solved in zip(blocks.BANKS, injected, weights):
        lines.append(f"{name[4:]} {float(value)!r} {float(solved)!r}")
    lines.append(f"offset - {float(offset)!r}")
    path.write_text("\n".join(lines) + "\n")


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = environment("SIGNOFF_VDD")
    temp = float(environment("SIGNOFF_TEMP"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    started = time.monotonic()

    # Block runs: the array with this sample's mismatch, and the comparator
    # noise as its discharge-path estimate, the cheapest that holds the full
    # estimate (182.8 against 183.7 uV at ss_cold)
    tokens = {"HEADER": header, "NETLIST": netlist, "ROOT": str(ROOT), "VDD": vdd,
              "SPECTRUM": folder / "noise_path.txt"}
    try:
        deck = blocks.fill(ROOT / "benches" / "calibration_blocks.sp", tokens,
                           folder / "calibration_blocks.sp")
        output = blocks.run(deck, folder / "calibration_blocks.log")
        caps = blocks.plate_capacitances(output)
        noise_uv, line_delay_ns = blocks.path_noise_uv(output, folder / "noise_path.txt")
    except blocks.BlockError as error:
        sys.exit(f"calibration: {error}")
    block_time = time.monotonic() - started

    # The offset only shifts the ramp, and the tester solves it as its
    # offset term, so the model runs without the core-level offset run.
    parameters = dict(caps, offset_mv=0.0, noise_uv=noise_uv, temp_c=temp,
                      decision_ns=line_delay_ns, hold_ns=HOLD_NS)
    injected = blocks.input_weights(caps)
    gain = blocks.attenuation(caps)
    total_cap = sum(caps.values()) * 1e-15
    ktc_uv = np.sqrt(1.380649e-23 * (temp + 273.15) / total_cap) * 1e6
    injected_noise_lsb = np.hypot(noise_uv, ktc_uv) * 1e-6 / gain / LSB_V

    # Ramp in test mode on one held column, then the held inputs
    try:
        start = time.monotonic()
        _, record = model.run(folder, "ramp", volts(ramp()), parameters, seed=seed + 1,
                              test_mode=True, col_hold=True, quiet=True)
        ramp_time = time.monotonic() - start
        data = tester.read_record(record)
        normal = ~data.forced
        output, _ = model.run(folder, "noise", volts(held_inputs(data.vin[normal], data.code[normal])),
                              parameters, seed=seed + 2, col_hold=True)
        held = model.conversions(output)

        # The sine in normal mode, whose record takes the decisions off the SAR register
        inputs, cycles = sine()
        _, record = model.run(folder, "sine", volts(inputs), parameters, seed=seed + 3,
                              col_hold=True, quiet=True, record=True)
        sine_data = tester.read_record(record, test_mode=False)
    except (model.ModelError, tester.RecordError, tester.MeasurementError,
            spectrum.MeasurementError) as error:
        sys.exit(f"calibration: {error}")

    # Tester procedure
    try:
        result = tester_figures(data, np.array([v for v, _, _ in held]),
                                np.array([k for _, k, _ in held]), sine_data, cycles)
    except (tester.RecordError, tester.MeasurementError, spectrum.MeasurementError) as error:
        sys.exit(f"calibration: {error}")

    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"Calibration at {corner}, seed {seed or 'nominal'}")
    print(f"array: attenuation {gain:.4f}, top-plate parasitic {caps['cap_parasitic']:.1f} fF; "
          f"comparator noise {noise_uv:.1f} uV (discharge path, line delay {line_delay_ns:.2f} ns), "
          f"kT/C {ktc_uv:.1f} uV on the top plate")
    print(f"ramp: {len(data.vin)} test-mode conversions, {int(np.sum(normal))} normal ones "
          f"for the densities, {np.sum(normal) / (RAMP_HIGH - RAMP_LOW):.1f} hits a code")
    if result["refusal"] is None:
        weights, offset = result["weights"], result["offset"]
        print("bit   injected LSB   solved LSB   error LSB")
        for (_, name, _), value, solved in zip(blocks.BANKS, injected, weights):
            print(f"{name[4:]:>4}   {value:12.4f}   {solved:10.4f}   {solved - value:+9.4f}")
        print(f"solved offset {offset:+.3f} LSB; calibrated DNL over codes "
              f"{result['first']} to {result['last']}")
        write_solution(folder / "solved_weights.txt", corner, seed, injected, weights, offset)
    else:
        print(f"refused by the tester: {result['refusal']}; the sample counts as failing")
    print(f"noise injected {injected_noise_lsb:.4f} LSB, measured by the tester {result['noise']:.4f} LSB")
    print(f"sine: {SINE_COUNT} normal conversions at {SAMPLE_RATE / 1e3:.0f} kS/s, {cycles} cycles "
          f"({cycles * SAMPLE_RATE / SINE_COUNT / 1e3:.2f} kHz), "
          f"{result['raw_sine'].signal_dbfs:+.2f} dBFS")
    print(f"block runs {block_time:.1f} s, ramp {ramp_time:.1f} s, "
          f"whole sample {time.monotonic() - started:.1f} s")

    # per-code DNL for the datasheet's plot
    codes = np.arange(tester.FIRST_CODE, tester.LAST_CODE + 1)
    np.savetxt(folder / "dnl_raw.txt", np.column_stack([codes, result["raw_dnl"]]), fmt="%d %.5f",
               header="code dnl_lsb")
    if result["refusal"] is None:
        np.savetxt(folder / "dnl_calibrated.txt",
                   np.column_stack([np.arange(result["first"], result["last"] + 1), result["dnl"]]),
                   fmt="%d %.5f", header="code dnl_lsb")

    bins = np.arange(SINE_COUNT // 2 + 1)
    columns = [bins, result["raw_sine"].spectrum_dbfs]
    if result["refusal"] is None:
        columns.append(result["sine"].spectrum_dbfs)
    np.savetxt(folder / "sine_spectrum.txt", np.column_stack(columns), fmt="%.4f",
               header="bin raw_dbfs" + (" calibrated_dbfs" if len(columns) == 3 else ""))

    for name, value in figures(result, injected).items():
        print(f"{name} = {value}")
    print(f"noise_injected_lsb = {injected_noise_lsb:.4f}")
    print(f"noise_measured_lsb = {result['noise']:.4f}")


if __name__ == "__main__":
    main()
