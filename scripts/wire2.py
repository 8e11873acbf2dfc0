#!/usr/bin/env python3
"""Sign-off with every wire load doubled, compared row by row with the nominal run."""
import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/coptra.toml"
CSV_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
WIRE_INCLUDE = re.compile(r"""(?im)^\s*\.include\s+["']?[^"'\n]*\bwire_(\w+)\.sp\b""")
DECK_SUFFIXES = (".sp", ".spice", ".cir")


class CompareError(RuntimeError):
    pass


# configuration

def load_config(path):
    """Corners and [[spec]] rows of a configuration, its includes followed."""
    corners, rows, seen = [], [], set()

    def read(name):
        full = os.path.normpath(os.path.join(ROOT, name))
        if full in seen:
            return
        seen.add(full)
        try:
            with open(full, "rb") as handle:
                table = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CompareError(f"cannot read the configuration {name}: {error}") from None
        includes = table.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            read(included)
        corners.extend(table.get("corner", []))
        rows.extend(table.get("spec", []))

    read(path)
    if not corners or not rows:
        raise CompareError(f"{path} and its includes hold no corner or no [[spec]] row")
    for row in rows:
        if "." not in row.get("figure", ""):
            raise CompareError(f"the [[spec]] row {row.get('name')!r} has no figure BENCH.NAME")
    return corners, rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) or "no limit"


def judge(row, value):
    """met, not met or missing, with stretch rows marked."""
    if value is None:
        return "missing"
    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    word = "met" if met else "not met"
    return word + " (stretch)" if row.get("stretch") else word


def number(value):
    return "missing" if value is None else f"{value:.5g}"


# run folders

def read_values(folder):
    """(row, where) to value from a run folder's spec/values.csv, in the file's order."""
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise CompareError(f"{path} does not exist")
    values = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != CSV_HEADER:
        raise CompareError(f"{path}: the first line is not {','.join(CSV_HEADER)}")
    for index, line in enumerate(lines[1:], start=2):
        if len(line) != len(CSV_HEADER):
            raise CompareError(f"{path}:{index}: {len(line)} fields, not {len(CSV_HEADER)}")
        row, where, value = line[:3]
        try:
            parsed = float(value)
        except ValueError:
            raise CompareError(f"{path}:{index}: the value {value!r} is not a number") from None
        if not math.isfinite(parsed):
            raise CompareError(f"{path}:{index}: the value {value!r} is not finite")
        key = (row, where)
        # a figure printed more than once keeps every value, numbered
        count = 2
        while key in values:
            key = (row, f"{where} #{count}")
            count += 1
        values[key] = parsed
    return values


def read_verdict(folder):
    path = os.path.join(folder, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except (OSError, ValueError) as error:
        raise CompareError(f"no sign-off report in {folder}: {error}") from None
    if "verdict" not in report:
        raise CompareError(f"{path} holds no verdict")
    return report.get("name", "?"), report["verdict"]


def read_figures(path):
    """Every 'name = number' line of a bench's log, as name to a list of values."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                figures.setdefault(match[1], []).append(float(match[2]))
            except ValueError:
                continue
    return figures


def bench_figure(folder, bench, where, name):
    path = os.path.join(folder, "spec", bench, where, "command.log")
    if not os.path.isfile(path):
        return None
    values = read_figures(path).get(name)
    return values[-1] if values else None


def wire_settings(folder, expected):
    """Check that every header and deck of a run reads the expected wire setting; returns the headers seen."""
    spec = os.path.join(folder, "spec")
    headers, wrong = 0, []
    for base, _, names in os.walk(spec):
        for name in names:
            if not name.endswith(DECK_SUFFIXES):
                continue
            path = os.path.join(base, name)
            with open(path, errors="replace") as handle:
                text = handle.read()
            settings = set(WIRE_INCLUDE.findall(text))
            if name == "header.spice":
                headers += 1
                if expected not in settings:
                    wrong.append(f"{os.path.relpath(path, folder)} does not include wire_{expected}.sp")
            if settings - {expected}:
                others = ", ".join(f"wire_{setting}.sp" for setting in sorted(settings - {expected}))
                wrong.append(f"{os.path.relpath(path, folder)} includes {others}")
    if not headers:
        raise CompareError(f"{folder} holds no run header (spec/BENCH/POINT/header.spice)")
    if wrong:
        raise CompareError(f"{folder} is not the {expected} wire setting throughout: " + "; ".join(wrong[:5])
                           + (f"; and {len(wrong) - 5} more" if len(wrong) > 5 else ""))
    return headers


# comparison

def table_rows(rows, corners, nominal, double):
    """One line for every row and place of either run, and for every row and corner that neither has."""
    lines = []
    for row in rows:
        name = row["name"]
        found = list(dict.fromkeys(where for values in (nominal, double) for row_name, where in values if row_name == name))
        expected = [corner for corner in row.get("corners", corners)
                    if not any(where == corner or where.startswith(corner + " ") for where in found)]
        for where in expected + found:
            lines.append((row, where, nominal.get((name, where)), double.get((name, where))))
    return lines


def change_text(before, after):
    if before is None or after is None:
        return "missing"
    text = f"{after - before:+.4g}"
    if before:
        text += f" ({(after - before) / abs(before) * 100:+.1f}%)"
    return text


def status_text(row, before, after):
    status = judge(row, after)
    if judge(row, before).startswith("not met") and status != "missing":
        status += " (nor with nominal wire)"
    return status


def compare(nominal_folder, double_folder, config):
    corners, rows = load_config(config)
    corners = [corner["name"] for corner in corners]
    for folder in (nominal_folder, double_folder):
        if not os.path.isdir(folder):
            raise CompareError(f"there is no run folder {folder}")
    nominal_headers = wire_settings(nominal_folder, "nominal")
    double_headers = wire_settings(double_folder, "double")
    verdicts = [read_verdict(nominal_folder), read_verdict(double_folder)]
    nominal, double = read_values(nominal_folder), read_values(double_folder)

    steps = []
    for corner in corners:
        before = bench_figure(nominal_folder, "osc", corner, "prop_step_ppm")
        after = bench_figure(double_folder, "osc", corner, "prop_step_ppm")
        ratio = after / before if before and after is not None else None
        steps.append((corner, before, after, ratio))
    lines = table_rows(rows, corners, nominal, double)

    out = [f"Nominal run {nominal_folder}: SIGNOFF {verdicts[0][1]} ({verdicts[0][0]}), "
           f"{nominal_headers} run headers with wire_nominal.sp",
           f"Doubled run {double_folder}: SIGNOFF {verdicts[1][1]} ({verdicts[1][0]}), "
           f"{double_headers} run headers with wire_double.sp", ""]
    markdown = ["## Proportional step per LSB", "",
                "| Corner | Nominal wire (ppm) | Doubled wire (ppm) | Ratio |", "|---|---|---|---|"]
    out += ["Proportional step per LSB (osc prop_step_ppm)",
            f"{'corner':10} {'nominal':>10} {'double':>10} {'ratio':>7}"]
    for corner, before, after, ratio in steps:
        shown = "missing" if ratio is None else f"{ratio:.3f}"
        out.append(f"{corner:10} {number(before):>10} {number(after):>10} {shown:>7}")
        markdown.append(f"| {corner} | {number(before)} | {number(after)} | {shown} |")

    out += ["", f"{'row':24} {'where':28} {'limit':24} {'nominal':>10} {'double':>10} {'change':>18} {'unit':5} status"]
    markdown += ["", "## Rows", "",
                 "| Row | Corner | Limit | Nominal wire | Doubled wire | Change | Unit | Doubled wire meets it |",
                 "|---|---|---|---|---|---|---|---|"]
    for row, where, before, after in lines:
        status, change, unit = status_text(row, before, after), change_text(before, after), row.get("unit", "")
        out.append(f"{row['name']:24} {where:28} {limit_text(row):24} {number(before):>10} {number(after):>10} "
                   f"{change:>18} {unit:5} {status}")
        markdown.append(f"| {row['name']} | {where} | {limit_text(row)} | {number(before)} | {number(after)} | "
                        f"{change} | {unit} | {status} |")

    problems = [f"no prop_step_ppm at {corner} in the {'nominal' if before is None else 'doubled'} run"
                for corner, before, after, _ in steps if before is None or after is None]
    return out, markdown, problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", default="build/signoff/coptra-nominal", help="folder of a nominal sign-off run")
    parser.add_argument("--double", default="build/signoff/coptra-double", help="folder of the doubled sign-off run")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--table-only", action="store_true", help="compare the two folders, run nothing")
    parser.add_argument("--markdown", default="build/wire2.md")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args()
    os.chdir(ROOT)

    if not os.path.isfile(os.path.join(args.nominal, "spec", "values.csv")):
        print(f"wire2: no nominal sign-off run in {args.nominal}; run 'make signoff' or give --nominal", file=sys.stderr)
        return 1

    # the nominal folder is checked before the hour-long run, not after it
    try:
        wire_settings(args.nominal, "nominal")
        read_verdict(args.nominal)
        read_values(args.nominal)
    except CompareError as error:
        print(f"wire2: {error}", file=sys.stderr)
        return 1

    status = 0
    if not args.table_only:
        command = [args.signoff, "run", args.config, "-D", "wire=double"]
        if os.path.abspath(args.double) != os.path.abspath("build/signoff/coptra-double"):
            command += ["--out", args.double]
        print(" ".join(command), flush=True)
        status = subprocess.run(command).returncode
        print(flush=True)

    try:
        out, markdown, problems = compare(args.nominal, args.double, args.config)
    except CompareError as error:
        print(f"wire2: {error}", file=sys.stderr)
        return 1
    print("\n".join(out))
    os.makedirs(os.path.dirname(os.path.abspath(args.markdown)), exist_ok=True)
    with open(args.markdown, "w") as handle:
        handle.write("# Doubled wire load\n\n" + "".join(f"- {line}\n" for line in out[:2]) + "\n"
                     + "\n".join(markdown) + "\n")
    for problem in problems:
        print(f"wire2: {problem}", file=sys.stderr)
    if status:
        print(f"wire2: signoff ended with exit status {status}", file=sys.stderr)
    return 1 if problems or status else 0


if __name__ == "__main__":
    sys.exit(main())
