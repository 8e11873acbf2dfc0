import importlib.util
import os
import re

import numpy as np
import pytest

from coptra import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("divider", os.path.join(ROOT, "benches", "divider.py"))
divider = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider)

VDD = 0.7
PERIOD = 200e-12
EDGE = 10e-12
DELAY = 83e-12


def square(edges_up, edges_down, stop, step=1e-12):
    """A 0 to VDD wave with linear edges of EDGE starting at the given times."""
    points = [(0.0, 0.0)]
    for time, up in sorted([(t, True) for t in edges_up] + [(t, False) for t in edges_down]):
        low, high = (0.0, VDD) if up else (VDD, 0.0)
        points += [(time, low), (time + EDGE, high)]
    points.append((stop, points[-1][1]))
    grid = np.arange(0.0, stop, step)
    times, levels = zip(*points)
    return grid, np.interp(grid, times, levels)


def waves(ratio=16, length=None, high_cycles=None, first=None, stop=None):
    """Clock from START and a divided wave whose first rise is first cycles later, plus DELAY."""
    length = length or ratio
    high_cycles = ratio // 2 if high_cycles is None else high_cycles
    first = ratio - 1 if first is None else first
    stop = stop or divider.stop_time(ratio, PERIOD)
    clock_up = divider.START + PERIOD * np.arange(int((stop - divider.START) / PERIOD))
    clock_down = clock_up + PERIOD / 2
    rise = [divider.START + (first + k * length) * PERIOD + DELAY for k in range(3)]
    fall = [divider.RELEASE / 2] + [edge + high_cycles * PERIOD for edge in rise]
    rise = [edge for edge in rise if edge < stop - EDGE]
    fall = [edge for edge in fall if edge < stop - EDGE]
    time, clock = square(list(clock_up), list(clock_down), stop)
    _, feedback = square(rise, fall, stop)
    return time, clock, feedback


def test_right_ratio_known_answer():
    time, clock, feedback = waves(ratio=16)
    wrong, low, high, first, delay = divider.analyse(time, clock, feedback, 16, PERIOD, VDD)
    assert not wrong
    assert low == pytest.approx(50.0, abs=0.1) and high == pytest.approx(50.0, abs=0.1)
    assert first == 15
    assert delay == pytest.approx(DELAY, abs=1e-12)


def test_one_count_long_is_wrong():
    time, clock, feedback = waves(ratio=16, length=17, stop=divider.stop_time(17, PERIOD))
    assert divider.analyse(time, clock, feedback, 16, PERIOD, VDD)[0]


def test_half_length_is_wrong():
    time, clock, feedback = waves(ratio=16, length=8, high_cycles=4)
    assert divider.analyse(time, clock, feedback, 16, PERIOD, VDD)[0]


def test_duty_outside_limits_is_wrong():
    time, clock, feedback = waves(ratio=16, high_cycles=5)
    wrong, low, _, _, _ = divider.analyse(time, clock, feedback, 16, PERIOD, VDD)
    assert wrong
    assert low == pytest.approx(100 * 5 / 16, abs=0.1)


def test_reset_one_count_later_still_judged():
    time, clock, feedback = waves(ratio=18, first=18)
    wrong, _, _, first, _ = divider.analyse(time, clock, feedback, 18, PERIOD, VDD)
    assert not wrong and first == 18


def test_missing_second_edge_fails():
    time, clock, feedback = waves(ratio=16, length=19)
    with pytest.raises(spice.SimulationError, match="too few edges"):
        divider.analyse(time, clock, feedback, 16, PERIOD, VDD)


def test_flat_feedback_fails():
    time, clock, _ = waves(ratio=12)
    with pytest.raises(spice.SimulationError):
        divider.analyse(time, clock, np.zeros_like(time), 12, PERIOD, VDD)


def test_stop_time():
    assert divider.stop_time(18, PERIOD) == pytest.approx(divider.START + 37 * PERIOD)
    assert divider.stop_time(12, 1e-9 / 0.9) == pytest.approx(divider.START + 25e-9 / 0.9)


def test_check_end():
    stop = divider.stop_time(12, PERIOD)
    time = np.linspace(0, stop, 1000)
    divider.check_end(time, np.zeros((1000, 2)), stop, 1)
    with pytest.raises(spice.SimulationError, match="ended at"):
        divider.check_end(time[:900], np.zeros((900, 2)), stop, 1)
    with pytest.raises(spice.SimulationError, match="waves"):
        divider.check_end(time, np.zeros((1000, 1)), stop, 1)


def pwl_wave(source, vdd=VDD):
    """Times and levels of the clock source's PWL, with {vdd} and {k*vdd} evaluated."""
    fields = source[source.index("pwl(") + 4:source.rindex(")")].split()
    times = [float(value) for value in fields[0::2]]
    levels = []
    for value in fields[1::2]:
        value = value.strip("{}")
        if value == "vdd":
            levels.append(vdd)
        elif value.endswith("*vdd"):
            levels.append(float(value[:-4]) * vdd)
        else:
            levels.append(float(value))
    return np.array(times), np.array(levels)


@pytest.mark.parametrize("hold_high", [False, True])
def test_ramp_points_leave_clock_unchanged(hold_high):
    stop = divider.stop_time(12, 1e-9 / 0.9)
    plain, _ = divider.clock_source(0.9, hold_high, stop)
    inner, _ = divider.clock_source(0.9, hold_high, stop, divider.RAMP_POINTS)
    times, levels = pwl_wave(plain)
    inner_times, inner_levels = pwl_wave(inner)
    assert len(inner_times) == len(times) + len(divider.RAMP_POINTS) * (len(times) - 2) // 2
    assert np.all(np.diff(inner_times) > 0)
    grid = np.linspace(0, stop, 200001)
    # times are printed to six digits, which moves a ramp by well under a millivolt
    assert np.max(np.abs(np.interp(grid, times, levels) - np.interp(grid, inner_times, inner_levels))) < 1e-3
    edge = 0.1e-9 / 0.9
    assert inner_times[3] == pytest.approx(times[2] + 0.3 * edge, rel=1e-5)
    assert inner_levels[3] == pytest.approx(VDD * (0.3 if hold_high else 0.7))


def tran_step(text):
    match = re.search(r"^tran (\S+) (\S+) 0 (\S+) uic$", text, re.M)
    assert match
    return float(match.group(3))


def test_quick_and_safe_decks():
    stop = divider.stop_time(12, 1e-9 / 0.9)
    safe = divider.deck(0.9, [12], False, stop)
    quick = divider.deck(0.9, [12], False, stop, quick=True)
    assert divider.OPTIONS in safe and divider.QUICK_OPTIONS not in safe
    assert divider.QUICK_OPTIONS in quick
    assert tran_step(safe) == pytest.approx(5e-12)
    assert tran_step(quick) == pytest.approx(1e-9 / 0.9 / 50, rel=1e-5)
    assert "vdd vdd 0 pwl(0 0 5e-11 {vdd})" in safe
    assert "vdd vdd 0 pwl(0 0 5e-11 {vdd} 5.5e-11 {vdd}" in quick
    assert "*vdd}" in quick and "*vdd}" not in safe

    # short ramps keep the plain clock and the 5 ps cap in both forms
    stop = divider.stop_time(12, 1e-9 / 3.0)
    quick = divider.deck(3.0, [12], True, stop, quick=True)
    assert "*vdd}" not in quick
    assert tran_step(quick) == pytest.approx(5e-12)


class Runs:
    def __init__(self, failures):
        self.failures = list(failures)
        self.names = []

    def __call__(self, deck, folder, name):
        self.names.append((deck, name))
        failure = self.failures.pop(0) if self.failures else None
        if failure:
            raise spice.SimulationError(failure)
        return "ngspice-45 done"


STALL = "divider.sp: ngspice failed (exit 0): ['doAnalyses: TRAN:  Timestep too small; time = 6e-11']"


def test_quick_form_alone_when_it_runs(monkeypatch, tmp_path):
    runs = Runs([None])
    monkeypatch.setattr(divider.spice, "run", runs)
    divider.run_quick(lambda quick: "quick" if quick else "safe", str(tmp_path))
    assert runs.names == [("quick", "divider")]


def test_stalled_quick_form_repeated_safe(monkeypatch, tmp_path):
    runs = Runs([STALL, None])
    monkeypatch.setattr(divider.spice, "run", runs)
    divider.run_quick(lambda quick: "quick" if quick else "safe", str(tmp_path))
    assert runs.names == [("quick", "divider"), ("safe", "safe")]


def test_other_failures_are_not_repeated(monkeypatch, tmp_path):
    runs = Runs(["divider.sp: ngspice failed (exit 1): []"])
    monkeypatch.setattr(divider.spice, "run", runs)
    with pytest.raises(spice.SimulationError, match="exit 1"):
        divider.run_quick(lambda quick: "quick" if quick else "safe", str(tmp_path))
    assert len(runs.names) == 1


def test_stalled_safe_form_fails(monkeypatch, tmp_path):
    runs = Runs([STALL, STALL])
    monkeypatch.setattr(divider.spice, "run", runs)
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        divider.run_quick(lambda quick: "quick" if quick else "safe", str(tmp_path))
