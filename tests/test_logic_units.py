import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_bench(tmp_path, bench, *modules):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the logic's unit benches")
    image = str(tmp_path / "bench.vvp")
    sources = [os.path.join(ROOT, "rtl", f"{name}.sv") for name in modules]
    subprocess.run(["iverilog", "-g2012", "-o", image, *sources, os.path.join(ROOT, "tests", "rtl", bench)],
                   check=True, capture_output=True, text=True)
    ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=60)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return dict((name, int(value)) for name, value in re.findall(r"^(\w+) = (\d+)$", ran.stdout, re.M))


def test_gain_calc_worked_example(tmp_path):
    # Loop logic, section "Gains and integral start": the first search after reset,
    # so the integral start must take the band step just measured (578), not the
    # reset value (512, which gives 271)
    results = run_bench(tmp_path, "gain_calc_tb.sv", "gain_calc")
    assert results == {"failed": 0, "coarse": 578, "beta_acq": 4, "alpha_acq": 21, "beta_track": 1,
                       "alpha_track": 2, "integ_start": 240}
