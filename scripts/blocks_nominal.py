#!/usr/bin/env python3
"""Typical model parameters from the recorded tt figures, with stand-ins where no bench has measured yet."""
import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from coptra.model import BAND_TOP, INTEG_TOP, PROP_MID, PROP_TOP, RATIOS, Blocks  # noqa: E402

F_REF = 250e6

# recorded at tt: osc, bbpd and the supply ripple row
F_LOWEST = 1.503e9
F_HIGHEST = 8.309e9
INTEG_STEP = 58.3e-6
PROP_STEP = 5.0e-6
STEP_FREQUENCY = 4.0e9
DETECTOR_OFFSET = 0.11e-12
RIPPLE_JITTER = 168e-12
RIPPLE = (10e-3, 50e6)

RECORDED = ["f_ref", "detector_offset",
            "tuning (end points 1.503 and 8.309 GHz, steps 58.3 and 5.0 ppm at the 4.0 GHz band)",
            "integ_lsb and prop_lsb at ratio 16",
            "supply_sensitivity (from 168 ps peak to peak for 10 mV of ripple at 50 MHz)"]
STAND_IN = ["tuning between its end points (period linear in each array's code)", "band and integ of every steps entry",
            "steps at ratios other than 16 (a fixed capacitance step a code)",
            "divider_delay", "restart_delay", "temperature_sensitivity", "detector_offset_sigma",
            "detector_noise", "metastable_window", "ring_f0", "ring_white", "ring_flicker"]


def periods():
    """Period added by one code of each array, and the period with every array at zero."""
    integ = INTEG_STEP / STEP_FREQUENCY
    prop = PROP_STEP / STEP_FREQUENCY
    span = 1 / F_LOWEST - 1 / F_HIGHEST - INTEG_TOP * integ - PROP_TOP * prop
    return 1 / F_HIGHEST, span / BAND_TOP, integ, prop


def period(band, integ, prop=PROP_MID):
    base, coarse, fine, proportional = periods()
    return base + coarse * band + fine * integ + proportional * prop


def lock_codes(ratio):
    """Band whose lock code lies nearest mid-range, and that code."""
    target = 1 / (ratio * F_REF)
    _, _, fine, _ = periods()
    codes = {band: (target - period(band, 0)) / fine for band in range(BAND_TOP + 1)}
    band = min(codes, key=lambda b: abs(codes[b] - 512))
    return band, int(round(codes[band]))


def nominal_blocks():
    _, _, fine, proportional = periods()
    tuning = [[BAND_TOP, INTEG_TOP, PROP_TOP, F_LOWEST], [0, 0, 0, F_HIGHEST]]
    for band in range(6, 31):
        for integ in (0, INTEG_TOP):
            tuning.append([band, integ, PROP_MID, 1 / period(band, integ)])

    steps = {}
    for ratio in RATIOS:
        band, integ = lock_codes(ratio)
        frequency = ratio * F_REF
        steps[ratio] = {"band": band, "integ": integ, "integ_lsb": fine * frequency,
                        "prop_lsb": proportional * frequency}

    amplitude, frequency = RIPPLE
    supply = RIPPLE_JITTER * math.pi * frequency / amplitude

    return Blocks(corner="tt", f_ref=F_REF, tuning=tuning, steps=steps,
                  divider_delay=40e-12, restart_delay=100e-12,
                  supply_sensitivity=supply, temperature_sensitivity=-5e-4,
                  detector_offset=DETECTOR_OFFSET, detector_offset_sigma=0.5e-12,
                  detector_noise=0.3e-12, metastable_window=20e-15,
                  ring_f0=4.0e9, ring_white=1.0e3, ring_flicker=3.0e8)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default=os.path.join(ROOT, "tests", "cases", "blocks_nominal.json"))
    args = parser.parse_args()
    os.makedirs(os.path.dirname(args.output), exist_ok=True)
    generator = {"script": "scripts/blocks_nominal.py", "recorded": RECORDED, "stand_in": STAND_IN}
    nominal_blocks().to_json(args.output, generator)


if __name__ == "__main__":
    main()
