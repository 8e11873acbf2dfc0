#!/usr/bin/env python3
import argparse
import os
import signal
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from coptra import flowreport, spice  # noqa: E402

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
CONFIG = os.path.join(ROOT, "flow", "config.mk")
# a stall watch stops a hung step long before this
TIMEOUT_S = 6 * 60 * 60
# Yosys and yosys-abc have been seen to wait on each other through their pipe
# with no CPU time used (design notes, "Synthesis stall in ABC"). A
# healthy step of the flow never goes this long without using CPU time, so a
# synthesis that does is stopped and run again from its start, at most
# SYNTH_TRIES times in all; a stall in any later step fails the bench. The
# processes of a stalled tree go into the flow's log before it is stopped.
STALL_S = 120
SYNTH_TRIES = 5
POLL_S = 10
# In the stalled runs Yosys had read ABC's end marker in one piece with the
# empty line that ABC echoes before it, and in a traced healthy run the two
# came in separate reads, so a marker that does not begin a read is missed. Synthesis runs on one CPU, so that the empty
# line's write wakes Yosys on the CPU that ABC is using and Yosys reads it
# before ABC writes the marker (not yet shown in a sign-off run). The two take
# turns, and a pinned synthesis took the same 45 s outside sign-off.
SYNTH_CPU = max(os.sched_getaffinity(0))


def main():
    parser = argparse.ArgumentParser()
    # A short run stops after the stage named and judges its setup slack at the
    # slow corner only, so that a budget typed wrong is caught in minutes.
    parser.add_argument("--until", choices=sorted(flowreport.STAGES))
    args = parser.parse_args()

    name = f"flow_{args.until}" if args.until else "flow"
    base = os.environ.get("SIGNOFF_DIR")
    work_home = os.path.join(base, name) if base else spice.run_folder(name)
    os.makedirs(work_home, exist_ok=True)
    for stale in ("logs", "reports", "results", "objects"):
        subprocess.run(["rm", "-rf", os.path.join(work_home, stale)], check=True)

    # yosys and abc keep their scratch files in the run folder, not under /tmp
    scratch = os.path.join(work_home, "tmp")
    os.makedirs(scratch, exist_ok=True)
    env = dict(os.environ, TMPDIR=scratch, FLOW_HOME=FLOW_HOME)

    log_path = os.path.join(work_home, "flow.log")
    make = ["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}"]
    stalls = 0
    with open(log_path, "w") as log:
        for _ in range(SYNTH_TRIES):
            outcome = run_guarded(["taskset", "-c", str(SYNTH_CPU)] + make + ["synth"], log, env)
            if outcome != "stalled":
                break
            stalls += 1
            log.write(f"\n*** synthesis used no CPU time for {STALL_S} s: stopped, run again from its start\n")
            log.flush()
            subprocess.run(make + ["clean_synth"], stdout=log, stderr=subprocess.STDOUT, env=env, check=True)
        if outcome == "stalled":
            raise SystemExit(f"synthesis stalled in all {SYNTH_TRIES} tries (see {log_path})")
        if outcome == 0:
            target = "finish"
            if args.until:
                # the stage's own result, so that the steps after its timing report are skipped
                results, = flowreport.folders(work_home, kinds=("results",))
                target = os.path.join(results, flowreport.STAGES[args.until][0])
            outcome = run_guarded(make + [target], log, env)
    if outcome == "stalled":
        raise SystemExit(f"the flow used no CPU time for {STALL_S} s after synthesis (see {log_path})")
    if outcome == "timeout":
        raise SystemExit(f"the flow did not end within {TIMEOUT_S} s (see {log_path})")
    if outcome != 0:
        raise SystemExit(f"the flow failed with exit code {outcome} (see {log_path})")
    print(f"synthesis_stalls = {stalls}")
    if args.until:
        judge_stage(work_home, args.until)
        return

    try:
        figures = flowreport.summary(work_home)
    except flowreport.ReportError as error:
        raise SystemExit(f"flow reports: {error}")

    logs, = flowreport.folders(work_home, kinds=("logs",))
    try:
        passes = flowreport.route_passes(os.path.join(logs, "5_2_route.log"))
    except flowreport.ReportError as error:
        raise SystemExit(f"flow reports: {error}")
    print(f"route_passes = {len(passes)}")
    print("violations after each detailed routing pass: " + " ".join(str(count) for count in passes))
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


def judge_stage(work_home, stage):
    try:
        slack_ns = flowreport.stage_setup(work_home, stage)
    except flowreport.ReportError as error:
        raise SystemExit(f"flow reports: {error}")
    print(f"setup_slack_ns = {slack_ns:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    if slack_ns < 0:
        print(f"setup slack at the slow corner after {stage} is below zero: {slack_ns:.3f} ns")
        sys.exit(1)
    print(f"setup slack at the slow corner after {stage} is met: {slack_ns:.3f} ns")


def tree_cpu_ticks(pid):
    """CPU ticks used so far by a process and every descendant, reaped ones included."""
    children = {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/stat") as stat:
                fields = stat.read().rsplit(")", 1)[1].split()
        except OSError:
            continue
        children.setdefault(int(fields[1]), []).append((int(entry), fields))
    total, pending = 0, [pid]
    try:
        with open(f"/proc/{pid}/stat") as stat:
            fields = stat.read().rsplit(")", 1)[1].split()
        total += sum(int(f) for f in fields[11:15])
    except OSError:
        return None
    while pending:
        for child, fields in children.get(pending.pop(), []):
            total += sum(int(f) for f in fields[11:15])
            pending.append(child)
    return total


def run_guarded(command, log, env):
    """Run one make target of the flow: its exit code, "stalled" or "timeout"."""
    process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=env, start_new_session=True)
    started = time.monotonic()
    last_ticks, last_change = tree_cpu_ticks(process.pid), started
    while True:
        try:
            return process.wait(timeout=POLL_S)
        except subprocess.TimeoutExpired:
            pass
        now = time.monotonic()
        ticks = tree_cpu_ticks(process.pid)
        if ticks != last_ticks:
            last_ticks, last_change = ticks, now
        if now - last_change > STALL_S or now - started > TIMEOUT_S:
            log.flush()
            subprocess.run(["ps", "-o", "pid,ppid,stat,wchan:24,etimes,time,args", "-g", str(process.pid)],
                           stdout=log, stderr=subprocess.STDOUT)
            log.flush()
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return "stalled" if now - last_change > STALL_S else "timeout"


if __name__ == "__main__":
    main()
