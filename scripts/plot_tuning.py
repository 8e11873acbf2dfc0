#!/usr/bin/env python3
"""Tuning curve from the table that the osc bench writes (tuning.csv in its run folder)."""
import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from coptra import spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default=os.path.join(spice.run_folder("osc"), "tuning.csv"))
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "img", f"tuning_{spice.corner_name()}.png"))
    args = parser.parse_args()

    bands, high, low = [], [], []
    with open(args.table, newline="") as handle:
        for row in csv.DictReader(handle):
            bands.append(int(row["band"]))
            high.append(float(row["f_integ0_hz"]) / 1e9)
            low.append(float(row["f_integ_full_hz"]) / 1e9)
    if not bands:
        sys.exit(f"{args.table}: no bands")

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.fill_between(bands, low, high, color="tab:blue", alpha=0.2, step=None)
    axes.plot(bands, high, "o-", color="tab:blue", markersize=3, label="integral code 0")
    axes.plot(bands, low, "s-", color="tab:red", markersize=3, label="integral code 1023")
    axes.axhspan(3.0, 4.5, color="tab:green", alpha=0.1, label="3.0 to 4.5 GHz")
    axes.set_xlabel("coarse band")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"DCO tuning, {spice.corner_name()}")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    os.makedirs(os.path.dirname(args.output), exist_ok=True)
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
