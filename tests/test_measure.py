import numpy as np
import pytest

from coptra import measure

F_OUT = 4.0e9
F_REF = 250e6
RATIO = 16
START = 2e-9


def output_edges(ref_periods, timing=None, offset_ppm=0.0):
    """Rising edges of a 4.0 GHz clock over whole reference periods, with a timing error in s."""
    ideal = START + np.arange(ref_periods * RATIO + 1) / F_OUT
    edges = ideal * (1 + offset_ppm * 1e-6)
    if timing is not None:
        edges = edges + timing(ideal)
    return edges


def sine(amplitude, phase=0.3):
    return lambda t: amplitude * np.sin(2 * np.pi * F_REF * t + phase)


def square(amplitude, period, symmetric=True):
    shape = np.cos if symmetric else np.sin
    return lambda t: amplitude * np.sign(shape(2 * np.pi * (t - START) / period + 1e-9))


def closed_form_spur(amplitude):
    return 20 * np.log10(2 * np.pi * F_OUT * amplitude / 2)


def reference_edges(count=40):
    return START + np.arange(count) / F_REF


def lock_flag(ref, drop=None):
    """Lock flag at 0.7 V sampled every 50 ps, pulled to 0 V over the drop interval."""
    time = np.arange(0, ref[-1] + 1e-9, 50e-12)
    value = np.full(time.size, 0.7)
    if drop is not None:
        value[(time >= drop[0]) & (time <= drop[1])] = 0.0
    return time, value


def judge(ref, fb, **options):
    time, value = lock_flag(ref)
    return measure.lock_decision(ref, fb, time, value, **options)


# crossings

def triangle(period=250e-12, cycles=6, points=40):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = (time / period) % 1
    wave = np.where(phase < 0.5, 4 * phase - 1, 3 - 4 * phase)
    return time, 0.35 + 0.35 * wave


def test_edges_rising_falling_and_level():
    time, wave = triangle()
    rising = measure.edges(time, wave, 0.35)
    falling = measure.edges(time, wave, 0.35, rising=False)
    period = 250e-12
    np.testing.assert_allclose(rising, np.arange(6) * period + period / 4, atol=1e-18)
    np.testing.assert_allclose(falling, np.arange(6) * period + 3 * period / 4, atol=1e-18)

    upper = measure.edges(time, wave, 0.525)
    np.testing.assert_allclose(upper, np.arange(6) * period + 3 * period / 8, atol=1e-18)


def test_edges_reversed_wave_swaps_direction():
    time, wave = triangle()
    inverted = 0.7 - wave
    np.testing.assert_allclose(measure.edges(time, inverted, 0.35),
                               measure.edges(time, wave, 0.35, rising=False), atol=1e-18)


def test_edges_repeated_time_point():
    time = np.array([0.0, 1e-12, 1e-12, 2e-12, 3e-12])
    wave = np.array([0.0, 0.1, 0.1, 0.6, 0.7])
    np.testing.assert_allclose(measure.edges(time, wave, 0.35), [1.5e-12], atol=1e-20)


@pytest.mark.parametrize("time, wave", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, np.nan], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0]], [[0.0, 1.0]]),
])
def test_edges_garbled_input_raises(time, wave):
    with pytest.raises(ValueError):
        measure.edges(time, wave, 0.5)


def test_edges_no_crossing_raises():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.edges(time, np.full(11, 0.2), 0.35)
    with pytest.raises(ValueError):
        measure.edges(time, np.linspace(0.7, 0, 11), 0.35, rising=True)
    with pytest.raises(ValueError):
        measure.edges(time, np.linspace(0, 0.7, 11), np.nan)


# lock decision

def test_lock_clean_loop_is_locked():
    ref = reference_edges()
    locked, details = judge(ref, ref + 2e-12)
    assert locked == 1
    assert details["worst_phase_error_ps"] == pytest.approx(2.0, abs=1e-6)
    assert details["cycles"] == 32
    assert details["flag_set"]
    assert (details["missing"], details["extra"], details["outside_window"]) == (0, 0, 0)


@pytest.mark.parametrize("shift_ps", [4.0, -4.0])
def test_lock_phase_error_sign(shift_ps):
    ref = reference_edges()
    locked, details = judge(ref, ref + shift_ps * 1e-12)
    assert locked == 1
    assert details["worst_phase_error_ps"] == pytest.approx(shift_ps, abs=1e-6)


@pytest.mark.parametrize("first_ps, second_ps, worst_ps", [
    (3.0, -7.0, -7.0), (-7.0, 3.0, -7.0), (-3.0, 7.0, 7.0), (7.0, -3.0, 7.0)])
def test_lock_worst_picked_in_either_order(first_ps, second_ps, worst_ps):
    ref = reference_edges()
    fb = ref + 1e-12
    fb[20] = ref[20] + first_ps * 1e-12
    fb[30] = ref[30] + second_ps * 1e-12
    locked, details = judge(ref, fb)
    assert locked == 1
    assert details["worst_phase_error_ps"] == pytest.approx(worst_ps, abs=1e-6)


@pytest.mark.parametrize("shift_ps", [10.5, -10.5])
def test_lock_error_beyond_window_fails(shift_ps):
    ref = reference_edges()
    fb = ref.copy()
    fb[25] += shift_ps * 1e-12
    locked, details = judge(ref, fb)
    assert locked == 0
    assert details["outside_window"] == 1
    assert details["worst_phase_error_ps"] == pytest.approx(shift_ps, abs=1e-6)
    assert judge(ref, fb, window_ps=11)[0] == 1


def test_lock_frequency_offset_ramp():
    ref = reference_edges()
    slow = ref + np.arange(ref.size) * 0.1e-12
    locked, details = judge(ref, slow)
    assert locked == 1
    assert details["worst_phase_error_ps"] == pytest.approx(3.9, abs=1e-6)

    fast = ref + np.arange(ref.size) * 0.5e-12
    locked, details = judge(ref, fast)
    assert locked == 0
    assert details["worst_phase_error_ps"] == pytest.approx(19.5, abs=1e-6)
    assert details["outside_window"] == 19


def test_lock_slipped_feedback_edge():
    ref = reference_edges()
    fb = ref.copy()
    fb[30] += 1 / F_OUT
    locked, details = judge(ref, fb)
    assert locked == 0
    assert details["worst_phase_error_ps"] == pytest.approx(250.0, abs=1e-6)


def test_lock_missing_and_extra_feedback_edges():
    ref = reference_edges()
    locked, details = judge(ref, np.delete(ref, 33))
    assert locked == 0
    assert details["missing"] == 1

    extra = np.sort(np.append(ref, ref[33] + 1.5e-9))
    locked, details = judge(ref, extra)
    assert locked == 0
    assert details["extra"] == 1
    assert details["outside_window"] == 0


def test_lock_ignores_edges_before_judged_cycles():
    ref = reference_edges()
    fb = np.delete(ref, 3)
    fb[:3] += 40e-12
    assert judge(ref, fb)[0] == 1


def test_lock_flag_dropping_inside_window():
    ref = reference_edges()
    fb = ref + 1e-12
    time, value = lock_flag(ref, drop=(ref[25] + 0.5e-9, ref[25] + 1.0e-9))
    locked, details = measure.lock_decision(ref, fb, time, value)
    assert locked == 0
    assert not details["flag_set"]

    time, value = lock_flag(ref, drop=(ref[2], ref[6]))
    assert measure.lock_decision(ref, fb, time, value)[0] == 1


@pytest.mark.parametrize("level, expected", [(0.34, 0), (0.36, 1)])
def test_lock_flag_threshold_at_half_scale(level, expected):
    ref = reference_edges()
    time, value = lock_flag(ref)
    value[np.argmin(np.abs(time - ref[20]))] = level
    assert measure.lock_decision(ref, ref, time, value)[0] == expected


def test_lock_flag_must_cover_judged_cycles():
    ref = reference_edges()
    time, value = lock_flag(ref)
    short = time < ref[-1] - 1e-9
    with pytest.raises(ValueError):
        measure.lock_decision(ref, ref, time[short], value[short])
    late = time > ref[10]
    with pytest.raises(ValueError):
        measure.lock_decision(ref, ref, time[late], value[late])


def test_lock_garbled_input_raises():
    ref = reference_edges()
    time, value = lock_flag(ref)
    with pytest.raises(ValueError):
        measure.lock_decision(ref[:31], ref, time, value)
    with pytest.raises(ValueError):
        measure.lock_decision(ref, [], time, value)
    with pytest.raises(ValueError):
        measure.lock_decision([], ref, time, value)
    with pytest.raises(ValueError):
        measure.lock_decision(np.where(np.arange(40) == 20, np.nan, ref), ref, time, value)
    with pytest.raises(ValueError):
        measure.lock_decision(ref, ref[[0, 2, 1] + list(range(3, 40))], time, value)
    with pytest.raises(ValueError):
        measure.lock_decision(ref, np.where(np.arange(40) == 5, np.nan, ref), time, value)
    with pytest.raises(ValueError):
        measure.lock_decision(np.delete(ref, 20), ref, time, value)
    with pytest.raises(ValueError):
        measure.lock_decision(ref, ref, time, value[:-1])
    with pytest.raises(ValueError):
        measure.lock_decision(ref, ref, time[::-1], value)
    with pytest.raises(ValueError):
        measure.lock_decision(ref, ref, time, np.where(time > ref[30], np.nan, value))
    with pytest.raises(ValueError):
        measure.lock_decision(ref, ref, time, value, window_ps=2000)
    with pytest.raises(ValueError):
        measure.lock_decision(ref, ref, time, value, cycles=0)
    with pytest.raises(ValueError):
        measure.lock_decision(ref, ref, time, value, window_ps=np.nan)


# reference spur

@pytest.mark.parametrize("amplitude", [0.5e-12, 2e-12])
def test_spur_sine_known_answer(amplitude):
    spur = measure.ref_spur_dbc(output_edges(32, sine(amplitude)), F_REF)
    assert spur == pytest.approx(closed_form_spur(amplitude), abs=0.1)


def test_spur_closed_form_values():
    assert closed_form_spur(0.5e-12) == pytest.approx(-44.04, abs=0.01)
    assert closed_form_spur(2e-12) == pytest.approx(-32.00, abs=0.01)


def test_spur_doubling_adds_6db():
    single = measure.ref_spur_dbc(output_edges(32, sine(0.5e-12)), F_REF)
    double = measure.ref_spur_dbc(output_edges(32, sine(1e-12)), F_REF)
    assert double - single == pytest.approx(6.02, abs=0.05)


def test_spur_frequency_offset_and_short_record():
    reference = closed_form_spur(1e-12)
    offset = measure.ref_spur_dbc(output_edges(32, sine(1e-12), offset_ppm=300), F_REF)
    assert offset == pytest.approx(reference, abs=0.1)
    # a tone odd about the window centre projects most onto the fitted line
    short = measure.ref_spur_dbc(output_edges(3, sine(1e-12, phase=-np.pi / 16)), F_REF)
    assert short == pytest.approx(reference, abs=0.1)


def test_spur_uses_whole_reference_periods():
    edges = output_edges(32, sine(1e-12))
    trimmed = measure.ref_spur_dbc(edges[:-5], F_REF)
    assert trimmed == pytest.approx(closed_form_spur(1e-12), abs=0.1)


def test_spur_rejects_other_tones():
    edges = output_edges(32, lambda t: 2e-12 * np.sin(2 * np.pi * 2 * F_REF * t)
                         + 0.5e-12 * np.sin(2 * np.pi * F_REF * t))
    assert measure.ref_spur_dbc(edges, F_REF) == pytest.approx(closed_form_spur(0.5e-12), abs=0.1)


def test_spur_square_wave_fundamental():
    amplitude = 1e-12
    fundamental = 4 * amplitude / (RATIO * np.sin(np.pi / RATIO))
    edges = output_edges(32, square(amplitude, 1 / F_REF))
    assert measure.ref_spur_dbc(edges, F_REF) == pytest.approx(closed_form_spur(fundamental), abs=0.1)


def test_spur_clean_clock_is_far_down():
    assert measure.ref_spur_dbc(output_edges(32), F_REF) < -150


def test_spur_garbled_input_raises():
    edges = output_edges(32, sine(1e-12))
    with pytest.raises(ValueError):
        measure.ref_spur_dbc([], F_REF)
    with pytest.raises(ValueError):
        measure.ref_spur_dbc(np.where(np.arange(edges.size) == 100, np.nan, edges), F_REF)
    with pytest.raises(ValueError):
        swapped = edges.copy()
        swapped[[100, 101]] = swapped[[101, 100]]
        measure.ref_spur_dbc(swapped, F_REF)
    with pytest.raises(ValueError):
        measure.ref_spur_dbc(np.delete(edges, 200), F_REF)
    with pytest.raises(ValueError):
        measure.ref_spur_dbc(edges[:24], F_REF)
    with pytest.raises(ValueError):
        measure.ref_spur_dbc(edges, 2.5e9)
    for bad in (0.0, -F_REF, np.nan):
        with pytest.raises(ValueError):
            measure.ref_spur_dbc(edges, bad)


# limit-cycle jitter and the tracking window

def detector_pair(count, errors):
    ref = reference_edges(count)
    return ref, ref + errors(np.arange(count))


def test_lc_jitter_known_answer():
    for amplitude in (1e-12, 2e-12):
        ref, fb = detector_pair(30, lambda k: amplitude * np.where(k % 4 < 2, 1.0, -1.0) + 2e-12)
        assert measure.lc_jitter_pp_ps(ref, fb) == pytest.approx(2 * amplitude * 1e12, abs=1e-9)


def test_lc_jitter_reads_a_slew_whole():
    ref, fb = detector_pair(25, lambda k: 0.2e-12 * k)
    assert measure.lc_jitter_pp_ps(ref, fb) == pytest.approx(4.8, abs=1e-9)


def test_lc_jitter_garbled_input_raises():
    ref, fb = detector_pair(30, lambda k: 1e-12 * np.sin(k))
    with pytest.raises(ValueError):
        measure.lc_jitter_pp_ps(ref[:5], fb[:5])
    with pytest.raises(ValueError):
        measure.lc_jitter_pp_ps(ref, np.delete(fb, 10))
    with pytest.raises(ValueError):
        measure.lc_jitter_pp_ps(ref, np.sort(np.append(fb, fb[10] + 0.3e-9)))
    with pytest.raises(ValueError):
        measure.lc_jitter_pp_ps(ref, np.where(np.arange(fb.size) == 7, np.nan, fb))
    with pytest.raises(ValueError):
        measure.lc_jitter_pp_ps(ref[::-1], fb)


def test_tracking_window_accepts_a_limit_cycle():
    ref, fb = detector_pair(25, lambda k: 0.5e-12 * np.where(k % 2, 1.0, -1.0))
    figures = measure.tracking_window(ref, fb, 58e-6)
    assert abs(figures["drift_ps"]) < 0.1
    assert abs(figures["period_offset_lsb"]) < 0.01


def test_tracking_window_refuses_a_slewing_window():
    ref, fb = detector_pair(25, lambda k: 0.1e-12 * k)
    with pytest.raises(ValueError, match="drifts"):
        measure.tracking_window(ref, fb, 200e-6)


def test_tracking_window_refuses_a_period_off_by_more_than_one_lsb():
    # 60 ppm of period over 24 cycles is 5.8 ps; a loose drift limit leaves the period rule to act
    ref, fb = detector_pair(25, lambda k: 60e-6 * 4e-9 * k)
    with pytest.raises(ValueError, match="LSB"):
        measure.tracking_window(ref, fb, 50e-6, drift_limit=10e-12)
    figures = measure.tracking_window(ref, fb, 70e-6, drift_limit=10e-12)
    assert figures["period_offset_lsb"] == pytest.approx(60 / 70, rel=1e-6)
    assert figures["drift_ps"] == pytest.approx(5.76, rel=1e-6)


def test_tracking_window_garbled_input_raises():
    ref, fb = detector_pair(25, lambda k: 0.0 * k)
    with pytest.raises(ValueError):
        measure.tracking_window(ref, fb, 0.0)
    with pytest.raises(ValueError):
        measure.tracking_window(ref, np.delete(fb, 3), 58e-6)


# shortest pulse

def clock_wave(highs, lows, edge=20e-12, vdd=0.7):
    """Piecewise-linear clock starting low, with the given high and low pulse widths in turn."""
    time, value, now = [0.0], [0.0], 1e-9
    for high, low in zip(highs, lows):
        time += [now, now + edge, now + edge + high, now + 2 * edge + high]
        value += [0.0, vdd, vdd, 0.0]
        now += 2 * edge + high + low
    time.append(now)
    value.append(0.0)
    return np.array(time), np.array(value)


def test_shortest_pulse_square_wave():
    time, wave = clock_wave([2e-9] * 5, [2e-9] * 5)
    assert measure.shortest_pulse_share(time, wave, 0.35, [(0.0, 1.0)]) == pytest.approx(2.02e-9, abs=1e-15)


@pytest.mark.parametrize("highs, lows, expected", [
    ([2e-9, 0.15e-9, 2e-9], [2e-9, 2e-9, 2e-9], 0.17e-9),
    ([2e-9, 2e-9, 2e-9], [2e-9, 0.15e-9, 2e-9], 0.17e-9),
    ([2e-9, 2e-9, 2e-9], [2e-9, 3e-9, 2e-9], 2.02e-9),
])
def test_shortest_pulse_finds_runt_either_level(highs, lows, expected):
    time, wave = clock_wave(highs, lows)
    assert measure.shortest_pulse_share(time, wave, 0.35, [(0.0, 1.0)]) == pytest.approx(expected, abs=1e-15)


def test_shortest_pulse_ignores_partial_ends():
    time, wave = clock_wave([2e-9, 2e-9], [2e-9, 2e-9])
    keep = time < 1.5e-9
    cut_time = np.concatenate((time[keep], time[time > 5.1e-9]))
    cut_wave = np.concatenate((wave[keep], wave[time > 5.1e-9]))
    assert measure.shortest_pulse_share(cut_time, cut_wave, 0.35, [(0.0, 1.0)]) > 1.9e-9


@pytest.mark.parametrize("time, wave", [
    ([0, 1e-9, 2e-9], [0, 0.7, 0.7]),
    ([0, 2e-9, 1e-9, 3e-9], [0, 0.7, 0, 0.7]),
    ([0, 1e-9, 2e-9], [0, np.nan, 0]),
    ([0, 1e-9], [0, 0.7, 0]),
])
def test_shortest_pulse_garbled_input_raises(time, wave):
    with pytest.raises(ValueError):
        measure.shortest_pulse_share(time, wave, 0.35, [(0.0, 1.0)])


def test_shortest_pulse_share_judges_each_period_on_its_own():
    time, wave = clock_wave([0.5e-9] * 4 + [2e-9] * 3, [0.5e-9] * 4 + [2e-9] * 3)
    periods = [(0.0, 1e-9), (5e-9, 4e-9)]
    assert measure.shortest_pulse_share(time, wave, 0.35, periods) == pytest.approx(0.5, abs=0.02)
    # the same wave judged against the long period alone sees the short pulses
    assert measure.shortest_pulse_share(time, wave, 0.35, [(0.0, 4e-9)]) == pytest.approx(0.13, abs=0.01)


def test_shortest_pulse_share_finds_runt_after_the_change():
    time, wave = clock_wave([0.5e-9] * 4 + [2e-9, 0.17e-9, 2e-9], [0.5e-9] * 4 + [2e-9] * 3)
    periods = [(0.0, 1e-9), (5e-9, 4e-9)]
    assert measure.shortest_pulse_share(time, wave, 0.35, periods) == pytest.approx(0.19 / 4, abs=0.01)


@pytest.mark.parametrize("periods", [[], [(1e-9, 4e-9), (0.0, 1e-9)], [(0.0, 0.0)], [(5e-9, 4e-9)]])
def test_shortest_pulse_share_bad_periods_raise(periods):
    time, wave = clock_wave([2e-9] * 3, [2e-9] * 3)
    with pytest.raises(ValueError):
        measure.shortest_pulse_share(time, wave, 0.35, periods)


# flip point

def test_flip_point_brackets_the_decisions():
    errors = np.array([-1.0, -0.3, 0.5, 0.2, -0.1, 0.9]) * 1e-12
    decisions = np.array([1, 1, -1, -1, 1, -1])
    point, width = measure.flip_point(errors, decisions)
    assert point == pytest.approx(0.05e-12)
    assert width == pytest.approx(0.3e-12)


def test_flip_point_sign_convention():
    # early below the flip; swapped decisions give an overlap, not the same point
    errors = np.array([-2.0, -1.0, 1.0, 2.0]) * 1e-12
    point, width = measure.flip_point(errors, [1, 1, -1, -1])
    assert (point, width) == (pytest.approx(0.0), pytest.approx(2e-12))
    _, width = measure.flip_point(errors, [-1, -1, 1, 1])
    assert width == pytest.approx(-4e-12)


@pytest.mark.parametrize("errors, decisions", [
    ([0.0, 1e-12], [1, 1]),
    ([0.0, 1e-12], [1, 0]),
    ([0.0, np.nan], [1, -1]),
    ([0.0], [1]),
    ([0.0, 1e-12, 2e-12], [1, -1]),
])
def test_flip_point_garbled_input_raises(errors, decisions):
    with pytest.raises(ValueError):
        measure.flip_point(errors, decisions)




# step correction against a frozen twin

PERIOD = 1 / F_REF


def step_case(cycles=11, prop_code=4, integ_every=3, prop=5e-6, integ=58e-6, drift=0.3e-12):
    """A step run and its frozen twin built from the stated law: every decision early, the integral
    code rising by one every integ_every decisions."""
    k = np.arange(cycles)
    twin = -6e-12 + drift * k
    codes = np.column_stack((np.full(cycles, prop_code), (k + 1) // integ_every)).astype(float)
    held = np.clip(k[:, None] - (k[None, :] + 1.5), 0.0, 1.0)
    step = twin + PERIOD * held @ (codes[:, 0] * prop + codes[:, 1] * integ)
    return step, twin, codes


def test_step_correction_known_answer():
    step, twin, codes = step_case()
    correction, ratio, predicted = measure.step_correction(step, twin, codes, 2e-12, 5e-6, 58e-6, PERIOD)
    assert ratio == pytest.approx(1.0, rel=1e-9)
    assert correction == pytest.approx(step[-1] - twin[-1])
    # hand count: 8.5 cycles of 4 proportional codes, and 0+0+1+1+1+2+2+2+0.5*3 integral code cycles
    assert predicted == pytest.approx(PERIOD * (8.5 * 4 * 5e-6 + 10.5 * 58e-6), rel=1e-9)
    _, ratio, _ = measure.step_correction(twin + 0.5 * (step - twin), twin, codes, 2e-12, 5e-6, 58e-6, PERIOD)
    assert ratio == pytest.approx(0.5, rel=1e-9)


def test_step_correction_frozen_twin_alone_fails():
    # the twin offered as the running run: no correction, whatever the drift
    _, twin, codes = step_case(drift=0.5e-12)
    correction, ratio, _ = measure.step_correction(twin, twin, codes, 2e-12, 5e-6, 58e-6, PERIOD)
    assert correction == 0.0
    assert ratio < 0.5


def test_step_correction_wrong_sign_fails():
    step, twin, codes = step_case()
    _, ratio, _ = measure.step_correction(twin - (step - twin), twin, codes, 2e-12, 5e-6, 58e-6, PERIOD)
    assert ratio < 0
    _, ratio, predicted = measure.step_correction(step, twin, -codes, 2e-12, 5e-6, 58e-6, PERIOD)
    assert ratio == 0.0 and predicted < 0


def test_step_correction_recorded_runs():
    # the step run and its twin of a loop bench run at tt, the frozen twin failing alone
    import json
    import os
    with open(os.path.join(os.path.dirname(__file__), "cases", "step_tt.json")) as handle:
        case = json.load(handle)
    arguments = (case["flip"], case["prop_lsb"], case["integ_lsb"], PERIOD)
    step, twin, codes = case["step_errors"], case["twin_errors"], case["codes"]
    _, ratio, _ = measure.step_correction(step, twin, codes, *arguments)
    assert 0.5 <= ratio <= 1.5
    _, ratio, _ = measure.step_correction(twin, twin, codes, *arguments)
    assert ratio < 0.5


def test_step_correction_garbled_input_raises():
    step, twin, codes = step_case()
    arguments = (2e-12, 5e-6, 58e-6, PERIOD)
    with pytest.raises(ValueError):
        measure.step_correction(step[:-1], twin, codes, *arguments)
    with pytest.raises(ValueError):
        measure.step_correction(step, twin, codes[:-1], *arguments)
    with pytest.raises(ValueError):
        measure.step_correction(step + 3e-12, twin, codes, *arguments)
    with pytest.raises(ValueError):
        measure.step_correction(step, twin, codes, step[0], 5e-6, 58e-6, PERIOD)
    with pytest.raises(ValueError):
        measure.step_correction(step, twin, codes, 2e-12, 0.0, 58e-6, PERIOD)
    with pytest.raises(ValueError):
        measure.step_correction(np.where(np.arange(step.size) == 4, np.nan, step), twin, codes, *arguments)


def test_correction_agreement_known_answer_both_orders():
    reference = np.array([0.0, 0.1, 0.3, 0.6, 1.0]) * 1e-12
    assert measure.correction_agreement_pct(reference, reference) == 0.0
    assert measure.correction_agreement_pct(reference, 1.2 * reference) == pytest.approx(20.0)
    assert measure.correction_agreement_pct(1.2 * reference, reference) == pytest.approx(100 * 0.2 / 1.2)


def test_correction_agreement_garbled_input_raises():
    reference = np.array([0.0, 0.1, 0.3, 0.6, 1.0]) * 1e-12
    with pytest.raises(ValueError):
        measure.correction_agreement_pct(reference, reference[:-1])
    with pytest.raises(ValueError):
        measure.correction_agreement_pct(np.zeros(5), reference)
    with pytest.raises(ValueError):
        measure.correction_agreement_pct(reference, np.full(5, np.nan))
