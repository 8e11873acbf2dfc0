import numpy as np
import pytest
from scipy.optimize import brentq

from coptra import blocks, dco, model, spice

F_REF = 250e6


def linear_period(band, integ, prop, base=120e-12, coarse=8e-12, fine=14e-15, proportional=1.25e-15):
    return base + coarse * band + fine * integ + proportional * prop


# codes and sources

def test_code_levels_spell_every_bit():
    levels = blocks.code_levels(15, 431, 64, 16)
    assert [levels[f"b{k}"] for k in range(6)] == [1, 1, 1, 1, 0, 0]
    assert sum(levels[f"i{k}"] << k for k in range(10)) == 431
    assert sum(levels[f"q{k}"] << k for k in range(7)) == 64
    assert sum(levels[f"n{k}"] << k for k in range(5)) == 16


@pytest.mark.parametrize("codes", [(64, 0, 0, 16), (0, 1024, 0, 16), (0, 0, -1, 16), (0, 0, 0, 32), (0, 1.5, 0, 16)])
def test_code_levels_refuse_codes_out_of_range(codes):
    with pytest.raises(ValueError):
        blocks.code_levels(*codes)


def test_line_source_ramps_each_change():
    text = blocks.line_source("hold", [(0.0, 1), (4.5e-9, 0)])
    assert text == "Vhold hold 0 PWL(0 {1*vdd} 4.500000e-09 {1*vdd} 4.520000e-09 {0*vdd})"
    assert blocks.line_source("n0", [(0.0, 0)]) == "Vn0 n0 0 {0*vdd}"


def test_line_source_refuses_changes_out_of_order():
    with pytest.raises(ValueError):
        blocks.line_source("hold", [(0.0, 1), (4e-9, 0), (3e-9, 1)])


def test_schedule_keeps_only_changes():
    lines = blocks.schedule([(0.0, {"hold": 1, "drst": 1}), (1e-9, {"hold": 1, "drst": 0}), (2e-9, {"hold": 0})])
    assert lines == {"hold": [(0.0, 1), (2e-9, 0)], "drst": [(0.0, 1), (1e-9, 0)]}


def test_corner_header_moves_the_temperature(monkeypatch):
    monkeypatch.setattr(spice, "header", lambda: "* tt\n.temp 25\n.param vdd=0.7\n")
    assert ".temp 35\n" in blocks.corner_header(10.0)
    monkeypatch.setattr(spice, "header", lambda: "* tt\n.param vdd=0.7\n")
    with pytest.raises(spice.SimulationError):
        blocks.corner_header(10.0)


# sensitivity

def test_sensitivity_sign_and_scale():
    assert blocks.sensitivity(4.0e9, 4.02e9, 5e-3) == pytest.approx(1.0)
    assert blocks.sensitivity(4.0e9, 3.996e9, 10.0) == pytest.approx(-1e-4)
    with pytest.raises(ValueError):
        blocks.sensitivity(0.0, 4.0e9, 5e-3)


# band prediction and steps

def linear_survey(fast=1.0, period=linear_period):
    return [(point, fast / period(*point)) for point in blocks.SURVEY]


def test_predict_finds_the_band_of_a_linear_curve():
    band, integ = blocks.predict(linear_survey(), 16)
    position = (1 / (16 * F_REF) - linear_period(0, 512, 64)) / 8e-12
    assert band == round(position)
    assert integ == round(512 + (position - band) * 8e-12 / 14e-15)


def test_band_curve_follows_a_bending_curve():
    def bending(band, integ, prop):
        return linear_period(band, integ, prop) + 2e-15 * band**2

    curve, per_band = blocks.band_curve(linear_survey(period=bending))
    assert curve(40) == pytest.approx(bending(40, 512, 64), rel=1e-9)
    assert per_band == pytest.approx((8e-12 + 2 * 2e-15 * 32) / 14e-15, rel=1e-6)


def test_predict_refuses_a_curve_that_does_not_rise():
    falling = [(point, 1 / linear_period(63 - point[0], point[1], point[2])) for point in blocks.SURVEY]
    with pytest.raises(ValueError):
        blocks.predict(falling, 16)
    with pytest.raises(ValueError):
        blocks.predict([((5, 512, 64), 3e9), ((5, 512, 64), 4e9), ((5, 1023, 64), 2.9e9)], 16)
    # no band at two integral codes
    with pytest.raises(ValueError):
        blocks.predict([(point, f) for point, f in linear_survey() if point[1] == 512], 16)


def test_step_points_stay_inside_the_array():
    assert blocks.step_points(10, 1000) == [(10, 1023, 0), (10, 895, 0), (10, 895, 127), (10, 895, 0)]
    assert blocks.step_points(10, 20) == [(10, 128, 0), (10, 0, 0), (10, 0, 127), (10, 0, 0)]
    assert blocks.step_points(10, 500)[1] == (10, 436, 0)


def test_steps_at_recover_known_steps():
    points = blocks.step_points(15, 500)
    frequencies = [1 / linear_period(*point) for point in points]
    target = 1 / linear_period(15, 530, 64)
    found = blocks.steps_at(target, points, frequencies)
    assert found["lock"] == pytest.approx(530, abs=1e-6)
    assert found["integ_lsb"] == pytest.approx(14e-15 * target, rel=1e-9)
    assert found["prop_lsb"] == pytest.approx(1.25e-15 * target, rel=1e-9)


def test_steps_at_remove_a_steady_drift():
    points = blocks.step_points(15, 500)
    drift = 0.05e-12 * np.arange(4)
    frequencies = [1 / (linear_period(*point) + shift) for point, shift in zip(points, drift)]
    target = 1 / linear_period(15, 530, 64)
    assert blocks.steps_at(target, points, frequencies)["prop_lsb"] == pytest.approx(1.25e-15 * target, rel=1e-6)


def test_steps_at_refuse_swapped_or_missing_frequencies():
    points = blocks.step_points(15, 500)
    frequencies = [1 / linear_period(*point) for point in points]
    with pytest.raises(ValueError):
        blocks.steps_at(4e9, points, frequencies[::-1])
    with pytest.raises(ValueError):
        blocks.steps_at(4e9, points, [frequencies[0], -1.0, frequencies[2], frequencies[3]])
    with pytest.raises(ValueError):
        blocks.steps_at(4e9, points, frequencies[:3])


def test_split_balances_two_decks():
    jobs = [([(k, 0, 0)] * count, [8] * count, [4e9] * count) for k, count in enumerate((3, 2, 1, 1, 1))]
    decks = blocks.split(jobs)
    lengths = sorted(sum(blocks.job_length(job) for job in deck) for deck in decks)
    assert lengths[1] - lengths[0] < blocks.job_length(jobs[-1])
    assert sorted(job[0][0][0] for deck in decks for job in deck) == list(range(5))


def test_run_jobs_returns_each_job_its_own_values(monkeypatch):
    decks = []

    def fake_run(points, name, periods, frequencies):
        decks.append(name)
        assert len(points) == len(periods) == len(frequencies)
        return [1e9 * (100 * point[0] + point[1]) for point in points]

    monkeypatch.setattr(blocks, "tuning_run", fake_run)
    jobs = [([(1, 5, 0), (1, 6, 0)], [8, 8], [4e9, 4e9]), ([(2, 7, 0)], [8], [4e9]),
            ([(3, 8, 0), (3, 8, 0)], [8, 8], [4e9, 4e9])]
    values = blocks.run_jobs("test", jobs)
    assert values == [[105e9, 106e9], [207e9], [308e9, 308e9]]
    assert decks == ["test_0", "test_1"]


def test_step_job_holds_one_window_length_for_every_point():
    points, periods, frequencies = blocks.step_job(15, blocks.step_points(20, 500))
    assert periods == [dco.window_periods(3.75e9)] * 4
    assert frequencies == [3.75e9] * 4


# integral step over the bands

def test_integ_step_spread_of_known_steps():
    times = {12: 20e-15, 13: 20e-15, 14: 18e-15, 15: 20e-15}
    steps = {ratio: {"integ_lsb": time * ratio * F_REF} for ratio, time in times.items()}
    spread, against = blocks.integ_step_spread(steps)
    assert spread == pytest.approx(2 / 19.5)
    assert against[14] == pytest.approx(-0.1)
    assert against[13] == pytest.approx(20 / 19 - 1)
    assert against[12] == pytest.approx(0.0, abs=1e-12)


def test_integ_step_spread_refuses_too_few_or_negative_steps():
    with pytest.raises(ValueError):
        blocks.integ_step_spread({16: {"integ_lsb": 5e-5}})
    with pytest.raises(ValueError):
        blocks.integ_step_spread({15: {"integ_lsb": 5e-5}, 16: {"integ_lsb": -5e-5}})


# tuning run on a synthetic ring

RING_ERROR = 0.01
UNSETTLED = 1.4e-9


def ring_waves(time, released, changes, frequencies, late=None):
    """Eight phases of a ring that runs RING_ERROR slow for UNSETTLED after release and after each change."""
    rate = np.zeros_like(time)
    for index, (change, frequency) in enumerate(zip(changes, frequencies)):
        rate[time >= change] = frequency
        rate[(time >= change) & (time < change + UNSETTLED)] = frequency * (1 - RING_ERROR)
    rate[time < released] = 0.0
    if late is not None:
        rate[time >= late[0]] = late[1]
    phase = np.concatenate(([0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))))
    return {f"p{k}": 0.35 - 0.3 * np.cos(2 * np.pi * phase - k * np.pi / 4) for k in range(8)}


def falling(time, at):
    return np.interp(time, [0.0, at, at + 10e-12, time[-1]], [0.7, 0.7, 0.0, 0.0])


def ring_frequency(point):
    return 1 / linear_period(*point, base=130e-12)


@pytest.fixture
def synthetic_tuning(monkeypatch):
    calls = {}
    monkeypatch.setattr(dco, "supply", lambda: 0.7)

    def fake_simulate(name, lines, edges, stop, **options):
        points, periods, expected = calls["job"]
        changes, _, closes = blocks.tuning_schedule(points, periods, expected)
        assert stop == closes[-1] and list(edges) == [blocks.TUNING_EDGE]
        for name_, changes_ in lines.items():
            assert all(later[0] > earlier[0] for earlier, later in zip(changes_, changes_[1:]))
        time = np.arange(0.0, stop, 1e-12)
        released = blocks.TUNING_EDGE + 30e-12
        # the next point's ring starts at its change, so a window past it is read off
        waves = ring_waves(time, released, [released] + list(changes[1:]), [ring_frequency(p) for p in points])
        waves["hold"] = falling(time, released)
        calls["stop"] = stop
        return time, waves

    monkeypatch.setattr(blocks, "simulate", fake_simulate)
    return calls


def test_tuning_schedule_opens_after_the_wait_and_closes_before_the_next_change():
    points, periods, expected = blocks.step_job(16, blocks.step_points(15, 500))
    points = [(20, 512, 64)] + points
    periods, expected = [6] + periods, [3.2e9] + expected
    changes, opens, closes = blocks.tuning_schedule(points, periods, expected)
    assert changes[0] == blocks.TUNING_EDGE
    assert opens[0] - changes[0] == pytest.approx(dco.settle_time(None, dco.Point(*points[0])))
    for index in range(1, len(points)):
        wait = dco.settle_time(dco.Point(*points[index - 1]), dco.Point(*points[index]))
        assert opens[index] >= changes[index] + wait
        assert closes[index - 1] <= changes[index]
    for start, stop, count, frequency in zip(opens, closes, periods, expected):
        assert stop - start >= count / frequency
    assert dco.settle_time(dco.Point(15, 564, 0), dco.Point(15, 436, 0)) > 1.5e-9


def test_tuning_schedule_refuses_mismatched_lists():
    with pytest.raises(ValueError):
        blocks.tuning_schedule([(15, 500, 0)], [8, 8], [4e9])
    with pytest.raises(ValueError):
        blocks.tuning_schedule([], [], [])


def test_tuning_run_reads_each_point_once_settled(synthetic_tuning):
    points, periods, expected = blocks.step_job(16, blocks.step_points(15, 500))
    synthetic_tuning["job"] = (points, periods, expected)
    found = blocks.tuning_run(points, "test", periods, expected)
    assert found == pytest.approx([ring_frequency(point) for point in points], rel=1e-7)


def test_tuning_run_fails_on_a_window_past_the_next_change(synthetic_tuning):
    points, periods, expected = blocks.step_job(16, blocks.step_points(15, 500))
    expected = [frequency * 1.25 for frequency in expected]
    synthetic_tuning["job"] = (points, periods, expected)
    # a ring 20% slower than expected cannot hold its periods before the next change
    with pytest.raises(spice.SimulationError):
        blocks.tuning_run(points, "test", periods, expected)


def test_survey_reads_the_analog_top_at_the_oscillator_deck_s_frequencies(monkeypatch):
    class Rough:
        def __init__(self, point):
            self.frequency = 1.0065 / linear_period(point.band, point.integ, point.prop)

    runs = []

    def fake_run(points, name, periods, frequencies):
        runs.append((points, periods, frequencies))
        return [1 / linear_period(*point) for point in points]

    monkeypatch.setattr(blocks.dco, "measure", lambda points, name: [Rough(point) for point in points])
    monkeypatch.setattr(blocks, "tuning_run", fake_run)
    found = blocks.survey("test")
    assert found == [(point, pytest.approx(1 / linear_period(*point))) for point in blocks.SURVEY]
    # two decks side by side, every point once
    assert len(runs) == 2
    points = [point for run in runs for point in run[0]]
    assert sorted(points) == sorted(blocks.SURVEY)
    for run_points, periods, frequencies in runs:
        assert frequencies == [pytest.approx(1.0065 / linear_period(*point)) for point in run_points]
        assert periods == [dco.window_periods(frequency) for frequency in frequencies]


def fake_tuning(monkeypatch, fast=1.01):
    """blocks.tuning on the linear ring, with a survey that reads the ring fast by the given factor."""
    decks = []

    def fake_run(points, name, periods, frequencies):
        decks.append((name, points))
        return [1 / linear_period(*point) for point in points]

    survey = linear_survey(fast)
    monkeypatch.setattr(blocks, "survey", lambda name: survey)
    monkeypatch.setattr(blocks, "tuning_run", fake_run)
    points, steps = blocks.tuning("test")
    return decks, points, steps


def test_tuning_measures_again_about_a_lock_code_outside_its_span(monkeypatch):
    # the survey reads the ring 1% fast, so ratio 14's first span lies about 190 codes above its lock code
    decks, points, steps = fake_tuning(monkeypatch)
    lock = (1 / (14 * F_REF) - linear_period(steps[14]["band"], 0, 64)) / 14e-15
    assert steps[14]["integ"] == round(lock)
    first = [point for name, deck in decks if name.startswith("test/tuning0") for point in deck
             if point[0] == steps[14]["band"] and point[2] == 127]
    assert len(first) == 1 and abs(first[0][1] - lock) > 64 + blocks.SPAN_MARGIN
    spans = sorted(abs(point[1] - lock) for point in points if point[0] == steps[14]["band"] and point[2] == 127)
    assert spans[0] <= 65


def test_tuning_measures_each_ratio_at_the_band_that_the_search_picks(monkeypatch):
    # ratio 16 is predicted in band 16, at code 143 of it; at code 512 band 15 lies nearer
    # N x f_ref, so the band search picks band 15, where the lock code is 714
    decks, points, steps = fake_tuning(monkeypatch)
    first = {point[0] for name, deck in decks if name.startswith("test/tuning0") for point in deck}
    assert 16 in first
    assert steps[16]["band"] == 15
    assert steps[16]["integ"] == round((1 / (16 * F_REF) - linear_period(15, 0, 64)) / 14e-15)
    bands = blocks.searched_bands(points, steps, steps)
    assert bands == {ratio: entry["band"] for ratio, entry in steps.items()}


def carry_period(band, integ, prop):
    """The linear ring with the integral array 10 codes slow from its carry into bit 8 on."""
    return linear_period(band, integ, prop) + 10 * 14e-15 * (integ >= 256)


def test_tuning_measures_both_bands_of_a_lock_code_between_them(monkeypatch):
    # With the survey 1% slow, ratio 17's first span lies low in band 13 and its lock code
    # near 790, about halfway to band 14 at code 224. Measured again about 790 alone, the
    # search then picked band 14 and a third pass was needed; both bands go into the second.
    decks = []

    def fake_run(points, name, periods, frequencies):
        decks.append((name, points))
        return [1 / carry_period(*point) for point in points]

    survey = linear_survey(0.99, period=carry_period)
    monkeypatch.setattr(blocks, "survey", lambda name: survey)
    monkeypatch.setattr(blocks, "tuning_run", fake_run)
    points, steps = blocks.tuning("test")

    passes = {name.split("/")[1].split("_")[0] for name, _ in decks}
    assert passes == {"tuning0", "tuning1"}
    second = {point[0] for name, deck in decks if name.startswith("test/tuning1") for point in deck
              if abs(point[1] - 790) < 100 or abs(point[1] - 224) < 100}
    assert {13, 14} <= second
    assert steps[17]["band"] == 13
    assert steps[17]["integ"] == round((1 / (17 * F_REF) - carry_period(13, 512, 64)) / 14e-15 + 512)
    assert blocks.searched_bands(points, steps, steps) == {ratio: entry["band"] for ratio, entry in steps.items()}


def ring_points(base):
    return [[band, integ, prop, 1 / linear_period(band, integ, prop, base=base)]
            for band in (0, 8, 14, 15, 16, 24, 63) for integ in (0, 512, 1023) for prop in (0, 127)]


def ring_steps(base, ratio, band):
    target = 1 / (ratio * F_REF)
    lock = (target - linear_period(band, 0, 64, base=base)) / 14e-15
    return {ratio: {"band": band, "integ": int(round(lock)), "integ_lsb": 14e-15 / target,
                    "prop_lsb": 1.25e-15 / target}}


def count_gap(base, ratio, band, neighbour):
    """How much nearer the window the band's count at integ 512 lies than the neighbour's."""
    target = 1 / (ratio * F_REF)
    return [abs(model.WINDOW * (target / linear_period(each, 512, 64, base=base) - 1))
            for each in (neighbour, band)] @ np.array([1, -1])


@pytest.mark.parametrize("gap, bands", [(2.5, [15, 14]), (-2.5, [15, 14]), (3.5, [15]), (-6.0, [15]),
                                        (1.0, [15, 14])])
def test_rival_bands_adds_the_neighbour_within_the_search_margin(gap, bands):
    # ratio 16 locks low in band 15, so band 14 at a high code is the rival
    base = brentq(lambda base: count_gap(base, 16, 15, 14) - gap, 124e-12, 128.5e-12)
    steps = ring_steps(base, 16, 15)
    assert 100 < steps[16]["integ"] < 400
    assert blocks.rival_bands(ring_points(base), steps, 16, 15) == bands


def test_rival_bands_look_above_a_lock_code_high_in_its_band():
    base = brentq(lambda base: count_gap(base, 16, 14, 15) - 1.0, 124e-12, 128.5e-12)
    steps = ring_steps(base, 16, 14)
    assert steps[16]["integ"] > 600
    assert blocks.rival_bands(ring_points(base), steps, 16, 14) == [14, 15]


def test_rival_bands_need_the_ratio_s_steps():
    steps = ring_steps(126e-12, 16, 15)
    with pytest.raises(KeyError):
        blocks.rival_bands(ring_points(126e-12), steps, 17, 15)

def test_first_pass_takes_a_close_rival_where_it_fits():
    # ratio 17 locks at code 230 of band 14, about halfway to code 801 of band 13
    survey = linear_survey()
    gap, rival = blocks.survey_rival(survey, 17)
    assert gap < 1.5 and rival == (13, round((1 / (17 * F_REF) - linear_period(13, 0, 64)) / 14e-15))
    assert blocks.survey_rival(survey, 16) is None
    places = blocks.first_places(survey, blocks.RATIOS)
    assert places[17] == [blocks.predict(survey, 17), rival]
    assert all(len(codes) == 1 for ratio, codes in places.items() if ratio != 17)
    # six ratios fill both decks, so a rival would lengthen the pass
    assert blocks.first_places(survey, range(12, 18))[17] == [blocks.predict(survey, 17)]


def test_tuning_ends_after_one_pass_with_the_rival_measured(monkeypatch):
    decks, points, steps = fake_tuning(monkeypatch, fast=1.0)
    assert {name.split("/")[1].split("_")[0] for name, _ in decks} == {"tuning0"}
    assert {point[0] for name, deck in decks for point in deck if abs(point[1] - 770) < 100} >= {13}
    assert blocks.searched_bands(points, steps, steps) == {ratio: entry["band"] for ratio, entry in steps.items()}

def test_tuning_needs_points_that_determine_the_curve(monkeypatch):
    # one ratio's four step points and the two end points leave the model's curve open,
    # so the band search cannot be made and the run stops rather than skip it
    monkeypatch.setattr(blocks, "survey", lambda name: linear_survey())
    monkeypatch.setattr(blocks, "tuning_run", lambda points, *args: [1 / linear_period(*p) for p in points])
    with pytest.raises(ValueError, match="do not determine"):
        blocks.tuning("test", ratios=[16])


# restart

def restart_edges(ratio=16, period=250e-12, release=20e-9, start=120e-12, divider=90e-12, lead=5e-12,
                  first_period=40e-12):
    """p0 edges from the first ring edge after release, whose period is first_period long.

    fb rises after the first ring edge and after every Nth edge from there on.
    """
    p0 = release + start + first_period + period * np.arange(3 * ratio)
    p0[0] = release + start
    fb = np.array([p0[0] + divider, p0[ratio] + divider, p0[2 * ratio] + divider])
    return p0, fb, fb - lead


def test_restart_figures_of_known_edges():
    p0, fb, fbb = restart_edges()
    found = blocks.restart_figures(20e-9, p0, fb, fbb, 16, 250e-12)
    assert found["restart_delay"] == pytest.approx(120e-12 + 40e-12 + 90e-12, abs=1e-15)
    assert found["divider_delay"] == pytest.approx(90e-12, abs=1e-15)
    assert found["fb_skew"] == pytest.approx(5e-12, abs=1e-15)
    assert found["period"] == pytest.approx(250e-12, rel=1e-9)


def test_restart_figures_skip_the_edge_out_of_reset():
    p0, fb, fbb = restart_edges(ratio=12, period=333e-12)
    found = blocks.restart_figures(20e-9, p0, fb, fbb, 12, 333e-12)
    assert found["edge"] == pytest.approx(fb[1])


def test_restart_figures_fail_without_a_divided_edge():
    p0, fb, fbb = restart_edges()
    with pytest.raises(spice.SimulationError):
        blocks.restart_figures(20e-9, p0, fb[:1], fbb, 16, 250e-12)
    with pytest.raises(spice.SimulationError):
        blocks.restart_figures(20e-9, p0, fb, np.array([]), 16, 250e-12)
    with pytest.raises(spice.SimulationError):
        blocks.restart_figures(20e-9, p0[:8], fb, fbb, 16, 250e-12)
    with pytest.raises(ValueError):
        blocks.restart_figures(20e-9, p0, fb, fbb, 16, float("nan"))


def test_restart_run_takes_the_period_from_the_settled_window(monkeypatch):
    codes = {12: (30, 500), 16: (15, 500)}
    settled = 1 / ring_frequency((15, 500, 64))
    monkeypatch.setattr(dco, "supply", lambda: 0.7)
    seen = {}

    def fake_simulate(name, lines, edges, stop, **options):
        seen["stop"] = stop
        time = np.arange(0.0, stop, 1e-12)
        pin = blocks.FIRST_EDGE + 2 * blocks.T_REF
        released = pin + 40e-12
        # the ring runs slow until UNSETTLED after release, then at its settled period
        waves = ring_waves(time, released, [released], [1 / settled])
        rising = blocks.crossings(time, waves["p0"], 0.7)
        fb_edges = rising[16:len(rising):16] + 60e-12
        fb = np.zeros_like(time)
        for edge in fb_edges:
            fb = np.where((time >= edge) & (time < edge + 2e-9), 0.7, fb)
        waves["fb"], waves["fbb"] = fb, 0.7 - np.roll(fb, -5)
        waves["hold"] = falling(time, released)
        waves["pin"] = np.where((time > pin) & (time < pin + 2e-9), 0.7, 0.0)
        return time, waves

    monkeypatch.setattr(blocks, "simulate", fake_simulate)
    found = blocks.restart_run("test", 12, 16, codes)
    assert found["period"] == pytest.approx(settled, rel=1e-7)
    pin = blocks.FIRST_EDGE + 2 * blocks.T_REF
    assert found["restart_delay"] == pytest.approx(found["edge"] - pin - 16 * settled, abs=1e-12)
    assert seen["stop"] > pin + dco.settle_time(None, dco.Point(15, 500)) + 8 * settled


@pytest.mark.parametrize("order", [1, -1])
def test_worst_restart_in_either_order(order):
    results = {(12, 18): {"restart_delay": 80e-12}, (18, 12): {"restart_delay": 95e-12}}
    items = list(results.items())[::order]
    pair, delay = blocks.worst_restart(dict(items))
    assert pair == (18, 12) and delay == 95e-12


@pytest.mark.parametrize("order", [1, -1])
def test_worst_restart_early_edge_counts(order):
    results = {(12, 18): {"restart_delay": 44e-12}, (18, 12): {"restart_delay": -73e-12}}
    items = list(results.items())[::order]
    pair, delay = blocks.worst_restart(dict(items))
    assert pair == (18, 12) and delay == -73e-12


def test_worst_restart_of_nothing_fails():
    with pytest.raises(ValueError):
        blocks.worst_restart({})
