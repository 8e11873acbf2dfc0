"""Oscillator runs: frequency and power of the dco at given codes, and the band search."""
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from coptra import spice

BAND_BITS, INTEG_BITS, PROP_BITS = 6, 10, 7
INTEG_TOP = 2**INTEG_BITS - 1
PROP_MID = 2**(PROP_BITS - 1)
RELEASE = 0.2e-9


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
        control += [f"tran {step:g} {stop:g}", f"wrdata point{index}.txt v(p0) i(vsupply) v(hold)"]

    return f"""* dco at {len(points)} code points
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
Cdivider divider_in 0 {{cwire}}
Xbuffer 0 vdd p4 buffer_in INVx1_ASAP7_75t_R
Cbuffer buffer_in 0 {{cwire}}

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

    edges = spice.crossings(time, wave, vdd / 2)
    released = spice.crossings(time, hold, vdd / 2, rising=False)
    if len(released) != 1 or not len(edges):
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
    # the model can return a bad value at one bias, and the timestep then collapses; a run
    # that stalls so is repeated at a slightly smaller step, which moves the time points
    for attempt in range(3):
        try:
            spice.run(deck(points, settle, window, step * 0.8**attempt, ripple), folder, os.path.basename(name))
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == 2:
                raise
            print(f"{name}: timestep collapsed, repeated at a {step * 0.8**(attempt + 1):g} s step", file=sys.stderr)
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


def find_band(target, band=32, name="search", tries=6, **options):
    """Band and integral code that put the target near mid-range of the integral array.

    Each try measures the two integral ends at one band. When the target falls outside
    the middle half, the band moves by the offset in coarse steps, taken as half the
    integral span. The code is then interpolated and confirmed with one more run.
    """
    for _ in range(tries):
        high, low = (r.frequency for r in measure([Point(band, 0), Point(band, INTEG_TOP)], name, **options))
        code = integ_code(target, high, low)
        if INTEG_TOP / 4 <= code <= 3 * INTEG_TOP / 4:
            break
        steps = round((code - INTEG_TOP / 2) / (INTEG_TOP / 2))
        band = min(max(band + (steps or int(np.sign(code - INTEG_TOP / 2))), 0), 2**BAND_BITS - 1)
    else:
        raise spice.SimulationError(f"no band puts {target / 1e9:.3f} GHz in the middle half")

    code = int(round(code))
    confirm = measure([Point(band, code)], name, **options)[0]
    return band, code, confirm
