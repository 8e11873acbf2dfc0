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


def write_run(path, pieces, stop):
    """Eight phases of a ring whose frequency follows pieces, a list of (from time, frequency)."""
    time = np.arange(0, stop, 1e-12)
    frequency = np.zeros(time.shape)
    for at, value in pieces:
        frequency[time >= at] = value
    running = time >= dco.RELEASE
    phase = np.cumsum(frequency * running) * 1e-12
    waves = [VDD / 2 * (1 + np.sin(2 * np.pi * (phase - index / 16))) for index in range(8)]
    current = np.full(time.shape, -2e-3 / VDD)
    hold = np.where(running, 0.0, VDD)
    names = ["time"] + [f"v(p{index})" for index in range(8)] + ["i(vsupply)", "v(hold)"]
    np.savetxt(path, np.column_stack([time] + waves + [current, hold]), header=" ".join(names), comments="")


# band guesses

def test_expected_meets_the_extremes():
    assert osc.expected(0, 0, 8.4e9, 1.5e9) == pytest.approx(8.4e9)
    assert osc.expected(osc.BANDS - 1, 1, 8.4e9, 1.5e9) == pytest.approx(1.5e9)
    assert osc.expected(20, 0, 8.4e9, 1.5e9) == pytest.approx(osc.expected(18, 1, 8.4e9, 1.5e9))
    assert osc.predicted(8.4187e9, 1.5031e9) == list(range(10, 27))


def test_interpolated_meets_the_band_ends():
    assert osc.interpolated(0, 4.4e9, 3.6e9) == pytest.approx(4.4e9)
    assert osc.interpolated(dco.INTEG_TOP, 4.4e9, 3.6e9) == pytest.approx(3.6e9)
    middle = 2 / (1 / 4.4e9 + 1 / 3.6e9)
    assert osc.interpolated(dco.INTEG_TOP / 2, 4.4e9, 3.6e9) == pytest.approx(middle)


def test_sweep_alternates_the_integral_ends(monkeypatch):
    seen = []

    def run(points, name, frequencies):
        seen.extend(points)
        assert frequencies[0] == pytest.approx(osc.expected(14, 0, 8.4e9, 1.5e9))
        assert frequencies[1] == pytest.approx(osc.expected(14, 1, 8.4e9, 1.5e9))
        return points, dco.Trace(None, None, None, 70e-12)

    def read(slots, trace):
        return [dco.Result(point, 4e9 - 1e6 * point.band - 1e3 * point.integ, 0.0, 70e-12, 8, None)
                for point in slots]

    monkeypatch.setattr(dco, "stepped", run)
    monkeypatch.setattr(dco, "readings", read)
    table, delays = osc.sweep([14, 15, 16], "osc/bands", 8.4e9, 1.5e9)
    assert [(p.band, p.integ) for p in seen] == [(14, 0), (14, 1023), (15, 1023), (15, 0), (16, 0), (16, 1023)]
    assert table[15] == (4e9 - 15e6, 4e9 - 15e6 - 1023e3)
    assert delays == [70e-12]


# settled check

def test_settled_cases_follow_the_bench():
    points = osc.SETTLED_POINTS
    cases = osc.SETTLED_CASES
    assert points[cases["fastest"]] == Point(0, 0, 0)
    assert points[cases["slowest"]] == Point(63, 1023, 127)
    assert dco.switched(points[cases["band"] - 1], points[cases["band"]]) == pytest.approx(63)
    assert dco.switched(points[cases["integ"] - 1], points[cases["integ"]]) == pytest.approx(1023 / 512)


OFFSETS = {"fastest": 30.0, "slowest": -12.0, "band": 7.0, "integ": -50.0}
TRUTH = [5.6e9, 0.85e9, 1.45e9, 1.43e9, 1.5e9]


def fake_settled(monkeypatch, tmp_path, later):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(dco, "supply", lambda: VDD)
    monkeypatch.setattr(osc, "LATER", later)

    def run(make_deck, folder, name, step):
        hold = [later if index in osc.SETTLED_CASES.values() else 0.0 for index in range(len(TRUTH))]
        slots = dco.schedule(osc.SETTLED_POINTS, [dco.LOWEST] * len(TRUTH), hold)
        pieces = []
        for index, (slot, value) in enumerate(zip(slots, TRUTH)):
            offsets = {osc.SETTLED_CASES[case]: ppm for case, ppm in OFFSETS.items()}
            pieces += [(slot.event, value * (1 + offsets.get(index, 0.0) * 1e-6)), (slot.opens + 10e-9, value)]
        write_run(os.path.join(folder, "sequence.txt"), pieces, slots[-1].closes + 20e-12)

    monkeypatch.setattr(dco, "run_stepped", run)


def test_settled_known_answer(monkeypatch, tmp_path):
    fake_settled(monkeypatch, tmp_path, 20e-9)
    cases, delay = osc.settled()
    assert list(cases) == ["fastest", "slowest", "band", "integ"]
    for case, ppm in OFFSETS.items():
        assert cases[case][1] == pytest.approx(ppm, abs=0.5)
    assert cases["fastest"][0] == pytest.approx(5.6e9 * (1 + 30e-6), rel=1e-6)
    assert cases["slowest"][0] == pytest.approx(0.85e9 * (1 - 12e-6), rel=1e-6)
    assert 0 < delay < 1 / 5.6e9


def test_settled_missing_run_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(dco, "supply", lambda: VDD)
    monkeypatch.setattr(dco, "run_stepped", lambda *args: None)
    with pytest.raises(OSError):
        osc.settled()


# band table

def test_uncovered_and_overlap_known_answer():
    table = {0: (4.6e9, 4.2e9), 1: (4.3e9, 3.7e9), 2: (3.8e9, 2.9e9)}
    assert osc.uncovered(table) == pytest.approx(0.0)
    assert osc.least_overlap(table) == pytest.approx(100 * 0.1 / 0.6)
    gapped = {0: (4.6e9, 4.2e9), 1: (4.0e9, 2.9e9)}
    assert osc.uncovered(gapped) == pytest.approx(0.2e9)
    with pytest.raises(spice.SimulationError):
        osc.least_overlap({0: (6e9, 5e9), 1: (4.3e9, 3.7e9)})
