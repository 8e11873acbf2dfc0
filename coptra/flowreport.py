"""Figures of the OpenROAD flow's runs, read from the flow's own reports and metrics."""
import json
import os
import re

DESIGN = "coptra_ctrl"
PLATFORM = "asap7"
PHYSICAL = ("fill", "tap", "endcap")


class ReportError(RuntimeError):
    pass


def folders(work_home, variant="base", kinds=("logs", "reports")):
    """Logs and reports folders of one flow run under work_home."""
    tail = os.path.join(PLATFORM, DESIGN, variant)
    return tuple(os.path.join(work_home, kind, tail) for kind in kinds)


def metrics(path):
    """A stage's metrics file as a dict; a missing or unreadable file is an error."""
    if not os.path.isfile(path):
        raise ReportError(f"no metrics file {path}")
    try:
        with open(path) as handle:
            table = json.load(handle)
    except (OSError, ValueError) as error:
        raise ReportError(f"unreadable metrics file {path}: {error}") from error
    if not isinstance(table, dict):
        raise ReportError(f"metrics file {path} holds no table")
    return table


def number(table, key, source):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{source} has no number for {key}")
    return float(value)


def sections(text, stage):
    """Sections of one stage's report_metrics file, by title without the stage's name."""
    parts = re.split(r"^=+\n(.*)\n-+\n", text, flags=re.MULTILINE)
    found = {}
    for title, body in zip(parts[1::2], parts[2::2]):
        if title.startswith(stage + " "):
            found[title[len(stage) + 1:]] = body
    return found


def path_slacks(body, title):
    """Corner and slack (ps) of each path that report_checks printed, one a path group."""
    paths = re.split(r"^Startpoint: ", body, flags=re.MULTILINE)[1:]
    found = []
    for path in paths:
        corner = re.findall(r"^Corner: (\S+)", path, flags=re.MULTILINE)
        slack = re.findall(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)", path, flags=re.MULTILINE)
        if len(corner) != 1 or len(slack) != 1:
            raise ReportError(f"a path in section '{title}' has no single corner and slack")
        found.append((corner[0], float(slack[0])))
    if not found:
        raise ReportError(f"section '{title}' holds no path")
    return found


def power_total(body, corner):
    """Total power (W) of one corner in the report_power section."""
    blocks = re.split(r"^Corner: (\S+)\s*$", body, flags=re.MULTILINE)
    for name, block in zip(blocks[1::2], blocks[2::2]):
        if name != corner:
            continue
        match = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", block, flags=re.MULTILINE)
        if not match:
            break
        try:
            return float(match.group(1))
        except ValueError:
            break
    raise ReportError(f"no total power for corner {corner} in the report_power section")


def drc_count(path):
    """Violations listed in detailed routing's DRC report (an empty file is a clean route)."""
    if not os.path.isfile(path):
        raise ReportError(f"no detailed routing DRC report {path}")
    with open(path) as handle:
        text = handle.read()
    return len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))


def route_passes(path):
    """Violations after each pass of detailed routing, in order, from the route step's log."""
    if not os.path.isfile(path):
        raise ReportError(f"no detailed routing log {path}")
    with open(path) as handle:
        text = handle.read()
    starts = re.findall(r"^\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) .*iteration\.$", text, flags=re.MULTILINE)
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", text, flags=re.MULTILINE)
    if not starts or len(starts) != len(counts):
        raise ReportError(f"{len(starts)} detailed routing passes started and {len(counts)} ended in {path}")
    if [int(index) for index in starts] != list(range(len(starts))):
        raise ReportError(f"detailed routing passes out of order in {path}")
    return [int(count) for count in counts]


# last result, metrics file, metrics stage and report of each stage that a
# short run can end at
STAGES = {
    "floorplan": ("2_1_floorplan.odb", "2_1_floorplan.json", "floorplan", "2_floorplan_final.rpt", "floorplan final"),
    "place": ("3_5_place_dp.odb", "3_5_place_dp.json", "detailedplace", "3_detailed_place.rpt", "detailed place"),
}


def time_unit(logs):
    # the flow writes the platform's units with the floorplan's metrics
    units = metrics(os.path.join(logs, "2_1_floorplan.json"))
    if units.get("run__flow__platform__time_units") != "1ps":
        raise ReportError("the flow's time unit is not 1ps")


def stage_setup(work_home, stage, corner="slow"):
    """Worst setup slack (ns) at one corner after a stage before routing."""
    _, metrics_name, metrics_stage, report_name, title_stage = STAGES[stage]
    logs, reports = folders(work_home)
    time_unit(logs)
    table = metrics(os.path.join(logs, metrics_name))
    setup_ps = number(table, f"{metrics_stage}__timing__setup__ws", f"{stage} metrics")

    report_path = os.path.join(reports, report_name)
    if not os.path.isfile(report_path):
        raise ReportError(f"no {stage} report {report_path}")
    with open(report_path) as handle:
        found = sections(handle.read(), title_stage)
    title = "report_checks -path_delay max"
    if title not in found:
        raise ReportError(f"{stage} report has no section '{title}'")

    # the metric is the worst over every corner, and its path must be the named corner's
    worst_corner, slack = min(path_slacks(found[title], title), key=lambda path: path[1])
    if abs(setup_ps - slack) > 0.5:
        raise ReportError(f"setup slack {setup_ps} ps in the {stage} metrics against {slack} ps in the report")
    if worst_corner != corner:
        raise ReportError(f"the worst setup path after {stage} is at corner {worst_corner}, not {corner}")
    return setup_ps / 1000


def summary(work_home, power_corner="fast"):
    """Figures of the routed design: slack in ns, area in um2, power in mW."""
    logs, reports = folders(work_home)
    final = metrics(os.path.join(logs, "6_report.json"))
    route = metrics(os.path.join(logs, "5_2_route.json"))

    report_path = os.path.join(reports, "6_finish.rpt")
    if not os.path.isfile(report_path):
        raise ReportError(f"no final report {report_path}")
    with open(report_path) as handle:
        found = sections(handle.read(), "finish")
    for title in ("report_checks -path_delay max", "report_checks -path_delay min", "report_power"):
        if title not in found:
            raise ReportError(f"final report has no section '{title}'")

    time_unit(logs)
    setup_ps = number(final, "finish__timing__setup__ws", "final metrics")
    hold_ps = number(final, "finish__timing__hold__ws", "final metrics")

    # the metrics give the worst over both corners, and the paths name the corner
    worst = {}
    for name, metric, title in (("setup", setup_ps, "report_checks -path_delay max"),
                                ("hold", hold_ps, "report_checks -path_delay min")):
        corner, slack = min(path_slacks(found[title], title), key=lambda path: path[1])
        if abs(metric - slack) > 0.5:
            raise ReportError(f"{name} slack {metric} ps in the metrics against {slack} ps in the report")
        worst[name] = corner

    drc = drc_count(os.path.join(reports, "5_route_drc.rpt"))
    drc_metric = number(route, "detailedroute__route__drc_errors", "route metrics")
    if drc != int(drc_metric):
        raise ReportError(f"{drc} violations in the DRC report against {drc_metric:g} in the route metrics")
    antennas = int(number(route, "detailedroute__antenna__violating__nets", "route metrics"))

    # the standard-cell count holds every class but fill; tap cells are physical only
    prefix = "finish__design__instance__count__class:"
    classes = {key[len(prefix):]: number(final, key, "final metrics") for key in final if key.startswith(prefix)}
    if not any("fill" in name for name in classes):
        raise ReportError("the final metrics give no count of fill cells")
    stdcell = number(final, "finish__design__instance__count__stdcell", "final metrics")
    if sum(count for name, count in classes.items() if "fill" not in name) != stdcell:
        raise ReportError("the cell classes other than fill do not add up to the standard-cell count")
    cells = sum(count for name, count in classes.items() if not any(kind in name for kind in PHYSICAL))

    return {
        "setup_slack_ns": setup_ps / 1000,
        "setup_corner": worst["setup"],
        "hold_corner": worst["hold"],
        "hold_slack_ns": hold_ps / 1000,
        "drc_violations": drc,
        "antenna_violations": antennas,
        "violations": drc + antennas,
        "cells": int(cells),
        "area_um2": number(final, "finish__design__instance__area__stdcell", "final metrics"),
        "power_mw": power_total(found["report_power"], power_corner) * 1e3,
    }
