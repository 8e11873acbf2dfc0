import numpy as np
import pytest

from coptra import dco, spice

F_FINAL = 4.0e9
EVENTS = [dco.RELEASE + index * dco.SEGMENT for index in range(3)]


def trains(offset_ppm, until, drift_ppm=0.0):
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
    errors = dco.settle_errors(trains(offset, 8.5e-9), EVENTS)
    assert errors == pytest.approx([offset] * 3, abs=1.0)


def test_settled_trains_give_zero():
    errors = dco.settle_errors(trains(40.0, 4e-9), EVENTS)
    assert np.max(np.abs(errors)) < 0.5


def test_final_still_moving_fails():
    with pytest.raises(spice.SimulationError, match="still moving"):
        dco.settle_errors(trains(0.0, 0.0, drift_ppm=80.0), EVENTS)


def test_missing_edges_fail():
    cut = [train[train < EVENTS[1]] for train in trains(0.0, 0.0)]
    with pytest.raises(spice.SimulationError, match="edges"):
        dco.settle_errors(cut, EVENTS)


def test_settle_deck_changes_only_the_bits_that_move(monkeypatch):
    monkeypatch.setattr(dco, "supply", lambda: 0.7)
    monkeypatch.setattr(spice, "header", lambda: "* header\n.param vdd=0.7\n")
    monkeypatch.setattr(spice, "cells", lambda: "* cells\n")
    monkeypatch.setattr(spice, "level", lambda name: "* level\n")
    text = dco.settle_deck(dco.Point(15, 545), [dco.Point(14, 545), dco.Point(14, 33)])
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    first, second = (dco.RELEASE + index * dco.SEGMENT for index in (1, 2))
    assert lines["Vb0"] == (f"Vb0 b0 0 pwl(0.000000e+00 0.7 {first:.6e} 0.7 "
                            f"{first + dco.CODE_EDGE:.6e} 0)")
    assert lines["Vi9"].startswith(f"Vi9 i9 0 pwl(0.000000e+00 0.7 {second:.6e} 0.7")
    assert lines["Vb1"] == "Vb1 b1 0 0.7"
    assert lines["Vi1"] == "Vi1 i1 0 0"
    assert f"tran 5e-12 {dco.RELEASE + 3 * dco.SEGMENT:g} 0 5e-12 uic" in text
