import importlib.util
import os
from types import SimpleNamespace

import pytest

from coptra import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("loop_bench", os.path.join(ROOT, "benches", "loop.py"))
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


BASE = 148.5e-12
COARSE = 5e-12


def period(band, integ, codes_per_band, base=BASE):
    return base + COARSE * (band + integ / codes_per_band)


def fake_ring(monkeypatch, codes_per_band, base=BASE):
    """A ring whose period is linear in the codes, with the given integral codes to one coarse step."""
    tried = []

    def measure(points, name):
        tried.append(points[0].band)
        return [SimpleNamespace(frequency=1 / period(point.band, point.integ, codes_per_band, base))
                for point in points]

    monkeypatch.setattr(loop.dco, "measure", measure)
    return tried


@pytest.mark.parametrize("codes_per_band", [570, 980])
def test_presets_find_the_target_in_the_middle_half(monkeypatch, codes_per_band):
    # the target lies at band 20.3 in coarse steps; 570 codes to a band is about the nominal
    # wire's ratio, 980 the doubled wire's, where a full move overshoots to the other side
    tried = fake_ring(monkeypatch, codes_per_band)
    band, code, at_zero, at_full = loop.presets()
    assert loop.dco.INTEG_TOP / 4 <= code <= 3 * loop.dco.INTEG_TOP / 4
    miss = abs(period(band, code, codes_per_band) - 1 / loop.F_TARGET) / (COARSE / codes_per_band)
    assert miss <= 0.5
    assert len(tried) <= loop.PRESET_TRIES


def test_presets_keep_a_path_that_stays_inside_the_bracket(monkeypatch):
    # at 570 codes to a band no move leaves half the bracket, so the path is the one that
    # a full move from each offset gives: 32, 18, 20, then 19
    tried = fake_ring(monkeypatch, 570)
    assert loop.presets()[0] == 19
    assert tried == [32, 18, 20, 19]


def test_presets_halve_the_bracket_where_a_full_move_overshoots(monkeypatch):
    # at 980 codes a band the move from band 9 would be 21 bands, and half the bracket
    # of bands 9 and 32 is 11, which lands in band 20
    tried = fake_ring(monkeypatch, 980)
    assert loop.presets()[0] == 20
    assert tried == [32, 9, 20]


def test_presets_fail_when_no_band_reaches_the_target(monkeypatch):
    fake_ring(monkeypatch, 570, base=300e-12)  # slower than 4.0 GHz at band 0
    with pytest.raises(spice.SimulationError, match="middle half"):
        loop.presets()
