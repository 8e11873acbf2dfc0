#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from coptra import spice  # noqa: E402

RATIOS = range(12, 19)
FREQUENCIES = [0.9, 3.0, 4.5, 5.0]
RAMP = 50e-12
RELEASE = 0.5e-9
START = 1.2e-9
# The counter is a state machine clocked by the ring alone: once it has wrapped,
# every later period repeats the first, so one whole period after the first
# divided edge judges its count and duty (two cost half as much again).
PERIODS = 1
DUTY_LIMITS = (40.0, 60.0)


def bits(ratio):
    return [(ratio >> k) & 1 for k in range(5)]


def instance(index, ratio):
    """One divider with its own clock inverter and reset buffer, loaded by a detector.

    The detector's reference is held low, so it stays in precharge; its input
    inverters are the whole load that fb and fbb see either way.
    """
    levels = " ".join("high" if level else "low" for level in bits(ratio))
    lines = [
        f"xclk{index} 0 vdd pulse clk{index} INVx2_ASAP7_75t_R",
        f"cc{index} clk{index} 0 {{cwire*wire_factor}}",
        f"xrst{index} 0 vdd rst_in rst{index} BUFx2_ASAP7_75t_R",
        f"cr{index} rst{index} 0 {{cwire*wire_factor}}",
        f"xdiv{index} vdd 0 clk{index} rst{index} {levels} fb{index} fbb{index} divider",
        f"xpd{index} vdd 0 0 fb{index} fbb{index} early{index} late{index} bbpd",
        f"cfp{index} fb{index} 0 {{cwire*wire_factor}}",
        f"cfn{index} fbb{index} 0 {{cwire*wire_factor}}",
    ]
    return lines


def clock_source(frequency, hold_high, stop, inner=()):
    """Clock before the kit inverter, so the divider sees a rising edge at START.

    Every source ramps up with the supply, because uic starts every node at
    0 V and a step into the kit cells' parasitic networks stalls trap. Each
    edge also gets a point on the ramp at every fraction in inner.
    """
    period = 1e-9 / frequency
    edge = 0.1 * period
    level = "0" if hold_high else "{vdd}"
    points = [("0", "0"), (f"{RAMP:g}", level)]
    t = START - period / 2 if hold_high else START
    high = not hold_high
    while t < stop:
        points.append((f"{t:g}", "{vdd}" if high else "0"))
        for fraction in inner:
            share = 1 - fraction if high else fraction
            points.append((f"{t + fraction * edge:g}", f"{{{share:g}*vdd}}"))
        points.append((f"{t + edge:g}", "0" if high else "{vdd}"))
        high = not high
        t += period / 2
    text = " ".join(f"{time} {value}" for time, value in points)
    return f"vclk pulse 0 pwl({text})", period


# Gear stalled here ("timestep too small") at a fast kit-cell output. With chgtol
# lowered, the wire loads bring the step control that the transistor models
# lack, and trap resolves every edge.
OPTIONS = ".option method=trap chgtol=1e-18 klu"

# The quick form, with chgtol at 1e-17 and a step of period/50 on long clock
# ramps, takes about 40% fewer time points. Its longer steps stalled trap where
# the detector regenerates at power-up and where the kit inverter switches
# halfway along a long ramp, so points on the waveform itself, after the supply
# ramp and along a long clock ramp, restart the step there. A run that stalls
# anyway is repeated in the safe form.
QUICK_OPTIONS = ".option method=trap chgtol=1e-17 klu"
SUPPLY_POINTS = (55e-12, 60e-12, 65e-12, 70e-12, 80e-12)
RAMP_POINTS = (0.3, 0.45, 0.6, 0.75)
LONG_RAMP = 50e-12


def deck(frequency, ratios, hold_high, stop, quick=False):
    long_ramp = quick and 0.1e-9 / frequency > LONG_RAMP
    source, period = clock_source(frequency, hold_high, stop, RAMP_POINTS if long_ramp else ())
    title = f"* divider by {', '.join(map(str, ratios))} at {frequency:g} GHz"
    supply = f"0 0 {RAMP:g} {{vdd}}"
    if quick:
        supply += "".join(f" {time:g} {{vdd}}" for time in SUPPLY_POINTS)
    body = [title, spice.header(), f".include {spice.kit_cells()}", spice.cells(),
            f"vdd vdd 0 pwl({supply})",
            f"vrst rst_in 0 pwl(0 0 {RAMP:g} {{vdd}} {RELEASE:g} {{vdd}} {RELEASE + 20e-12:g} 0)",
            "xhigh 0 vdd vdd high BUFx2_ASAP7_75t_R",
            "xlow 0 vdd 0 low BUFx2_ASAP7_75t_R"]
    body += [f"c{net} {net} 0 {{cwire*wire_factor}}" for net in ("high", "low")]
    body.append(source)
    for index, ratio in enumerate(ratios):
        body += instance(index, ratio)
    probes = " ".join(f"v(clk{i}) v(fb{i})" for i in range(len(ratios)))
    # cap the step at 5 ps: at 0.9 GHz a step of 10 ps or more stalls trap at the
    # reset and clock edges, unless the ramp points restart it there
    step = period / 50 if long_ramp else min(period / 50, 5e-12)
    body += [QUICK_OPTIONS if quick else OPTIONS, ".control", f"tran {step:g} {stop:g} 0 {step:g} uic",
             f"wrdata waves.txt {probes}", "quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


def analyse(time, clock, feedback, ratio, period, vdd):
    half = vdd / 2
    clock_rise = spice.crossings(time, clock, half)
    clock_rise = clock_rise[clock_rise > RELEASE]
    rise = spice.crossings(time, feedback, half)
    fall = spice.crossings(time, feedback, half, rising=False)
    rise = rise[rise > RELEASE]
    if len(clock_rise) < 2 or len(rise) < PERIODS + 1:
        raise spice.SimulationError(f"ratio {ratio}: too few edges ({len(clock_rise)} clock, {len(rise)} fb)")
    first = int(np.floor((rise[0] - clock_rise[0]) / period))
    wrong = False
    duties = []
    for start, stop in zip(rise[:PERIODS], rise[1:PERIODS + 1]):
        count = np.count_nonzero((clock_rise >= start) & (clock_rise < stop))
        if count != ratio or abs((stop - start) / period - ratio) > 0.1:
            wrong = True
        falls = fall[(fall > start) & (fall < stop)]
        if len(falls) != 1:
            wrong = True
            continue
        duties.append(100 * (falls[0] - start) / (stop - start))
    if not duties:
        raise spice.SimulationError(f"ratio {ratio}: no complete fb period")
    if min(duties) < DUTY_LIMITS[0] or max(duties) > DUTY_LIMITS[1]:
        wrong = True
    return wrong, min(duties), max(duties), first, rise[0] - clock_rise[0] - first * period


def stop_time(ratio, period):
    """End of a run, two input cycles after the last judged divided edge is due.

    The first divided edge is due N - 1 cycles after START and each judged
    period adds N, so the margin covers the divider's delay and a reset state
    one count later.
    """
    return START + ((PERIODS + 1) * ratio + 1) * period


def check_end(time, columns, stop, count):
    if columns.ndim != 2 or columns.shape[1] != 2 * count:
        raise spice.SimulationError(f"expected {2 * count} waves, found shape {columns.shape}")
    if len(time) < 2 or time[-1] < stop * (1 - 1e-9):
        raise spice.SimulationError(f"run ended at {1e9 * time[-1]:.3f} ns of {1e9 * stop:.3f} ns")


def run_quick(make_deck, folder):
    """Run the quick form of a deck, and the safe form if the quick one stalls."""
    try:
        spice.run(make_deck(True), folder, "divider")
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"# {os.path.basename(folder)}: quick form stalled, repeated in the safe form", file=sys.stderr)
        spice.run(make_deck(False), folder, "safe")


def ratio_run(frequency, ratio, hold_high):
    period = 1e-9 / frequency
    # the deck prints the stop time to six digits, and the run is held to that
    stop = float(f"{stop_time(ratio, period):g}")
    folder = spice.run_folder(f"divider_{frequency:g}ghz_n{ratio}")
    run_quick(lambda quick: deck(frequency, [ratio], hold_high, stop, quick), folder)
    time, columns = spice.read_table(os.path.join(folder, "waves.txt"))
    check_end(time, columns, stop, 1)
    try:
        return analyse(time, columns[:, 0], columns[:, 1], ratio, period, spice.corner()["vdd"])
    except spice.SimulationError as error:
        raise spice.SimulationError(f"{frequency:g} GHz, {error}") from None


def main():
    # one divider a run and one run at a time; the clock is held high during
    # reset at 3.0 and 5.0 GHz and low at the others
    wrong, duty_min, duty_max, first, offset, latency = 0, 100.0, 0.0, [], [], []
    for frequency in FREQUENCIES:
        for ratio in RATIOS:
            bad, low, high, cycles, delay = ratio_run(frequency, ratio, frequency in (3.0, 5.0))
            if bad:
                print(f"# wrong: ratio {ratio} at {frequency:g} GHz, duty {low:.1f} to {high:.1f}%", file=sys.stderr)
            wrong += bad
            duty_min, duty_max = min(duty_min, low), max(duty_max, high)
            first.append(cycles)
            offset.append(cycles - ratio)
            latency.append(delay)

    print(f"wrong_ratios = {wrong}")
    print(f"duty_min_pct = {duty_min:.2f}")
    print(f"duty_max_pct = {duty_max:.2f}")
    print(f"reset_first_edge_cycles = {max(first)}")
    print(f"reset_spread_cycles = {max(offset) - min(offset)}")
    print(f"restart_cycles_offset = {max(offset)}")
    print(f"fb_latency_ps = {1e12 * max(latency):.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        sys.exit(f"divider: {error}")
