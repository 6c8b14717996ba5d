# ============================================================================
# staircase_error.py    Staircase error from the best-fit line, three corners
# ============================================================================

import re
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
SIGNOFF = ROOT / "build" / "signoff"
CORNERS = ("tt", "ss_cold", "ff_hot")
PLOT = ROOT / "doc" / "plots" / "staircase_error.png"
ROW = re.compile(r"^\s*(\d+)\s+(\d+)\s+([\d.]+)\s+([\d.]+)\s+([-+\d.]+)\s+(\d+)\s+([-+\d.]+)\s+([\d.]+)\s+([\d.]+)\s*$")


def read_levels(runs, corner):
    """Column voltage and fit error of each level."""
    path = runs / "saflo" / "spec" / "staircase" / corner / "command.log"
    if not path.is_file():
        sys.exit(f"{path}: missing, run signoff run signoff/saflo.toml first")
    levels = []
    for line in path.read_text().splitlines():
        if line.startswith("Model on the sampled levels"):
            break
        match = ROW.match(line)
        if match:
            levels.append((float(match.group(4)), float(match.group(7))))
    if len(levels) != 8:
        sys.exit(f"{path}: {len(levels)} staircase levels read, expected 8")
    return levels


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=SIGNOFF, help="signoff output folder")
    runs = parser.parse_args().runs
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=110)
    styles = (("tab:blue", "o", "-", 9), ("tab:red", "s", "--", 6), ("tab:green", "^", ":", 6))
    for corner, (colour, marker, line, size) in zip(CORNERS, styles):
        levels = read_levels(runs, corner)
        axes.plot([v for v, _ in levels], [e for _, e in levels], marker=marker, markersize=size,
                  markerfacecolor="none" if marker == "o" else colour, linestyle=line, color=colour,
                  label=f"{corner}, code less best-fit line")
    axes.axhline(1, color="grey", linewidth=0.8)
    axes.axhline(-1, color="grey", linewidth=0.8)
    axes.axhspan(-0.5, 0.5, color="0.93")
    axes.set_xlabel("column voltage at the sampling instant (V)")
    axes.set_ylabel("error (LSB)")
    axes.set_ylim(-1.2, 1.2)
    axes.set_title("Staircase error, transistors with the extracted comparator and array", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.text(0.01, 0.01, "signoff run signoff/saflo.toml, bench staircase (build/signoff/saflo); "
                "limit 1 LSB, shaded band: quantization of single conversions", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(PLOT)
    print(f"wrote {PLOT}")


if __name__ == "__main__":
    main()
