import importlib.util
import os

import numpy as np
import pytest

from coptra import dco, spice
from coptra.dco import Point

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 0.7

spec = importlib.util.spec_from_file_location("osc", os.path.join(ROOT, "benches", "osc.py"))
osc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(osc)

TIMING = osc.Timing(lead=3e-9, settle=0.5e-9, opened=1e-9, coarse=0.3e-9, window=1.5e-9, periods=3)


def trains(frequency, start=0.0, stop=4e-9):
    """Sixteen edge trains of one ring, evenly spaced in phase."""
    edges = np.arange(start, stop, 1 / frequency)
    return [edges + index / (16 * frequency) for index in range(16)]


@pytest.fixture
def deck_parts(monkeypatch):
    monkeypatch.setattr(dco, "supply", lambda: VDD)
    monkeypatch.setattr(spice, "header", lambda: "* header\n.param vdd=0.7\n")
    monkeypatch.setattr(spice, "cells", lambda: "* cells\n")
    monkeypatch.setattr(spice, "level", lambda name: "* level\n")


# frequency over a window

def test_frequency_known_answer():
    assert osc.frequency(trains(4e9), 1e-9, 3e-9) == pytest.approx(4e9, rel=1e-9)


def test_frequency_ignores_offsets_between_trains():
    shifted = [edges + 3e-12 * (index % 3) for index, edges in enumerate(trains(3e9))]
    assert osc.frequency(shifted, 0.5e-9, 3.5e-9) == pytest.approx(3e9, rel=1e-9)


def test_frequency_follows_the_window():
    early = trains(4e9, stop=2e-9)
    late = [edges[-1] + np.arange(1, 9) / 4.4e9 for edges in early]
    joined = [np.concatenate(pair) for pair in zip(early, late)]
    assert osc.frequency(joined, 0.2e-9, 1.9e-9) == pytest.approx(4e9, rel=1e-9)
    assert osc.frequency(joined, 2.1e-9, 3.7e-9) == pytest.approx(4.4e9, rel=1e-9)


def test_frequency_needs_two_edges_a_train():
    assert osc.frequency(trains(4e9), 1e-9, 1.5e-9) == pytest.approx(4e9, rel=1e-9)
    with pytest.raises(spice.SimulationError, match="edges"):
        osc.frequency(trains(4e9), 1e-9, 1.2e-9)


def chirp(start_frequency, ppm_per_ns, stop=3e-9):
    """Sixteen edge trains of a ring whose frequency rises linearly in time."""
    time = np.arange(0, stop, 0.1e-12)
    rate = ppm_per_ns * 1e-6 * start_frequency / 1e-9
    phase = start_frequency * time + rate * time**2 / 2
    edges = [np.interp(np.arange(np.ceil(phase[-1] * 16)) / 16, phase, time)]
    return [edges[0][index::16] for index in range(16)]


def test_drift_known_answer_and_sign():
    assert osc.drift(chirp(4e9, 40), 1e-9, 2e-9) == pytest.approx(40, abs=1)
    assert osc.drift(chirp(4e9, -120), 0.5e-9, 2.5e-9) == pytest.approx(-240, abs=3)
    assert abs(osc.drift(trains(3e9), 1e-9, 2e-9)) < 1e-6


def test_drift_needs_periods():
    with pytest.raises(spice.SimulationError, match="periods"):
        osc.drift([np.array([1e-9])] * 16, 0.5e-9, 1.5e-9)


# edge times

def ring_wave(time, frequency, phase=0.3):
    """A ring node with a second harmonic, so that its crossings are not straight."""
    angle = 2 * np.pi * frequency * time + phase
    return VDD / 2 * (1 + 0.8 * np.sin(angle) + 0.25 * np.sin(2 * angle + 1.0))


def exact_rising(frequency, phase, stop):
    """Rising mid-level crossings of ring_wave, solved finely."""
    fine = np.arange(0, stop, 1e-15)
    return spice.crossings(fine, ring_wave(fine, frequency, phase), VDD / 2)


def test_edge_times_beat_linear_interpolation():
    time = np.arange(0, 2e-9, 5e-12)
    wave = ring_wave(time, 4.1e9, 0.3)
    exact = exact_rising(4.1e9, 0.3, 2e-9)
    cubic = osc.edge_times(time, wave, VDD / 2)
    linear = spice.crossings(time, wave, VDD / 2)
    assert len(cubic) == len(exact) == len(linear)
    assert np.max(np.abs(cubic - exact)) < 1e-15
    assert np.max(np.abs(linear - exact)) > 20 * np.max(np.abs(cubic - exact))


def test_edge_times_falling_and_uneven_steps():
    time = np.sort(np.concatenate([np.arange(0, 2e-9, 5e-12), [0.5e-9 + 2e-15]]))
    wave = ring_wave(time, 3.3e9, 1.1)
    cubic = osc.edge_times(time, wave, VDD / 2, rising=False)
    linear = spice.crossings(time, wave, VDD / 2, rising=False)
    assert len(cubic) == len(linear)
    assert np.all(np.diff(cubic) > 0.9 / 3.3e9)
    assert np.max(np.abs(cubic - linear)) < 1e-12


# code schedule

def test_opens():
    assert osc.opens(Point(15, 31), Point(15, 32))
    assert osc.opens(Point(15, 528, 64), Point(15, 528, 0))
    assert osc.opens(Point(15, 1023), Point(16, 0))
    assert not osc.opens(Point(15, 32), Point(15, 63))
    assert not osc.opens(Point(15, 0), Point(15, 1023))


def test_schedule_waits_longer_after_an_opening():
    points = [Point(15, 31), Point(15, 32), Point(15, 63)]
    changes, windows = osc.schedule(points, TIMING, [4e9] * 3)
    first = dco.RELEASE + TIMING.lead
    assert windows[0] == pytest.approx((first, first + TIMING.window))
    assert changes[0] == pytest.approx(windows[0][1])
    assert windows[1][0] == pytest.approx(changes[0] + TIMING.opened)
    assert changes[1] == pytest.approx(windows[1][1])
    assert windows[2][0] == pytest.approx(changes[1] + TIMING.settle)
    assert windows[2][1] - windows[2][0] == pytest.approx(TIMING.window)


def test_window_lasts_the_periods_at_the_expected_frequency():
    points = [Point(10, 0), Point(10, 1023), Point(26, 1023)]
    changes, windows = osc.schedule(points, TIMING, [5e9, 4.5e9, 1.5e9])
    assert [stop - start for start, stop in windows] == pytest.approx([1.5e-9, 1.5e-9, 2e-9])


def test_expected_meets_the_extremes():
    assert osc.expected(0, 0, 8.4e9, 1.5e9) == pytest.approx(8.4e9)
    assert osc.expected(osc.BANDS - 1, 1, 8.4e9, 1.5e9) == pytest.approx(1.5e9)
    assert osc.expected(20, 0, 8.4e9, 1.5e9) == pytest.approx(osc.expected(18, 1, 8.4e9, 1.5e9))
    assert osc.predicted(8.4187e9, 1.5031e9) == list(range(10, 27))


def test_band_change_waits_by_switched_coarse_weight():
    assert osc.wait(Point(31, 1023), Point(32, 1023), TIMING) == pytest.approx(1e-9 + 0.3e-9 * np.log2(63))
    assert osc.wait(Point(30, 1023), Point(31, 1023), TIMING) == pytest.approx(1e-9)
    assert osc.wait(Point(31, 0), Point(31, 1023), TIMING) == pytest.approx(1e-9 + 2 * 0.3e-9)
    assert osc.wait(Point(31, 1023), Point(31, 0), TIMING) == pytest.approx(1e-9 + 2 * 0.3e-9)
    assert osc.wait(Point(31, 512), Point(31, 513), TIMING) == pytest.approx(0.5e-9)
    assert osc.wait(Point(31, 513), Point(31, 512), TIMING) == pytest.approx(1e-9)


def test_sweep_alternates_the_integral_ends(monkeypatch):
    seen = []

    def run(points, name, timing, frequencies):
        seen.extend(points)
        assert frequencies[0] == pytest.approx(osc.expected(14, 0, 8.4e9, 1.5e9))
        return [dco.Result(point, 4e9 - 1e6 * point.band - 1e3 * point.integ, 0.0, np.nan, 0, None)
                for point in points], [70e-12]

    monkeypatch.setattr(osc, "stepped", run)
    table, delays = osc.sweep([14, 15, 16], "osc/bands", 8.4e9, 1.5e9)
    assert [(p.band, p.integ) for p in seen] == [(14, 0), (14, 1023), (15, 1023), (15, 0), (16, 0), (16, 1023)]
    assert table[15] == (4e9 - 15e6, 4e9 - 15e6 - 1023e3)
    assert delays == [70e-12]


def test_sequence_deck_moves_only_the_bits_that_change(deck_parts):
    points = [Point(15, 31), Point(15, 32)]
    changes, windows = osc.schedule(points, TIMING, [4.1e9] * 2)
    text = osc.sequence_deck(points, changes, windows[-1][1], 5e-12)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    at = changes[0]
    assert lines["Vi5"] == f"Vi5 i5 0 pwl(0.000000e+00 0 {at:.6e} 0 {at + dco.CODE_EDGE:.6e} 0.7)"
    assert lines["Vi0"] == f"Vi0 i0 0 pwl(0.000000e+00 0.7 {at:.6e} 0.7 {at + dco.CODE_EDGE:.6e} 0)"
    assert lines["Vb0"] == "Vb0 b0 0 0.7"
    assert lines["Vi6"] == "Vi6 i6 0 0"
    assert f"tran 5e-12 {windows[-1][1]:g} 0 5e-12 uic" in text
    probes = " ".join(f"v(p{index})" for index in range(8))
    assert f"wrdata sequence.txt {probes} i(vsupply) v(hold)" in text


# stepped run on a written waveform

def write_run(path, changes, frequencies, stop, power=2e-3, columns=8):
    time = np.arange(0, stop, 0.5e-12)
    frequency = np.full(time.shape, frequencies[0])
    for at, value in zip(changes, frequencies[1:]):
        frequency[time >= at] = value
    running = time >= dco.RELEASE
    phase = np.cumsum(frequency * running) * 0.5e-12
    waves = [VDD / 2 * (1 + np.sin(2 * np.pi * (phase - index / 16))) for index in range(columns)]
    current = np.full(time.shape, -power / VDD)
    hold = np.where(running, 0.0, VDD)
    names = ["time"] + [f"v(p{index})" for index in range(columns)] + ["i(vsupply)", "v(hold)"]
    np.savetxt(path, np.column_stack([time] + waves + [current, hold]), header=" ".join(names), comments="")


def fake_run(monkeypatch, tmp_path, points, frequencies, columns=8, lag=0.0):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(dco, "supply", lambda: VDD)

    def run(make_deck, folder, name, step):
        changes, windows = osc.schedule(points, TIMING, frequencies)
        write_run(os.path.join(folder, "sequence.txt"), [at + lag for at in changes], frequencies,
                  windows[-1][1] + 20e-12, columns=columns)

    monkeypatch.setattr(dco, "run_stepped", run)


def test_stepped_known_answer(monkeypatch, tmp_path):
    points = [Point(15, 528), Point(15, 31), Point(15, 32)]
    frequencies = [4.0e9, 4.12e9, 4.11e9]
    fake_run(monkeypatch, tmp_path, points, frequencies)
    results, delays = osc.stepped(points, "osc/bands", TIMING, frequencies)
    assert [r.frequency for r in results] == pytest.approx(frequencies, rel=2e-5)
    assert [r.power for r in results] == pytest.approx([2e-3] * 3, rel=1e-5)
    assert len(delays) == 1 and 0 < delays[0] < 1 / 4e9
    assert results[1].point == Point(15, 31)


def test_stepped_unsettled_window_fails(monkeypatch, tmp_path):
    points = [Point(15, 528), Point(15, 31)]
    fake_run(monkeypatch, tmp_path, points, [4.0e9, 4.0004e9], lag=TIMING.opened + TIMING.window / 2)
    with pytest.raises(spice.SimulationError, match="moves"):
        osc.stepped(points, "osc/bands", TIMING, [4.0e9, 4.0004e9])


def test_stepped_missing_phase_fails(monkeypatch, tmp_path):
    points = [Point(15, 528), Point(15, 31)]
    fake_run(monkeypatch, tmp_path, points, [4.0e9, 4.1e9], columns=7)
    with pytest.raises(spice.SimulationError, match="vectors"):
        osc.stepped(points, "osc/bands", TIMING, [4.0e9, 4.1e9])


def test_stepped_no_output_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(dco, "supply", lambda: VDD)
    monkeypatch.setattr(dco, "run_stepped", lambda *args: None)
    with pytest.raises(OSError):
        osc.stepped([Point(15, 528)], "osc/bands", TIMING, [4e9])
    with pytest.raises(OSError):
        osc.released([Point(15, 528)], "osc/steps", [0.6e-9])


# runs released at every point

def test_release_deck_alters_codes_between_runs(deck_parts):
    text = osc.release_deck([Point(15, 31), Point(15, 32)], [4e-9, 3.6e-9], 5e-12)
    lines = text.splitlines()
    assert "Vi0 i0 0 0.7" in lines and "Vi5 i5 0 0" in lines
    assert lines.index("tran 5e-12 4e-09 0 5e-12 uic") < lines.index("tran 5e-12 3.6e-09 0 5e-12 uic")
    first, second = (lines.index(f"wrdata point{index}.txt {osc.probes()}") for index in (0, 1))
    between = lines[first + 1:second]
    assert "alter Vi0 dc=0" in between and "alter Vi5 dc=0.7" in between


def test_released_known_answer(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(dco, "supply", lambda: VDD)
    points = [Point(15, 31), Point(15, 32)]
    frequencies = [4.12e9, 4.11e9]

    def run(make_deck, folder, name, step):
        stop = dco.RELEASE + osc.STEP_LEAD + 1e-9 + 20e-12
        for index, value in enumerate(frequencies):
            write_run(os.path.join(folder, f"point{index}.txt"), [], [value], stop, power=1.5e-3)

    monkeypatch.setattr(dco, "run_stepped", run)
    results, delays = osc.released(points, "osc/steps", [1e-9, 0.6e-9])
    assert [r.frequency for r in results] == pytest.approx(frequencies, rel=2e-5)
    assert [r.power for r in results] == pytest.approx([1.5e-3] * 2, rel=1e-5)
    assert len(delays) == 2 and all(0 < delay < 1 / 4e9 for delay in delays)


# band table

def test_uncovered_and_overlap_known_answer():
    table = {0: (4.6e9, 4.2e9), 1: (4.3e9, 3.7e9), 2: (3.8e9, 2.9e9)}
    assert osc.uncovered(table) == pytest.approx(0.0)
    assert osc.least_overlap(table) == pytest.approx(100 * 0.1 / 0.6)
    gapped = {0: (4.6e9, 4.2e9), 1: (4.0e9, 2.9e9)}
    assert osc.uncovered(gapped) == pytest.approx(0.2e9)
