#!/usr/bin/env python3
"""The logic bench in copies of the project, each with one deliberate test bug applied.

It shows which cases of the logic bench catch each bug, and fails when a case
named in BUGS does not catch its bug. It is not part of sign-off, whose
configuration carries its own logic fault. Each copy and its run lie in
build/runs/logic_faults/<bug>/.
"""
import concurrent.futures
import json
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# each bug and the cases that must catch it
BUGS = {
    "band_search_reversed": ("unreachable_high", "unreachable_low"),
    "band_search_no_failure_rules": ("unreachable_high", "unreachable_low"),
    "band_search_middle_half_inverted": ("calibration",),
}


def copy_project(folder):
    """The project's tracked files as they stand in the working tree."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    for name in listed.stdout.decode().split("\0"):
        if not name or not os.path.isfile(os.path.join(ROOT, name)):
            continue
        target = os.path.join(folder, name)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        shutil.copy2(os.path.join(ROOT, name), target)


def run(bug):
    """Verdicts by case of the logic bench in a copy with the bug applied."""
    base = os.path.join(ROOT, "build", "runs", "logic_faults", bug)
    shutil.rmtree(base, ignore_errors=True)
    copy = os.path.join(base, "project")
    copy_project(copy)
    with open(os.path.join(ROOT, "tests", "faults", f"{bug}.patch")) as patch:
        applied = subprocess.run(["patch", "-p1", "--batch", "--no-backup-if-mismatch"], cwd=copy, stdin=patch,
                                 capture_output=True, text=True)
    if applied.returncode != 0:
        return bug, None, f"patch failed: {applied.stdout}{applied.stderr}"
    bench = subprocess.run([sys.executable, "benches/logic.py"], cwd=copy, capture_output=True, text=True,
                           env={**os.environ, "SIGNOFF_DIR": os.path.join(base, "run")})
    with open(os.path.join(base, "bench.log"), "w") as log:
        log.write(bench.stdout + bench.stderr)
    # the cases as the bench records them; a listed case is a known miss, never a catch
    results = os.path.join(base, "run", "logic", "results.json")
    if not os.path.isfile(results):
        return bug, None, f"the bench recorded no cases (exit {bench.returncode}, see {base}/bench.log)"
    with open(results) as handle:
        cases = json.load(handle)["cases"]
    verdicts = {case["name"]: "pass" if case["passed"] else "MISS" if case.get("listed") else "FAIL"
                for case in cases}
    return bug, verdicts, ""


def main():
    with concurrent.futures.ThreadPoolExecutor(len(BUGS)) as pool:
        outcomes = list(pool.map(run, list(BUGS)))
    status = 0
    for bug, verdicts, problem in outcomes:
        if verdicts is None:
            print(f"{bug}: no verdict, {problem}")
            status = 1
            continue
        caught = [name for name, verdict in verdicts.items() if verdict == "FAIL"]
        missed = [name for name in BUGS[bug] if verdicts.get(name) != "FAIL"]
        print(f"{bug}: caught by {', '.join(caught) if caught else 'no case'}")
        if missed:
            print(f"{bug}: NOT caught by {', '.join(missed)}")
            status = 1
    print("logic faults: " + ("every bug caught where it must be" if status == 0
                              else "a bug is not caught where it must be"))
    return status


if __name__ == "__main__":
    sys.exit(main())
