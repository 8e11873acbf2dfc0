#!/usr/bin/env python3
"""The whole transistor loop at one corner, with the loop logic in d_cosim.

The oscillator is measured near 4.0 GHz to choose the preset codes, a short
open-loop run gives the first feedback edge after the ring is released, and
the reference is then placed so that this edge meets it with a 15 ps phase
error. The loop acquires, drops to the tracking gear and is judged over its
last reference cycles.
"""
import json
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from coptra import dco, measure, spice  # noqa: E402
import behavioural_loop as cosim  # noqa: E402

T_REF = 4e-9
RATIO = 16
F_TARGET = RATIO / T_REF
# d_cosim drives every output low until its first input event, so the ring
# runs free until the first reference edge sets the reset state
FIRST_EDGE = 0.5e-9
STOP = 600e-9
STEP = 5e-12
PHASE_ERROR = -15e-12
EDGE = 20e-12
TREE_LOAD = 20e-15
JUDGED_CYCLES = 32

# gains as (beta, alpha), alpha in 1/256 of an integral step
ACQUIRE = (40, 48)
TRACK = (5, 2)

# Outputs of the logic change 1 ps after its inputs. With 20 ps, ngspice cut its
# step to nothing at the first reference edge once the transistor detector was in.
LOGIC_DELAY = "1p"

# register writes from this reference edge on, one a cycle, after the
# two-flop reset release
FIRST_WRITE = 4
CTRL_RUN, CTRL_HOLD = 1, 2


def reference_edges(shift_from, shift, count):
    """Rising reference edges, with the cycles from shift_from on moved by shift."""
    times = FIRST_EDGE + T_REF * np.arange(count)
    times[shift_from:] += shift
    return times


def reference_source(edges, stop):
    points = [(0.0, 0.0)]
    for time in edges:
        if time + T_REF / 2 + EDGE > stop:
            break
        points += [(time - EDGE / 2, 0.0), (time + EDGE / 2, 1.0),
                   (time + T_REF / 2 - EDGE / 2, 1.0), (time + T_REF / 2 + EDGE / 2, 0.0)]
    pwl = " ".join(f"{time:.6e} {{{level:g}*vdd}}" for time, level in points)
    return f"Vrefsource refsource 0 PWL({pwl})\nRref refsource ref 100\n"


def schedule(band, integ, closed):
    """Register writes as (reference edge index, address, data), and the edge that releases the ring.

    The divider is released one cycle before the ring; in the closed run the
    filter starts with the ring.
    """
    writes = [(1, band), (2, integ), (4, ACQUIRE[1] << 8 | ACQUIRE[0]), (5, TRACK[1] << 8 | TRACK[0])]
    rows = [(FIRST_WRITE + index, address, data) for index, (address, data) in enumerate(writes)]
    release = FIRST_WRITE + len(writes) + 1
    rows.append((release - 1, 0, CTRL_HOLD))
    rows.append((release, 0, CTRL_RUN if closed else 0))
    return rows, release


def port_vectors(path, edges, rows):
    """d_source rows for reg_wdata, reg_addr, reg_we and rst_n, changed half a cycle before each write."""
    def row(time, data, address, write, reset_n):
        word = data << 6 | address << 2 | write << 1 | reset_n
        return f"{time:.6e} " + " ".join(f"{(word >> bit) & 1}s" for bit in range(21, -1, -1))

    lines = [row(0.0, 0, 0, 0, 0), row(edges[0] + T_REF / 2, 0, 0, 0, 1)]
    for index, address, data in rows:
        lines.append(row(edges[index] - T_REF / 2, data, address, 1, 1))
        lines.append(row(edges[index] + T_REF / 4, 0, 0, 0, 1))
    times = [float(line.split()[0]) for line in lines]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("register writes out of order")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def deck(vector_file, events_file, raw_file, edges, stop):
    codes = " ".join(cosim.vectors("b", 6, False) + cosim.vectors("i", 10, False) + cosim.vectors("q", 7, False))
    ratio = " ".join(cosim.vectors("n", 5, False))
    return (f"* coptra transistor loop with the loop logic in d_cosim\n"
            + spice.header()
            + f".include {spice.kit_cells()}\n"
            + spice.cells() + "\n" + spice.level("dco.sp") + "\n" + spice.level("coptra_analog.sp") + "\n"
            + "Vdd vdd 0 {vdd}\n"
            + reference_source(edges, stop)
            + f"Xana vdd 0 ref hold drst {ratio} {codes} early late fb fbb out coptra_analog\n"
            + f"Ctree out 0 {TREE_LOAD:g}\n"
            + "* logic input pins\n"
            + "Xearly 0 vdd early early_in INVx1_ASAP7_75t_R\n"
            + "Xlate 0 vdd late late_in INVx1_ASAP7_75t_R\n"
            + cosim.logic(vector_file, delay=LOGIC_DELAY)
            + spice.OPTIONS
            + ".control\n"
            + "save v(ref) v(xana.ref_g) v(fb) v(out) v(xana.p0) i(vdd)\n"
            + f"tran 1p {stop:g} 0 {STEP:g} uic\n"
            + f"write {raw_file}\n"
            + f"eprint d_lock d_lost d_gear d_hold d_drst > {events_file}\n"
            + "quit\n.endc\n.end\n")


def simulate(folder, name, band, integ, closed, shift, stop):
    vector_file = os.path.join(folder, f"{name}_port.txt")
    events_file = os.path.join(folder, f"{name}_events.txt")
    raw_file = os.path.join(folder, f"{name}.raw")
    for path in (events_file, raw_file):
        if os.path.exists(path):
            os.remove(path)
    rows, release = schedule(band, integ, closed)
    count = int(stop / T_REF) + 2
    edges = reference_edges(release + 1, shift, count)
    port_vectors(vector_file, edges, rows)
    spice.run(deck(vector_file, events_file, raw_file, edges, stop), folder, name)
    return spice.read_raw(raw_file), cosim.read_events(events_file), edges, release


def level_wave(changes, name, stop, vdd):
    """A logic event list as a sampled waveform in volts."""
    times, levels = [0.0], [0.0]
    for time, level in changes.get(name, []):
        times += [time, time]
        levels += [levels[-1], vdd if level == "1" else 0.0]
    times.append(stop)
    levels.append(levels[-1])
    return np.array(times), np.array(levels)


def main():
    cosim.ensure_library()
    folder = spice.run_folder("loop")
    vdd = dco.supply()
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures = {}

    # preset codes from the oscillator at this corner
    band, integ, confirm = dco.find_band(F_TARGET, name="loop_presets")
    low, high = dco.measure([(band, integ - 64), (band, integ + 64)], name="loop_step")
    integ_step = (low.frequency - high.frequency) / 128 / F_TARGET
    figures["preset_band"] = band
    figures["preset_integ_dco"] = integ
    figures["integ_step_ppm"] = integ_step * 1e6

    # open loop: the first feedback edge and the frequency in place
    _, release = schedule(band, integ, False)
    open_stop = FIRST_EDGE + (release + 4) * T_REF
    waves, _, edges, release = simulate(folder, "open", band, integ, False, 0.0, open_stop)
    time = waves["time"]
    p0 = spice.crossings(time, waves["v(xana.p0)"], vdd / 2)
    p0 = p0[p0 > edges[release] + 1e-9]
    if len(p0) < 16:
        raise spice.SimulationError("the ring did not start after release")
    f_open = 1 / np.polyfit(np.arange(len(p0)), p0, 1)[0]
    integ = int(round(integ + (f_open - F_TARGET) / F_TARGET / integ_step))
    fb_edges = spice.crossings(time, waves["v(fb)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > edges[release]]
    if not len(fb_edges):
        raise spice.SimulationError("no feedback edge after release")
    ref_delay = spice.crossings(time, waves["v(xana.ref_g)"], vdd / 2)
    buffer_delay = np.median(ref_delay[ref_delay > edges[0]][:4] - edges[:4])

    # the reference edge that meets the first feedback edge, moved to give the phase error
    run_edge = release + max(1, int(round((fb_edges[0] - edges[release]) / T_REF)))
    shift = fb_edges[0] - PHASE_ERROR - buffer_delay - edges[run_edge]
    figures["restart_to_fb_ns"] = (fb_edges[0] - edges[release]) * 1e9
    figures["open_loop_ghz"] = f_open / 1e9
    figures["preset_integ"] = integ

    # closed loop
    waves, changes, edges, release = simulate(folder, "closed", band, integ, True, shift, STOP)
    time = waves["time"]
    ref_edges = spice.crossings(time, waves["v(xana.ref_g)"], vdd / 2)
    fb_edges = spice.crossings(time, waves["v(fb)"], vdd / 2)
    out_edges = spice.crossings(time, waves["v(out)"], vdd / 2)
    start = edges[run_edge] - T_REF / 2
    ref_edges = ref_edges[(ref_edges > start) & (ref_edges < STOP - T_REF / 2)]
    fb_edges = fb_edges[fb_edges > start - T_REF / 2]
    first_error = fb_edges[np.argmin(np.abs(fb_edges - ref_edges[0]))] - ref_edges[0]
    figures["initial_phase_error_ps"] = first_error * 1e12

    lock_time, lock_value = level_wave(changes, "d_lock", STOP, vdd)
    locked, details = measure.lock_decision(ref_edges, fb_edges, lock_time, lock_value,
                                            cycles=JUDGED_CYCLES, window_ps=10, full_scale=vdd)
    figures["locked"] = locked
    figures["worst_phase_error_ps"] = details["worst_phase_error_ps"]
    rise = [t for t, level in changes.get("d_lock", []) if level == "1"]
    if rise:
        figures["lock_time_ns"] = (rise[0] - start) * 1e9

    # tracking gear: spur, limit cycle and power over whole reference cycles
    gear = [t for t, level in changes.get("d_gear", []) if level == "1"]
    if gear:
        window = ref_edges[ref_edges > gear[-1] + T_REF]
        if len(window) >= 17:
            span = out_edges[(out_edges >= window[0]) & (out_edges < window[-1])]
            figures["tracking_cycles"] = len(window) - 1
            figures["ref_spur_dbc"] = measure.ref_spur_dbc(span, 1 / T_REF)
            figures["lc_jitter_pp_ps"] = measure.lc_jitter_pp_ps(span, window)
            inside = (time >= window[0]) & (time <= window[-1])
            current = -np.trapezoid(waves["i(vdd)"][inside], time[inside]) / (window[-1] - window[0])
            figures["power_core_mw"] = current * vdd * 1e3

    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_start
    with open(os.path.join(folder, "loop.json"), "w") as handle:
        json.dump({"edges": {"ref": ref_edges.tolist(), "fb": fb_edges.tolist()},
                   "lock": changes, "figures": figures}, handle)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
