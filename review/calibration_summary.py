#!/usr/bin/env python3
# ============================================================================
# calibration_summary.py    Calibration samples: yields, DNL, INL, sine
# ============================================================================

"""Tables of the calibration bench's samples from signoff sim run folders.

``repair DESIGN VARIANT`` compares the design's samples with those of a
variant, and ``dynamic --power-log LOG RUN ...`` gives the sine's figures
of each run with the Walden figure of merit from a staircase's power.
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


def read_run(run, corner):
    """Figures of every sample of one corner, by seed."""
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


def core_power_uw(text, source):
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
            f"{len(changed)} solved samples"]


def table(samples, rows, worst):
    lines = [f"{'figure':<44} {'median':>9} {'worst':>9} {'seed':>5}"]
    for name, label in rows:
        median, value, seed = median_and_worst(*column(samples, name), worst)
        lines.append(f"{label:<44} {median:9.3f} {value:9.3f} {seed:5d}")
    return lines


def repair(design, variant, corner):
    lines = []
    for title, run in (("design", design), ("512 LSB bank one unit short", variant)):
        samples = read_run(run, corner)
        lines += [f"== {title} at {corner} ({run})"] + yields(samples)
        lines += table(samples, LINEARITY, "max") + [""]
    return lines


def dynamic(runs, corners, power_uw):
    lines = [f"core power at tt {power_uw:.2f} uW (staircase, converter without logic and pixel)", ""]
    for run, corner in zip(runs, corners):
        samples = read_run(run, corner)
        lines += [f"== {corner} ({run}), {len(samples)} samples"]
        lines += table(samples, DYNAMIC, "min")
        for name in ("enob_raw", "enob"):
            median, value, _ = median_and_worst(*column(samples, name), "min")
            fom = [power_uw * 1e-6 / (2 ** bits * SAMPLE_RATE) * 1e15 for bits in (median, value)]
            lines.append(f"Walden figure of merit from {name}: {fom[0]:.1f} fJ per step at the "
                         f"median, {fom[1]:.1f} at the worst")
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
    second.add_argument("--power-log", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "repair":
            lines = repair(arguments.design, arguments.variant, arguments.corner)
        else:
            if len(arguments.corners) != len(arguments.runs):
                raise SummaryError("give one corner for every run")
            log = arguments.power_log
            if not log.is_file():
                raise SummaryError(f"{log}: missing")
            lines = dynamic(arguments.runs, arguments.corners, core_power_uw(log.read_text(), log))
    except SummaryError as error:
        sys.exit(f"calibration_summary: {error}")
    print("\n".join(lines).rstrip())


if __name__ == "__main__":
    main()
