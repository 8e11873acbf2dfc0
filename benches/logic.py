#!/usr/bin/env python3
import glob
import json
import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COCOTB = os.path.join(ROOT, "tests", "cocotb")
BLOCKS = [os.path.join(ROOT, "tests", "cases", "blocks_tt.json"),
          os.path.join(ROOT, "tests", "cases", "blocks_nominal.json")]

CASES = ["filter", "unreachable_high", "unreachable_low", "top_band", "first_search", "calibration", "relock",
         "drift_switch", "drift", "frequency_step"]


def blocks_file():
    for path in BLOCKS:
        if os.path.isfile(path):
            return path
    raise SystemExit("no block parameters: " + ", ".join(BLOCKS))


def sources():
    files = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    packages = [path for path in files if path.endswith("_pkg.sv")]
    return packages + [path for path in files if path not in packages] + [os.path.join(COCOTB, "logic_top.sv")]


def summary(results_path, expected):
    """Case lines and the failure count; a missing or unreadable case is a failure of the bench."""
    with open(results_path) as handle:
        results = json.load(handle)
    names = [case["name"] for case in results["cases"]]
    missing = [name for name in expected if not any(case == name or case.startswith(name + ":") for case in names)]
    if missing:
        raise SystemExit("cases without a result: " + ", ".join(missing))
    lines = []
    failures = misses = 0
    for case in results["cases"]:
        if not isinstance(case.get("passed"), bool) or not isinstance(case.get("listed", False), bool):
            raise SystemExit(f"case {case.get('name')} has no verdict")
        listed = case.get("listed", False)
        if listed:
            misses += not case["passed"]
        else:
            failures += not case["passed"]
        verdict = "pass" if case["passed"] else "MISS" if listed else "FAIL"
        lines.append(f"{verdict}  {case['name']}: {case['detail']}")
    return lines, failures, misses


def main():
    from cocotb_tools.runner import get_runner

    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "runs")
    folder = os.path.join(base, "logic")
    os.makedirs(folder, exist_ok=True)
    results_path = os.path.join(folder, "results.json")
    if os.path.exists(results_path):
        os.remove(results_path)

    # the runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [ROOT, COCOTB]
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel="logic_top", build_dir=folder, build_args=["-g2012"],
                 always=True, log_file=os.path.join(folder, "build.log"))
    runner.test(test_module="logic_cases", hdl_toplevel="logic_top", build_dir=folder, test_dir=COCOTB,
                extra_env={"LOGIC_RESULTS": results_path, "LOGIC_BLOCKS": blocks_file()},
                results_xml=os.path.join(folder, "results.xml"), log_file=os.path.join(folder, "sim.log"))
    cpu = sum(getattr(resource.getrusage(who), field)
              for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN) for field in ("ru_utime", "ru_stime"))

    if not os.path.isfile(results_path):
        raise SystemExit(f"the simulation wrote no results (see {folder}/sim.log)")
    lines, failures, misses = summary(results_path, CASES)
    print(f"blocks: {os.path.relpath(blocks_file(), ROOT)}")
    for line in lines:
        print(line)
    print(f"failures = {failures}")
    # known misses of the specification's relock time, judged by the model bench's relock row
    print(f"listed_misses = {misses}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
