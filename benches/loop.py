#!/usr/bin/env python3
"""The loop at one corner with the loop logic in d_cosim, at calibration's gains, in the whole form or the two-run form."""
import argparse
import json
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from coptra import blocks, cosim, dco, loopdeck, measure, model, settling, spice  # noqa: E402
from coptra.loopdeck import CTRL_FORCE_TRACK, CTRL_RUN, F_TARGET, RATIO, T_REF  # noqa: E402

# start of the settling runs and size of the step of the runs started in lock
PHASE_ERROR = -15e-12
STEP_ERROR = -4e-12

# running reference cycles of the whole transistor form before it gives up
WHOLE_CYCLES = 700

# The step run and its frozen twin judge STEP_CYCLES edges, the tracking run,
# in the tracking gear from its first decision, TRACK_CYCLES edges.
STEP_CYCLES = 11
TRACK_CYCLES = 25

# the detector has flipped about a third of fbb's lead late on fb
FLIP_SHARE = 0.3

# Open-loop trim. The run measures the ring at the oscillator deck's code and,
# after OPEN_CHANGE cycles, at the code that the usual offset between the decks
# predicts, each over OPEN_PERIODS ring periods from the oscillator runs' wait
# after release or the change.
OPEN_CHANGE = 2
OPEN_CYCLES = 5
OPEN_PERIODS = 20
LOOP_DECK_OFFSET = 0.0065


PRESET_TRIES = 12


def presets():
    """Band and integral code for 4.0 GHz from the oscillator deck, and the band's two integral ends.

    Each try measures the two integral ends at one band and moves the band by
    the offset in coarse steps, taken as half the integral span, until the
    target falls in the middle half. Once bands either side of the target
    have been measured, a move is at most half the bands between them, because
    the integral span against a coarse step changes with the wire load and a
    full move then overshoots back and forth.
    """
    band = 32
    fast, slow = None, None
    for _ in range(PRESET_TRIES):
        at_zero, at_full = (r.frequency for r in dco.measure([dco.Point(band, 0), dco.Point(band, dco.INTEG_TOP)],
                                                             "loop_presets"))
        code = dco.integ_code(F_TARGET, at_zero, at_full)
        if dco.INTEG_TOP / 4 <= code <= 3 * dco.INTEG_TOP / 4:
            return band, int(round(code)), at_zero, at_full
        if code > dco.INTEG_TOP / 2:
            fast = band if fast is None else max(fast, band)
        else:
            slow = band if slow is None else min(slow, band)
        steps = round((code - dco.INTEG_TOP / 2) / (dco.INTEG_TOP / 2)) or int(np.sign(code - dco.INTEG_TOP / 2))
        if fast is not None and slow is not None:
            if slow - fast <= 1:
                break
            limit = max((slow - fast) // 2, 1)
            steps = int(np.clip(steps, -limit, limit))
        band = min(max(band + steps, 0), 2**dco.BAND_BITS - 1)
    raise spice.SimulationError(f"no band puts {F_TARGET / 1e9:.3f} GHz in the middle half "
                                f"(last band {band}, integral code {code:.0f} for it)")


def open_pair(folder, name, analog, band, first, second, settings, vdd):
    """Open-loop run at integral code first, then second: both frequencies, first divided edge and delays."""
    change = OPEN_CHANGE * T_REF + T_REF / 2
    before, after = dco.Point(band, first), dco.Point(band, second)
    windows = [(dco.settle_time(None, before), OPEN_PERIODS),
               (change + dco.settle_time(before, after), OPEN_PERIODS)]
    result = loopdeck.open_loop(folder, name, analog, (band, first), settings, vdd,
                                changes=[(OPEN_CHANGE, second)], windows=windows, cycles=OPEN_CYCLES)
    result["codes"] = (first, second)
    return result


def placed(start, code, loop_step):
    """The open run's first divided edge moved to a run at integral code: N - 1 ring periods change with it."""
    first = start["codes"][0]
    period = 1 / start["frequencies"][0]
    moved = dict(start)
    moved["fb"] = start["fb"] + (RATIO - 1) * period * loop_step * (code - first)
    return moved


def started_in_lock(folder, name, analog, codes, settings, start, vdd, phase_error, control, cycles):
    """A transistor run started in lock at phase_error, with control written on its first judged edge.

    control is the CTRL word that starts the run: CTRL_RUN for the loop,
    CTRL_RUN | CTRL_FORCE_TRACK for the tracking gear, 0 for the frozen twin.
    Returns the waves, events, judged reference and feedback edges, their
    phase errors and feedback counts a cycle, and the run's figures.
    """
    plan = loopdeck.Plan(analog, gains=True, control=control)
    release = loopdeck.schedule(codes, settings, plan)[1]
    shift, run_edge = loopdeck.placement(start, phase_error, release, analog)
    waves, changes, edges, release, run_end = loopdeck.simulate(folder, name, plan, codes, settings, shift,
                                                                run_edge + cycles + 0.5, vdd)
    figures = {f"{name}_shortest_ref_pulse_ratio": loopdeck.check_reference(waves, edges, release - 1, vdd, name)}
    ref_edges, fb_edges = loopdeck.judged_edges(waves, analog, edges, run_edge, run_end, vdd)
    ref_edges = ref_edges[:cycles]
    if len(ref_edges) < cycles:
        raise spice.SimulationError(f"{name}: {len(ref_edges)} judged cycles of {cycles}")
    errors, counts = loopdeck.phase_errors(ref_edges, fb_edges)
    if abs(errors[0] - phase_error) * 1e12 > loopdeck.PLACEMENT_PS:
        raise spice.SimulationError(f"{name}: start {errors[0] * 1e12:.1f} ps, placed for "
                                    f"{phase_error * 1e12:.0f} ps")
    figures[f"{name}_start_ps"] = errors[0] * 1e12
    return waves, changes, ref_edges, fb_edges, errors, counts, figures


def step_run(folder, analog, codes, settings, start, vdd, frozen=False):
    """The 4 ps step in the acquisition gear, or its twin from the same start with the filter frozen."""
    name, control = ("twin", 0) if frozen else ("step", CTRL_RUN)
    return started_in_lock(folder, name, analog, codes, settings, start, vdd, STEP_ERROR, control, STEP_CYCLES)


def tracking(folder, analog, codes, settings, start, vdd, phase_error, integ_lsb):
    """Forced tracking gear from a fractional trim: limit cycle, spur and power over the judged cycles."""
    waves, changes, ref_edges, fb_edges, errors, counts, figures = started_in_lock(
        folder, "track", analog, codes, settings, start, vdd, phase_error, CTRL_RUN | CTRL_FORCE_TRACK,
        TRACK_CYCLES)
    gear = [time for time, level in changes.get("d_gear", []) if level == "1"]
    if not gear or gear[0] > ref_edges[0] + T_REF / 2:
        raise spice.SimulationError("track: the tracking gear was not in force from the first decision")
    window = ref_edges
    fb_window = fb_edges[(fb_edges > window[0] - T_REF / 2) & (fb_edges < window[-1] + T_REF / 2)]
    figures["track_cycles"] = len(window)
    figures["lc_jitter_pp_ps"] = measure.lc_jitter_pp_ps(window, fb_window)
    try:
        checked = measure.tracking_window(window, fb_window, integ_lsb)
    except ValueError as error:
        raise spice.SimulationError(f"track: {error}") from error
    figures["track_drift_ps"] = checked["drift_ps"]
    figures["track_period_offset_lsb"] = checked["period_offset_lsb"]

    time = waves["time"]
    out_edges = measure.edges(time, waves["v(out)"], vdd / 2)
    span = out_edges[(out_edges >= window[0]) & (out_edges < window[-1])]
    figures["ref_spur_dbc"] = measure.ref_spur_dbc(span, 1 / T_REF)
    inside = (time >= window[0]) & (time <= window[-1])
    current = -np.trapezoid(waves["i(vdd)"][inside], time[inside]) / (window[-1] - window[0])
    figures["power_core_mw"] = current * vdd * 1e3
    figures["track_count_errors"] = int(np.count_nonzero(counts != 1))
    return figures, errors, loopdeck.decisions_at(waves, ref_edges, vdd)


def model_correction(codes, settings, operating, start_error, flip, cycles, gains=None):
    """The model's trajectory from the transistor start, and its frozen twin's, on the same edges."""
    band, integ = codes
    gains = gains or (settings[0][0], settings[0][1], settings[1][0], settings[1][1])
    run = [model.local_step(RATIO, 1 / T_REF, operating["frequency"], operating["integ_lsb"],
                            operating["prop_lsb"], band, integ, chosen, start_error, cycles, offset=flip)
           for chosen in (gains, (0, 0, 0, 0))]
    return run[0], run[1]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--form", choices=("whole", "two-run", "tracking"), required=True,
                        help="the whole transistor loop from the 15 ps start, the two-run form, or the tracking run alone")
    parser.add_argument("--max-step", type=float, default=loopdeck.TRANSISTOR_STEP,
                        help="maximum time step of the transistor runs (a test setting when changed)")
    args = parser.parse_args()

    cosim.ensure_library()
    spice.NICENESS = 0
    folder = spice.run_folder("loop")
    vdd = dco.supply()
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures = {}
    record = {}
    analog = loopdeck.transistor()
    analog.step = args.max_step
    figures["max_step_ps"] = args.max_step * 1e12

    try:
        # presets, the band's ends and the proportional step in the oscillator deck
        band, code, at_zero, at_full = presets()
        osc_step = (at_zero - at_full) / dco.INTEG_TOP / F_TARGET
        settings, counts, lsb = loopdeck.calibration_gains(at_zero, at_full)

        # open-loop trim in the loop deck, at the oscillator deck's code and at
        # the code that the usual offset between the decks predicts, beside the
        # proportional step and the next band in the oscillator deck
        second = int(round(code + LOOP_DECK_OFFSET / osc_step))
        with ThreadPoolExecutor(1) as pool:
            opened = pool.submit(open_pair, folder, "open", analog, band, code, second, settings, vdd)
            prop = dco.measure([dco.Point(band, code, 0), dco.Point(band, code, 2**dco.PROP_BITS - 1),
                                dco.Point(band + 1, 0)], "loop_steps")
            start = opened.result()
        prop_step = (prop[0].frequency - prop[1].frequency) / (2**dco.PROP_BITS - 1) / F_TARGET
        coarse = model.coarse_from_counts(*counts, loopdeck.coarse_count(prop[2].frequency))
        if coarse is None:
            raise spice.SimulationError(f"no coarse step from the counts {counts}")
        (beta_acquire, alpha_acquire), (beta_track, alpha_track) = settings
        figures.update(preset_band=band, preset_integ_osc=code, prop_step_ppm=prop_step * 1e6,
                       calibration_lsb_ppm=lsb * 1e6, coarse_lsb=coarse,
                       beta_acquire=beta_acquire, alpha_acquire=alpha_acquire, beta_track=beta_track,
                       alpha_track=alpha_track, prop_acquire_ppm=beta_acquire * prop_step * 1e6,
                       integ_acquire_ppm=alpha_acquire / 256 * lsb * 1e6,
                       prop_track_ppm=beta_track * prop_step * 1e6, integ_track_ppm=alpha_track / 256 * lsb * 1e6)

        first_frequency, second_frequency = start["frequencies"]
        loop_step = (first_frequency - second_frequency) / (second - code) / F_TARGET
        trim = second + (second_frequency - F_TARGET) / F_TARGET / loop_step
        whole = int(round(trim))
        if not 0 <= trim <= dco.INTEG_TOP - 1:
            raise spice.SimulationError(f"integral trim left the array: code {trim:.2f}")
        figures.update(open_loop_ghz=first_frequency / 1e9,
                       open_loop_error_ppm=(first_frequency / F_TARGET - 1) * 1e6,
                       second_error_ppm=(second_frequency / F_TARGET - 1) * 1e6,
                       loop_integ_step_ppm=loop_step * 1e6, preset_integ=trim, step_integ=whole,
                       divider_delay_ps=start["divider_delay"] * 1e12, fbb_lead_ps=start["fbb_lead"] * 1e12,
                       restart_to_fb_ns=start["fb"] * 1e9)

        if args.form == "whole":
            waves, changes, ref_edges, fb_edges, _ = loopdeck.settle(
                folder, "whole", analog, (band, trim), settings, placed(start, trim, loop_step), PHASE_ERROR,
                WHOLE_CYCLES, vdd, figures, "")
            record = {"ref": ref_edges.tolist(), "fb": fb_edges.tolist(),
                      "lock": {name: changes[name] for name in ("d_lock", "d_gear", "d_lost")}}
        elif args.form == "tracking":
            track_figures, _, _ = tracking(folder, analog, (band, trim), settings, placed(start, trim, loop_step), vdd,
                                           FLIP_SHARE * start["fbb_lead"], loop_step)
            figures.update(track_figures)
        else:
            two_run(folder, analog, band, trim, whole, settings, start, loop_step, prop_step, coarse, vdd, figures,
                    record)
    finally:
        figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_start
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
        sys.stdout.flush()

    with open(os.path.join(folder, "loop.json"), "w") as handle:
        json.dump({"form": args.form, "figures": figures, **record}, handle)


def filter_codes(decisions, band, integ, settings):
    """Proportional and integral code offsets that the filter applies after each decision, in the acquisition gear."""
    gains = np.array([settings[0][0], settings[0][1], settings[1][0], settings[1][1]])
    state = model.filter_preset(band, integ)
    codes = []
    for decision in decisions:
        state = model.filter_step(state, int(decision), gains, 0)
        codes.append((state[4] - model.PROP_MID, state[3] - integ))
    return np.array(codes)


def two_run(folder, analog, band, trim, whole, settings, start, loop_step, prop_step, coarse, vdd, figures, record):
    """The tracking run, the step run and its twin side by side with the settling run.

    The four ngspice runs and the model bench's tuning runs go at once,
    because the loop bench at ff_cold is the longest path of the sign-off run.
    """
    flip_guess = FLIP_SHARE * start["fbb_lead"]

    # The behavioural ring runs at the preset's whole code while the loop is
    # open, so it is fitted there, along the loop deck's measured step.
    lower = loopdeck.integ_word(trim) & 1023
    second = start["codes"][1]
    fit = {"frequency": start["frequencies"][1] * (1 - loop_step * (lower - second)), "integ_lsb": loop_step,
           "prop_lsb": prop_step, "coarse": coarse, "divider_delay": start["divider_delay"],
           "fbb_lead": start["fbb_lead"]}

    # The model bench's tuning runs go beside them from the start: one deck
    # at a time, and the longest chain of the bench at ff_cold.
    with ThreadPoolExecutor(4) as pool:
        bench_ring = pool.submit(model_bench_ring)
        track = pool.submit(tracking, folder, analog, (band, trim), settings, placed(start, trim, loop_step), vdd,
                            flip_guess, loop_step)
        steps = [pool.submit(step_run, folder, analog, (band, whole), settings, placed(start, whole, loop_step), vdd,
                             frozen) for frozen in (False, True)]
        changes, ref_edges, fb_edges = settling.settling_run(folder, (band, trim), settings, fit, vdd, figures)
        ring, entry = bench_ring.result()
        (step, twin), (track_figures, track_errors, track_decisions) = [run.result() for run in steps], track.result()
    figures.update(track_figures)
    figures["locked"] = figures["settling_locked"]
    record.update(ref=ref_edges.tolist(), fb=fb_edges.tolist(),
                  lock={name: changes[name] for name in ("d_lock", "d_gear", "d_lost")})

    # counts and the flip point from every run started in lock
    waves_step, _, step_refs, _, step_errors, step_counts, step_figures = step
    waves_twin, _, twin_refs, _, twin_errors, twin_counts, twin_figures = twin
    figures.update(step_figures)
    figures.update(twin_figures)
    figures["step_count_errors"] = int(np.count_nonzero(step_counts != 1) + np.count_nonzero(twin_counts != 1)
                                       + figures.pop("track_count_errors"))
    step_decisions = loopdeck.decisions_at(waves_step, step_refs, vdd)
    twin_decisions = loopdeck.decisions_at(waves_twin, twin_refs, vdd)
    flip, bracket = measure.flip_point(np.concatenate((step_errors, twin_errors, track_errors)),
                                       np.concatenate((step_decisions, twin_decisions, track_decisions)))
    figures.update(flip_point_ps=flip * 1e12, flip_bracket_ps=bracket * 1e12,
                   step_from_flip_ps=(step_errors[0] - flip) * 1e12)

    # The twin is the open loop at the step's whole code, so its mean feedback
    # period measures the ring there; the tracking run's trim lies within half
    # an integral LSB of it.
    step_frequency = RATIO / (T_REF + (twin_errors[-1] - twin_errors[0]) / (len(twin_errors) - 1))
    trimmed = step_frequency * (1 - loop_step * (trim - whole))
    figures.update(step_start_error_ppm=(step_frequency / F_TARGET - 1) * 1e6,
                   trim_error_ppm=(trimmed / F_TARGET - 1) * 1e6,
                   settling_fit_error_ppm=(fit["frequency"] * (1 - loop_step * (trim - lower)) / trimmed - 1) * 1e6)

    # correction of the step against its twin, and what the decisions predict
    codes = filter_codes(step_decisions, band, whole, settings)
    correction, ratio, predicted = measure.step_correction(step_errors, twin_errors, codes, flip, prop_step,
                                                           loop_step, T_REF)
    figures.update(step_correction_ps=correction * 1e12, step_predicted_ps=predicted * 1e12,
                   step_correction_ratio=ratio)
    record.update(step_errors=step_errors.tolist(), twin_errors=twin_errors.tolist(), codes=codes.tolist(),
                  flip=flip, prop_lsb=prop_step, integ_lsb=loop_step)

    # The model on the same edges with the model bench's parameters at this
    # corner, as every other model row uses them, and with the loop's own
    # measurement of the ring. Both take the flip point from the transistor
    # runs' decisions, because the detector bench drives fb and fbb from
    # matched sources.
    bench = model.operating_point(ring, band, whole)
    operating = {"frequency": step_frequency, "integ_lsb": loop_step, "prop_lsb": prop_step}
    for key, parameters in (("step_error_pct", bench), ("step_error_loop_pct", operating)):
        running, frozen = model_correction((band, whole), settings, parameters, step_errors[0], flip, STEP_CYCLES)
        figures[key] = measure.correction_agreement_pct(step_errors - twin_errors, running - frozen)
        if key == "step_error_pct":
            figures["model_drift_ps"] = float(np.max(np.abs(frozen - twin_errors)) * 1e12)
    offset = bench["frequency"] / step_frequency - 1
    figures.update(model_ring_offset_ppm=offset * 1e6, model_ring_offset_lsb=abs(offset) / loop_step,
                   model_bench_band=entry["band"], model_bench_integ=entry["integ"],
                   model_bench_integ_step_ppm=bench["integ_lsb"] * 1e6,
                   model_bench_prop_step_ppm=bench["prop_lsb"] * 1e6)


def model_bench_ring():
    """The model's ring at ratio 16 from the tuning points and steps that the model bench measures at this corner.

    The measurement is the model bench's own code, run again in this
    bench's folder, because benches share no results.
    """
    tuning, steps = blocks.tuning("loop_model")
    return model.oscillator(model.Tuning(spice.corner_name(), tuning, steps), RATIO), steps[RATIO]

if __name__ == "__main__":
    main()
