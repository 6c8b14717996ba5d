# ============================================================================
# comparator_corners.py    Comparator noise and decision time per corner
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
PLOT = ROOT / "doc" / "plots" / "comparator_corners.png"


def figure_of(path, name):
    if not path.is_file():
        sys.exit(f"{path}: missing, run signoff run on both configurations first")
    values = re.findall(rf"^{name}\s*=\s*([-+\d.eE]+)\s*$", path.read_text(), re.MULTILINE)
    if len(values) != 1:
        sys.exit(f"{path}: {len(values)} values of {name}, expected one")
    return float(values[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=SIGNOFF, help="signoff output folder")
    runs = parser.parse_args().runs
    noise_runs = runs / "saflo" / "spec" / "comparator_noise"
    line_runs = runs / "comparator" / "spec" / "comparator_line"
    noise = [figure_of(noise_runs / c / "post.log", "vn_uv") for c in CORNERS]
    decision = [figure_of(line_runs / c / "run.log", "decision_ns") for c in CORNERS]
    delay = [figure_of(line_runs / c / "run.log", "line_delay_ns") for c in CORNERS]

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.0), dpi=110)
    left.bar(CORNERS, noise, color="tab:blue")
    left.axhline(500, color="grey", linewidth=0.8)
    left.set_ylabel("input noise (uV rms)")
    left.set_title("Noise, .noise estimate", fontsize=9)
    for x, value in enumerate(noise):
        left.text(x, value + 8, f"{value:.0f}", ha="center", fontsize=7)

    positions = range(len(CORNERS))
    right.bar([p - 0.2 for p in positions], delay, width=0.4, label="slower line end")
    right.bar([p + 0.2 for p in positions], decision, width=0.4, label="rdy")
    right.set_xticks(list(positions), CORNERS)
    right.axhline(40, color="grey", linewidth=0.8)
    right.set_ylabel("from clk (ns)")
    right.set_title("Decision at 0.3 mV", fontsize=9)
    right.legend(fontsize=7, loc="lower right")
    figure.text(0.01, 0.01, "signoff run signoff/saflo.toml (comparator_noise) and signoff/comparator.toml "
                "(comparator_line); extracted layout, no mismatch", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(PLOT)
    print(f"wrote {PLOT}")


if __name__ == "__main__":
    main()
