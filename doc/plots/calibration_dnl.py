# ============================================================================
# calibration_dnl.py    DNL before and after calibration, every sample
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
SIGNOFF = ROOT / "build" / "signoff"
PLOT = ROOT / "doc" / "plots" / "calibration_dnl.png"


def read_samples(runs, name):
    """Largest DNL of each sample and the envelope over samples, per code."""
    folder = runs / "saflo" / "spec" / "calibration"
    folders = sorted(folder.glob("ss_cold_sample_*"))
    if not folders:
        sys.exit(f"{folder}: no calibration samples, run signoff run signoff/saflo.toml first")
    largest, tables = [], []
    for folder in folders:
        path = folder / name
        if not path.is_file():
            sys.exit(f"{path}: missing")
        table = np.loadtxt(path)
        if table.ndim != 2 or table.shape[1] != 2 or len(table) < 100:
            sys.exit(f"{path}: not a table of codes and DNL")
        tables.append(table)
        largest.append(float(np.max(np.abs(table[:, 1]))))
    return np.array(largest), tables


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=SIGNOFF, help="signoff output folder")
    runs = parser.parse_args().runs
    raw, raw_tables = read_samples(runs, "dnl_raw.txt")
    calibrated, calibrated_tables = read_samples(runs, "dnl_calibrated.txt")

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=110)
    bins = np.linspace(0, max(1.0, raw.max(), calibrated.max()) * 1.05, 40)
    left.hist(raw, bins=bins, alpha=0.6, label=f"before, {np.mean(raw <= 0.5):.1%} within 0.5")
    left.hist(calibrated, bins=bins, alpha=0.6, label=f"after, {np.mean(calibrated <= 0.5):.1%} within 0.5")
    left.axvline(0.5, color="grey", linewidth=0.8)
    left.set_xlabel("largest |DNL| of a sample (LSB)")
    left.set_ylabel("samples")
    left.legend(fontsize=7)
    left.set_title(f"{len(raw)} samples at ss_cold", fontsize=9)

    for tables, colour, label in ((raw_tables, "tab:blue", "before"), (calibrated_tables, "tab:orange", "after")):
        codes = tables[0][:, 0]
        same = [t for t in tables if len(t) == len(codes) and np.all(t[:, 0] == codes)]
        stack = np.array([t[:, 1] for t in same])
        right.fill_between(codes, stack.min(axis=0), stack.max(axis=0), color=colour, alpha=0.4,
                           label=f"{label}, envelope of {len(same)} samples")
    right.axhline(0.5, color="grey", linewidth=0.8)
    right.axhline(-0.5, color="grey", linewidth=0.8)
    right.set_xlabel("code")
    right.set_ylabel("DNL (LSB)")
    right.legend(fontsize=7)
    right.set_title("DNL by code density, model", fontsize=9)
    figure.text(0.01, 0.01, "signoff run signoff/saflo.toml, bench calibration (build/signoff/saflo); "
                "model with each sample's array run, 64 normal hits a code", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(PLOT)
    print(f"wrote {PLOT}")


if __name__ == "__main__":
    main()
