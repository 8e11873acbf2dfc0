import os

import numpy as np
import pytest

from coptra import dco, spice
from coptra.dco import Point

VDD = 0.7
F_FINAL = 4.0e9
EVENTS = [dco.RELEASE + index * dco.SEGMENT for index in range(3)]


@pytest.fixture
def deck_parts(monkeypatch):
    monkeypatch.setattr(dco, "supply", lambda: VDD)
    monkeypatch.setattr(spice, "header", lambda: "* header\n.param vdd=0.7\n")
    monkeypatch.setattr(spice, "cells", lambda: "* cells\n")
    monkeypatch.setattr(spice, "level", lambda name: "* level\n")


def even_trains(frequency, start=0.0, stop=4e-9):
    """Sixteen edge trains of one ring, evenly spaced in phase."""
    edges = np.arange(start, stop, 1 / frequency)
    return [edges + index / (16 * frequency) for index in range(16)]


# settling rule

def test_release_counts_as_the_whole_bank():
    whole = 63 + (1023 + 127 / 11) / 512
    assert dco.switched(None, Point(0, 0, 0)) == pytest.approx(whole)
    assert dco.switched(None, Point(40, 3, 1)) == pytest.approx(whole)
    assert dco.settle_time(None, Point(0, 0, 0)) == pytest.approx(1.5e-9 + 0.5e-9 * np.log2(1 + whole))


def test_band_31_to_32_switches_every_coarse_bit():
    assert dco.switched(Point(31, 1023), Point(32, 1023)) == pytest.approx(63)
    assert dco.settle_time(Point(31, 1023), Point(32, 1023)) == pytest.approx(4.5e-9)
    assert dco.switched(Point(30, 1023), Point(31, 1023)) == pytest.approx(1)


def test_integral_full_scale_and_small_changes():
    assert dco.switched(Point(32, 1023), Point(32, 0)) == pytest.approx(1023 / 512)
    assert dco.switched(Point(20, 512), Point(20, 513)) == pytest.approx(1 / 512)
    prop = dco.switched(Point(20, 512, 64), Point(20, 512, 0))
    assert prop == pytest.approx(64 / 11 / 512)
    assert dco.settle_time(Point(20, 512, 64), Point(20, 512, 0)) < 1.52e-9
    assert dco.settle_time(Point(20, 512), Point(20, 512)) == pytest.approx(dco.SETTLE_BASE)


def test_window_periods_and_length():
    assert dco.window_periods(8.4e9) == 17
    assert dco.window_periods(0.85e9) == 4
    assert dco.window_periods(4e9) == 8
    assert dco.window_length(8, 4e9) > 9 / 4e9
    assert dco.window_length(8, 4e9) < 2 * 9 / 4e9


# edge times

def ring_wave(time, frequency, phase=0.3):
    """A ring node with a second harmonic, so that its crossings are not straight."""
    angle = 2 * np.pi * frequency * time + phase
    return VDD / 2 * (1 + 0.8 * np.sin(angle) + 0.25 * np.sin(2 * angle + 1.0))


def test_edge_times_beat_linear_interpolation():
    time = np.arange(0, 2e-9, 5e-12)
    fine = np.arange(0, 2e-9, 1e-15)
    exact = spice.crossings(fine, ring_wave(fine, 4.1e9), VDD / 2)
    cubic = dco.edge_times(time, ring_wave(time, 4.1e9), VDD / 2)
    linear = spice.crossings(time, ring_wave(time, 4.1e9), VDD / 2)
    assert len(cubic) == len(exact) == len(linear)
    assert np.max(np.abs(cubic - exact)) < 1e-15
    assert np.max(np.abs(linear - exact)) > 20 * np.max(np.abs(cubic - exact))


def test_edge_times_falling_and_uneven_steps():
    time = np.sort(np.concatenate([np.arange(0, 2e-9, 5e-12), [0.5e-9 + 2e-15]]))
    wave = ring_wave(time, 3.3e9, 1.1)
    cubic = dco.edge_times(time, wave, VDD / 2, rising=False)
    linear = spice.crossings(time, wave, VDD / 2, rising=False)
    assert len(cubic) == len(linear)
    assert np.all(np.diff(cubic) > 0.9 / 3.3e9)
    assert np.max(np.abs(cubic - linear)) < 1e-12


def test_edge_trains_order():
    time = np.arange(0, 2e-9, 2e-12)
    waves = [ring_wave(time, 4e9, -2 * np.pi * index / 8) for index in range(2)]
    trains = dco.edge_trains(time, waves, VDD)
    assert len(trains) == 4
    np.testing.assert_allclose(trains[0], dco.edge_times(time, waves[0], VDD / 2))
    np.testing.assert_allclose(trains[1], dco.edge_times(time, waves[0], VDD / 2, rising=False))
    np.testing.assert_allclose(trains[2], dco.edge_times(time, waves[1], VDD / 2))


# timed windows

def test_timed_known_answer_and_periods():
    window = dco.timed(even_trains(4e9), 1.01e-9, 8)
    assert window.frequency == pytest.approx(4e9, rel=1e-9)
    assert window.start == pytest.approx(1.25e-9)
    assert window.stop - window.start == pytest.approx(8 / 4e9)
    assert window.periods == 8


def test_timed_ignores_offsets_between_trains():
    shifted = [edges + 3e-12 * (index % 3) for index, edges in enumerate(even_trains(3e9))]
    assert dco.timed(shifted, 0.5e-9, 6).frequency == pytest.approx(3e9, rel=1e-9)


def test_timed_follows_the_window():
    early = even_trains(4e9, stop=2e-9)
    late = [edges[-1] + np.arange(1, 12) / 4.4e9 for edges in early]
    joined = [np.concatenate(pair) for pair in zip(early, late)]
    assert dco.timed(joined, 0.2e-9, 6).frequency == pytest.approx(4e9, rel=1e-9)
    assert dco.timed(joined, 2.1e-9, 6).frequency == pytest.approx(4.4e9, rel=1e-9)
    assert dco.timed(joined, 1.2e-9, 6).frequency == pytest.approx(4.2e9, rel=0.03)


def test_timed_past_the_next_change_fails():
    assert dco.timed(even_trains(4e9), 1e-9, 4, closes=2.01e-9).stop == pytest.approx(2e-9)
    with pytest.raises(spice.SimulationError, match="after the change"):
        dco.timed(even_trains(4e9), 1e-9, 8, closes=2.5e-9)


def test_timed_too_few_edges_fails():
    with pytest.raises(spice.SimulationError, match="needs"):
        dco.timed(even_trains(4e9), 3e-9, 4)
    with pytest.raises(spice.SimulationError, match="edges"):
        dco.timed([np.array([1e-9, 1.25e-9, 1.5e-9]), np.array([1.1e-9])], 0.9e-9, 2)


# schedule and decks

POINTS = [Point(31, 1023), Point(32, 1023), Point(32, 0), Point(32, 0, 0)]
FREQUENCIES = [1.45e9, 1.43e9, 1.5e9, 1.51e9]


def test_schedule_leaves_each_window_before_the_next_change():
    slots = dco.schedule(POINTS, FREQUENCIES)
    assert slots[0].event == dco.RELEASE
    before = None
    for index, (slot, frequency) in enumerate(zip(slots, FREQUENCIES)):
        assert slot.opens == pytest.approx(slot.event + dco.settle_time(before, slot.point))
        assert slot.periods == dco.window_periods(frequency)
        # a window at 8% below the expected frequency still ends before the change
        assert slot.opens + (slot.periods + 1) / (0.92 * frequency) < slot.closes
        if index + 1 < len(slots):
            assert slots[index + 1].event == slot.closes
        before = slot.point
    assert slots[1].opens - slots[1].event == pytest.approx(4.5e-9)


def test_schedule_hold_and_periods():
    plain = dco.schedule(POINTS[:2], FREQUENCIES[:2])
    held = dco.schedule(POINTS[:2], FREQUENCIES[:2], hold=[100e-9, 0.0], periods=[None, 40])
    assert held[0].closes - plain[0].closes == pytest.approx(100e-9)
    assert held[1].periods == 40
    assert held[1].closes - held[1].opens == pytest.approx(dco.window_length(40, FREQUENCIES[1]))


def test_stepped_deck_moves_only_the_bits_that_change(deck_parts):
    changes = [10e-9, 20e-9]
    text = dco.stepped_deck([Point(15, 31), Point(15, 32), Point(15, 32, 0)], changes, 30e-9, 5e-12)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    edge = dco.CODE_EDGE
    assert lines["Vi5"] == f"Vi5 i5 0 pwl(0.000000e+00 0 1.000000e-08 0 {10e-9 + edge:.6e} 0.7)"
    assert lines["Vi0"] == f"Vi0 i0 0 pwl(0.000000e+00 0.7 1.000000e-08 0.7 {10e-9 + edge:.6e} 0)"
    assert lines["Vq6"] == f"Vq6 q6 0 pwl(0.000000e+00 0.7 2.000000e-08 0.7 {20e-9 + edge:.6e} 0)"
    assert lines["Vb0"] == "Vb0 b0 0 0.7"
    assert lines["Vsupply"] == "Vsupply vdd 0 {vdd}"
    assert "tran 5e-12 3e-08 0 5e-12 uic" in text
    assert f"wrdata sequence.txt {dco.probes()}" in text
    assert dco.probes().endswith("v(p7) i(vsupply) v(hold)")


def test_stepped_deck_ripple_and_bad_changes(deck_parts):
    text = dco.stepped_deck([Point(15, 31)], [], 30e-9, 5e-12, ripple=(0.01, 5e7))
    assert "Vsupply vdd 0 sin({vdd} 0.01 5e+07)" in text
    with pytest.raises(ValueError):
        dco.stepped_deck([Point(15, 31), Point(15, 32)], [], 30e-9, 5e-12)
    with pytest.raises(ValueError):
        dco.stepped_deck([Point(15, 31), Point(15, 32), Point(15, 33)], [20e-9, 10e-9], 30e-9, 5e-12)


def test_release_deck_alters_codes_between_runs(deck_parts):
    text = dco.release_deck([Point(15, 31), Point(15, 32)], [4e-9, 3.6e-9], 5e-12)
    lines = text.splitlines()
    assert "Vi0 i0 0 0.7" in lines and "Vi5 i5 0 0" in lines
    assert lines.index("tran 5e-12 4e-09 0 5e-12 uic") < lines.index("tran 5e-12 3.6e-09 0 5e-12 uic")
    first, second = (lines.index(f"wrdata point{index}.txt {dco.probes()}") for index in (0, 1))
    between = lines[first + 1:second]
    assert "alter Vi0 dc=0" in between and "alter Vi5 dc=0.7" in between


# runs on written waveforms

def write_run(path, changes, frequencies, stop, power=2e-3, columns=8):
    time = np.arange(0, stop, 1e-12)
    frequency = np.full(time.shape, frequencies[0])
    for at, value in zip(changes, frequencies[1:]):
        frequency[time >= at] = value
    running = time >= dco.RELEASE
    phase = np.cumsum(frequency * running) * 1e-12
    waves = [VDD / 2 * (1 + np.sin(2 * np.pi * (phase - index / 16))) for index in range(columns)]
    current = np.full(time.shape, -power / VDD)
    hold = np.where(running, 0.0, VDD)
    names = ["time"] + [f"v(p{index})" for index in range(columns)] + ["i(vsupply)", "v(hold)"]
    np.savetxt(path, np.column_stack([time] + waves + [current, hold]), header=" ".join(names), comments="")


def fake_stepped(monkeypatch, tmp_path, truth, columns=8):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(dco, "supply", lambda: VDD)

    def run(make_deck, folder, name, step):
        slots = dco.schedule(POINTS, FREQUENCIES)
        write_run(os.path.join(folder, "sequence.txt"), [slot.event for slot in slots[1:]], truth,
                  slots[-1].closes + 20e-12, columns=columns)

    monkeypatch.setattr(dco, "run_stepped", run)


def test_stepped_known_answer(monkeypatch, tmp_path):
    truth = [1.4e9, 1.45e9, 1.52e9, 1.5e9]
    fake_stepped(monkeypatch, tmp_path, truth)
    slots, trace = dco.stepped(POINTS, "osc/bands", FREQUENCIES)
    results = dco.readings(slots, trace)
    assert [r.frequency for r in results] == pytest.approx(truth, rel=2e-6)
    assert [r.power for r in results] == pytest.approx([2e-3] * 4, rel=1e-5)
    assert [r.cycles for r in results] == [dco.window_periods(f) for f in FREQUENCIES]
    assert 0 < trace.release_delay < 1 / 1.4e9
    assert results[1].point == Point(32, 1023)


def test_stepped_missing_phase_fails(monkeypatch, tmp_path):
    fake_stepped(monkeypatch, tmp_path, FREQUENCIES, columns=7)
    with pytest.raises(spice.SimulationError, match="vectors"):
        dco.stepped(POINTS, "osc/bands", FREQUENCIES)


def test_no_output_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(dco, "supply", lambda: VDD)
    monkeypatch.setattr(dco, "run_stepped", lambda *args: None)
    with pytest.raises(OSError):
        dco.stepped([Point(15, 528)], "osc/bands", [4e9])
    with pytest.raises(OSError):
        dco.measure([Point(15, 528)], "osc/steps")


def test_measure_known_answer(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(dco, "supply", lambda: VDD)
    truth = [4.12e9, 8.4e9, 0.86e9]
    seen = []

    def run(make_deck, folder, name, step):
        text = make_deck(step)
        stops = [float(line.split()[2]) for line in text.splitlines() if line.startswith("tran ")]
        seen.extend(stops)
        for index, (value, stop) in enumerate(zip(truth, stops)):
            write_run(os.path.join(folder, f"point{index}.txt"), [], [value], stop, power=1.5e-3)

    monkeypatch.setattr(spice, "header", lambda: "* header\n.param vdd=0.7\n")
    monkeypatch.setattr(spice, "cells", lambda: "* cells\n")
    monkeypatch.setattr(spice, "level", lambda name: "* level\n")
    monkeypatch.setattr(dco, "run_stepped", run)
    results = dco.measure([(15, 31), (0, 0, 0), (63, 1023, 127)], "loop_presets")
    assert [r.frequency for r in results] == pytest.approx(truth, rel=2e-6)
    assert [r.power for r in results] == pytest.approx([1.5e-3] * 3, rel=1e-5)
    assert [r.cycles for r in results] == [9, 17, 4]
    assert all(0 < r.release_delay < 1 / 0.86e9 for r in results)
    assert min(seen) > dco.RELEASE + dco.settle_time(None, Point(0, 0, 0))


def test_measure_slower_than_expected_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(dco, "supply", lambda: VDD)

    def run(make_deck, folder, name, step):
        stop = dco.RELEASE + dco.settle_time(None, Point(15, 31)) + dco.window_length(8, 4e9)
        write_run(os.path.join(folder, "point0.txt"), [], [2.5e9], stop)

    monkeypatch.setattr(dco, "run_stepped", run)
    with pytest.raises(spice.SimulationError, match="after the change|needs"):
        dco.measure([Point(15, 31)], "osc/steps", expected=4e9)


# bank_settling: 5 ns after each event against the end of its segment

def settling_trains(offset_ppm, until, drift_ppm=0.0):
    """Sixteen edge trains whose frequency is offset_ppm high for until after each event.

    drift_ppm is a further offset that grows linearly over each segment.
    """
    def frequency(time):
        since = (time - dco.RELEASE) % dco.SEGMENT
        ppm = (offset_ppm if since < until else 0.0) + drift_ppm * since / dco.SEGMENT
        return F_FINAL * (1 + ppm * 1e-6)

    edges = [dco.RELEASE]
    stop = EVENTS[-1] + dco.SEGMENT
    while edges[-1] < stop:
        edges.append(edges[-1] + 1 / frequency(edges[-1]))
    edges = np.array(edges)
    return [edges + index / (16 * F_FINAL) for index in range(16)]


def test_window_frequency_known_answer():
    edges = [np.arange(40) / F_FINAL + shift for shift in (0.0, 30e-12)]
    assert dco.window_frequency(edges, 1e-9, 8e-9) == pytest.approx(F_FINAL, rel=1e-9)


@pytest.mark.parametrize("offset", [40.0, -40.0])
def test_settle_errors_give_the_offset_and_its_sign(offset):
    errors = dco.settle_errors(settling_trains(offset, 8.5e-9), EVENTS)
    assert errors == pytest.approx([offset] * 3, abs=1.0)


def test_settled_trains_give_zero():
    errors = dco.settle_errors(settling_trains(40.0, 4e-9), EVENTS)
    assert np.max(np.abs(errors)) < 0.5


def test_final_still_moving_fails():
    with pytest.raises(spice.SimulationError, match="still moving"):
        dco.settle_errors(settling_trains(0.0, 0.0, drift_ppm=80.0), EVENTS)


def test_missing_edges_fail():
    cut = [train[train < EVENTS[1]] for train in settling_trains(0.0, 0.0)]
    with pytest.raises(spice.SimulationError, match="edges"):
        dco.settle_errors(cut, EVENTS)


def test_settling_steps_one_deck_a_segment_apart(monkeypatch, tmp_path, deck_parts):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = []

    def run(make_deck, folder, name, step):
        decks.append(make_deck(step))
        write_run(os.path.join(folder, "sequence.txt"), EVENTS[1:], [F_FINAL] * 3, EVENTS[-1] + dco.SEGMENT + 20e-12)

    monkeypatch.setattr(dco, "run_stepped", run)
    errors = dco.settling((15, 545), [(14, 545), (14, 33)], "osc/settle")
    assert np.max(np.abs(errors)) < 0.5 and len(errors) == 3
    lines = {line.split()[0]: line for line in decks[0].splitlines() if line.startswith("V")}
    assert lines["Vb0"] == f"Vb0 b0 0 pwl(0.000000e+00 0.7 {EVENTS[1]:.6e} 0.7 {EVENTS[1] + dco.CODE_EDGE:.6e} 0)"
    assert lines["Vi9"].startswith(f"Vi9 i9 0 pwl(0.000000e+00 0.7 {EVENTS[2]:.6e} 0.7")
    assert f"tran 5e-12 {EVENTS[-1] + dco.SEGMENT:g} 0 5e-12 uic" in decks[0]
