import importlib.util
import math
import os

import pytest

from coptra import blocks, model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RATIO = 12


def load_check():
    spec = importlib.util.spec_from_file_location("track_bandwidth", os.path.join(ROOT, "benches", "track_bandwidth.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


track = load_check()


@pytest.fixture(scope="module")
def parameters():
    return model.Blocks.from_json(track.PARAMETERS)


def ring_frequencies(parameters, ratio, points, prop_scale=1.0):
    """Frequencies of the committed model's ring at the points, its proportional step scaled."""
    ring = model.oscillator(parameters, ratio)
    periods = [ring.band_period[band] + ring.integ_step * (integ - ring.integ_ref)
               + prop_scale * ring.prop_step * (prop - model.PROP_MID) for band, integ, prop in points]
    return [1 / period for period in periods]


@pytest.fixture
def deck(monkeypatch):
    """The step deck replaced by the committed ring with a chosen proportional step."""
    calls = {"scale": 1.0, "jobs": []}

    def fake_run_jobs(name, jobs):
        calls["jobs"].append((name, jobs))
        parameters = model.Blocks.from_json(track.PARAMETERS)
        values = [ring_frequencies(parameters, RATIO, job[0], calls["scale"]) for job in jobs]
        if calls.get("garble"):
            values[0][2] = math.nan
        return values

    monkeypatch.setattr(blocks, "run_jobs", fake_run_jobs)
    monkeypatch.setattr(track, "use_corner", lambda corner: None)
    return calls


# limit

def test_limit_is_the_specification_s_4_mhz():
    assert track.track_limit() == 4.0


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = 'x'\nfigure = 'model.bw_track_mhz'\n",
                                  "[[spec]]\nfigure = 'model.bw_track_mhz'\nmax = 'four'\n", "max = [\n"])
def test_limit_refuses_a_missing_or_garbled_row(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(track.CheckError):
        track.track_limit(str(path))
    with pytest.raises(track.CheckError):
        track.track_limit(str(tmp_path / "absent.toml"))


# steps

def test_with_steps_takes_known_steps_and_replaces_the_band_s_points(parameters):
    band, integ = parameters.steps[RATIO]["band"], 500
    points = blocks.step_points(band, integ)
    integ_period, prop_period, centre = 14e-15, 1.3e-15, 1 / (RATIO * parameters.f_ref)
    low = centre - model.PROP_MID * prop_period
    periods = [low + 128 * integ_period, low, low + blocks.PROP_TOP * prop_period, low]
    measured = track.with_steps(parameters, RATIO, points, [1 / period for period in periods])

    step = measured.steps[RATIO]
    assert step["integ_lsb"] == pytest.approx(integ_period / centre, rel=1e-9)
    assert step["prop_lsb"] == pytest.approx(prop_period / centre, rel=1e-9)
    assert step["band"] == band and step["integ"] == integ - 64
    assert [point[:3] for point in measured.tuning if point[0] == band] == sorted(map(list, points))
    assert measured.steps[RATIO + 1] == parameters.steps[RATIO + 1]
    assert len(measured.tuning) == len(parameters.tuning)


def test_with_steps_refuses_garbled_frequencies(parameters):
    points = blocks.step_points(25, 512)
    good = ring_frequencies(parameters, RATIO, points)
    for bad in (good[:3], [good[0], -good[1], good[2], good[3]], [good[0], good[1], math.nan, good[3]],
                [good[1], good[0], good[2], good[3]]):
        with pytest.raises(ValueError):
            track.with_steps(parameters, RATIO, points, bad)


def test_with_steps_refuses_a_lock_code_outside_the_array(parameters):
    points = blocks.step_points(25, 512)
    slow = [frequency * 1.05 for frequency in ring_frequencies(parameters, RATIO, points)]
    with pytest.raises(track.CheckError):
        track.with_steps(parameters, RATIO, points, slow)


# the whole check on a stand-in deck

def test_committed_ring_passes_at_the_worst_ratio(deck, capsys):
    assert track.main([]) == 0
    out = capsys.readouterr().out
    assert track.OVER not in out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert int(figures["ratio"]) == RATIO
    assert float(figures["bw_track_mhz"]) == pytest.approx(2.57, abs=0.1)
    assert len(deck["jobs"]) == 1 and len(deck["jobs"][0][1]) == 1


def test_larger_proportional_step_fails_with_the_line(deck, capsys):
    deck["scale"] = 1.72
    assert track.main([]) == 1
    out = capsys.readouterr().out
    assert track.OVER in out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["prop_lsb_ppm"]) == pytest.approx(1.72 * float(figures["committed_prop_lsb_ppm"]), rel=1e-3)
    assert 4.2 < float(figures["bw_track_mhz"]) < 4.7


@pytest.mark.parametrize("content", [None, "{", '{"corner": "tt"}'])
def test_missing_or_garbled_parameters_fail_without_the_line(deck, capsys, tmp_path, content):
    path = tmp_path / "blocks.json"
    if content is not None:
        path.write_text(content)
    assert track.main(["--parameters", str(path)]) == 2
    captured = capsys.readouterr()
    assert track.OVER not in captured.out + captured.err
    assert not deck["jobs"]


def test_unread_frequency_fails_without_the_line(deck, capsys):
    deck["scale"] = 1.72
    deck["garble"] = True
    assert track.main([]) == 2
    captured = capsys.readouterr()
    assert track.OVER not in captured.out + captured.err


def test_use_corner_drops_the_caller_s_netlist_and_corner(monkeypatch):
    for key, value in (("SIGNOFF_HEADER", "/elsewhere/header.sp"), ("SIGNOFF_NETLIST", "/elsewhere/cells.sp"),
                       ("SIGNOFF_CORNER", "ff_cold"), ("SIGNOFF_DIR", "/run"), ("COPTRA_WIRE", "double")):
        monkeypatch.setenv(key, value)
    track.use_corner("tt")
    assert os.environ["SIGNOFF_CORNER"] == "tt" and os.environ["SIGNOFF_DIR"] == "/run"
    assert not {"SIGNOFF_HEADER", "SIGNOFF_NETLIST", "COPTRA_WIRE"} & set(os.environ)
