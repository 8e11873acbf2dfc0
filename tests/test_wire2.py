import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import wire2  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "wire2")
CONFIG = "tests/cases/wire2/config.toml"
NOMINAL = os.path.join(CASES, "nominal")
DOUBLE = os.path.join(CASES, "double")


def table():
    out, markdown, problems = wire2.compare(NOMINAL, DOUBLE, CONFIG)
    return {tuple(line.split()[:2]): line for line in out}, out, markdown, problems


def test_rows_and_changes():
    lines, out, _, problems = table()
    assert problems == []
    assert lines[("buffer_edge", "tt")].endswith(" met")
    assert "+1.21 (+11.8%)" in lines[("buffer_edge", "tt")]
    assert lines[("buffer_edge", "ss_hot")].endswith("not met")
    assert "-1 (-4.5%)" in lines[("band_overlap", "ss_hot")]
    assert lines[("band_overlap", "ss_hot")].endswith("not met (nor with nominal wire)")
    assert lines[("supply_jitter", "ss_hot")].endswith("not met (stretch)")
    assert "SIGNOFF FAIL" in out[1] and "SIGNOFF OPEN" in out[0]


def test_missing_figures_are_printed():
    lines, _, markdown, _ = table()
    assert lines[("detector_resolution", "ss_hot")].split()[-1] == "missing"
    assert "300" in lines[("detector_resolution", "ss_hot")]
    # a row limited to tt that neither run printed
    assert lines[("power", "tt")].count("missing") == 4
    assert ("power", "ss_hot") not in lines
    assert sum(line.startswith("| detector_resolution |") for line in markdown) == 2


def test_proportional_step_ratio():
    lines, _, markdown, _ = table()
    assert lines[("tt", "112")].split()[-1] == "0.500"
    assert lines[("ss_hot", "96")].split()[-1] == "0.521"
    assert "| tt | 112 | 56 | 0.500 |" in markdown


def copy(tmp_path, name):
    target = tmp_path / name
    shutil.copytree(os.path.join(CASES, name), target)
    return target


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\nbuffer_edge,tt,1O.5,ps,schematic\n",
    "row,where,value,unit,netlist\nbuffer_edge,tt,10.5,ps\n",
    "row,where,figure,unit,netlist\nbuffer_edge,tt,10.5,ps,schematic\n",
    "row,where,value,unit,netlist\nbuffer_edge,tt,nan,ps,schematic\n",
    "",
])
def test_garbled_csv_fails(tmp_path, text):
    double = copy(tmp_path, "double")
    (double / "spec" / "values.csv").write_text(text)
    with pytest.raises(wire2.CompareError):
        wire2.compare(NOMINAL, str(double), CONFIG)


def test_nominal_factor_in_doubled_run_fails(tmp_path):
    double = copy(tmp_path, "double")
    header = double / "spec" / "osc" / "ss_hot" / "header.spice"
    header.write_text(header.read_text().replace("wire_double.sp", "wire_nominal.sp"))
    with pytest.raises(wire2.CompareError, match="osc/ss_hot/header.spice"):
        wire2.compare(NOMINAL, str(double), CONFIG)


def test_deck_with_nominal_factor_fails(tmp_path):
    double = copy(tmp_path, "double")
    (double / "spec" / "osc" / "tt" / "ring.sp").write_text('* ring\n.include "/x/signoff/wire_nominal.sp"\n')
    with pytest.raises(wire2.CompareError, match="ring.sp includes wire_nominal.sp"):
        wire2.compare(NOMINAL, str(double), CONFIG)


def test_missing_report_fails(tmp_path):
    double = copy(tmp_path, "double")
    (double / "report.json").unlink()
    with pytest.raises(wire2.CompareError, match="report"):
        wire2.compare(NOMINAL, str(double), CONFIG)


def test_missing_step_fails_after_table(tmp_path):
    double = copy(tmp_path, "double")
    (double / "spec" / "osc" / "ss_hot" / "command.log").write_text("cpu_s = 3\n")
    out, _, problems = wire2.compare(NOMINAL, str(double), CONFIG)
    assert problems == ["no prop_step_ppm at ss_hot in the doubled run"]
    assert any(line.split()[:4] == ["ss_hot", "96", "missing", "missing"] for line in out)


def run_main(monkeypatch, *arguments):
    monkeypatch.setattr(sys, "argv", ["wire2.py", *arguments])
    return wire2.main()


def test_table_only_writes_markdown(tmp_path, monkeypatch, capsys):
    markdown = tmp_path / "wire2.md"
    status = run_main(monkeypatch, "--table-only", "--nominal", NOMINAL, "--double", DOUBLE,
                      "--config", CONFIG, "--markdown", str(markdown))
    assert status == 0
    assert "| buffer_edge | ss_hot | at most 25 | 24 | 26 | +2 (+8.3%) | ps | not met |" in markdown.read_text()
    assert "buffer_edge" in capsys.readouterr().out


def test_no_nominal_run_fails(tmp_path, monkeypatch, capsys):
    status = run_main(monkeypatch, "--table-only", "--nominal", str(tmp_path / "none"), "--double", DOUBLE,
                      "--config", CONFIG, "--markdown", str(tmp_path / "wire2.md"))
    assert status == 1
    assert "no nominal sign-off run" in capsys.readouterr().err
    assert not (tmp_path / "wire2.md").exists()
