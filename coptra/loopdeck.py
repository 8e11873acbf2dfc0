"""The loop deck: analog view, reference, register writes through the logic's port, and the run's edges."""
import dataclasses
import os

import numpy as np

from coptra import cosim, dco, measure, model, spice

T_REF = 4e-9
RATIO = 16
F_TARGET = RATIO / T_REF
# d_cosim drives every output low until its first input event, so the ring
# runs free until the first reference edge sets the reset state
FIRST_EDGE = 0.5e-9
EDGE = 20e-12

# The registers are written at a 1 ns reference period while the ring is
# held, which leaves 14.5 ns of held ring before a run started in lock instead
# of 36.5 ns. The period is 4 ns from the edge that releases the divider on.
WRITE_PERIOD = 1e-9
TREE_LOAD = 20e-15
JUDGED_CYCLES = 32
PLACEMENT_PS = 3

# Outputs of the logic change 1 ps after its inputs. With 20 ps, ngspice cut its
# step to nothing at the first reference edge once the transistor detector was in.
LOGIC_DELAY = "1p"

# register writes from this reference edge on, one a cycle, after the
# two-flop reset release on the second edge
FIRST_WRITE = 3
ADDRESS = {"ctrl": 0, "band": 1, "integ": 2, "gain_acquire": 4, "gain_track": 5}
CTRL_RUN, CTRL_HOLD, CTRL_FORCE_TRACK = 1, 2, 8
# integral preset: whole code in bits 9:0, fraction in 1/64 LSB in bits 15:10
INTEG_FRACTION = 64

TRANSISTOR_STEP = 5e-12


@dataclasses.dataclass
class Analog:
    """An analog view of the loop deck: its netlist text, options, step, probes and release retiming."""
    name: str
    text: str
    options: str
    step: float
    probes: dict
    retime: int
    saved: tuple = ()


def transistor():
    """The analog top on transistors, loaded by the clock tree, with kit inverters as the logic's pins."""
    codes = " ".join(cosim.vectors("b", 6, False) + cosim.vectors("i", 10, False) + cosim.vectors("q", 7, False))
    ratio = " ".join(cosim.vectors("n", 5, False))
    text = (f".include {spice.kit_cells()}\n"
            + spice.cells() + "\n" + spice.level("dco.sp") + "\n" + spice.level("coptra_analog.sp") + "\n"
            + f"Xana vdd 0 ref hold drst {ratio} {codes} early late fb fbb out coptra_analog\n"
            + f"Ctree out 0 {TREE_LOAD:g}\n"
            + "* logic input pins\n"
            + "Xearly 0 vdd early early_in INVx1_ASAP7_75t_R\n"
            + "Xlate 0 vdd late late_in INVx1_ASAP7_75t_R\n")
    # the ring leaves hold at the reference edge after ring_hold falls,
    # through the retiming flop beside the ring
    return Analog("transistor", text, spice.OPTIONS, TRANSISTOR_STEP,
                  {"ref": "v(xana.ref_g)", "osc": "v(xana.p0)"}, 1,
                  ("v(fbb)", "v(out)", "i(vdd)", "v(early)", "v(late)"))


def coarse_count(frequency):
    """Feedback edges over calibration's coarse window at ratio 16 for a ring at frequency."""
    return int(np.floor(frequency * model.COARSE_WINDOW * T_REF / RATIO))


def calibration_gains(at_zero, at_full):
    """(beta, alpha) of both gears as calibration computes them from the band's two integral ends.

    at_zero and at_full are the ring's frequencies at integral codes 0 and
    1023 of the band. They become the feedback-edge counts over
    calibration's coarse window at ratio 16, and the gains follow from those
    counts by the logic's own arithmetic.
    """
    counts = [coarse_count(frequency) for frequency in (at_zero, at_full)]
    gains, lsb = model.gains_from_coarse(*counts)
    return ((gains[0], gains[1]), (gains[2], gains[3])), counts, lsb


class Plan:
    """What one run of the loop deck does: analog view, gain writes, control word, halt on lock and extra writes.

    With gains, both gears' gains are written before release. control is the
    CTRL word written on the edge after the ring leaves hold (CTRL_RUN starts
    the filter there, so that its first decision is on a running ring), or
    None for no write. extra holds (reference cycles after release, register,
    data). With halt, the run stops JUDGED_CYCLES after the lock flag rises.
    """

    def __init__(self, analog, gains=False, control=None, halt=False, extra=()):
        self.analog = analog
        self.gains = gains
        self.control = control
        self.halt = halt
        self.extra = list(extra)


def integ_word(code):
    """INTEG register data for an integral preset given in LSB, fraction rounded to 1/64."""
    steps = int(round(code * INTEG_FRACTION))
    whole, fraction = divmod(steps, INTEG_FRACTION)
    if not 0 <= whole <= 1023:
        raise ValueError(f"integral preset {code:.3f} outside the array")
    return fraction << 10 | whole


def reference_edges(stop_edge, steady, first, shift):
    """Rising reference edges up to index stop_edge, and the run's end time at that index.

    Edges before index steady come at WRITE_PERIOD, the rest at T_REF. The
    low phase before edge first is lengthened by shift. first must come after
    the edge that releases the ring, because that edge also clocks the
    retiming flop and would move the release with it.
    """
    if not 0 <= shift < T_REF:
        raise ValueError(f"reference shift of {shift * 1e12:.1f} ps is not within one period")
    if not 1 <= steady < first:
        raise ValueError(f"the reference is steady from edge {steady}, not before edge {first}")
    count = int(np.ceil(stop_edge)) + 2
    gaps = np.where(np.arange(1, count) < steady, WRITE_PERIOD, T_REF)
    times = FIRST_EDGE + np.concatenate(([0.0], np.cumsum(gaps)))
    times[first:] += shift
    whole = int(np.floor(stop_edge))
    return times, times[whole] + (stop_edge - whole) * T_REF


def half_periods(edges):
    """High time after each edge: half its own period, so that a shift lengthens only the low phase."""
    return np.minimum(np.append(np.diff(edges), T_REF), T_REF) / 2


def reference_source(edges, stop):
    points = [(0.0, 0.0)]
    for time, half in zip(edges, half_periods(edges)):
        if time - EDGE / 2 > stop:
            break
        points += [(time - EDGE / 2, 0.0), (time + EDGE / 2, 1.0),
                   (time + half - EDGE / 2, 1.0), (time + half + EDGE / 2, 0.0)]
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("reference source points out of order")
    pwl = " ".join(f"{time:.6e} {{{level:g}*vdd}}" for time, level in points)
    return f"Vrefsource refsource 0 PWL({pwl})\nRref refsource ref 100\n"


def schedule(codes, settings, plan):
    """Register writes as (reference edge index, address, data), and the edge that clears ring_hold.

    codes is (band, integral preset in LSB, fraction allowed). The divider is
    released one cycle before ring_hold falls.
    """
    (band, integ), (acquire, track) = codes, settings
    writes = [("band", band), ("integ", integ_word(integ))]
    if plan.gains:
        writes += [("gain_acquire", acquire[1] << 8 | acquire[0]), ("gain_track", track[1] << 8 | track[0])]
    rows = [(FIRST_WRITE + index, ADDRESS[name], data) for index, (name, data) in enumerate(writes)]
    release = FIRST_WRITE + len(writes) + 1
    rows.append((release - 1, ADDRESS["ctrl"], CTRL_HOLD))
    rows.append((release, ADDRESS["ctrl"], 0))
    if plan.control is not None:
        rows.append((release + plan.analog.retime + 1, ADDRESS["ctrl"], plan.control))
    rows += [(release + after, ADDRESS[name], data) for after, name, data in plan.extra]
    return rows, release


def port_vectors(path, edges, rows):
    """d_source rows for reg_wdata, reg_addr, reg_we and rst_n, changed half a cycle before each write."""
    def row(time, data, address, write, reset_n):
        word = data << 6 | address << 2 | write << 1 | reset_n
        return f"{time:.6e} " + " ".join(f"{(word >> bit) & 1}s" for bit in range(21, -1, -1))

    halves = half_periods(edges)
    lines = [row(0.0, 0, 0, 0, 0), row(edges[0] + halves[0], 0, 0, 0, 1)]
    for index, address, data in sorted(rows):
        lines.append(row(edges[index] - halves[index - 1], data, address, 1, 1))
        lines.append(row(edges[index] + halves[index] / 2, 0, 0, 0, 1))
    times = [float(line.split()[0]) for line in lines]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("register writes out of order")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def deck(plan, vector_file, events_file, raw_file, edges, stop, vdd):
    analog = plan.analog
    saved = ["v(ref)", analog.probes["ref"], analog.probes["osc"], "v(fb)", "v(lock)", *analog.saved]
    if plan.halt:
        # halt when lock rises, then run on for the judged cycles
        judged = (JUDGED_CYCLES + 1.5) * T_REF
        analysis = (f"stop when v(lock) > {vdd / 2:g}\n"
                    f"tran 1p {stop:g} 0 {analog.step:g} uic\n"
                    "let halted = time[length(time) - 1]\n"
                    "delete all\n"
                    f"if halted < {stop - 1e-12:g}\n"
                    f"  let judged_end = halted + {judged:g}\n"
                    "  stop when time > $&judged_end\n"
                    "  resume\n"
                    "end\n")
    else:
        analysis = f"tran 1p {stop:g} 0 {analog.step:g} uic\n"
    events = "d_lock d_lost d_gear d_hold d_drst"
    return (f"* coptra loop, {analog.name} analog blocks, loop logic in d_cosim\n"
            + spice.header()
            + analog.text
            + "Vdd vdd 0 {vdd}\n"
            + reference_source(edges, stop)
            + cosim.logic(vector_file, delay=LOGIC_DELAY)
            + analog.options
            + ".control\n"
            + f"save {' '.join(dict.fromkeys(saved))}\n"
            + analysis
            + "let run_end = time[length(time) - 1]\n"
            + "print run_end\n"
            + f"write {raw_file}\n"
            + f"eprint {events} > {events_file}\n"
            + "quit\n.endc\n.end\n")


def simulate(folder, name, plan, codes, settings, shift, stop_edge, vdd):
    """One run of the loop deck to reference edge index stop_edge (fractions allowed).

    Returns (waves, events, reference edges, release edge index, end time).
    """
    vector_file = os.path.join(folder, f"{name}_port.txt")
    events_file = os.path.join(folder, f"{name}_events.txt")
    raw_file = os.path.join(folder, f"{name}.raw")
    for path in (events_file, raw_file):
        if os.path.exists(path):
            os.remove(path)
    rows, release = schedule(codes, settings, plan)
    edges, stop = reference_edges(stop_edge, release - 1, release + plan.analog.retime + 1, shift)
    port_vectors(vector_file, edges, rows)
    text = deck(plan, vector_file, events_file, raw_file, edges, stop, vdd)
    log = spice.run(text, folder, name, stops=plan.halt)
    (run_end,) = spice.require(spice.measures(log), "run_end")
    return spice.read_raw(raw_file), cosim.read_events(events_file), edges, release, run_end


def level_wave(changes, name, stop, vdd):
    """A logic event list as a sampled waveform in volts."""
    times, levels = [0.0], [0.0]
    for time, level in changes.get(name, []):
        times += [time, time]
        levels += [levels[-1], vdd if level == "1" else 0.0]
    times.append(stop)
    levels.append(levels[-1])
    return np.array(times), np.array(levels)


def placement(start, phase_error, release, analog):
    """Reference shift and the index of the first edge that meets a divided edge at phase_error.

    start holds the open run's first divided edge after the ring left hold;
    release is the index of the edge that clears ring_hold in the run being
    placed. The low phase before the edge after the ring leaves hold is
    lengthened. Where the first divided edge comes too early for that edge,
    the next one is met.
    """
    released = release + analog.retime
    late = start["fb"] - phase_error - start["ref_delay"] - T_REF
    shift = late % T_REF
    run_edge = released + 1 + max(0, int(np.floor(late / T_REF)))
    return shift, run_edge


def judged_edges(waves, analog, edges, run_edge, run_end, vdd):
    time = waves["time"]
    ref_edges = measure.edges(time, waves[analog.probes["ref"]], vdd / 2)
    fb_edges = measure.edges(time, waves["v(fb)"], vdd / 2)
    start = edges[run_edge] - T_REF / 2
    ref_edges = ref_edges[(ref_edges > start) & (ref_edges + T_REF / 2 <= run_end)]
    fb_edges = fb_edges[fb_edges > start - T_REF / 2]
    return ref_edges, fb_edges


def phase_errors(ref_edges, fb_edges):
    """Nearest feedback edge minus each reference edge, and the count of feedback edges a cycle."""
    bounds = np.concatenate(([ref_edges[0] - T_REF / 2], (ref_edges[:-1] + ref_edges[1:]) / 2,
                             [ref_edges[-1] + T_REF / 2]))
    counts = np.diff(np.searchsorted(fb_edges, bounds))
    nearest = np.array([fb_edges[np.argmin(np.abs(fb_edges - edge))] - edge for edge in ref_edges])
    return nearest, counts


def check_reference(waves, edges, steady, vdd, name):
    """Shortest reference pulse as a share of its period in the write phase or after; fails under 0.4."""
    periods = [(0.0, WRITE_PERIOD), (edges[steady - 1] - WRITE_PERIOD / 4, T_REF)]
    ratio = measure.shortest_pulse_share(waves["time"], waves["v(ref)"], vdd / 2, periods)
    if ratio < 0.4:
        raise spice.SimulationError(f"{name}: reference pulse of {ratio:.2f} of its period")
    return ratio


def decisions_at(waves, ref_edges, vdd):
    """The detector's decision on each reference edge, read at the falling edge where it is captured."""
    time = waves["time"]
    early = np.interp(ref_edges + T_REF / 2, time, waves["v(early)"]) > vdd / 2
    late = np.interp(ref_edges + T_REF / 2, time, waves["v(late)"]) > vdd / 2
    if np.any(early == late):
        raise spice.SimulationError("detector outputs equal at a capture edge")
    return np.where(early, 1, -1)


def settle(folder, name, analog, codes, settings, start, phase_error, running_cycles, vdd, figures, prefix):
    """A run from the start phase error until JUDGED_CYCLES after the lock flag rises: locked and lock time.

    start is the open-loop run's first divided edge and reference delay, from
    which the reference is placed for phase_error at the first judged edge.
    """
    plan = Plan(analog, gains=True, control=CTRL_RUN, halt=True)
    shift, run_edge = placement(start, phase_error, schedule(codes, settings, plan)[1], analog)
    waves, changes, edges, release, run_end = simulate(folder, name, plan, codes, settings, shift,
                                                       run_edge + running_cycles, vdd)
    figures[f"{prefix}shortest_ref_pulse_ratio"] = check_reference(waves, edges, release - 1, vdd, name)
    ref_edges, fb_edges = judged_edges(waves, analog, edges, run_edge, run_end, vdd)
    errors, _ = phase_errors(ref_edges, fb_edges)
    figures[f"{prefix}initial_phase_error_ps"] = errors[0] * 1e12
    figures[f"{prefix}running_cycles"] = (run_end - edges[run_edge]) / T_REF
    lock_time, lock_value = level_wave(changes, "d_lock", run_end, vdd)
    locked, details = measure.lock_decision(ref_edges, fb_edges, lock_time, lock_value,
                                            cycles=JUDGED_CYCLES, window_ps=10, full_scale=vdd)
    figures[f"{prefix}locked"] = locked
    figures[f"{prefix}worst_phase_error_ps"] = details["worst_phase_error_ps"]
    rise = cosim.rise_time(changes, "d_lock")
    if rise is not None:
        figures[f"{prefix}lock_time_ns"] = (rise - edges[run_edge]) * 1e9
    if abs(errors[0] - phase_error) * 1e12 > PLACEMENT_PS:
        raise spice.SimulationError(f"{prefix}start phase error {errors[0] * 1e12:.1f} ps, placed for "
                                    f"{phase_error * 1e12:.0f} ps")
    return waves, changes, ref_edges, fb_edges, run_end


def open_loop(folder, name, analog, codes, settings, vdd, changes=(), windows=((2e-9, 64),), cycles=4.5):
    """The released oscillator with the loop open: frequencies, first divided edge and reference delay.

    changes holds (reference cycles after the ring leaves hold, integral
    preset) writes; a write takes effect at the falling reference edge after
    its rising edge. windows holds (opens, periods): a window opens that long
    after the ring leaves hold and holds that many ring periods, read by the
    oscillator runs' one reader. The run ends cycles after the ring leaves hold.
    """
    extra = [(analog.retime + after, "integ", integ_word(code)) for after, code in changes]
    plan = Plan(analog, extra=extra)
    _, release = schedule(codes, settings, plan)
    stop_edge = release + analog.retime + cycles
    waves, _, edges, release, stop = simulate(folder, name, plan, codes, settings, 0.0, stop_edge, vdd)
    check_reference(waves, edges, release - 1, vdd, name)
    time = waves["time"]
    released = edges[release + analog.retime]
    osc = measure.edges(time, waves[analog.probes["osc"]], vdd / 2)
    running = osc[osc > edges[release] - T_REF / 2]
    if not len(running) or not 0 <= running[0] - released < T_REF / 8:
        raise spice.SimulationError(f"{name}: the ring did not leave hold at reference edge {release + analog.retime}")
    trains = dco.edge_trains(time, [waves[analog.probes["osc"]]], vdd)
    closes = sorted(edges[release + analog.retime + after] + T_REF / 2 for after, _ in changes) + [stop]
    timed = []
    for opens, periods in windows:
        opens = released + opens
        window = dco.timed(trains, opens, periods, closes=min(close for close in closes if close > opens))
        timed.append(window)
    result = {"release": release, "released": released, "osc_edges": osc[osc >= released],
              "frequencies": [window.frequency for window in timed],
              "windows": [(window.start - released, window.stop - released) for window in timed]}
    # the first divided edge comes about a reference period after release
    fb_edges = measure.edges(time, waves["v(fb)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > released + T_REF / 2]
    if not len(fb_edges):
        raise spice.SimulationError(f"{name}: no divided edge after release")
    result["fb"] = fb_edges[0] - released
    # the oscillator edge that the divided edge follows, and fbb's lead
    before = osc[osc < fb_edges[0]]
    result["divider_delay"] = fb_edges[0] - before[-1]
    if "v(fbb)" in waves:
        fbb_edges = measure.edges(time, waves["v(fbb)"], vdd / 2, rising=False)
        result["fbb_lead"] = fb_edges[0] - fbb_edges[np.argmin(np.abs(fbb_edges - fb_edges[0]))]
    ref_clock = measure.edges(time, waves[analog.probes["ref"]], vdd / 2)
    steady = edges[release - 1:release + 3]
    result["ref_delay"] = np.median([ref_clock[np.argmin(np.abs(ref_clock - edge))] - edge for edge in steady])
    return result
