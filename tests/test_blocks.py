import numpy as np
import pytest

from coptra import blocks, spice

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


# frequency and sensitivity

def test_frequency_of_a_known_edge_train():
    edges = 1e-9 + np.arange(40) / 4.0e9
    assert blocks.frequency(edges, 2e-9, 4e-9) == pytest.approx(4.0e9, rel=1e-9)


def test_frequency_fails_on_too_few_edges():
    edges = 1e-9 + np.arange(3) / 4.0e9
    with pytest.raises(spice.SimulationError):
        blocks.frequency(edges, 0.0, 2e-9)


def test_sensitivity_sign_and_scale():
    assert blocks.sensitivity(4.0e9, 4.02e9, 5e-3) == pytest.approx(1.0)
    assert blocks.sensitivity(4.0e9, 3.996e9, 10.0) == pytest.approx(-1e-4)
    with pytest.raises(ValueError):
        blocks.sensitivity(0.0, 4.0e9, 5e-3)


# band prediction and steps

def test_predict_finds_the_band_of_a_linear_curve():
    survey = [(0, 1 / linear_period(0, 512, 64)), (20, 1 / linear_period(20, 512, 64))]
    band, integ = blocks.predict(survey, 16)
    position = (1 / (16 * F_REF) - linear_period(0, 512, 64)) / 8e-12
    assert band == round(position)
    assert integ == round(512 + (position - band) * 512)


def test_predict_refuses_a_curve_that_does_not_rise():
    with pytest.raises(ValueError):
        blocks.predict([(0, 3e9), (20, 4e9)], 16)
    with pytest.raises(ValueError):
        blocks.predict([(5, 3e9), (5, 4e9)], 16)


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
    jobs = [([(k, 0, 0)], [length], [0.0]) for k, length in enumerate((3.0, 2.0, 1.0, 1.0, 1.0))]
    decks = blocks.split(jobs)
    assert sorted(sum(sum(job[1]) for job in deck) for deck in decks) == [4.0, 4.0]
    assert sorted(job[0][0][0] for deck in decks for job in deck) == list(range(5))


def test_run_jobs_returns_each_job_its_own_values(monkeypatch):
    decks = []

    def fake_run(points, name, windows, settles):
        decks.append(name)
        return [1e9 * (100 * point[0] + point[1]) for point in points]

    monkeypatch.setattr(blocks, "tuning_run", fake_run)
    jobs = [([(1, 5, 0), (1, 6, 0)], [2.0, 2.0], [0.0, 0.0]), ([(2, 7, 0)], [1.0], [0.0]),
            ([(3, 8, 0), (3, 8, 0)], [1.0, 1.0], [0.0, 0.0])]
    values = blocks.run_jobs("test", jobs)
    assert values == [[105e9, 106e9], [207e9], [308e9, 308e9]]
    assert decks == ["test_0", "test_1"]


# steps for the loop bench

def fake_tuning_run(drift=0.0):
    def run(points, name, windows, settles):
        assert len(points) == len(windows) == len(settles) == 4
        return [1 / (linear_period(*point) + drift * k) for k, point in enumerate(points)]
    return run


def test_step_parameters_of_a_known_ring(monkeypatch):
    monkeypatch.setattr(blocks, "tuning_run", fake_tuning_run())
    found = blocks.step_parameters("test", 15, 530)
    period = linear_period(15, 530, 64)
    assert found["frequency"] == pytest.approx(1 / period, rel=1e-9)
    assert found["integ_lsb"] == pytest.approx(14e-15 / period, rel=1e-9)
    assert found["prop_lsb"] == pytest.approx(1.25e-15 / period, rel=1e-9)
    assert found["lock"] == pytest.approx((1 / (16 * F_REF) - linear_period(15, 0, 64)) / 14e-15, rel=1e-9)
    assert [point[:3] for point in found["tuning"]] == [[15, 594, 0], [15, 466, 0], [15, 466, 127], [15, 466, 0]]


def test_step_parameters_near_the_end_of_the_array(monkeypatch):
    monkeypatch.setattr(blocks, "tuning_run", fake_tuning_run())
    found = blocks.step_parameters("test", 15, 1010)
    assert found["frequency"] == pytest.approx(1 / linear_period(15, 1010, 64), rel=1e-9)


def test_step_parameters_remove_a_steady_drift(monkeypatch):
    monkeypatch.setattr(blocks, "tuning_run", fake_tuning_run(drift=0.05e-12))
    found = blocks.step_parameters("test", 15, 530)
    assert found["prop_lsb"] == pytest.approx(1.25e-15 / linear_period(15, 530, 64), rel=1e-3)


def test_step_parameters_refuse_bad_codes_and_runs(monkeypatch):
    monkeypatch.setattr(blocks, "tuning_run", fake_tuning_run())
    for band, integ in ((64, 500), (15, 1024), (15, -1), (15, 500.0)):
        with pytest.raises(ValueError):
            blocks.step_parameters("test", band, integ)
    monkeypatch.setattr(blocks, "tuning_run", lambda points, *args: [4.0e9, 4.1e9, 4.1e9, 4.1e9])
    with pytest.raises(ValueError):
        blocks.step_parameters("test", 15, 530)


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
    found = blocks.restart_figures(20e-9, p0, fb, fbb, 16)
    assert found["restart_delay"] == pytest.approx(120e-12 + 40e-12 + 90e-12, abs=1e-15)
    assert found["divider_delay"] == pytest.approx(90e-12, abs=1e-15)
    assert found["fb_skew"] == pytest.approx(5e-12, abs=1e-15)
    assert found["period"] == pytest.approx(250e-12, rel=1e-9)


def test_restart_figures_skip_the_edge_out_of_reset():
    p0, fb, fbb = restart_edges(ratio=12, period=333e-12)
    found = blocks.restart_figures(20e-9, p0, fb, fbb, 12)
    assert found["edge"] == pytest.approx(fb[1])


def test_restart_figures_fail_without_a_divided_edge():
    p0, fb, fbb = restart_edges()
    with pytest.raises(spice.SimulationError):
        blocks.restart_figures(20e-9, p0, fb[:1], fbb, 16)
    with pytest.raises(spice.SimulationError):
        blocks.restart_figures(20e-9, p0, fb, np.array([]), 16)
    with pytest.raises(spice.SimulationError):
        blocks.restart_figures(20e-9, p0[:8], fb, fbb, 16)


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
