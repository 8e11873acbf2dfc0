#!/usr/bin/env python3
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from coptra import flowreport, spice  # noqa: E402

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
CONFIG = os.path.join(ROOT, "flow", "config.mk")
# the whole route of make flow-full takes hours
TIMEOUT_S = 6 * 60 * 60


def main():
    base = os.environ.get("SIGNOFF_DIR")
    work_home = os.path.join(base, "flow") if base else spice.run_folder("flow")
    os.makedirs(work_home, exist_ok=True)
    for stale in ("logs", "reports", "results", "objects"):
        subprocess.run(["rm", "-rf", os.path.join(work_home, stale)], check=True)

    # yosys and abc keep their scratch files in the run folder, not under /tmp
    scratch = os.path.join(work_home, "tmp")
    os.makedirs(scratch, exist_ok=True)
    env = dict(os.environ, TMPDIR=scratch, FLOW_HOME=FLOW_HOME)

    log_path = os.path.join(work_home, "flow.log")
    # Unbuffered output for every tool of the flow. In the sign-off run at
    # commit c2d421c Yosys waited on yosys-abc's output while yosys-abc waited
    # on its input, a stall put down to ABC not flushing its prompts into the
    # pipe; it was seen once in nine runs, and that this prevents it is not shown.
    command = ["stdbuf", "-o0", "-e0", "make", "-C", FLOW_HOME, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}", "finish"]
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise SystemExit(f"the flow did not end within {TIMEOUT_S} s (see {log_path})")
    if done.returncode != 0:
        raise SystemExit(f"the flow failed with exit code {done.returncode} (see {log_path})")

    try:
        figures = flowreport.summary(work_home)
    except flowreport.ReportError as error:
        raise SystemExit(f"flow reports: {error}")

    passes = os.environ.get("DETAILED_ROUTE_END_ITERATION", "1, from flow/config.mk")
    print(f"detailed routing ended after at most {passes} passes")
    # worst over the slow and the fast corner, at the corner named
    print(f"worst setup path at corner {figures['setup_corner']}, worst hold path at corner {figures['hold_corner']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    # detailed routing's DRC count plus check_antennas' violating nets; an
    # unrouted net stops the flow's routing step, so it fails the bench above
    print(f"drc_violations = {figures['drc_violations']}")
    print(f"antenna_violations = {figures['antenna_violations']}")
    print(f"violations = {figures['violations']}")
    print(f"cells = {figures['cells']}")
    print(f"area_um2 = {figures['area_um2']:.1f}")
    # fast corner, the flow's default activity
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
