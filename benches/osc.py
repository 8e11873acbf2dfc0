#!/usr/bin/env python3
"""Oscillator bench: tuning range, band overlap, steps of the fine arrays, power and settling at 4.0 GHz."""
import argparse
import csv
import os
import sys
from collections import namedtuple

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from coptra import dco, spice  # noqa: E402
from coptra.dco import INTEG_TOP, Point, Result  # noqa: E402

LOW, HIGH = 3.0e9, 4.5e9
RIPPLE = (10e-3, 50e6)  # peak amplitude (V), frequency (Hz)
TARGET = 4.0e9
BANDS = 2**dco.BAND_BITS
CARRIES = range(5, dco.INTEG_BITS)

# The band sweep releases the ring once and steps it through the codes. The
# waits (s) are after release, after a change that only closes switches and
# after one that opens any, with a further wait for each doubling of the coarse
# weight that a band change switches. From band 31 to 32 at ff_cold the
# frequency is still 260 ppm off 0.5 ns after the change and within 5 ppm
# after 1.5 ns. Each window lasts the given number of periods at the expected
# frequency, and no less than the given time. A window whose frequency moves
# by more than DRIFT ppm fails the run.
Timing = namedtuple("Timing", "lead settle opened coarse window periods")
BAND_TIMING = Timing(2.5e-9, 0.5e-9, 0.5e-9, 0.2e-9, 0.6e-9, 2.5)
PLOT_TIMING = Timing(2.5e-9, 0.5e-9, 0.5e-9, 0.2e-9, 1e-9, 4)
DRIFT = 100

# The steps are differences of single LSBs, so every point is released afresh
# and measured early, while the points still share one trajectory and the
# solver's error is common to them.
STEP_LEAD, STEP_WINDOW = 1e-9, 0.6e-9

# The frequency and power at the chosen code are read over four periods,
# because the release transient still moves a 0.6 ns window by over 100 ppm.
CENTRE_WINDOW = 1e-9

# two periods of the slowest extreme, 0.85 GHz at ss_hot
EXTREME_WINDOW = 3e-9


def reaches(high, low):
    return low <= HIGH and high >= LOW


def expected(band, fraction, fmax, fmin):
    """Frequency of a band at a fraction of the integral's full scale, from the extremes.

    The period is taken as linear in band, and the integral's full scale as two coarse steps.
    """
    step = (1 / fmin - 1 / fmax) / (BANDS + 1)
    return 1 / (1 / fmax + step * (band + 2 * fraction))


def sweep(bands, name, fmax, fmin, timing=BAND_TIMING):
    """Both integral ends of each band, {band: (f at code 0, f at full scale)}, and the release delays.

    The integral ends alternate in order, so that a band change switches coarse bits only.
    """
    points = []
    for index, band in enumerate(bands):
        codes = (0, INTEG_TOP) if index % 2 == 0 else (INTEG_TOP, 0)
        points += [Point(band, code) for code in codes]
    frequencies = [expected(point.band, point.integ / INTEG_TOP, fmax, fmin) for point in points]
    results, delays = stepped(points, name, timing, frequencies)
    found = {(r.point.band, r.point.integ): r.frequency for r in results}
    return {band: (found[band, 0], found[band, INTEG_TOP]) for band in bands}, delays


def opens(before, after):
    """True if going from before to after turns any capacitor switch off."""
    old, new = dco.code_lines(before), dco.code_lines(after)
    return any(old[name] and not new[name] for name in old)


def wait(before, after, timing):
    """Settle time after the change from before to after."""
    switched = before.band ^ after.band
    if switched:
        return timing.opened + timing.coarse * np.log2(switched)
    # the integral's full scale switches about two coarse steps, and at ss_hot
    # the ring was still 367 ppm off across the window 0.5 ns after it closed
    if abs(after.integ - before.integ) == INTEG_TOP:
        return timing.opened + timing.coarse * 2
    return timing.opened if opens(before, after) else timing.settle


def schedule(points, timing, frequencies):
    """Times of the code changes and the measurement window of each point, given its expected frequency."""
    changes, windows = [], []
    start = dco.RELEASE + timing.lead
    for index, (point, frequency) in enumerate(zip(points, frequencies)):
        if index:
            changes.append(windows[-1][1])
            start = changes[-1] + wait(points[index - 1], point, timing)
        windows.append((start, start + max(timing.window, timing.periods / frequency)))
    return changes, windows


def probes():
    return " ".join(f"v({phase})" for phase in dco.PHASES) + " i(vsupply) v(hold)"


def sequence_deck(points, changes, stop, step):
    """The dco released at the first point and moved to each later point at its change time."""
    vdd = dco.supply()
    levels = [dco.code_lines(point) for point in points]
    sources = []
    for name, level in levels[0].items():
        wave = [(0.0, level)]
        for at, later in zip(changes, levels[1:]):
            if later[name] != wave[-1][1]:
                wave += [(at, wave[-1][1]), (at + dco.CODE_EDGE, later[name])]
        if len(wave) == 1:
            sources.append(f"V{name} {name} 0 {level * vdd:g}")
            continue
        text = " ".join(f"{time:.6e} {value * vdd:g}" for time, value in wave)
        sources.append(f"V{name} {name} 0 pwl({text})")
    control = [f"tran {step:g} {stop:g} 0 {step:g} uic", f"wrdata sequence.txt {probes()}"]
    return dco.oscillator_deck(f"dco stepped through {len(points)} code points", "{vdd}", "\n".join(sources),
                               " ".join(levels[0]), control)


def release_deck(points, stops, step):
    """The dco released afresh at each point and run to its stop time, with the code sources altered between runs."""
    vdd = dco.supply()
    first = dco.code_lines(points[0])
    sources = "\n".join(f"V{name} {name} 0 {level * vdd:g}" for name, level in first.items())
    control = []
    for index, (point, stop) in enumerate(zip(points, stops)):
        if index:
            control += [f"alter V{name} dc={level * vdd:g}" for name, level in dco.code_lines(point).items()]
        control += [f"tran {step:g} {stop:g} 0 {step:g} uic", f"wrdata point{index}.txt {probes()}"]
    return dco.oscillator_deck(f"dco released at {len(points)} code points", "{vdd}", sources, " ".join(first),
                               control)


def edge_times(time, wave, level, rising=True):
    """Times at which wave crosses level, from a cubic through two samples either side.

    Linear interpolation between 5 ps samples leaves an error that beats with
    the ring period and reads as a few ppm in a 1 ns window. Where the
    simulator cut its step the samples are uneven, and the linear crossing is kept.
    """
    linear = spice.crossings(time, wave, level, rising)
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    if len(index) != len(linear):
        raise spice.SimulationError("edge count differs between interpolations")
    inner = (index >= 1) & (index + 2 < len(time))
    near = index[inner]
    times = np.stack([time[near + k] for k in (-1, 0, 1, 2)], axis=1)
    values = np.stack([wave[near + k] for k in (-1, 0, 1, 2)], axis=1) - level

    def cubic(at):
        total = 0.0
        for j in range(4):
            term = values[:, j]
            for m in range(4):
                if m != j:
                    term = term * (at - times[:, m]) / (times[:, j] - times[:, m])
            total = total + term
        return total

    low, high = times[:, 1].copy(), times[:, 2].copy()
    at_low = values[:, 1]
    for _ in range(30):
        middle = (low + high) / 2
        at_middle = cubic(middle)
        same = np.sign(at_middle) == np.sign(at_low)
        low, at_low = np.where(same, middle, low), np.where(same, at_middle, at_low)
        high = np.where(same, high, middle)

    spacing = np.diff(times, axis=1)
    even = spacing.min(axis=1) > 0.5 * spacing.max(axis=1)
    edges = linear.copy()
    edges[np.nonzero(inner)[0][even]] = ((low + high) / 2)[even]
    return edges


def frequency(trains, start, stop):
    """One slope fitted to the edges of every train in start to stop, each train with its own offset."""
    slope = weight = 0.0
    for edges in trains:
        inside = edges[(edges >= start) & (edges < stop)]
        if len(inside) < 2:
            raise spice.SimulationError(f"only {len(inside)} edges of a train in {start:.4e} to {stop:.4e} s")
        index = np.arange(len(inside)) - (len(inside) - 1) / 2
        slope += index @ (inside - inside.mean())
        weight += index @ index
    return weight / slope


def drift(trains, start, stop):
    """Change of frequency across start to stop (ppm), from a line through the periods of every train."""
    middles, periods = [], []
    for edges in trains:
        inside = edges[(edges >= start) & (edges < stop)]
        middles.append((inside[1:] + inside[:-1]) / 2)
        periods.append(np.diff(inside))
    middles, periods = np.concatenate(middles), np.concatenate(periods)
    if len(periods) < 3:
        raise spice.SimulationError(f"only {len(periods)} periods in {start:.4e} to {stop:.4e} s")
    slope, mean = np.polyfit(middles - (start + stop) / 2, periods, 1)
    return -slope * (stop - start) / mean * 1e6


def read_run(path, vdd):
    """Time, the sixteen edge trains of the phases, supply current and release delay of one written run."""
    data = np.genfromtxt(path, names=True)
    columns = data.dtype.names
    if data.size < 10 or len(columns) != len(dco.PHASES) + 3:
        raise spice.SimulationError(f"{path}: expected {len(dco.PHASES) + 2} vectors, found {columns[1:]}")
    time, current, hold = data[columns[0]], data[columns[-2]], data[columns[-1]]
    trains = [edge_times(time, data[column], vdd / 2, rising) for column in columns[1:-2] for rising in (True, False)]
    released = spice.crossings(time, hold, vdd / 2, rising=False)
    if len(released) != 1:
        raise spice.SimulationError(f"{path}: hold fell {len(released)} times")
    running = trains[0][trains[0] > released[0]]
    if not len(running):
        raise spice.SimulationError(f"{path}: no oscillation after hold was released")
    return time, trains, current, running[0] - released[0]


def result(point, time, trains, current, start, stop, vdd):
    """Frequency and power over one window, the power over whole periods of p0."""
    edges = trains[0][(trains[0] >= start) & (trains[0] < stop)]
    if len(edges) < 2:
        raise spice.SimulationError(f"only {len(edges)} p0 edges in {start:.4e} to {stop:.4e} s")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    drawn = np.interp(edges[-1], time, charge) - np.interp(edges[0], time, charge)
    power = -drawn / (edges[-1] - edges[0]) * vdd
    return Result(point, frequency(trains, start, stop), power, np.nan, len(edges) - 1, edges)


def stepped(points, name, timing, frequencies, step=5e-12):
    """Frequency and power at each point of one run that is released once and then stepped through the codes."""
    changes, windows = schedule(points, timing, frequencies)
    folder = spice.run_folder(name)
    path = os.path.join(folder, "sequence.txt")
    if os.path.exists(path):
        os.remove(path)
    stop = windows[-1][1]
    dco.run_stepped(lambda attempt: sequence_deck(points, changes, stop, attempt), folder, name, step)
    vdd = dco.supply()
    time, trains, current, delay = read_run(path, vdd)
    for point, window in zip(points, windows):
        moving = drift(trains, *window)
        if abs(moving) > DRIFT:
            raise spice.SimulationError(f"{name}: frequency moves {moving:.0f} ppm across the window of {point}")
    return [result(point, time, trains, current, *window, vdd) for point, window in zip(points, windows)], [delay]


def released(points, name, windows, lead=STEP_LEAD, step=5e-12):
    """Frequency and power at each point, each released afresh and measured over its window from lead after release."""
    folder = spice.run_folder(name)
    for stale in os.listdir(folder):
        if stale.startswith("point") and stale.endswith(".txt"):
            os.remove(os.path.join(folder, stale))
    start = dco.RELEASE + lead
    stops = [start + window for window in windows]
    dco.run_stepped(lambda attempt: release_deck(points, stops, attempt), folder, name, step)
    vdd = dco.supply()
    results, delays = [], []
    for index, (point, stop) in enumerate(zip(points, stops)):
        time, trains, current, delay = read_run(os.path.join(folder, f"point{index}.txt"), vdd)
        results.append(result(point, time, trains, current, start, stop, vdd))
        delays.append(delay)
    return results, delays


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

    # extreme bands
    (slowest, fastest), delays = released([Point(BANDS - 1, INTEG_TOP, 2**dco.PROP_BITS - 1), Point(0, 0, 0)],
                                          "osc/extremes", [EXTREME_WINDOW] * 2)
    fmin, fmax = slowest.frequency, fastest.frequency
    print(f"f_min_ghz = {fmin / 1e9:.4f}")
    print(f"f_max_ghz = {fmax / 1e9:.4f}")

    # every band that reaches the output range, both integral ends
    bands = list(range(BANDS)) if args.all_bands else predicted(fmax, fmin)
    table, found = sweep(bands, "osc/bands", fmax, fmin, PLOT_TIMING if args.all_bands else BAND_TIMING)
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
    points = [Point(band, code), Point(band, code, 0), Point(band, code, 2**dco.PROP_BITS - 1)]
    points += [Point(band, c) for c in integ_codes]
    steps, found = released(points, "osc/steps", [CENTRE_WINDOW] + [STEP_WINDOW] * (len(points) - 1))
    delays += found

    # supply ripple, two of its periods
    rippled = dco.measure([Point(band, code)], "osc/ripple", settle=1e-9, window=2 / RIPPLE[1], ripple=RIPPLE)[0]

    # release, then the band's lowest bit and the top integral and proportional
    # bits switched off in turn, because an opening switch leaves its plate to settle
    coarse, integ_bit, prop_bit = 1, 2**(dco.INTEG_BITS - 1), 2**(dco.PROP_BITS - 1)
    start = Point(band | coarse, code | integ_bit, prop_bit)
    changes = [Point(band & ~coarse, code | integ_bit, prop_bit),
               Point(band & ~coarse, code & ~integ_bit, prop_bit),
               Point(band & ~coarse, code & ~integ_bit, 0)]
    settle = dco.settling(start, changes, "osc/settle")
    centre, prop_low, prop_high = steps[:3]
    period = {r.point.integ: 1 / r.frequency for r in steps[3:]}

    prop_ppm = (prop_low.frequency - prop_high.frequency) / centre.frequency / (2**dco.PROP_BITS - 1) * 1e6
    integ_ppm = (period[513] - period[512]) * centre.frequency * 1e6

    # carries in period, which is linear in capacitance, so exactly binary weights give 1
    high, low = table[band]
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
