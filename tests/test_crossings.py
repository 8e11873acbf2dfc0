import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crossings  # noqa: E402
import wire2  # noqa: E402

HEADER = """* ss_hot temp=-40.0 vdd=0.665
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.temp -40.0
.param vdd=0.665
.param cscale=1.2
.param rscale=1.2
.param cwire=1.5e-16
.include "/work/main/signoff/wire_nominal.sp"
"""


def by_name(name):
    return next(crossing for crossing in crossings.CROSSINGS if crossing.name == name)


def expected(name):
    corners, _ = wire2.load_config(crossings.CONFIG)
    return crossings.conditions(by_name(name), corners)


def test_conditions_from_the_corners():
    cold = expected("ss_cold")
    assert (cold["temp"], cold["vdd"], cold["cscale"], cold["rscale"]) == (-40, 0.665, 1.2, 1.2)
    hot = expected("ff_hot")
    assert (hot["temp"], hot["vdd"], hot["cscale"]) == (125, 0.665, 0.8)
    small = expected("ss_small_passives")
    assert (small["temp"], small["vdd"], small["cscale"], small["rscale"]) == (125, 0.665, 0.8, 0.8)
    large = expected("ff_large_passives")
    assert (large["temp"], large["vdd"], large["cscale"], large["rscale"]) == (-40, 0.735, 1.2, 1.2)


def test_header_check():
    assert crossings.check_header(HEADER, expected("ss_cold"), "header") == []
    wrong = crossings.check_header(HEADER.replace(".temp -40.0", ".temp 125"), expected("ss_cold"), "header")
    assert wrong == ["header sets temp 125, not -40"]
    wrong = crossings.check_header(HEADER.replace("wire_nominal", "wire_double"), expected("ss_cold"), "header")
    assert wrong == ["header does not include wire_nominal.sp alone"]
    assert crossings.check_header(HEADER, expected("ss_small_passives"), "header")[0] == "header sets temp -40.0, not 125"
    assert "header sets no rscale" in crossings.check_header(HEADER.replace(".param rscale=1.2\n", ""),
                                                              expected("ss_cold"), "header")


def test_bench_lines_judge_rows_and_mark_missing():
    _, rows = wire2.load_config(crossings.CONFIG)
    result = crossings.Result(by_name("ss_cold"), "bbpd", "signoff sim --at",
                              figures={"wrong_decisions": 1, "resolve_max_ps": 55.5, "offset_ps": 1.2,
                                       "offset_sigma_ps": 0.9, "clk_to_q_ps": 65.0})
    lines = {line[0]: line for line in crossings.bench_lines(result, rows)}
    assert lines["wrong_decisions"][2:] == ("detector_sign", "at most 0", "not met")
    assert lines["resolve_max_ps"][2:] == ("detector_resolution", "at most 500", "met")
    assert lines["metastable_window_fs"][1] == "missing"
    assert result.problems == ["metastable_window_fs missing"]


def test_optional_and_budgeted_figures():
    _, rows = wire2.load_config(crossings.CONFIG)
    figures = {name: 1.0 for name in crossings.KEY_FIGURES["osc"] if name != "osc_settled_ppm"}
    result = crossings.Result(by_name("ff_hot"), "osc", "signoff sim --at", figures=figures | {"f_min_ghz": 3.2})
    lines = {line[0]: line for line in crossings.bench_lines(result, rows)}
    assert lines["osc_settled_ppm"][1] == "not printed (optional)"
    assert lines["prop_step_ppm"][2] == "none, budgeted"
    assert lines["f_min_ghz"][4] == "not met"
    assert lines["band_overlap_pct"][4] == "not met"
    assert result.problems == []
