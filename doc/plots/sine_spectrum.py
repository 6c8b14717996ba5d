# ============================================================================
# sine_spectrum.py    Sine spectrum of the median calibration sample
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "review" / "calibration" / "ss_cold"
PLOT = ROOT / "doc" / "plots" / "sine_spectrum.png"
SAMPLE_RATE = 640e3
COUNT = 4096

_SNDR = re.compile(r"^sndr_db = (\S+)$", re.MULTILINE)


def median_sample(runs):
    """Folder of the sample whose calibrated SNDR is the median, and that SNDR."""
    folders = sorted((runs / "spec" / "calibration").glob("*_sample_*"))
    found = []
    for folder in folders:
        log = folder / "command.log"
        if not log.is_file():
            sys.exit(f"{log}: missing")
        match = _SNDR.search(log.read_text())
        if match:
            found.append((float(match.group(1)), folder))
    if not found:
        sys.exit(f"{runs}: no calibration sample with a calibrated SNDR, run make review-dynamic first")
    found.sort()
    return found[len(found) // 2]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=RUNS, help="signoff sim output folder")
    parser.add_argument("--out", type=Path, default=PLOT, help="plot to write")
    parser.add_argument("--title", default="", help="what the runs are, for the title")
    parser.add_argument("--target", default="make review-dynamic", help="make target of the runs")
    arguments = parser.parse_args()
    runs = arguments.runs
    sndr, folder = median_sample(runs)
    table = np.loadtxt(folder / "sine_spectrum.txt")
    if table.ndim != 2 or table.shape != (COUNT // 2 + 1, 3):
        sys.exit(f"{folder / 'sine_spectrum.txt'}: not a spectrum of {COUNT} conversions before and after")
    frequency = table[1:, 0] * SAMPLE_RATE / COUNT / 1e3

    figure, axes = plt.subplots(2, 1, figsize=(7.2, 4.4), dpi=110, sharex=True)
    for axis, values, label in ((axes[0], table[1:, 1], "before calibration"),
                                (axes[1], table[1:, 2], "after calibration")):
        axis.plot(frequency, np.maximum(values, -160), linewidth=0.6)
        axis.set_ylim(-140, 5)
        axis.set_ylabel("dBFS")
        axis.set_title(label, fontsize=9)
        axis.grid(linewidth=0.3)
    axes[1].set_xlabel("frequency (kHz)")
    seed = folder.name.rsplit("_", 1)[1]
    corner = folder.name.split("_sample_")[0]
    title = f"{arguments.title}\n" if arguments.title else ""
    figure.suptitle(f"{title}{COUNT} conversions at 640 kS/s, seed {seed} at {corner}, "
                    f"median calibrated SNDR {sndr:.2f} dB", fontsize=9)
    figure.text(0.01, 0.01, f"{arguments.target} ({runs}); model with the sample's array run "
                "and noise, no window", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
