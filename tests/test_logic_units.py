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


# the last design with every product formed in one cycle at 64 bits,
# written by scripts/rtl_reference.py
REFERENCES = os.path.join(ROOT, "tests", "rtl", "reference")


def reference_source(tmp_path, module):
    path = os.path.join(REFERENCES, f"{module}_reference.sv")
    assert os.path.isfile(path), f"no reference for {module}"
    with open(path) as handle:
        assert len(re.findall(rf"^module {module}_reference ", handle.read(), re.M)) == 1
    return path


def run_equivalence(tmp_path, bench, module):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the logic's unit benches")
    image = str(tmp_path / "equivalence.vvp")
    sources = [reference_source(tmp_path, module), os.path.join(ROOT, "rtl", f"{module}.sv"),
               os.path.join(ROOT, "tests", "rtl", bench)]
    subprocess.run(["iverilog", "-g2012", "-o", image, *sources], check=True, capture_output=True, text=True)
    ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=300)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    results = dict((name, int(value)) for name, value in re.findall(r"^(\w+) = (-?\d+)$", ran.stdout, re.M))
    assert "mismatches" in results, ran.stdout
    return results, ran.stdout


def test_gain_calc_matches_reference(tmp_path):
    # random, clamped and extreme operands; done 18 cycles after the
    # reference's when the third count comes after the gains, as in a search
    results, log = run_equivalence(tmp_path, "gain_calc_equivalence_tb.sv", "gain_calc")
    assert results["mismatches"] == 0, log
    assert results["cases"] == 4000
    assert results["done_after_finish"] == 41
    # enough cases of each kind that the comparison means something
    assert results["failed_cases"] > 500 and results["unclamped"] > 200
    assert results["early_finishes"] > 500 and results["restarts"] > 200


def test_code_table_matches_reference(tmp_path):
    # the refresh ends seven cycles after the reference's, well within the
    # 256 cycles between refreshes
    results, log = run_equivalence(tmp_path, "code_table_equivalence_tb.sv", "code_table")
    assert results["mismatches"] == 0, log
    assert results["refreshes"] == 6000
    assert results["busy_cycles"] == 62
    assert results["entries_moved"] > 5000


def test_equivalence_bench_catches_a_wrong_rounding(tmp_path):
    # a rounding constant one off in the table's shift must show up
    source = open(os.path.join(ROOT, "rtl", "code_table.sv")).read()
    broken, count = re.subn(r"33'd32768", "33'd32767", source)
    assert count == 1
    folder = tmp_path / "rtl"
    folder.mkdir()
    (folder / "code_table.sv").write_text(broken)
    image = str(tmp_path / "broken.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image, reference_source(tmp_path, "code_table"),
                    str(folder / "code_table.sv"), os.path.join(ROOT, "tests", "rtl", "code_table_equivalence_tb.sv")],
                   check=True, capture_output=True, text=True)
    ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=300)
    mismatches = re.search(r"^mismatches = (\d+)$", ran.stdout, re.M)
    assert mismatches is not None and int(mismatches.group(1)) > 0
