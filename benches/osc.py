#!/usr/bin/env python3
"""Oscillator bench: tuning range, band overlap, steps of the fine arrays, power and settling at 4.0 GHz."""
import argparse
import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from coptra import dco, spice  # noqa: E402
from coptra.dco import INTEG_TOP, Point  # noqa: E402

LOW, HIGH = 3.0e9, 4.5e9
RIPPLE = (10e-3, 50e6)  # peak amplitude (V), frequency (Hz)
TARGET = 4.0e9
BANDS = 2**dco.BAND_BITS
PROP_TOP = 2**dco.PROP_BITS - 1
CARRIES = range(5, dco.INTEG_BITS)
FASTEST = Point(0, 0, 0)
SLOWEST = Point(BANDS - 1, INTEG_TOP, PROP_TOP)

# The settled check reads each case's window against the one LATER on. Its
# run is released at the fastest code and stepped to the slowest, then to band 31
# and across to band 32 (all six coarse bits), then through the integral's
# full scale. No frequency is known before it, so it leaves each window the
# time of one at dco.LOWEST, and each window holds the periods of the
# frequency read at its start.
# LATER is about 15 plate time constants at ss_hot. Read at 10 to 100 ns on
# one trace, no case moved beyond the reading's own wander after 4 ns.
LATER = 20e-9
SETTLED_POINTS = [FASTEST, SLOWEST, Point(BANDS // 2 - 1, INTEG_TOP), Point(BANDS // 2, INTEG_TOP),
                  Point(BANDS // 2, 0)]
SETTLED_CASES = {"fastest": 0, "slowest": 1, "band": 3, "integ": 4}


def reaches(high, low):
    return low <= HIGH and high >= LOW


def expected(band, fraction, fmax, fmin):
    """Frequency of a band at a fraction of the integral's full scale, from the extremes.

    The period is taken as linear in band, and the integral's full scale as two coarse steps.
    """
    step = (1 / fmin - 1 / fmax) / (BANDS + 1)
    return 1 / (1 / fmax + step * (band + 2 * fraction))


def settled(name="osc/settled"):
    """Extremes and the settled check, {case: (frequency in the rule's window, ppm against LATER on)}."""
    hold = [LATER if index in SETTLED_CASES.values() else 0.0 for index in range(len(SETTLED_POINTS))]
    slots, trace = dco.stepped(SETTLED_POINTS, name, [dco.LOWEST] * len(SETTLED_POINTS), hold)
    vdd = dco.supply()
    cases = {}
    for case, index in SETTLED_CASES.items():
        slot = slots[index]
        first = dco.reading(trace, slot.point, slot.opens, None, slot.closes, vdd)
        later = dco.timed(trace.trains, slot.opens + LATER, first.cycles, slot.closes)
        cases[case] = (first.frequency, (first.frequency / later.frequency - 1) * 1e6)
    return cases, trace.release_delay


def sweep(bands, name, fmax, fmin):
    """Both integral ends of each band, {band: (f at code 0, f at full scale)}, and the release delay.

    The integral ends alternate in order, so that a band change switches coarse bits only.
    """
    points = []
    for index, band in enumerate(bands):
        codes = (0, INTEG_TOP) if index % 2 == 0 else (INTEG_TOP, 0)
        points += [Point(band, code) for code in codes]
    frequencies = [expected(point.band, point.integ / INTEG_TOP, fmax, fmin) for point in points]
    slots, trace = dco.stepped(points, name, frequencies)
    found = {(r.point.band, r.point.integ): r.frequency for r in dco.readings(slots, trace)}
    return {band: (found[band, 0], found[band, INTEG_TOP]) for band in bands}, [trace.release_delay]


def interpolated(code, high, low):
    """Frequency at an integral code of a band whose ends are known, the period linear in code."""
    return 1 / (1 / high + code / INTEG_TOP * (1 / low - 1 / high))


def predicted(fmax, fmin):
    """Bands whose expected range meets 3.0 to 4.5 GHz, with one band of margin each side."""
    chosen = []
    for band in range(BANDS):
        if reaches(expected(band, 0, fmax, fmin), expected(band, 1, fmax, fmin)):
            chosen.append(band)
    if not chosen:
        raise spice.SimulationError("no band is predicted to reach 3.0 to 4.5 GHz")
    return list(range(max(chosen[0] - 1, 0), min(chosen[-1] + 2, BANDS)))


def uncovered(table):
    spans = sorted((max(low, LOW), min(high, HIGH)) for high, low in table.values() if reaches(high, low))
    gap, edge = 0.0, LOW
    for start, stop in spans:
        if start > edge:
            gap += start - edge
        edge = max(edge, stop)
    return gap + max(HIGH - edge, 0.0)


def least_overlap(table):
    """Smallest overlap of adjacent bands that both reach the window, as a share of the narrower."""
    shares = []
    for band in sorted(table):
        if band + 1 not in table:
            continue
        (high_a, low_a), (high_b, low_b) = table[band], table[band + 1]
        if reaches(high_a, low_a) and reaches(high_b, low_b):
            narrower = min(high_a - low_a, high_b - low_b)
            shares.append(100 * (high_b - low_a) / narrower)
    if not shares:
        raise spice.SimulationError("no adjacent bands both reach 3.0 to 4.5 GHz")
    return min(shares)


def write_table(table, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_integ0_hz", "f_integ_full_hz"])
        for band in sorted(table):
            writer.writerow([band, f"{table[band][0]:.6e}", f"{table[band][1]:.6e}"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--all-bands", action="store_true", help="sweep all 64 bands for the tuning plot")
    args = parser.parse_args()
    folder = spice.run_folder("osc")

    # extremes and the settled check
    cases, delay = settled()
    fmax, fmin = cases["fastest"][0], cases["slowest"][0]
    delays = [delay]
    print(f"f_min_ghz = {fmin / 1e9:.4f}")
    print(f"f_max_ghz = {fmax / 1e9:.4f}")
    for case, (_, ppm) in cases.items():
        print(f"settled_{case}_ppm = {ppm:.2f}")
    print(f"osc_settled_ppm = {max(abs(ppm) for _, ppm in cases.values()):.2f}")

    # every band that reaches the output range, both integral ends
    bands = list(range(BANDS)) if args.all_bands else predicted(fmax, fmin)
    table, found = sweep(bands, "osc/bands", fmax, fmin)
    delays += found
    while True:
        extra = []
        first, last = min(table), max(table)
        if first > 0 and reaches(*table[first]):
            extra.append(first - 1)
        if last < BANDS - 1 and reaches(*table[last]):
            extra.append(last + 1)
        if not extra:
            break
        more, found = sweep(extra, "osc/bands_extra", fmax, fmin)
        table.update(more)
        delays += found
    write_table(table, os.path.join(folder, "tuning.csv"))
    print(f"uncovered_mhz = {uncovered(table) / 1e6:.2f}")
    print(f"band_overlap_pct = {least_overlap(table):.2f}")
    if args.all_bands:
        return

    # band for 4.0 GHz with the integral nearest mid-range
    codes = {band: dco.integ_code(TARGET, *table[band]) for band in table}
    band = min(codes, key=lambda b: abs(codes[b] - INTEG_TOP / 2))
    code = int(round(codes[band]))
    if not 0 <= code <= INTEG_TOP:
        raise spice.SimulationError(f"4.0 GHz falls outside every measured band (band {band}, code {code})")

    # steps at that band: proportional ends, one integral LSB at mid code, major carries
    integ_codes = sorted({512, 513} | {c for k in CARRIES for c in (2**k - 1, 2**k)})
    points = [Point(band, code), Point(band, code, 0), Point(band, code, PROP_TOP)]
    points += [Point(band, c) for c in integ_codes]
    high, low = table[band]
    slowest = min(interpolated(point.integ, high, low) for point in points)
    steps = dco.measure(points, "osc/steps", expected=slowest)
    delays += [r.release_delay for r in steps]

    # supply ripple, two of its periods from the release wait on
    centre = steps[0]
    periods = int(np.ceil(2 / RIPPLE[1] * centre.frequency))
    slots, trace = dco.stepped([Point(band, code)], "osc/ripple", [centre.frequency], periods=[periods],
                               ripple=RIPPLE)
    rippled = dco.readings(slots, trace)[0]

    # release, then the band's lowest bit and the top integral and proportional
    # bits switched off in turn, because an opening switch leaves its plate to settle
    coarse, integ_bit, prop_bit = 1, 2**(dco.INTEG_BITS - 1), 2**(dco.PROP_BITS - 1)
    start = Point(band | coarse, code | integ_bit, prop_bit)
    changes = [Point(band & ~coarse, code | integ_bit, prop_bit),
               Point(band & ~coarse, code & ~integ_bit, prop_bit),
               Point(band & ~coarse, code & ~integ_bit, 0)]
    settle = dco.settling(start, changes, "osc/settle")
    prop_low, prop_high = steps[1:3]
    period = {r.point.integ: 1 / r.frequency for r in steps[3:]}

    prop_ppm = (prop_low.frequency - prop_high.frequency) / centre.frequency / PROP_TOP * 1e6
    integ_ppm = (period[513] - period[512]) * centre.frequency * 1e6

    # carries in period, which is linear in capacitance, so exactly binary weights give 1
    mean_lsb = (1 / low - 1 / high) / INTEG_TOP
    ratios = [(period[2**k] - period[2**k - 1]) / mean_lsb for k in CARRIES]

    # ripple run: error of the edges against their own mean period
    index = np.arange(len(rippled.edges))
    error = rippled.edges - np.polyval(np.polyfit(index, rippled.edges, 1), index)

    delays.append(rippled.release_delay)
    print(f"band_4ghz = {band}")
    print(f"integ_4ghz = {code}")
    print(f"f_4ghz_ghz = {centre.frequency / 1e9:.5f}")
    print(f"prop_step_ppm = {prop_ppm:.3f}")
    print(f"integ_step_ppm = {integ_ppm:.3f}")
    print(f"integ_carry_min_ratio = {min(ratios):.4f}")
    print(f"integ_carry_max_ratio = {max(ratios):.4f}")
    print(f"sij_pp_ps = {np.ptp(error) * 1e12:.2f}")
    print(f"power_mw = {centre.power * 1e3:.3f}")
    print(f"release_delay_max_ps = {max(delays) * 1e12:.1f}")
    for event, error in zip(("release", "coarse", "integ", "prop"), settle):
        print(f"settle_{event}_ppm = {error:.2f}")
    print(f"settle_ppm = {max(abs(error) for error in settle):.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
