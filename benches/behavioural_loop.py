#!/usr/bin/env python3
"""Closed loop with the loop logic in d_cosim and behavioural analog blocks.

Each analog block is one function returning a deck fragment on the analog
top's node names, so any of them can be replaced by its transistor netlist.
"""
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from coptra import spice  # noqa: E402
from coptra.cosim import ensure_library, logic, read_events, rise_time, vectors  # noqa: E402

ROOT = spice.ROOT
MODELS = os.path.join(ROOT, "benches", "models")

T_REF = 4e-9
FIRST_EDGE = 2e-9
STOP = 600e-9
STEP = 5e-12
RATIO = 16
F_TARGET = RATIO / T_REF

# start of the run
FREQUENCY_ERROR = 200e-6
PHASE_ERROR = -15e-12
BAND = 32
INTEG = 512
PROP_MID = 64

# gains as (beta, alpha), alpha in 1/256 of an integral step
ACQUIRE = (40, 48)
TRACK = (5, 2)

# hold release to first feedback edge, beyond the sixteen ring cycles, as
# measured in this bench (bridge and d_cosim delays, divider ripple)
START_DELAY = 37.5e-12

# register writes, one a reference cycle, from this cycle on
FIRST_WRITE = 4
CTRL_RUN, CTRL_HOLD = 1, 2


def register_writes():
    writes = [
        (1, BAND),
        (2, INTEG),
        (3, PROP_MID),
        (4, ACQUIRE[1] << 8 | ACQUIRE[0]),
        (5, TRACK[1] << 8 | TRACK[0]),
        (6, RATIO),
        (0, CTRL_HOLD),
        (0, 0),
        (0, CTRL_RUN),
    ]
    return writes


def port_vectors(path):
    """d_source file for the register port and rst_n, changed at falling reference edges."""
    def row(time, data, address, write, reset_n):
        word = data << 6 | address << 2 | write << 1 | reset_n
        return f"{time:.6e} " + " ".join(f"{(word >> bit) & 1}s" for bit in range(21, -1, -1))

    lines = [row(0.0, 0, 0, 0, 0)]
    release = FIRST_EDGE + T_REF / 2
    lines.append(row(release, 0, 0, 0, 1))
    writes = register_writes()
    for index, (address, data) in enumerate(writes):
        time = FIRST_EDGE + (FIRST_WRITE + index - 0.5) * T_REF
        lines.append(row(time, data, address, 1, 1))
    time = FIRST_EDGE + (FIRST_WRITE + len(writes) - 0.5) * T_REF
    lines.append(row(time, 0, 0, 0, 1))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    loop_start = FIRST_EDGE + (FIRST_WRITE + len(writes) - 1) * T_REF
    return loop_start


def initial_phase(frequency):
    # the ring starts one cycle before the loop, and its sixteenth rising edge
    # must land PHASE_ERROR from the reference edge at which the loop starts
    return RATIO - frequency * (T_REF + PHASE_ERROR - START_DELAY)


def reference():
    return (f"Vrefsource refsource 0 PULSE(0 {{vdd}} {FIRST_EDGE - 10e-12:g} 20p 20p {T_REF / 2 - 20e-12:g} {T_REF:g})\n"
            "Rref refsource ref 100\n"
            "Cref ref 0 {2f*cscale}\n")


def detector():
    return "Xbbpd vdd 0 ref fb fbb early late bbpd_behavioural\n"


def divider():
    return "Xdivider vdd 0 p0 drst n0 n1 n2 n3 n4 fb fbb divider_behavioural\n"


def oscillator():
    frequency = F_TARGET * (1 + FREQUENCY_ERROR)
    codes = " ".join(vectors("b", 6, False) + vectors("i", 10, False) + vectors("q", 7, False))
    return (f"Xdco vdd 0 hold p0 {codes} dco_behavioural f0={frequency:.9g} band0={BAND} "
            f"integ0={INTEG} prop0={PROP_MID} kb=0.025 ki=50u kp=5u phase0={initial_phase(frequency):.9g}\n")


def deck(vector_file, events_file, wave_file):
    models = "".join(f".include {os.path.join(MODELS, name)}\n"
                     for name in ("dco_behavioural.sp", "divider_behavioural.sp", "bbpd_behavioural.sp"))
    events = "d_lock d_lost d_gear d_hold d_drst"
    return ("* behavioural loop with the loop logic in d_cosim\n"
            + spice.header() + models
            + "Vdd vdd 0 {vdd}\n"
            + reference() + detector() + divider() + oscillator() + logic(vector_file)
            + ".option method=trap\n"
            + ".control\n"
            + f"tran 1p {STOP:g} 0 {STEP:g} uic\n"
            + f"wrdata {wave_file} v(ref) v(fb)\n"
            + f"eprint {events} > {events_file}\n"
            + "let band = xdco.band\nlet integ = xdco.integ\nlet prop = xdco.prop\n"
            + f"meas tran band_end find v(xdco.band) at={STOP:g}\n"
            + f"meas tran integ_end avg v(xdco.integ) from={STOP - 32 * T_REF:g} to={STOP:g}\n"
            + "quit\n.endc\n.end\n")


def phase_errors(time, ref, fb, vdd):
    ref_edges = spice.crossings(time, ref, vdd / 2)
    fb_edges = spice.crossings(time, fb, vdd / 2)
    pairs = []
    for edge in ref_edges:
        if len(fb_edges) == 0:
            break
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) < T_REF / 2:
            pairs.append((edge, nearest - edge))
    return np.array(pairs).reshape(-1, 2)


def main():
    ensure_library()
    folder = spice.run_folder("behavioural_loop")
    vector_file = os.path.join(folder, "port.txt")
    events_file = os.path.join(folder, "events.txt")
    wave_file = os.path.join(folder, "wave.txt")
    for name in (events_file, wave_file):
        if os.path.exists(name):
            os.remove(name)
    loop_start = port_vectors(vector_file)

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run(deck(vector_file, events_file, wave_file), folder, "behavioural_loop")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    band_end, integ_end = spice.require(spice.measures(log), "band_end", "integ_end")
    changes = read_events(events_file)
    time, columns = spice.read_table(wave_file)
    vdd = spice.corner()["vdd"]
    pairs = phase_errors(time, columns[:, 0], columns[:, 1], vdd)
    started = pairs[pairs[:, 0] > loop_start - T_REF / 4]
    if len(started) < 40:
        raise spice.SimulationError(f"only {len(started)} feedback edges after the loop start")
    error_ps = started[:, 1] * 1e12

    lock_time = rise_time(changes, "d_lock")
    lost_time = rise_time(changes, "d_lost")
    lock_end = changes["d_lock"][-1][1] == "1" if changes["d_lock"] else False
    locked = lock_time is not None and lost_time is None and lock_end
    tail = error_ps[-32:]

    print(f"locked_flag = {int(locked)}")
    print(f"initial_phase_error_ps = {error_ps[0]:.2f}")
    if lock_time is None:
        raise spice.SimulationError("lock was never asserted")
    print(f"lock_time_ns = {(lock_time - loop_start) * 1e9:.2f}")
    print(f"final_phase_error_ps = {np.mean(tail):.3f}")
    print(f"final_phase_pp_ps = {np.ptp(tail):.3f}")
    print(f"final_band = {band_end:.0f}")
    print(f"final_integ = {integ_end:.2f}")
    print(f"beta_acquire = {ACQUIRE[0]}")
    print(f"alpha_acquire = {ACQUIRE[1]}")
    print(f"beta_track = {TRACK[0]}")
    print(f"alpha_track = {TRACK[1]}")
    print(f"ngspice_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
