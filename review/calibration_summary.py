#!/usr/bin/env python3
# ============================================================================
# calibration_summary.py    Calibration samples: yields, DNL, INL, sine
# ============================================================================

"""Tables of the calibration bench's samples from signoff sim run folders.

``repair DESIGN VARIANT`` compares the design's samples with those of a
variant, and ``dynamic RUN ... --corners C ... --power-logs LOG ...`` gives
the sine's figures of each run with the Walden figure of merit from the
core power that the staircase at the same corner printed. Every run must
hold the given number of samples, each with its figures.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

SAMPLE_RATE = 640e3

_FIGURE = re.compile(r"^(\w+) = (\S+)$")
_CORE_POWER = re.compile(r"^core_power_uw = (\S+)$", re.MULTILINE)


class SummaryError(Exception):
    pass


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

def read_figures(text, source):
    """Figures that one sample printed as name = value."""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise SummaryError(f"{source}: {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise SummaryError(f"{source}: {name} = {value} is not a number") from None
        if not math.isfinite(figures[name]):
            raise SummaryError(f"{source}: {name} = {value} is not finite")
    if "dnl_ok" not in figures or "refused" not in figures:
        raise SummaryError(f"{source}: not a calibration sample, no dnl_ok or refused figure")
    return figures


def read_run(run, corner, count=None):
    """Figures of every sample of one corner, by seed; count samples if given."""
    folder = Path(run) / "spec" / "calibration"
    folders = list(folder.glob(f"{corner}_sample_*"))
    if not folders:
        raise SummaryError(f"{folder}: no {corner} samples")
    samples = {}
    for sample in folders:
        log = sample / "command.log"
        if not log.is_file():
            raise SummaryError(f"{log}: missing")
        seed = int(sample.name.rsplit("_", 1)[1])
        samples[seed] = read_figures(log.read_text(), log)
    if count is not None and len(samples) != count:
        raise SummaryError(f"{folder}: {len(samples)} {corner} samples, not {count}")
    return dict(sorted(samples.items()))


def column(samples, name):
    """A figure over the samples that printed it, with their seeds."""
    seeds = [seed for seed, figures in samples.items() if name in figures]
    return np.array(seeds, dtype=int), np.array([samples[seed][name] for seed in seeds])


def median_and_worst(seeds, values, worst):
    """Median, worst value and the seed of the worst; worst is 'max' or 'min'."""
    if len(values) == 0:
        raise SummaryError("no sample printed the figure")
    if worst not in ("max", "min"):
        raise SummaryError(f"worst must be max or min, not {worst}")
    index = int(np.argmax(values) if worst == "max" else np.argmin(values))
    return float(np.median(values)), float(values[index]), int(seeds[index])


def core_power_uw(text, source, corner=None):
    """Core power that a staircase log printed; at the given corner if one is given."""
    if corner is not None and not re.search(rf"^Staircase at {re.escape(corner)},", text, re.MULTILINE):
        raise SummaryError(f"{source}: not a staircase at {corner}")
    found = _CORE_POWER.findall(text)
    if len(found) != 1:
        raise SummaryError(f"{source}: expected one core_power_uw line, found {len(found)}")
    value = float(found[0])
    if not (math.isfinite(value) and value > 0):
        raise SummaryError(f"{source}: core power {found[0]} uW is not positive")
    return value


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

LINEARITY = (("raw_dnl_max_lsb", "largest |DNL| before calibration (LSB)"),
             ("dnl_max_lsb", "largest |DNL| after calibration (LSB)"),
             ("raw_dnl_noiseless_lsb", "largest |DNL| raw, noiseless (LSB)"),
             ("raw_inl_max_lsb", "largest |INL| before calibration (LSB)"),
             ("inl_max_lsb", "largest |INL| after calibration (LSB)"),
             ("codes_changed", "patterns whose code calibration changes"))

DYNAMIC = (("sndr_raw_db", "SNDR before calibration (dB)"),
           ("sndr_db", "SNDR after calibration (dB)"),
           ("enob_raw", "ENOB before calibration (bit)"),
           ("enob", "ENOB after calibration (bit)"),
           ("sfdr_raw_db", "SFDR before calibration (dB)"),
           ("sfdr_db", "SFDR after calibration (dB)"))


def yields(samples):
    count = len(samples)
    _, raw = column(samples, "raw_dnl_ok")
    _, calibrated = column(samples, "dnl_ok")
    _, refused = column(samples, "refused")
    _, changed = column(samples, "codes_changed")
    return [f"samples {count}, refused {int(refused.sum())}",
            f"raw DNL within 0.5 LSB in {int(raw.sum())} ({raw.mean():.1%}), "
            f"calibrated in {int(calibrated.sum())} ({calibrated.mean():.1%})",
            f"calibration changes no code in {int(np.sum(changed == 0))} of the "
            f"{len(changed)} solved samples"] + noiseless_yield(samples)


def noiseless_yield(samples):
    """How many samples' own weights keep DNL within 0.5 LSB with no noise, where printed."""
    seeds, values = column(samples, "raw_dnl_noiseless_lsb")
    if len(seeds) == 0:
        return []
    if len(seeds) != len(samples):
        raise SummaryError(f"raw_dnl_noiseless_lsb printed by {len(seeds)} of {len(samples)} samples")
    within = int(np.sum(values <= 0.5))
    return [f"raw DNL of the injected weights with no noise within 0.5 LSB in {within} ({within / len(values):.1%})"]


def table(samples, rows, worst):
    lines = [f"{'figure':<44} {'median':>9} {'worst':>9} {'seed':>5}"]
    for name, label in rows:
        median, value, seed = median_and_worst(*column(samples, name), worst)
        lines.append(f"{label:<44} {median:9.3f} {value:9.3f} {seed:5d}")
    return lines


def repair(design, variant, corner, count=None):
    lines = []
    for title, run in (("design", design), ("512 LSB bank one unit short", variant)):
        samples = read_run(run, corner, count)
        lines += [f"== {title} at {corner} ({run})"] + yields(samples)
        lines += table(samples, LINEARITY, "max") + table(samples, DYNAMIC, "min")[1:] + [""]
    return lines


def walden_fj(power_uw, enob):
    """Walden figure of merit, P / (2^ENOB fs), in fJ per conversion step."""
    return power_uw * 1e-6 / (2 ** enob * SAMPLE_RATE) * 1e15


def dynamic(runs, corners, powers_uw, count=None):
    """Sine figures of each run, with the figure of merit at that corner's core power."""
    if not len(runs) == len(corners) == len(powers_uw):
        raise SummaryError("give one corner and one core power for every run")
    lines = []
    for run, corner, power_uw in zip(runs, corners, powers_uw):
        samples = read_run(run, corner, count)
        lines += [f"== {corner} ({run}), core power {power_uw:.2f} uW "
                  f"(staircase at {corner}, converter without logic and pixel)"]
        lines += yields(samples) + table(samples, LINEARITY, "max") + table(samples, DYNAMIC, "min")[1:]
        for name in ("enob_raw", "enob"):
            median, value, _ = median_and_worst(*column(samples, name), "min")
            lines.append(f"Walden figure of merit from {name}: {walden_fj(power_uw, median):.1f} fJ per "
                         f"step at the median, {walden_fj(power_uw, value):.1f} at the worst")
        lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    first = commands.add_parser("repair")
    first.add_argument("design", type=Path)
    first.add_argument("variant", type=Path)
    first.add_argument("--corner", default="ss_cold")
    second = commands.add_parser("dynamic")
    second.add_argument("runs", type=Path, nargs="+")
    second.add_argument("--corners", nargs="+", required=True)
    second.add_argument("--power-logs", type=Path, nargs="+", required=True)
    for command in (first, second):
        command.add_argument("--samples", type=int, default=200, help="samples every run must hold")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "repair":
            lines = repair(arguments.design, arguments.variant, arguments.corner, arguments.samples)
        else:
            if len(arguments.power_logs) != len(arguments.corners):
                raise SummaryError("give one staircase log for every corner")
            powers = []
            for log, corner in zip(arguments.power_logs, arguments.corners):
                if not log.is_file():
                    raise SummaryError(f"{log}: missing")
                powers.append(core_power_uw(log.read_text(), log, corner))
            lines = dynamic(arguments.runs, arguments.corners, powers, arguments.samples)
    except SummaryError as error:
        sys.exit(f"calibration_summary: {error}")
    print("\n".join(lines).rstrip())


if __name__ == "__main__":
    main()
