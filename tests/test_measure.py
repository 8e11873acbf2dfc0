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


# limit-cycle jitter

def test_lc_jitter_square_wave_known_answer():
    for amplitude in (1e-12, 2e-12):
        edges = output_edges(64, square(amplitude, 4 / F_REF))
        assert measure.lc_jitter_pp_ps(edges[:-1]) == pytest.approx(2 * amplitude * 1e12, abs=1e-6)


def test_lc_jitter_frequency_offset_is_not_jitter():
    assert measure.lc_jitter_pp_ps(output_edges(32, offset_ppm=500)) < 1e-6
    edges = output_edges(64, square(1.5e-12, 4 / F_REF), offset_ppm=-500)
    assert measure.lc_jitter_pp_ps(edges[:-1]) == pytest.approx(3.0, abs=1e-6)


def test_lc_jitter_sine_peak_to_peak():
    # phase chosen so the samples are symmetric about the window centre, with
    # the peaks half a sample away from the nearest edges
    edges = output_edges(32, sine(2e-12, phase=9 * np.pi / 16))
    assert measure.lc_jitter_pp_ps(edges[:-1]) == pytest.approx(4.0 * np.cos(np.pi / 16), abs=1e-6)

    edges = output_edges(32, sine(2e-12, phase=0.0))
    assert 4.0 < measure.lc_jitter_pp_ps(edges[:-1]) < 4.0 * (1 + 3 / (np.pi * 32))


def test_lc_jitter_asymmetric_window_bias_stays_within_note():
    periods = 16
    edges = output_edges(4 * periods, square(1e-12, 4 / F_REF, symmetric=False))
    result = measure.lc_jitter_pp_ps(edges[:-1])
    assert 2.0 < result < 2.0 * (1 + 1.5 / periods) + 1e-6


def test_lc_jitter_reference_window():
    ref = reference_edges(40)
    bump = lambda t: np.where(t < ref[8], 20e-12 * np.sin(2 * np.pi * 1e9 * t), 0.0)
    clean = square(1e-12, 4 / F_REF)
    edges = output_edges(39, lambda t: bump(t) + clean(t))
    assert measure.lc_jitter_pp_ps(edges) > 30
    window = ref[8:8 + 4 * 7 + 1] - 0.5 / F_OUT
    assert measure.lc_jitter_pp_ps(edges, window) == pytest.approx(2.0, abs=0.4)


def test_lc_jitter_garbled_input_raises():
    edges = output_edges(32, square(1e-12, 4 / F_REF))
    with pytest.raises(ValueError):
        measure.lc_jitter_pp_ps([])
    with pytest.raises(ValueError):
        measure.lc_jitter_pp_ps(edges[:5])
    with pytest.raises(ValueError):
        measure.lc_jitter_pp_ps(np.where(np.arange(edges.size) == 7, np.nan, edges))
    with pytest.raises(ValueError):
        measure.lc_jitter_pp_ps(edges[::-1])
    with pytest.raises(ValueError):
        measure.lc_jitter_pp_ps(np.delete(edges, 50))
    ref = reference_edges(40)
    with pytest.raises(ValueError):
        measure.lc_jitter_pp_ps(edges, ref)
    with pytest.raises(ValueError):
        measure.lc_jitter_pp_ps(edges, ref[[0, 2, 1, 3]])
    with pytest.raises(ValueError):
        measure.lc_jitter_pp_ps(edges, ref[3:4])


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


# flip point, settling and step agreement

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


def test_settling_cycles_interpolates():
    errors = np.array([-4.0, -3.5, -3.0, -2.5, -1.5, -1.0, -0.5]) * 1e-12
    assert measure.settling_cycles(errors, 0.0, 2e-12) == pytest.approx(3.5)
    assert measure.settling_cycles(errors, -1e-12, 2e-12) == pytest.approx(2.0)


def test_settling_cycles_leaving_again_counts_last_exit():
    errors = np.array([-4.0, -1.0, -3.0, -1.0, -1.0]) * 1e-12
    assert measure.settling_cycles(errors, 0.0, 2e-12) == pytest.approx(2.5)
    assert measure.settling_cycles(errors[:3], 0.0, 2e-12) == float("inf")


def test_step_agreement_known_answer():
    reference = np.array([-4.0, -3.0, -2.0, -1.0, 0.0]) * 1e-12
    slower = np.array([-4.0, -3.5, -3.0, -2.5, -2.0]) * 1e-12
    agreement, details = measure.step_agreement_pct(reference, reference, 0.0)
    assert agreement == 0.0
    agreement, details = measure.step_agreement_pct(reference, slower, 0.0)
    # settling 2 against 4 cycles is 100%, the trajectory differs by 2 ps of a 4 ps step (50%)
    assert details["settling_pct"] == pytest.approx(100.0)
    assert details["trajectory_pct"] == pytest.approx(50.0)
    assert agreement == pytest.approx(100.0)


def test_step_agreement_is_relative_to_the_reference():
    reference = np.array([-4.0, -3.0, -2.0, -1.0, 0.0, 0.0]) * 1e-12
    faster = np.array([-4.0, -2.0, 0.0, 0.0, 0.0, 0.0]) * 1e-12
    one, _ = measure.step_agreement_pct(reference, faster, 0.0)
    other, _ = measure.step_agreement_pct(faster, reference, 0.0)
    assert one == pytest.approx(50.0)
    assert other == pytest.approx(100.0)


@pytest.mark.parametrize("reference, candidate, target", [
    ([-4e-12, -3e-12, -2.5e-12], [-4e-12, -3e-12, -2e-12], 0.0),
    ([-1e-12, 0.0, 0.0], [-1e-12, 0.0, 0.0], 0.0),
    ([-4e-12, -1e-12, 0.0], [-4e-12, -1e-12], 0.0),
    ([-4e-12, np.nan, 0.0], [-4e-12, -1e-12, 0.0], 0.0),
])
def test_step_agreement_garbled_input_raises(reference, candidate, target):
    with pytest.raises(ValueError):
        measure.step_agreement_pct(reference, candidate, target)
