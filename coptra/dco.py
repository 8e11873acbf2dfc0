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
# opened there the ring read within 4 ppm of the same window 14 ns later at
# tt, ss_hot and ff_cold, after release at the fastest code, a change to the
# slowest code, a band change that switched 63 coarse LSB and full-scale
# integral changes (stepped runs at commit 531db20, design notes).
SETTLE_BASE = 1.5e-9
SETTLE_DOUBLING = 0.5e-9
WINDOW_TIME = 2e-9
MIN_PERIODS = 4
# A run released afresh with no expected frequency is long enough for a
# window at LOWEST, below the slowest code at every corner (0.85 GHz at
# ss_hot), and its window holds the periods of the frequency it reads.
LOWEST = 0.8e9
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


@dataclass
class Slot:
    point: Point
    event: float
    opens: float
    periods: int
    closes: float


def schedule(points, frequencies, hold=None, periods=None):
    """Release, code changes and window of each point of a run released once and stepped through the codes.

    Each window opens settle_time after its event (release or the change to
    its point) and holds window_periods of the expected frequency, or the
    given periods. The next change waits window_length for it, and hold more
    where a point is given a hold.
    """
    hold = hold or [0.0] * len(points)
    periods = periods or [None] * len(points)
    slots, event, before = [], RELEASE, None
    for point, frequency, extra, count in zip(points, frequencies, hold, periods, strict=True):
        count = count or window_periods(frequency)
        opens = event + settle_time(before, point)
        closes = opens + extra + window_length(count, frequency)
        slots.append(Slot(point, event, opens, count, closes))
        event, before = closes, point
    return slots


def probes():
    return " ".join(f"v({phase})" for phase in PHASES) + " i(vsupply) v(hold)"


def supply_line(ripple):
    """The supply source, with a sine of ripple (amplitude, frequency) on it."""
    return f"sin({{vdd}} {ripple[0]:g} {ripple[1]:g})" if ripple else "{vdd}"


def stepped_deck(points, changes, stop, step, ripple=None):
    """The dco released at the first point and moved to each later point at its change time."""
    vdd = supply()
    levels = [code_lines(point) for point in points]
    if len(changes) != len(points) - 1 or list(changes) != sorted(changes) or (changes and changes[0] <= RELEASE):
        raise ValueError(f"{len(points)} points need {len(points) - 1} rising change times after release")
    sources = []
    for name, level in levels[0].items():
        wave = [(0.0, level)]
        for at, later in zip(changes, levels[1:]):
            if later[name] != wave[-1][1]:
                wave += [(at, wave[-1][1]), (at + CODE_EDGE, later[name])]
        if len(wave) == 1:
            sources.append(f"V{name} {name} 0 {level * vdd:g}")
            continue
        text = " ".join(f"{time:.6e} {value * vdd:g}" for time, value in wave)
        sources.append(f"V{name} {name} 0 pwl({text})")
    control = [f"tran {step:g} {stop:g} 0 {step:g} uic", f"wrdata sequence.txt {probes()}"]
    return oscillator_deck(f"dco stepped through {len(points)} code points", supply_line(ripple),
                           "\n".join(sources), " ".join(levels[0]), control)


def release_deck(points, stops, step):
    """The dco released afresh at each point and run to its stop time, the code sources altered between runs."""
    vdd = supply()
    first = code_lines(points[0])
    sources = "\n".join(f"V{name} {name} 0 {level * vdd:g}" for name, level in first.items())
    control = []
    for index, (point, stop) in enumerate(zip(points, stops, strict=True)):
        if index:
            control += [f"alter V{name} dc={level * vdd:g}" for name, level in code_lines(point).items()]
        control += [f"tran {step:g} {stop:g} 0 {step:g} uic", f"wrdata point{index}.txt {probes()}"]
    return oscillator_deck(f"dco released at {len(points)} code points", "{vdd}", sources, " ".join(first), control)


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


@dataclass
class Trace:
    time: np.ndarray
    trains: list
    current: np.ndarray
    release_delay: float


def read_run(path, vdd):
    """Edge trains of the phases, supply current and release delay of one written run."""
    data = np.genfromtxt(path, names=True)
    columns = data.dtype.names
    if data.size < 10 or len(columns) != len(PHASES) + 3:
        raise spice.SimulationError(f"{path}: expected {len(PHASES) + 2} vectors, found {columns[1:]}")
    time, current, hold = data[columns[0]], data[columns[-2]], data[columns[-1]]
    trains = edge_trains(time, [data[column] for column in columns[1:-2]], vdd)
    released = spice.crossings(time, hold, vdd / 2, rising=False)
    if len(released) != 1:
        raise spice.SimulationError(f"{path}: hold fell {len(released)} times")
    running = trains[0][trains[0] > released[0]]
    if not len(running):
        raise spice.SimulationError(f"{path}: no oscillation after hold was released")
    return Trace(time, trains, current, running[0] - released[0])


def rough_frequency(trains, opens):
    """Frequency from the median of the first periods after opens, to size a window whose frequency was not known."""
    edges = trains[0][trains[0] >= opens][:9]
    if len(edges) < 3:
        raise spice.SimulationError(f"{len(edges)} edges after {opens * 1e9:.3f} ns")
    return 1 / np.median(np.diff(edges))


def reading(trace, point, opens, periods, closes, vdd):
    """Frequency and power over the window that opens at opens, the power over its whole periods of p0."""
    periods = periods or window_periods(rough_frequency(trace.trains, opens))
    window = timed(trace.trains, opens, periods, closes)
    time, current = trace.time, trace.current
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    drawn = np.interp(window.stop, time, charge) - np.interp(window.start, time, charge)
    power = -drawn / (window.stop - window.start) * vdd
    edges = trace.trains[0][(trace.trains[0] >= window.start) & (trace.trains[0] <= window.stop)]
    return Result(point, window.frequency, power, trace.release_delay, periods, edges)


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


def clear(folder, pattern):
    for stale in os.listdir(folder):
        if re.fullmatch(pattern, stale):
            os.remove(os.path.join(folder, stale))


def stepped(points, name, frequencies, hold=None, periods=None, ripple=None, step=5e-12):
    """Slots and trace of one run released at the first point and stepped through the rest on the schedule."""
    slots = schedule(points, frequencies, hold, periods)
    folder = spice.run_folder(name)
    clear(folder, r"sequence\.txt")
    changes = [slot.event for slot in slots[1:]]
    run_stepped(lambda attempt: stepped_deck(points, changes, slots[-1].closes, attempt, ripple), folder, name, step)
    return slots, read_run(os.path.join(folder, "sequence.txt"), supply())


def readings(slots, trace):
    vdd = supply()
    return [reading(trace, slot.point, slot.opens, slot.periods, slot.closes, vdd) for slot in slots]


def measure(points, name="dco", expected=None, step=5e-12):
    """Frequency (Hz), power (W) and release delay at each code point, each released afresh, one ngspice run.

    Each window opens settle_time after release and holds window_periods of
    the expected frequency, or of the frequency read at its start.
    """
    points = [point if isinstance(point, Point) else Point(*point) for point in points]
    expected = [expected] * len(points) if np.isscalar(expected) or expected is None else list(expected)
    folder = spice.run_folder(name)
    clear(folder, r"point\d+\.txt")
    opens = [RELEASE + settle_time(None, point) for point in points]
    periods = [frequency and window_periods(frequency) for frequency in expected]
    stops = [start + window_length(count or window_periods(LOWEST), frequency or LOWEST)
             for start, count, frequency in zip(opens, periods, expected, strict=True)]
    run_stepped(lambda attempt: release_deck(points, stops, attempt), folder, name, step)
    vdd = supply()
    return [reading(read_run(os.path.join(folder, f"point{index}.txt"), vdd), point, start, count, stop, vdd)
            for index, (point, start, count, stop) in enumerate(zip(points, opens, periods, stops))]


def integ_code(target, high, low):
    """Integral code for a target between the code-0 and full-scale frequencies.

    The period is close to linear in capacitance, so the code is interpolated in 1/f.
    """
    return INTEG_TOP * (1 / target - 1 / high) / (1 / low - 1 / high)


def window_frequency(trains, start, stop):
    """Frequency over the whole periods of the first train from start to stop."""
    count = np.count_nonzero((trains[0] >= start) & (trains[0] < stop)) - 1
    if count < 3:
        raise spice.SimulationError(f"only {count + 1} edges in {start:.3e} to {stop:.3e} s")
    return timed(trains, start, count, stop).frequency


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
    points = [point if isinstance(point, Point) else Point(*point) for point in [start, *changes]]
    events = [RELEASE + index * segment for index in range(len(points))]
    folder = spice.run_folder(name)
    clear(folder, r"sequence\.txt")
    run_stepped(lambda attempt: stepped_deck(points, events[1:], events[-1] + segment, attempt), folder, name, step)
    trace = read_run(os.path.join(folder, "sequence.txt"), supply())
    return settle_errors(trace.trains, events, segment)
