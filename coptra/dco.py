"""Oscillator runs: frequency, power and settling of the dco at given codes."""
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from coptra import spice

BAND_BITS, INTEG_BITS, PROP_BITS = 6, 10, 7
INTEG_TOP = 2**INTEG_BITS - 1
PROP_MID = 2**(PROP_BITS - 1)
# The decks start from zero charge (uic) and hold the ring for RELEASE, because the held
# operating point with the banks' resistors failed to converge on some codes at tt and
# ff_cold. The plates settle to the held levels within the hold.
RELEASE = 2e-9
PHASES = [f"p{index}" for index in range(8)]

# Settling of the banks. An opened or closed switch leaves its plate to settle
# through the plate resistor, and the ring follows it, so the wait after
# release or a code change grows with the capacitance switched: SETTLE_BASE,
# and SETTLE_DOUBLING more for each doubling of the capacitance switched,
# counted in coarse LSB (release counts as the whole bank). With the window
# opened there the ring was within 5 ppm of its frequency 25 ns later at tt,
# ss_hot and ff_cold, after release at either end of the range, after a band
# change that switched 63 coarse LSB and after full-scale integral changes.
SETTLE_BASE = 1.5e-9
SETTLE_DOUBLING = 0.5e-9
WINDOW_TIME = 2e-9
MIN_PERIODS = 4
# one proportional LSB is about an eleventh of an integral LSB
PROP_SHARE = 1 / 11
COARSE_INTEG = 512

# bank_settling: the frequency SETTLE_DELAY after an event against the end of its segment
SETTLE_DELAY = 5e-9
EARLY_WINDOW = 3e-9
SEGMENT = 15e-9
FINAL_WINDOW = 6e-9
# The two halves of the final window must agree this closely (ppm), or the
# segment is too short to give a final frequency. A settled ring still wanders
# by about 5 ppm over 10 ns in these decks (tt after a coarse change, ss_hot
# after release), so the halves are held to the settling row's own 10 ppm.
FINAL_SPREAD = 10.0
CODE_EDGE = 20e-12


@dataclass
class Point:
    band: int
    integ: int
    prop: int = PROP_MID


@dataclass
class Result:
    point: Point
    frequency: float
    power: float
    release_delay: float
    cycles: int
    edges: np.ndarray


def supply():
    """vdd of the active header, which under signoff may differ from the corner table."""
    match = re.search(r"\.param\s+vdd\s*=\s*([-+0-9.eE]+)", spice.header())
    return float(match.group(1)) if match else spice.corner()["vdd"]


def code_lines(point):
    fields = [("b", point.band, BAND_BITS), ("i", point.integ, INTEG_BITS), ("q", point.prop, PROP_BITS)]
    levels = {}
    for letter, value, bits in fields:
        if not 0 <= value < 2**bits:
            raise ValueError(f"code {letter}={value} out of range")
        for k in range(bits):
            levels[f"{letter}{k}"] = (value >> k) & 1
    return levels


def switched(before, after):
    """Capacitance switched from code point before to after, in coarse LSB; before None is release."""
    if before is None:
        return 2**BAND_BITS - 1 + (INTEG_TOP + PROP_SHARE * (2**PROP_BITS - 1)) / COARSE_INTEG
    return ((before.band ^ after.band)
            + ((before.integ ^ after.integ) + PROP_SHARE * (before.prop ^ after.prop)) / COARSE_INTEG)


def settle_time(before, after):
    """Wait after release (before None) or a change from before to after, before a timing window opens."""
    return SETTLE_BASE + SETTLE_DOUBLING * np.log2(1 + switched(before, after))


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


def edge_trains(time, waves, vdd):
    """Rising and falling edge trains of each phase wave, the first wave's rising edges first."""
    return [edge_times(time, wave, vdd / 2, rising) for wave in waves for rising in (True, False)]


@dataclass
class Window:
    frequency: float
    start: float
    stop: float
    periods: int


def timed(trains, opens, periods, closes=None):
    """Frequency over the window that opens at opens and holds periods periods of the first train.

    The window runs from the first edge of the first train at or after
    opens to the edge periods later, so runs that are compared hold the same
    number of edges. One slope is fitted to the edges of every train inside
    it, each train with its own offset. A window that would reach past closes
    (the next code change) fails.
    """
    first = trains[0][trains[0] >= opens]
    if len(first) <= periods:
        raise spice.SimulationError(f"{len(first)} edges after {opens * 1e9:.3f} ns, a window of {periods} periods needs "
                                    f"{periods + 1}")
    start, stop = first[0], first[periods]
    if closes is not None and stop > closes:
        raise spice.SimulationError(f"window of {periods} periods from {start * 1e9:.3f} ns ends at {stop * 1e9:.3f} ns, "
                                    f"after the change at {closes * 1e9:.3f} ns")
    slope = weight = 0.0
    for edges in trains:
        inside = edges[(edges >= start - 1e-15) & (edges <= stop + 1e-15)]
        if len(inside) < 2:
            raise spice.SimulationError(f"only {len(inside)} edges of a train in {start:.4e} to {stop:.4e} s")
        index = np.arange(len(inside)) - (len(inside) - 1) / 2
        slope += index @ (inside - inside.mean())
        weight += index @ index
    return Window(weight / slope, start, stop, periods)


def window_periods(frequency):
    """Periods in a timing window at an expected frequency: at least WINDOW_TIME and MIN_PERIODS.

    Edge times from 5 ps samples are good to a small fraction of a
    picosecond, which over less than about 2 ns reads as more than 10 ppm
    (a 0.5 ns window at 8.4 GHz read 114 ppm off at tt).
    """
    return max(MIN_PERIODS, int(np.ceil(WINDOW_TIME * frequency)))


def window_length(periods, frequency):
    """Time to leave for a window of periods periods at an expected frequency, with a margin for the guess."""
    return 1.1 * (periods + 1) / frequency


def deck(points, settle, window, step, ripple=None):
    """One deck that runs every code point in turn, altering the code sources between runs.

    ripple is (amplitude, frequency) of a sine on the supply.
    """
    vdd = supply()
    supply_source = f"sin({{vdd}} {ripple[0]:g} {ripple[1]:g})" if ripple else "{vdd}"
    stop = RELEASE + settle + window
    first = code_lines(points[0])
    names = list(first)
    sources = "\n".join(f"V{name} {name} 0 {first[name] * vdd:g}" for name in names)
    ports = " ".join(names)

    control = []
    for index, point in enumerate(points):
        if index:
            control += [f"alter V{name} dc={level * vdd:g}" for name, level in code_lines(point).items()]
        control += [f"tran {step:g} {stop:g} 0 {step:g} uic", f"wrdata point{index}.txt v(p0) i(vsupply) v(hold)"]

    return oscillator_deck(f"dco at {len(points)} code points", supply_source, sources, ports, control)


def oscillator_deck(title, supply_source, sources, ports, control):
    """The dco with its next-stage loads, the code sources and the control lines."""
    return f"""* {title}
{spice.header()}
.include {spice.kit_cells()}
{spice.cells()}
{spice.level("dco.sp")}

Vsupply vdd 0 {supply_source}
Vhold hold 0 pwl(0 {{vdd}} {RELEASE:g} {{vdd}} {RELEASE + 10e-12:g} 0)
{sources}
Xdco vdd 0 hold p0 p1 p2 p3 p4 p5 p6 p7 {ports} dco

* divider clock input and output buffer input
Xdivider 0 vdd p0 divider_in INVx1_ASAP7_75t_R
Cdivider divider_in 0 {{cwire*wire_factor}}
Xbuffer 0 vdd p4 buffer_in INVx1_ASAP7_75t_R
Cbuffer buffer_in 0 {{cwire*wire_factor}}

* trap stalls here with the timestep collapsing at the starved rail on some code points,
* so the dco decks integrate with gear
.option method=gear klu
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(control)}
quit
.endc
.end
"""


def analyse(path, point, settle, vdd):
    data = np.genfromtxt(path, names=True)
    if data.size < 10:
        raise spice.SimulationError(f"{path}: too few samples")
    columns = data.dtype.names
    time = data[columns[0]]
    wave, current, hold = data[columns[1]], data[columns[2]], data[columns[3]]

    released = spice.crossings(time, hold, vdd / 2, rising=False)
    if len(released) != 1:
        raise spice.SimulationError(f"{path}: hold fell {len(released)} times")
    edges = spice.crossings(time, wave, vdd / 2)
    edges = edges[edges > released[0]]
    if not len(edges):
        raise spice.SimulationError(f"{path}: no oscillation after hold was released")
    delay = edges[0] - released[0]

    edges = edges[edges > RELEASE + settle]
    if len(edges) < 4:
        raise spice.SimulationError(f"{path}: only {len(edges)} edges after settling")

    # least-squares period over every settled edge
    index = np.arange(len(edges))
    period = np.polyfit(index, edges, 1)[0]

    span = (time >= edges[0]) & (time <= edges[-1])
    power = -np.trapezoid(current[span], time[span]) / (edges[-1] - edges[0]) * vdd
    return Result(point, 1 / period, power, delay, len(edges) - 1, edges)


def run_stepped(make_deck, folder, name, step):
    """Run the deck that make_deck(step) gives, again at 0.8 and 0.64 of the step if the timestep collapses.

    The model can return a bad value at one bias, and the timestep then
    collapses; a smaller step moves the time points off it.
    """
    for attempt in range(3):
        try:
            spice.run(make_deck(step * 0.8**attempt), folder, os.path.basename(name))
            return
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == 2:
                raise
            print(f"{name}: timestep collapsed, repeated at a {step * 0.8**(attempt + 1):g} s step", file=sys.stderr)


def measure(points, name="dco", settle=1.5e-9, window=3e-9, step=5e-12, ripple=None):
    """Frequency (Hz), power (W) and restart delay at each code point, one ngspice run.

    The frequency is the least-squares slope of the p0 rising edges after settling. At the
    5 ps step, a 4 ns window at 4 GHz resolves about 0.1 ppm: single integral LSBs of 53 ppm
    measured over 7 ns agreed within 0.05 ppm.
    """
    points = [point if isinstance(point, Point) else Point(*point) for point in points]
    folder = spice.run_folder(name)
    for stale in os.listdir(folder):
        if stale.startswith("point") and stale.endswith(".txt"):
            os.remove(os.path.join(folder, stale))
    run_stepped(lambda attempt_step: deck(points, settle, window, attempt_step, ripple), folder, name, step)
    vdd = supply()
    return [analyse(os.path.join(folder, f"point{index}.txt"), point, settle, vdd)
            for index, point in enumerate(points)]


def frequency(band, integ, prop=PROP_MID, **options):
    return measure([Point(band, integ, prop)], **options)[0].frequency


def integ_code(target, high, low):
    """Integral code for a target between the code-0 and full-scale frequencies.

    The period is close to linear in capacitance, so the code is interpolated in 1/f.
    """
    return INTEG_TOP * (1 / target - 1 / high) / (1 / low - 1 / high)


def settle_deck(start, changes, segment=SEGMENT, step=5e-12):
    """Oscillator deck released at the start codes, then changed to each point of changes in turn, segment apart."""
    vdd = supply()
    first = code_lines(start)
    steps = [code_lines(point) for point in changes]
    sources = []
    for name, level in first.items():
        points = [(0.0, level)]
        for index, levels in enumerate(steps, 1):
            if levels[name] != points[-1][1]:
                at = RELEASE + index * segment
                points += [(at, points[-1][1]), (at + CODE_EDGE, levels[name])]
        if len(points) == 1:
            sources.append(f"V{name} {name} 0 {level * vdd:g}")
            continue
        wave = " ".join(f"{time:.6e} {value * vdd:g}" for time, value in points)
        sources.append(f"V{name} {name} 0 pwl({wave})")
    ports = " ".join(first)
    stop = RELEASE + (len(changes) + 1) * segment
    probes = " ".join(f"v({name})" for name in PHASES)

    control = [f"tran {step:g} {stop:g} 0 {step:g} uic", f"wrdata settle.txt {probes}"]
    return oscillator_deck(f"dco settling after release and {len(changes)} code changes", "{vdd}",
                           "\n".join(sources), ports, control)


def window_frequency(trains, start, stop):
    """Mean of the least-squares frequencies of every edge train over start to stop."""
    values = []
    for edges in trains:
        inside = edges[(edges >= start) & (edges < stop)]
        if len(inside) < 4:
            raise spice.SimulationError(f"only {len(inside)} edges in {start:.3e} to {stop:.3e} s")
        values.append(1 / np.polyfit(np.arange(len(inside)), inside, 1)[0])
    return float(np.mean(values))


def settle_errors(trains, events, segment=SEGMENT):
    """Distance (ppm) of the frequency SETTLE_DELAY after each event from the final one of its segment.

    The early window starts SETTLE_DELAY after the event and lasts EARLY_WINDOW. The final
    frequency is taken over the last FINAL_WINDOW of the segment, and its two halves must
    agree within FINAL_SPREAD.
    """
    errors = []
    for event in events:
        end = event + segment
        early = window_frequency(trains, event + SETTLE_DELAY, event + SETTLE_DELAY + EARLY_WINDOW)
        final = window_frequency(trains, end - FINAL_WINDOW, end)
        halves = [window_frequency(trains, end - FINAL_WINDOW, end - FINAL_WINDOW / 2),
                  window_frequency(trains, end - FINAL_WINDOW / 2, end)]
        drift = (halves[1] / halves[0] - 1) * 1e6
        if abs(drift) > FINAL_SPREAD:
            raise spice.SimulationError(f"frequency still moving {drift:.1f} ppm at the end of the segment "
                                        f"after {event * 1e9:.1f} ns")
        errors.append((early / final - 1) * 1e6)
    return errors


def settling(start, changes, name="settle", segment=SEGMENT, step=5e-12):
    """Distance (ppm) from the final frequency SETTLE_DELAY after release and after each code change."""
    start = start if isinstance(start, Point) else Point(*start)
    changes = [point if isinstance(point, Point) else Point(*point) for point in changes]
    folder = spice.run_folder(name)
    path = os.path.join(folder, "settle.txt")
    if os.path.exists(path):
        os.remove(path)
    run_stepped(lambda attempt_step: settle_deck(start, changes, segment, attempt_step), folder, name, step)
    data = np.genfromtxt(path, names=True)
    if data.size < 10:
        raise spice.SimulationError(f"{path}: too few samples")
    columns = data.dtype.names
    if len(columns) != len(PHASES) + 1:
        raise spice.SimulationError(f"{path}: expected {len(PHASES)} phases, found {columns[1:]}")
    time = data[columns[0]]
    vdd = supply()
    trains = [spice.crossings(time, data[column], vdd / 2, rising) for column in columns[1:] for rising in (True, False)]
    events = [RELEASE + index * segment for index in range(len(changes) + 1)]
    return settle_errors(trains, events, segment)
