#!/usr/bin/env python3
"""Lock transient of the loop bench's settling run, or of the whole transistor loop, at the detector.

Reads the loop.json that benches/loop.py leaves in its run folder and writes
doc/img/lock_tt.png.
"""
import argparse
import json
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "runs", "tt", "loop", "loop.json"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "img", "lock_tt.png"))
    args = parser.parse_args()

    with open(args.run) as handle:
        run = json.load(handle)
    ref = np.array(run["ref"])
    fb = np.array(run["fb"])
    nearest = fb[np.clip(np.searchsorted(fb, ref), 0, len(fb) - 1)]
    before = fb[np.clip(np.searchsorted(fb, ref) - 1, 0, len(fb) - 1)]
    error = np.where(np.abs(before - ref) < np.abs(nearest - ref), before - ref, nearest - ref)

    figure, axis = plt.subplots(figsize=(8, 4.5), dpi=100)
    axis.plot(ref * 1e9, error * 1e12, ".-", markersize=3, linewidth=0.8)
    for name, colour, label in (("d_lock", "tab:green", "lock"), ("d_gear", "tab:orange", "tracking gear")):
        rises = [time for time, level in run["lock"].get(name, []) if level == "1"]
        if rises:
            axis.axvline(rises[0] * 1e9, color=colour, linestyle="--", label=label)
    axis.axhspan(-10, 10, color="0.9", zorder=0, label="±10 ps")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("feedback minus reference at the detector (ps)")
    titles = {"two-run": "Settling run at tt: transistor detector, fitted ring and divider, calibration's gains",
              "whole": "Whole transistor loop at tt, calibration's gains"}
    axis.set_title(titles[run["form"]], fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right")
    figure.tight_layout()
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
