# ============================================================================
# comparator_decision.py    Decision time against input, three corners
# ============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "signoff"
CORNERS = ("tt", "ss_cold", "ff_hot")
PLOT = ROOT / "doc" / "plots" / "comparator_decision.png"
SCALE = {"m": 1e-3, "u": 1e-6}


def number(field):
    """A value as ngspice echoes it, with or without a scale suffix."""
    if field[-1] in SCALE:
        return float(field[:-1]) * SCALE[field[-1]]
    return float(field)


def read_sweep(corner):
    path = RUNS / f"sweep_{corner}" / "spec" / "comparator_sweep" / corner / "sweep.txt"
    if not path.is_file():
        sys.exit(f"{path}: missing, run: signoff sim doc/plots/plots.toml comparator_sweep "
                 f"--corner {corner} -j 2 --out build/signoff/sweep_{corner}")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["vdiff_v", "decision_s", "cmp_v"]:
        sys.exit(f"{path}: unexpected header {lines[0]!r}")
    rows = [[number(field) for field in line.split()] for line in lines[1:] if line.strip()]
    if len(rows) < 2:
        sys.exit(f"{path}: fewer than two points")
    return rows


def main():
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:red", "tab:green")):
        rows = read_sweep(corner)
        for sign, marker in ((1, "o"), (-1, "s")):
            side = sorted((abs(v) * 1e3, t * 1e9) for v, t, _ in rows if v * sign > 0)
            label = f"{corner}, inp {'above' if sign > 0 else 'below'} inn"
            axes.plot([v for v, _ in side], [t for _, t in side], marker=marker,
                      color=colour, linestyle="-" if sign > 0 else "--", label=label)
    axes.axvline(0.3, color="grey", linewidth=0.8)
    axes.axhline(30, color="grey", linewidth=0.8)
    axes.text(0.011, 29.3, "line budget at 0.3 mV", fontsize=7, color="grey")
    axes.set_xscale("log")
    axes.set_xlabel("|inp - inn| (mV)")
    axes.set_ylabel("clk to rdy (ns)")
    axes.set_title("Comparator decision time, extracted layout", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.text(0.01, 0.01, "signoff sim doc/plots/plots.toml comparator_sweep --corner tt, ss_cold, ff_hot "
                "(build/signoff/sweep_*); extracted layout, no mismatch", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(PLOT)
    print(f"wrote {PLOT}")


if __name__ == "__main__":
    main()
