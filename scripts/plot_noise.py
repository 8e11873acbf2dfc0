#!/usr/bin/env python3
"""Output phase noise by source from the loop model, at the ratio with the most random jitter."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from coptra import model  # noqa: E402

LABELS = {"ring": "ring", "reference": "reference", "detector": "detector",
          "delta_sigma": "integral delta-sigma", "total": "total"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("blocks", help="model parameters (JSON) of one corner")
    parser.add_argument("--output", help="image file (default doc/img/noise_CORNER.png)")
    args = parser.parse_args()

    blocks = model.Blocks.from_json(args.blocks)
    table = model.calibrate(blocks)
    if table.cal_fail:
        sys.exit(f"calibration failed at ratio {table.failed_ratio}: {table.failure}")
    jitter = model.random_jitter(blocks, table)
    ratio = jitter["ratio"]
    output = args.output or os.path.join(ROOT, "doc", "img", f"noise_{blocks.corner}.png")

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for name, label in LABELS.items():
        style = {"color": "black", "linestyle": "--"} if name == "total" else {}
        axes.semilogx(jitter["offset"], jitter["spectra"][name], label=label, **style)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Model output phase noise, {blocks.corner}, ratio {ratio} "
                   f"({ratio * blocks.f_ref / 1e9:.2f} GHz), {jitter['rms'] * 1e12:.2f} ps rms")
    axes.set_ylim(-180, -60)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    figure.savefig(output)
    print(f"rj_rms_ps = {jitter['rms'] * 1e12:.3f} at ratio {ratio}, {output}")


if __name__ == "__main__":
    main()
