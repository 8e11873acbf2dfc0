import json
import os
import shutil

import pytest

from coptra import flowreport

CASE = os.path.join(os.path.dirname(__file__), "cases", "flow_run")
TAIL = os.path.join("asap7", "coptra_ctrl", "base")


def copied(tmp_path, case):
    folder = tmp_path / os.path.basename(case)
    shutil.copytree(case, folder)
    return folder


@pytest.fixture
def run(tmp_path):
    return copied(tmp_path, CASE)


def test_known_run(run):
    figures = flowreport.summary(str(run))
    assert figures["setup_slack_ns"] == pytest.approx(-0.0375214)
    assert figures["hold_slack_ns"] == pytest.approx(0.0126408)
    assert (figures["setup_corner"], figures["hold_corner"]) == ("slow", "fast")
    assert (figures["drc_violations"], figures["antenna_violations"], figures["violations"]) == (2, 1, 3)
    assert figures["cells"] == 32330 - 582
    assert figures["area_um2"] == pytest.approx(3412.77)
    assert figures["power_mw"] == pytest.approx(17.3)


def test_missing_final_report(run):
    os.remove(run / "reports" / TAIL / "6_finish.rpt")
    with pytest.raises(flowreport.ReportError):
        flowreport.summary(str(run))


def test_missing_drc_report(run):
    os.remove(run / "reports" / TAIL / "5_route_drc.rpt")
    with pytest.raises(flowreport.ReportError):
        flowreport.summary(str(run))


def test_garbled_metrics(run):
    path = run / "logs" / TAIL / "6_report.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(flowreport.ReportError):
        flowreport.summary(str(run))


def test_slack_missing_from_metrics(run):
    path = run / "logs" / TAIL / "6_report.json"
    table = json.loads(path.read_text())
    del table["finish__timing__hold__ws"]
    path.write_text(json.dumps(table))
    with pytest.raises(flowreport.ReportError):
        flowreport.summary(str(run))


def test_path_without_slack(run):
    path = run / "reports" / TAIL / "6_finish.rpt"
    path.write_text(path.read_text().replace("-37.52   slack (VIOLATED)", "slack (VIOLATED)"))
    with pytest.raises(flowreport.ReportError):
        flowreport.summary(str(run))


def test_report_against_metrics(run):
    path = run / "reports" / TAIL / "6_finish.rpt"
    path.write_text(path.read_text().replace("-37.52   slack (VIOLATED)", "37.52   slack (MET)"))
    with pytest.raises(flowreport.ReportError):
        flowreport.summary(str(run))


def test_drc_count_against_metrics(run):
    path = run / "reports" / TAIL / "5_route_drc.rpt"
    path.write_text("")
    with pytest.raises(flowreport.ReportError):
        flowreport.summary(str(run))


def test_power_corner_missing(run):
    path = run / "reports" / TAIL / "6_finish.rpt"
    path.write_text(path.read_text().replace("Corner: fast\nGroup", "Group"))
    with pytest.raises(flowreport.ReportError):
        flowreport.summary(str(run))


def test_time_unit_other_than_ps(run):
    path = run / "logs" / TAIL / "2_1_floorplan.json"
    path.write_text(json.dumps({"run__flow__platform__time_units": "1ns"}))
    with pytest.raises(flowreport.ReportError):
        flowreport.summary(str(run))


def test_classes_that_do_not_add_up(run):
    path = run / "logs" / TAIL / "6_report.json"
    table = json.loads(path.read_text())
    table["finish__design__instance__count__class:tap_cell"] += 1
    path.write_text(json.dumps(table))
    with pytest.raises(flowreport.ReportError):
        flowreport.summary(str(run))


# Reports of benches/flow.py --until floorplan in a copy with the constraint
# fault applied (commit 48b317e), trimmed to the files that the reader opens.
FLOORPLAN = os.path.join(os.path.dirname(__file__), "cases", "flow_floorplan")


@pytest.fixture
def floorplan(tmp_path):
    return copied(tmp_path, FLOORPLAN)


def floorplan_report(folder):
    return folder / "reports" / TAIL / "2_floorplan_final.rpt"


def test_known_floorplan(floorplan):
    assert flowreport.stage_setup(str(floorplan), "floorplan") == pytest.approx(-1.68922)


def test_floorplan_report_missing(floorplan):
    os.remove(floorplan_report(floorplan))
    with pytest.raises(flowreport.ReportError):
        flowreport.stage_setup(str(floorplan), "floorplan")


def test_floorplan_metrics_garbled(floorplan):
    path = floorplan / "logs" / TAIL / "2_1_floorplan.json"
    path.write_text(path.read_text()[:300])
    with pytest.raises(flowreport.ReportError):
        flowreport.stage_setup(str(floorplan), "floorplan")


@pytest.mark.parametrize("old, new", [
    ("final report_checks -path_delay max", "final report_checks"),
    ("-1689.22   slack (VIOLATED)", "-1689.22   slack"),
    ("-1689.22   slack (VIOLATED)", "1689.22   slack (MET)"),
], ids=["section_missing", "slack_unparsed", "sign_against_metrics"])
def test_floorplan_report_garbled(floorplan, old, new):
    path = floorplan_report(floorplan)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(flowreport.ReportError):
        flowreport.stage_setup(str(floorplan), "floorplan")


def test_floorplan_worst_at_other_corner(floorplan):
    path = floorplan_report(floorplan)
    text = path.read_text()
    head, tail = text.split("Endpoint: band[1]", 1)
    path.write_text(head + "Endpoint: band[1]" + tail.replace("Corner: slow", "Corner: fast", 1))
    with pytest.raises(flowreport.ReportError):
        flowreport.stage_setup(str(floorplan), "floorplan")


def _flow_bench():
    import importlib.util
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    spec = importlib.util.spec_from_file_location("flow_bench", os.path.join(root, "benches", "flow.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


@pytest.fixture
def guarded(monkeypatch, tmp_path):
    bench = _flow_bench()
    monkeypatch.setattr(bench, "STALL_S", 1.5)
    monkeypatch.setattr(bench, "POLL_S", 0.2)
    log = open(tmp_path / "log", "w")
    yield lambda command, timeout=60: (monkeypatch.setattr(bench, "TIMEOUT_S", timeout),
                                       bench.run_guarded(command, log, dict(os.environ)))[1]
    log.close()


def test_guard_returns_exit_code(guarded):
    assert guarded(["sh", "-c", "exit 3"]) == 3
    assert guarded(["true"]) == 0


def test_guard_stops_an_idle_tree(guarded):
    # a child that waits on a pipe nobody writes, as yosys-abc and Yosys did
    assert guarded(["sh", "-c", "sleep 30 | cat"]) == "stalled"


def test_guard_keeps_a_busy_tree(guarded):
    # a child using CPU time all along is not stalled; it ends at the time limit
    assert guarded(["python3", "-c", "while True: pass"], timeout=4) == "timeout"


def test_guard_counts_grandchildren(guarded):
    # CPU time used two levels down keeps the tree alive past the stall limit
    assert guarded(["sh", "-c", "python3 -c 'import time\nt=time.time()\nwhile time.time()-t<3: pass'; exit 5"]) == 5


def test_stage_verdicts(monkeypatch, capsys):
    bench = _flow_bench()
    monkeypatch.setattr(bench.flowreport, "stage_setup", lambda work_home, stage: 0.119)
    bench.judge_stage("run", "floorplan")
    assert "below zero" not in capsys.readouterr().out

    monkeypatch.setattr(bench.flowreport, "stage_setup", lambda work_home, stage: -1.689)
    with pytest.raises(SystemExit) as stop:
        bench.judge_stage("run", "floorplan")
    assert stop.value.code == 1
    assert "setup slack at the slow corner after floorplan is below zero: -1.689 ns" in capsys.readouterr().out


def test_stage_without_reports_is_no_verdict(tmp_path, capsys):
    bench = _flow_bench()
    with pytest.raises(SystemExit) as stop:
        bench.judge_stage(str(tmp_path), "floorplan")
    assert stop.value.code not in (0, None)
    assert "below zero" not in capsys.readouterr().out + str(stop.value.code)


def route_log(run):
    return os.path.join(str(run), "logs", TAIL, "5_2_route.log")


def test_known_route_passes(run):
    assert flowreport.route_passes(route_log(run)) == [4130, 592, 452, 7, 0]


def test_route_log_missing(run):
    os.remove(route_log(run))
    with pytest.raises(flowreport.ReportError, match="no detailed routing log"):
        flowreport.route_passes(route_log(run))


@pytest.mark.parametrize("old, new", [
    ("[INFO DRT-0199]   Number of violations = 7.", "[INFO DRT-0199]   Number of violations = seven."),
    ("[INFO DRT-0195] Start 2nd optimization iteration.", "[INFO DRT-0195] Start 5th optimization iteration."),
])
def test_route_log_garbled(run, old, new):
    path = route_log(run)
    with open(path) as handle:
        text = handle.read()
    assert old in text
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))
    with pytest.raises(flowreport.ReportError):
        flowreport.route_passes(path)
