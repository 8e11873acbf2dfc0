#!/usr/bin/env python3
"""The loop at one corner with the loop logic in d_cosim, in the whole form or the two-run form."""
import argparse
import json
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from coptra import cosim, dco, measure, model, spice  # noqa: E402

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
MODELS = os.path.join(spice.ROOT, "benches", "models")

# start of the settling runs and size of the step of the run started in lock
PHASE_ERROR = -15e-12
STEP_ERROR = -4e-12

# The whole transistor form locks after 32 quiet decisions rather than the
# reset value of 64, to fit its run; the behavioural settling run keeps 64.
QUIET_WHOLE = 32
QUIET_RESET = 64

# most reference cycles of running loop in a settling run
RUNNING_CYCLES = {"whole": 110, "settling": 160}

# Reference cycles of the runs started in lock, which go side by side: the
# acquisition gear after the 4 ps step in one, and in the other forced tracking
# after six acquisition cycles that carry a start at zero error onto the
# detector's flip point, about 2 ps late on fb (four fell short at tt).
STEP_CYCLES = 10
PULL_CYCLES = 6
TRACK_CYCLES = 10

# open-loop trim: the second integral code is written this many cycles after
# the ring leaves hold, and the run ends this many cycles after it
OPEN_CHANGE = 2
OPEN_CYCLES = 4.5

# the start frequency must be within about two integral LSBs for the loop to
# acquire 15 ps in about 20 cycles; the loop deck runs about 0.65% faster
# than the oscillator deck at the same codes (tt and ss_hot)
TRIM_PPM = 120
LOOP_DECK_OFFSET = 0.0065
PLACEMENT_PS = 3

# Gains as frequency steps: proportional ppm, integral ppm a cycle. The bench
# writes an acquisition gear far faster than calibration's targets (20 ppm),
# because those would not settle 15 ps inside a run of this length; the
# model puts this gear's bandwidth near 40 MHz, so it is a test setting only.
ACQUIRE_PPM = (200, 11)
TRACK_PPM = (25, 0.45)

# Outputs of the logic change 1 ps after its inputs. With 20 ps, ngspice cut its
# step to nothing at the first reference edge once the transistor detector was in.
LOGIC_DELAY = "1p"

# The transistor ring leaves hold at the reference edge after ring_hold falls,
# through the retiming flop beside the ring; the behavioural ring has no flop.
RETIME = {"transistor": 1, "behavioural": 0}

# register writes from this reference edge on, one a cycle, after the
# two-flop reset release on the second edge
FIRST_WRITE = 3
ADDRESS = {"ctrl": 0, "band": 1, "integ": 2, "gain_acquire": 4, "gain_track": 5, "quiet": 7}
CTRL_RUN, CTRL_HOLD, CTRL_FORCE_TRACK = 1, 2, 8

# transistor decks: step and options; the behavioural deck resolves its
# tanh edges at the same step with trap
TRANSISTOR_STEP = 5e-12
BEHAVIOURAL_STEP = 5e-12
BEHAVIOURAL_OPTIONS = ".option method=trap\n"


class Plan:
    """What one run of the loop deck does: analog view, loop state, lock quiet count and extra writes.

    extra holds (reference cycles after release, register, data).
    """

    def __init__(self, analog, closed, quiet=None, extra=()):
        self.analog = analog
        self.closed = closed
        self.quiet = quiet
        self.extra = list(extra)


def gains(prop_step, integ_step):
    """(beta, alpha) of both gears from the measured relative steps per LSB; alpha in 1/256 LSB.

    beta stops at 63 so that mid code 64 plus or minus beta stays inside the
    array. At ff_cold, where the proportional LSB is about 2 ppm, that gives
    about 140 ppm instead of 200 ppm in acquisition.
    """
    def pair(target):
        beta = min(max(int(round(target[0] * 1e-6 / prop_step)), 1), dco.PROP_MID - 1)
        alpha = min(max(int(round(target[1] * 1e-6 / integ_step * 256)), 1), 255)
        return beta, alpha
    return pair(ACQUIRE_PPM), pair(TRACK_PPM)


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

    The divider is released one cycle before ring_hold falls. In a closed run
    the filter starts on the edge after the ring leaves hold, so that the
    first decision it takes is on a running ring.
    """
    (band, integ), (acquire, track) = codes, settings
    writes = [("band", band), ("integ", integ)]
    if plan.closed:
        writes += [("gain_acquire", acquire[1] << 8 | acquire[0]), ("gain_track", track[1] << 8 | track[0])]
    if plan.quiet is not None:
        writes.append(("quiet", plan.quiet))
    rows = [(FIRST_WRITE + index, ADDRESS[name], data) for index, (name, data) in enumerate(writes)]
    release = FIRST_WRITE + len(writes) + 1
    rows.append((release - 1, ADDRESS["ctrl"], CTRL_HOLD))
    rows.append((release, ADDRESS["ctrl"], 0))
    if plan.closed:
        rows.append((release + RETIME[plan.analog] + 1, ADDRESS["ctrl"], CTRL_RUN))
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


def transistor_analog():
    codes = " ".join(cosim.vectors("b", 6, False) + cosim.vectors("i", 10, False) + cosim.vectors("q", 7, False))
    ratio = " ".join(cosim.vectors("n", 5, False))
    return (f".include {spice.kit_cells()}\n"
            + spice.cells() + "\n" + spice.level("dco.sp") + "\n" + spice.level("coptra_analog.sp") + "\n"
            + f"Xana vdd 0 ref hold drst {ratio} {codes} early late fb fbb out coptra_analog\n"
            + f"Ctree out 0 {TREE_LOAD:g}\n"
            + "* logic input pins\n"
            + "Xearly 0 vdd early early_in INVx1_ASAP7_75t_R\n"
            + "Xlate 0 vdd late late_in INVx1_ASAP7_75t_R\n")


def behavioural_analog(fit):
    """Oscillator, divider and detector models, the oscillator at the gains measured at this corner.

    One coarse step is taken as 512 integral steps, as the arrays are drawn.
    The held phase of 0.75 cycle keeps p0 low in hold, as the ring's hold does.
    """
    codes = " ".join(cosim.vectors("b", 6, False) + cosim.vectors("i", 10, False) + cosim.vectors("q", 7, False))
    ratio = " ".join(cosim.vectors("n", 5, False))
    models = "".join(f".include {os.path.join(MODELS, name)}\n"
                     for name in ("dco_behavioural.sp", "divider_behavioural.sp", "bbpd_behavioural.sp"))
    return (models
            + f"Xdco vdd 0 hold p0 {codes} dco_behavioural f0={fit['f0']:.9g} band0={fit['band']} "
            + f"integ0={fit['integ']} prop0={dco.PROP_MID} kb={512 * fit['ki']:.6g} ki={fit['ki']:.6g} "
            + f"kp={fit['kp']:.6g} phase0=0.75\n"
            + f"Xdivider vdd 0 p0 drst {ratio} fb fbb divider_behavioural\n"
            + "Xbbpd vdd 0 ref fb fbb early late bbpd_behavioural\n")


PROBES = {"transistor": {"ref": "v(xana.ref_g)", "osc": "v(xana.p0)"},
          "behavioural": {"ref": "v(ref)", "osc": "v(p0)"}}


def deck(plan, vector_file, events_file, raw_file, edges, stop, vdd, fit):
    if plan.analog == "transistor":
        analog, options, step = transistor_analog(), spice.OPTIONS, TRANSISTOR_STEP
    else:
        analog, options, step = behavioural_analog(fit), BEHAVIOURAL_OPTIONS, BEHAVIOURAL_STEP
    probes = PROBES[plan.analog]
    saved = ["v(ref)", probes["ref"], probes["osc"], "v(fb)", "v(lock)"]
    if plan.analog == "transistor":
        saved += ["v(fbb)", "v(out)", "i(vdd)", "v(early)", "v(late)"]
    if plan.closed and plan.quiet is not None:
        # halt when lock rises, then run on for the judged cycles
        judged = (JUDGED_CYCLES + 1.5) * T_REF
        analysis = (f"stop when v(lock) > {vdd / 2:g}\n"
                    f"tran 1p {stop:g} 0 {step:g} uic\n"
                    "let halted = time[length(time) - 1]\n"
                    "delete all\n"
                    f"if halted < {stop - 1e-12:g}\n"
                    f"  let judged_end = halted + {judged:g}\n"
                    "  stop when time > $&judged_end\n"
                    "  resume\n"
                    "end\n")
    else:
        analysis = f"tran 1p {stop:g} 0 {step:g} uic\n"
    events = "d_lock d_lost d_gear d_hold d_drst"
    return (f"* coptra loop, {plan.analog} analog blocks, loop logic in d_cosim\n"
            + spice.header()
            + analog
            + "Vdd vdd 0 {vdd}\n"
            + reference_source(edges, stop)
            + cosim.logic(vector_file, delay=LOGIC_DELAY)
            + options
            + ".control\n"
            + f"save {' '.join(dict.fromkeys(saved))}\n"
            + analysis
            + "let run_end = time[length(time) - 1]\n"
            + "print run_end\n"
            + f"write {raw_file}\n"
            + f"eprint {events} > {events_file}\n"
            + "quit\n.endc\n.end\n")


def simulate(folder, name, plan, codes, settings, shift, stop_edge, vdd, fit=None):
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
    edges, stop = reference_edges(stop_edge, release - 1, release + RETIME[plan.analog] + 1, shift)
    port_vectors(vector_file, edges, rows)
    text = deck(plan, vector_file, events_file, raw_file, edges, stop, vdd, fit)
    log = spice.run(text, folder, name, stops=plan.closed)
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


def frequency_between(edges, start, stop):
    inside = edges[(edges > start) & (edges < stop)]
    if len(inside) < 24:
        raise spice.SimulationError(f"{len(inside)} oscillator edges to measure a frequency on")
    return 1 / np.polyfit(np.arange(len(inside)), inside, 1)[0]


def open_loop(folder, name, analog, codes, settings, vdd, fit=None, second=None):
    """The released oscillator with the loop open: frequency and first divided edge at codes.

    With second, the integral code is written to that value OPEN_CHANGE cycles
    after the ring leaves hold and the frequency at it is measured too, which
    gives the loop deck's own integral step.
    """
    retime = RETIME[analog]
    extra = [(retime + OPEN_CHANGE, "integ", second)] if second is not None else []
    plan = Plan(analog, closed=False, extra=extra)
    _, release = schedule(codes, settings, plan)
    stop_edge = release + retime + OPEN_CYCLES
    waves, _, edges, release, stop = simulate(folder, name, plan, codes, settings, 0.0, stop_edge, vdd, fit)
    check_reference(waves, edges, release - 1, vdd, name)
    time, probes = waves["time"], PROBES[analog]
    released = edges[release + retime]
    osc = measure.edges(time, waves[probes["osc"]], vdd / 2)
    running = osc[osc > edges[release] - T_REF / 2]
    if not len(running) or not 0 <= running[0] - released < T_REF / 8:
        raise spice.SimulationError(f"{name}: the ring did not leave hold at reference edge {release + retime}")
    # the code follows the write at the next falling reference edge
    change = released + (OPEN_CHANGE + 0.5) * T_REF if extra else stop
    result = {"frequency": frequency_between(osc, released + 2e-9, change), "release": release}
    if extra:
        result["second_frequency"] = frequency_between(osc, change + 1e-9, stop)
    # the first divided edge comes about a reference period after release
    fb_edges = measure.edges(time, waves["v(fb)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > released + T_REF / 2]
    if not len(fb_edges):
        raise spice.SimulationError(f"{name}: no divided edge after release")
    result["fb"] = fb_edges[0] - released
    if "v(fbb)" in waves:
        fbb_edges = measure.edges(time, waves["v(fbb)"], vdd / 2, rising=False)
        result["fbb_lead"] = fb_edges[0] - fbb_edges[np.argmin(np.abs(fbb_edges - fb_edges[0]))]
    ref_clock = measure.edges(time, waves[probes["ref"]], vdd / 2)
    steady = edges[release - 1:release + 3]
    result["ref_delay"] = np.median([ref_clock[np.argmin(np.abs(ref_clock - edge))] - edge for edge in steady])
    return result


def placement(start, phase_error, release, analog):
    """Reference shift and the index of the first edge that meets a divided edge at phase_error.

    start holds the open run's first divided edge after the ring left hold;
    release is the index of the edge that clears ring_hold in the run being
    placed. The low phase before the edge after the ring leaves hold is
    lengthened. Where the first divided edge comes too early for that edge,
    the next one is met.
    """
    released = release + RETIME[analog]
    late = start["fb"] - phase_error - start["ref_delay"] - T_REF
    shift = late % T_REF
    run_edge = released + 1 + max(0, int(np.floor(late / T_REF)))
    return shift, run_edge


def judged_edges(waves, analog, edges, run_edge, run_end, vdd):
    time = waves["time"]
    ref_edges = measure.edges(time, waves[PROBES[analog]["ref"]], vdd / 2)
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


def settle(folder, name, analog, codes, settings, start, vdd, figures, prefix, fit=None):
    """A run from the start phase error until the judged cycles after lock: locked and lock time."""
    quiet = QUIET_WHOLE if analog == "transistor" else QUIET_RESET
    kind = "whole" if analog == "transistor" else "settling"
    plan = Plan(analog, closed=True, quiet=quiet)
    shift, run_edge = placement(start, PHASE_ERROR, schedule(codes, settings, plan)[1], analog)
    waves, changes, edges, release, run_end = simulate(folder, name, plan, codes, settings, shift,
                                                       run_edge + RUNNING_CYCLES[kind], vdd, fit)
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
    if abs(errors[0] - PHASE_ERROR) * 1e12 > PLACEMENT_PS:
        raise spice.SimulationError(f"{prefix}start phase error {errors[0] * 1e12:.1f} ps, placed for "
                                    f"{PHASE_ERROR * 1e12:.0f} ps")
    return waves, changes, ref_edges, fb_edges, run_end


def tracking_figures(waves, changes, ref_edges, vdd, figures, prefix, after):
    """Spur, limit cycle and power over the whole reference cycles of the tracking gear."""
    gear = [t for t, level in changes.get("d_gear", []) if level == "1"]
    if not gear:
        raise spice.SimulationError(f"{prefix}the tracking gear was never entered")
    window = ref_edges[ref_edges > max(gear[-1], after) + T_REF]
    if len(window) < 9:
        raise spice.SimulationError(f"{prefix}{len(window)} reference edges in the tracking gear")
    time = waves["time"]
    out_edges = measure.edges(time, waves["v(out)"], vdd / 2)
    span = out_edges[(out_edges >= window[0]) & (out_edges < window[-1])]
    figures[f"{prefix}tracking_cycles"] = len(window) - 1
    figures["ref_spur_dbc"] = measure.ref_spur_dbc(span, 1 / T_REF)
    figures["lc_jitter_pp_ps"] = measure.lc_jitter_pp_ps(span, window)
    inside = (time >= window[0]) & (time <= window[-1])
    current = -np.trapezoid(waves["i(vdd)"][inside], time[inside]) / (window[-1] - window[0])
    figures["power_core_mw"] = current * vdd * 1e3
    return window


def decisions_at(waves, ref_edges, vdd):
    """The detector's decision on each reference edge, read at the falling edge where it is captured."""
    time = waves["time"]
    early = np.interp(ref_edges + T_REF / 2, time, waves["v(early)"]) > vdd / 2
    late = np.interp(ref_edges + T_REF / 2, time, waves["v(late)"]) > vdd / 2
    if np.any(early == late):
        raise spice.SimulationError("detector outputs equal at a capture edge")
    return np.where(early, 1, -1)


def model_step(figures, codes, settings, operating, acquire, flip):
    """The model from the transistor run's start: its settling and trajectory against the transistors.

    The model runs at the loop deck's trimmed frequency and integral step,
    the oscillator deck's proportional step, and the detector flip point seen
    in the decisions of both transistor runs.
    """
    (band, integ), ((beta_acquire, alpha_acquire), (beta_track, alpha_track)) = codes, settings
    trajectory = model.local_step(RATIO, 1 / T_REF, operating["frequency"], operating["integ_lsb"],
                                  operating["prop_lsb"], band, integ,
                                  (beta_acquire, alpha_acquire, beta_track, alpha_track),
                                  acquire[0], len(acquire), offset=flip)
    agreement, details = measure.step_agreement_pct(acquire, trajectory, flip)
    figures["step_error_pct"] = agreement
    figures["step_settle_cycles"] = details["settle_reference"]
    figures["model_settle_cycles"] = details["settle_candidate"]
    figures["model_trajectory_pct"] = details["trajectory_pct"]
    figures["model_error_end_ps"] = trajectory[-1] * 1e12
    return trajectory


def started_in_lock(folder, name, codes, settings, start, vdd, phase_error, force_after, cycles):
    """A transistor run started in lock at phase_error, forced into tracking force_after cycles on.

    Returns the waves, logic events, judged reference edges, their phase
    errors and feedback edge counts, the index of the first judged edge, every
    reference edge, and the run's figures.
    """
    release = schedule(codes, settings, Plan("transistor", closed=True))[1]
    shift, run_edge = placement(start, phase_error, release, "transistor")
    extra = [(run_edge - release + force_after, "ctrl", CTRL_RUN | CTRL_FORCE_TRACK)] if force_after else []
    plan = Plan("transistor", closed=True, extra=extra)
    waves, changes, edges, release, run_end = simulate(folder, name, plan, codes, settings, shift,
                                                       run_edge + cycles, vdd)
    figures = {f"{name}_shortest_ref_pulse_ratio": check_reference(waves, edges, release - 1, vdd, name)}
    ref_edges, fb_edges = judged_edges(waves, "transistor", edges, run_edge, run_end, vdd)
    errors, counts = phase_errors(ref_edges, fb_edges)
    if abs(errors[0] - phase_error) * 1e12 > PLACEMENT_PS:
        raise spice.SimulationError(f"{name}: start {errors[0] * 1e12:.1f} ps, placed for "
                                    f"{phase_error * 1e12:.0f} ps")
    figures[f"{name}_start_ps"] = errors[0] * 1e12
    return waves, changes, ref_edges, errors, counts, run_edge, edges, figures


def step_run(folder, codes, settings, start, vdd):
    """The 4 ps phase step in the acquisition gear: one divided edge a cycle, moved toward zero."""
    waves, _, ref_edges, errors, counts, _, _, figures = started_in_lock(
        folder, "step", codes, settings, start, vdd, STEP_ERROR, None, STEP_CYCLES)
    acquire = errors[:STEP_CYCLES]
    if len(acquire) < STEP_CYCLES:
        raise spice.SimulationError(f"step: {len(acquire)} judged cycles")
    figures["step_count_errors"] = int(np.count_nonzero(counts != 1))
    figures["step_correction_ps"] = (acquire[-1] - acquire[0]) * 1e12 * -np.sign(acquire[0])
    crossed = np.nonzero(np.sign(acquire) != np.sign(acquire[0]))[0]
    figures["step_zero_cycle"] = int(crossed[0]) if len(crossed) else STEP_CYCLES
    figures["step_error_end_ps"] = acquire[-1] * 1e12
    return figures, acquire, decisions_at(waves, ref_edges, vdd)[:STEP_CYCLES]


def track_run(folder, codes, settings, start, vdd):
    """Started at zero phase error, pulled onto the flip point in acquisition, then forced tracking."""
    waves, changes, ref_edges, errors, counts, run_edge, edges, figures = started_in_lock(
        folder, "track", codes, settings, start, vdd, 0.0, PULL_CYCLES, PULL_CYCLES + TRACK_CYCLES + 1.5)
    figures["track_count_errors"] = int(np.count_nonzero(counts != 1))
    window = tracking_figures(waves, changes, ref_edges, vdd, figures, "", edges[run_edge + PULL_CYCLES])
    figures["track_pp_ps"] = np.ptp(errors[ref_edges >= window[0]]) * 1e12
    return figures, errors, decisions_at(waves, ref_edges, vdd)


def transistor_runs(folder, codes, settings, start, vdd, figures, operating):
    """The step and tracking runs side by side, then the flip point from both and the model on the step."""
    with ThreadPoolExecutor(2) as pool:
        step, track = (pool.submit(run, folder, codes, settings, start, vdd) for run in (step_run, track_run))
        (step_figures, acquire, step_decisions), (track_figures, track_errors, track_decisions) = (
            step.result(), track.result())
    step_figures["step_count_errors"] += track_figures.pop("track_count_errors")
    figures.update(step_figures)
    figures.update(track_figures)
    try:
        flip, bracket = measure.flip_point(np.concatenate((acquire, track_errors)),
                                           np.concatenate((step_decisions, track_decisions)))
        figures["flip_point_ps"] = flip * 1e12
        figures["flip_bracket_ps"] = bracket * 1e12
        figures["step_from_flip_ps"] = (acquire[0] - flip) * 1e12
        model_step(figures, codes, settings, operating, acquire, flip)
    except ValueError as error:
        print(f"* no model comparison: {error}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--form", choices=("whole", "two-run"), required=True,
                        help="the whole transistor loop from the 15 ps start, or the two-run form")
    args = parser.parse_args()
    args.whole = args.form == "whole"

    cosim.ensure_library()
    spice.NICENESS = 0
    folder = spice.run_folder("loop")
    vdd = dco.supply()
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures = {}

    try:
        # codes and steps per LSB from the oscillator bench deck at this corner
        band, integ, _ = dco.find_band(F_TARGET, name="loop_presets")
        points = [dco.Point(band, integ - 64), dco.Point(band, integ + 64),
                  dco.Point(band, integ, 0), dco.Point(band, integ, 2**dco.PROP_BITS - 1)]
        results = dco.measure(points, name="loop_steps")
        integ_step = (results[0].frequency - results[1].frequency) / 128 / F_TARGET
        prop_step = (results[2].frequency - results[3].frequency) / (2**dco.PROP_BITS - 1) / F_TARGET
        settings = gains(prop_step, integ_step)
        figures.update(preset_band=band, preset_integ_osc=integ, integ_step_ppm=integ_step * 1e6,
                       prop_step_ppm=prop_step * 1e6, beta_acquire=settings[0][0],
                       alpha_acquire=settings[0][1], beta_track=settings[1][0], alpha_track=settings[1][1],
                       prop_acquire_ppm=settings[0][0] * prop_step * 1e6)

        # integral trim in the loop deck, which measures at the oscillator deck's
        # code and at the code that the usual offset between the decks predicts
        second = int(round(integ + LOOP_DECK_OFFSET / integ_step))
        start = open_loop(folder, "open", "transistor", (band, integ), settings, vdd, second=second)
        first_error = (start["frequency"] - F_TARGET) / F_TARGET
        error = (start["second_frequency"] - F_TARGET) / F_TARGET
        loop_step = (start["frequency"] - start["second_frequency"]) / (second - integ) / F_TARGET
        integ, measured = second, 1
        if abs(error) * 1e6 > TRIM_PPM:
            integ = int(round(second + error / loop_step))
            error -= (integ - second) * loop_step
            measured = 0
        if not 0 <= integ <= dco.INTEG_TOP:
            raise spice.SimulationError(f"integral trim left the array: code {integ}")
        # the first divided edge, measured at the first code, moves with the
        # fifteen ring periods before it (the divider resets one count on)
        start["fb"] += (RATIO - 1) * (1 / (F_TARGET * (1 + error)) - 1 / start["frequency"])
        figures.update(open_loop_ghz=start["frequency"] / 1e9, open_loop_error_ppm=first_error * 1e6,
                       loop_integ_step_ppm=loop_step * 1e6, preset_integ=integ,
                       start_frequency_error_ppm=error * 1e6, start_error_measured=measured,
                       restart_to_fb_ns=start["fb"] * 1e9, fbb_lead_ps=start["fbb_lead"] * 1e12)
        if abs(error) * 1e6 > TRIM_PPM:
            raise spice.SimulationError(f"start frequency {error * 1e6:.0f} ppm off after the trim")

        if args.whole:
            waves, changes, ref_edges, fb_edges, _ = settle(folder, "whole", "transistor", (band, integ),
                                                             settings, start, vdd, figures, "")
            tracking_figures(waves, changes, ref_edges, vdd, figures, "", 0.0)
        else:
            # the transistor loop started in lock, beside the settling run on the
            # behavioural oscillator and divider, fitted to the oscillator deck's
            # steps and to the loop deck's trimmed frequency
            operating = {"frequency": F_TARGET * (1 + error), "integ_lsb": loop_step, "prop_lsb": prop_step}
            fit = {"f0": F_TARGET * (1 + error), "band": band, "integ": integ, "ki": integ_step, "kp": prop_step}
            with ThreadPoolExecutor(1) as pool:
                transistor = pool.submit(transistor_runs, folder, (band, integ), settings, start, vdd, figures,
                                         operating)
                model_start = open_loop(folder, "settling_open", "behavioural", (band, integ), settings, vdd, fit)
                _, changes, ref_edges, fb_edges, _ = settle(folder, "settling", "behavioural", (band, integ),
                                                            settings, model_start, vdd, figures, "settling_", fit)
                transistor.result()
            figures["locked"] = figures["settling_locked"]
    finally:
        figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_start
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")

    with open(os.path.join(folder, "loop.json"), "w") as handle:
        json.dump({"form": args.form, "edges": {"ref": ref_edges.tolist(), "fb": fb_edges.tolist()},
                   "lock": {name: changes[name] for name in ("d_lock", "d_gear", "d_lost")},
                   "figures": figures}, handle)


if __name__ == "__main__":
    main()
