#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from coptra import spice

PERIOD = 4000.0
HIGH = 2000.0
FIRST = 2500.0
SOURCE_EDGE = 20.0
MAX_STEP = 2.0
FB_LOAD = "1.2f"
COARSE = [2, 3, 5, 10, 30, 100, 1000, 1900]
REFINE_POINTS = 3
REFINE_RUNS = 6


def schedule(samples):
    """Cycles (offset, sample) with a preset of the chosen decision before each sample.

    The feedback keeps a 50% duty, so each rising edge must come later than the
    previous one minus HIGH, and the preset offset is chosen inside that window.
    """
    cycles = []
    previous = None
    for offset, preset_early in samples:
        low = -PERIOD if previous is None else previous - HIGH
        high = offset + HIGH
        if preset_early:
            preset = max(min(-1000.0, high - 40.0), low + 40.0)
            if preset >= -20.0:
                raise ValueError(f"no early preset fits before {offset} ps")
        else:
            preset = min(max(1000.0, low + 40.0), high - 40.0)
            if preset <= 20.0:
                raise ValueError(f"no late preset fits before {offset} ps")
        cycles.append((preset, False))
        cycles.append((offset, True))
        previous = offset
    return cycles


def pwl(edges, start_high):
    points = [(0.0, int(start_high))]
    for time, rising in edges:
        points.append((time - SOURCE_EDGE / 2, int(not rising)))
        points.append((time + SOURCE_EDGE / 2, int(rising)))
    return " ".join(f"{time:.6f}p {{{value}*vdd}}" for time, value in points)


def deck(cycles, max_step=MAX_STEP):
    edges = []
    for index, (offset, _) in enumerate(cycles):
        rise = FIRST + index * PERIOD + offset
        edges += [(rise, True), (rise + HIGH, False)]
    inverted = [(time, not rising) for time, rising in edges]
    stop = FIRST + len(cycles) * PERIOD - 500.0
    vdd = spice.corner()["vdd"]
    return f"""* bbpd bench
{spice.header()}
{spice.cells()}
.include {spice.kit_cells()}

Vdd vdd 0 {{vdd}}
Vdet vdet 0 {{vdd}}

* reference
Vrefsrc refsrc 0 PULSE({{vdd}} 0 {FIRST - SOURCE_EDGE / 2}p {SOURCE_EDGE}p {SOURCE_EDGE}p {HIGH - SOURCE_EDGE}p {PERIOD}p)
Xrefdrv 0 vdd refsrc ref INVx1_ASAP7_75t_R
Cref ref 0 {{cwire}}

* feedback pair
Vfbsrc fbsrc 0 PWL({pwl(inverted, True)})
Vfbbsrc fbbsrc 0 PWL({pwl(edges, False)})
Xfbdrv 0 vdd fbsrc fb INVx1_ASAP7_75t_R
Xfbbdrv 0 vdd fbbsrc fbb INVx1_ASAP7_75t_R
Cfb fb 0 {{{FB_LOAD} + cwire}}
Cfbb fbb 0 {{{FB_LOAD} + cwire}}

Xdut vdet 0 ref fb fbb early late bbpd

* logic inputs
Xearly 0 vdd early early_logic INVx1_ASAP7_75t_R
Xlate 0 vdd late late_logic INVx1_ASAP7_75t_R
Cearly early 0 {{cwire}}
Clate late 0 {{cwire}}
Cearlylogic early_logic 0 {{cwire}}
Clatelogic late_logic 0 {{cwire}}

.ic v(early)={vdd:g} v(late)=0
.option method=trap reltol=1e-4
.tran 1p {stop:.1f}p 0 {max_step}p
.control
run
wrdata waves.txt v(ref) v(fb) v(fbb) v(early) v(late) i(vdet)
quit
.endc
.end
"""


def edge_time(time, wave, vdd, rising=True):
    """Median 20 to 80% transition time."""
    low = spice.crossings(time, wave, 0.2 * vdd, rising)
    high = spice.crossings(time, wave, 0.8 * vdd, rising)
    count = min(len(low), len(high))
    return float(np.median(np.abs(high[:count] - low[:count])))


def simulate(name, cycles):
    """Decision, clock-to-output and feedback offset of every sample cycle, and the detector power."""
    folder = spice.run_folder(os.path.join("bbpd", name))
    try:
        spice.run(deck(cycles), folder)
    except spice.SimulationError as error:
        # ngspice can stop with "timestep too small" at a source corner that falls a few ps
        # before the reference edge; the same deck then passes with a smaller maximum step
        if "too small" not in str(error):
            raise
        spice.run(deck(cycles, MAX_STEP / 2), folder)
    time, data = spice.read_table(os.path.join(folder, "waves.txt"))
    time = time * 1e12
    ref, fb, fbb, early, late, current = data.T
    vdd = spice.corner()["vdd"]
    half = vdd / 2

    ref_edges = spice.crossings(time, ref, half)[:len(cycles)]
    fb_edges = spice.crossings(time, fb, half)
    moves = np.sort(np.concatenate([spice.crossings(time, wave, half, rising)
                                    for wave in (early, late) for rising in (True, False)]))
    if len(ref_edges) != len(cycles) or len(fb_edges) < len(cycles):
        raise spice.SimulationError(f"{name}: {len(ref_edges)} reference and {len(fb_edges)} feedback edges "
                                    f"for {len(cycles)} cycles")

    results = []
    for index, (offset, sample) in enumerate(cycles):
        start = ref_edges[index]
        capture = start + HIGH
        fb_edge = fb_edges[np.argmin(np.abs(fb_edges - start - offset))]
        e, l = np.interp(capture, time, early), np.interp(capture, time, late)
        if e > 0.9 * vdd and l < 0.1 * vdd:
            decision = "early"
        elif l > 0.9 * vdd and e < 0.1 * vdd:
            decision = "late"
        else:
            decision = "none"
        inside = moves[(moves > start) & (moves < capture)]
        delay = float(inside[-1] - start) if len(inside) else None
        if sample:
            results.append({"programmed": offset, "offset": float(fb_edge - start),
                            "decision": decision, "delay": delay})

    window = (time >= ref_edges[0]) & (time <= ref_edges[-1])
    energy = -np.trapezoid(current[window], time[window]) * 1e-12 * vdd
    power = energy / ((ref_edges[-1] - ref_edges[0]) * 1e-12)
    edges = {"ref_edge_ps": edge_time(time, ref, vdd), "fb_edge_ps": edge_time(time, fb, vdd)}
    return results, power, edges


def bracket(results):
    """Interval holding the decision flip, in programmed offsets."""
    early = [item["programmed"] for item in results if item["decision"] == "early"]
    late = [item["programmed"] for item in results if item["decision"] == "late"]
    if not early or not late:
        raise spice.SimulationError("no decision flip inside the swept offsets")
    low, high = max(early), min(late)
    return (low, high) if low < high else (high, low)


def main():
    # the source paths to the ports differ by about 2 ps, so targets are set from a measured skew
    calibration, _, _ = simulate("calibrate", schedule([(0.0, True)]))
    skew = calibration[0]["offset"]

    # coarse sweep, every sample after a preset of the other decision
    coarse = sorted(((sign * value, sign > 0) for value in COARSE for sign in (-1, 1)),
                    key=lambda item: abs(item[0]))
    coarse_results, power, edges = simulate("coarse", schedule([(offset - skew, preset)
                                                                for offset, preset in coarse]))
    for (target, _), item in zip(coarse, coarse_results):
        item["target"] = target
    wrong = sum(1 for item in coarse_results if item["decision"] != ("early" if item["offset"] < 0 else "late"))
    near = [item["delay"] for item in coarse_results if abs(item["target"]) == min(COARSE)]

    # flip point, bracketed separately after early and after late presets
    windows = {True: bracket(coarse_results), False: bracket(coarse_results)}
    refined = []
    for run in range(REFINE_RUNS):
        samples = []
        for preset, (low, high) in windows.items():
            step = (high - low) / (REFINE_POINTS + 1)
            samples += [(low + step * (point + 1), preset) for point in range(REFINE_POINTS)]
        samples.sort(key=lambda item: item[0])
        results, _, _ = simulate(f"refine{run}", schedule(samples))
        for (_, preset), item in zip(samples, results):
            item["preset"] = preset
        for preset in windows:
            low, high = windows[preset]
            ours = [item for item in results if item["preset"] == preset]
            ours += [{"programmed": low, "decision": "early"}, {"programmed": high, "decision": "late"}]
            windows[preset] = bracket(ours)
        refined += results

    shift = float(np.median([item["offset"] - item["programmed"] for item in refined]))
    flips = [(low + high) / 2 + shift for low, high in windows.values()]
    delays = [item["delay"] for item in coarse_results + refined if item["delay"] is not None]
    for item in coarse_results + refined:
        delay = "-" if item["delay"] is None else f"{item['delay']:.2f}"
        print(f"* offset {item['offset']:9.4f} ps  {item['decision']:5s}  clk-to-q {delay}", file=sys.stderr)

    values = {"wrong_decisions": wrong, "offset_ps": float(np.mean(flips)),
              "hysteresis_ps": abs(flips[0] - flips[1]), "power_uw": power * 1e6, **edges}
    if len(near) == 2 and None not in near:
        values["clk_to_q_ps"] = max(near)
    if delays:
        values["clk_to_q_max_ps"] = max(delays)
    names = ["wrong_decisions", "offset_ps", "hysteresis_ps", "clk_to_q_ps", "clk_to_q_max_ps",
             "power_uw", "ref_edge_ps", "fb_edge_ps"]
    spice.require(values, *names)
    for name in names:
        print(f"{name} = {values[name]:.4g}")


if __name__ == "__main__":
    main()
