import math
import os
import re

import pytest

from coptra import loopdeck, settling

FIT = {"frequency": 4.0003e9, "integ_lsb": 58.3e-6, "prop_lsb": 5.0e-6, "coarse": 575,
       "divider_delay": 92e-12, "fbb_lead": 7.4e-12}
CODES = (15, 480.25)
SETTINGS = ((4, 21), (1, 2))


def instance(text, name):
    lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, name
    return lines[0]


def parameters(line):
    return {key: value for key, value in re.findall(r"(\w+)=(\S+)", line)}


def subckt_ports(name):
    with open(os.path.join(settling.MODELS, f"{name}.sp")) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return [field for field in fields[2:] if "=" not in field and field != "params:"]
    raise AssertionError(f"no subckt {name}")


def full_deck(fit=FIT):
    view = settling.analog(CODES, fit)
    plan = loopdeck.Plan(view, gains=True, control=loopdeck.CTRL_RUN, halt=True)
    _, release = loopdeck.schedule(CODES, SETTINGS, plan)
    edges, stop = loopdeck.reference_edges(release + 10, release - 1, release + 2, 0.0)
    return loopdeck.deck(plan, "port.txt", "events.txt", "run.raw", edges, stop, 0.7)


# deck structure

def test_transistor_detector_behind_kit_buffer():
    text = settling.analog(CODES, FIT).text
    assert instance(text, "Xrefbuf").split()[1:] == ["0", "vdd", "ref", "ref_g", "BUFx4_ASAP7_75t_R"]
    assert instance(text, "Xbbpd").split()[1:] == ["vdd", "0", "ref_g", "fb", "fbb", "early", "late", "bbpd"]
    assert ".subckt bbpd vdd vss ref fb fbb early late" in text
    for node in ("ref_g", "early", "late", "fb", "fbb"):
        assert re.search(rf"^C\w+ {node} 0 {{cwire\*wire_factor}}$", text, re.M), node
    assert instance(text, "Xearly").split()[-1] == "INVx1_ASAP7_75t_R"
    assert instance(text, "Xlate").split()[-1] == "INVx1_ASAP7_75t_R"


def test_behavioural_detector_left_out():
    text = full_deck()
    assert "bbpd_behavioural" not in text
    assert "d_cosim" in text


def test_hold_retimed_on_buffered_reference():
    view = settling.analog(CODES, FIT)
    assert instance(view.text, "Xholdff").split()[1:] == ["0", "vdd", "ref_g", "hold_n", "hold_r",
                                                          "DFFHQNx1_ASAP7_75t_R"]
    assert instance(view.text, "Xdco").split()[1] == "vdd" and instance(view.text, "Xdco").split()[3] == "hold_r"
    assert view.retime == 1
    assert view.probes == {"ref": "v(ref_g)", "osc": "v(p0)"}


def test_instances_match_models():
    text = settling.analog(CODES, FIT).text
    for name, model in (("Xdco", "dco_phase"), ("Xdiv", "divider_phase")):
        fields = [field for field in instance(text, name).split()[1:] if "=" not in field]
        assert fields[-1] == model
        assert len(fields) - 1 == len(subckt_ports(model))


def test_fitted_values_in_deck():
    text = settling.analog(CODES, FIT).text
    ring = parameters(instance(text, "Xdco"))
    divider = parameters(instance(text, "Xdiv"))
    assert float(ring["f0"]) == pytest.approx(4.0003e9, rel=1e-9)
    assert float(ring["ki"]) == pytest.approx(58.3e-6)
    assert float(ring["kp"]) == pytest.approx(5.0e-6)
    assert float(ring["coarse"]) == pytest.approx(575)
    assert (int(ring["band0"]), int(ring["integ0"]), int(ring["prop0"])) == (15, 480, 64)
    assert float(divider["delay"]) == pytest.approx(92e-12)
    assert float(divider["lead"]) == pytest.approx(7.4e-12)
    assert float(divider["f0"]) == pytest.approx(4.0003e9, rel=1e-9)
    assert int(divider["ratio"]) == loopdeck.RATIO


def test_other_corner_values_follow():
    fit = dict(FIT, frequency=4.0002e9, integ_lsb=42e-6, divider_delay=70e-12, fbb_lead=5.5e-12)
    text = settling.analog(CODES, fit).text
    assert float(parameters(instance(text, "Xdco"))["ki"]) == pytest.approx(42e-6)
    assert float(parameters(instance(text, "Xdiv"))["delay"]) == pytest.approx(70e-12)
    assert float(parameters(instance(text, "Xdiv"))["lead"]) == pytest.approx(5.5e-12)


# fit checks

@pytest.mark.parametrize("key", settling.FIT_KEYS)
def test_missing_value_fails(key):
    fit = {name: value for name, value in FIT.items() if name != key}
    with pytest.raises(ValueError):
        settling.analog(CODES, fit)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "fast", None, -1.0, 0.0])
def test_bad_value_fails(value):
    for key in settling.FIT_KEYS:
        with pytest.raises(ValueError):
            settling.analog(CODES, dict(FIT, **{key: value}))


def test_delay_beyond_ring_period_fails():
    with pytest.raises(ValueError):
        settling.check_fit(dict(FIT, divider_delay=300e-12))
    with pytest.raises(ValueError):
        settling.check_fit(dict(FIT, fbb_lead=95e-12))


def test_open_loop_must_return_fit():
    values = settling.check_fit(FIT)
    start = {"frequencies": [4.0003e9 * (1 + 2e-6)], "divider_delay": 92.2e-12, "fbb_lead": 7.3e-12}
    errors = settling.check_open_loop(start, values)
    assert errors["frequency_ppm"] == pytest.approx(2.0, abs=1e-6)
    assert errors["divider_delay_ps"] == pytest.approx(0.2)
    assert errors["fbb_lead_ps"] == pytest.approx(-0.1)
    for wrong in ({"frequencies": [4.0003e9 * (1 - 2e-5)]}, {"divider_delay": 46e-12}, {"fbb_lead": -7.4e-12},
                  {"frequencies": [math.nan]}):
        with pytest.raises(RuntimeError):
            settling.check_open_loop(dict(start, **wrong), values)
