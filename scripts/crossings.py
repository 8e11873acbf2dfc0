#!/usr/bin/env python3
"""The block benches at the crossings of process, supply, temperature and passives that the corners leave out."""
import argparse
import concurrent.futures
import dataclasses
import importlib.util
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wire2 import CompareError, judge, limit_text, load_config, number, read_figures  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/coptra.toml"
OUT = "build/crossings"


@dataclasses.dataclass
class Crossing:
    name: str
    about: str
    base: str
    changes: dict


CROSSINGS = [
    Crossing("ss_cold", "slow transistors at -40 °C and 0.665 V", "ss_hot", {"temp": -40, "vdd": 0.665}),
    Crossing("ff_hot", "fast transistors at 125 °C and 0.665 V", "ff_cold", {"temp": 125, "vdd": 0.665}),
    Crossing("ss_small_passives", "slow transistors with passives at -20%", "ss_hot", {"cscale": 0.8, "rscale": 0.8}),
    Crossing("ff_large_passives", "fast transistors with passives at +20%", "ff_cold", {"cscale": 1.2, "rscale": 1.2}),
]

# longest first, so that the pool ends together
BENCHES = ["osc", "restart", "divider", "bbpd", "buffer"]

KEY_FIGURES = {
    "osc": ["f_min_ghz", "f_max_ghz", "uncovered_mhz", "band_overlap_pct", "integ_step_ppm", "prop_step_ppm",
            "integ_carry_min_ratio", "integ_carry_max_ratio", "settle_ppm", "osc_settled_ppm", "sij_pp_ps"],
    "restart": ["restart_delay_ps", "restart_delay_12_18_ps", "restart_delay_18_12_ps", "band_12", "integ_12",
                "band_18", "integ_18"],
    "divider": ["wrong_ratios", "reset_spread_cycles", "duty_min_pct", "duty_max_pct", "fb_latency_ps"],
    "bbpd": ["wrong_decisions", "resolve_max_ps", "offset_ps", "offset_sigma_ps", "clk_to_q_ps", "metastable_window_fs"],
    "buffer": ["transition_ps", "delay_ps", "duty_pct", "power_uw"],
}

# figures the plan budgets that no [[spec]] row holds
BUDGETED = {"restart_delay_ps", "integ_step_ppm", "prop_step_ppm", "osc_settled_ppm"}

# the settled-ring figure is new to the oscillator bench, so older runs lack it
OPTIONAL = {"osc_settled_ppm"}

HEADER_LINES = {
    "temp": re.compile(r"(?im)^\.temp\s+(\S+)"),
    "vdd": re.compile(r"(?im)^\.param\s+vdd\s*=\s*(\S+)"),
    "cscale": re.compile(r"(?im)^\.param\s+cscale\s*=\s*(\S+)"),
    "rscale": re.compile(r"(?im)^\.param\s+rscale\s*=\s*(\S+)"),
}
WIRE_INCLUDE = re.compile(r"""(?im)^\s*\.include\s+["']?[^"'\n]*\bwire_(\w+)\.sp\b""")


@dataclasses.dataclass
class Result:
    crossing: Crossing
    bench: str
    how: str
    figures: dict = dataclasses.field(default_factory=dict)
    header: str = ""
    problems: list = dataclasses.field(default_factory=list)
    log: str = ""


def conditions(crossing, corners):
    base = next((corner for corner in corners if corner["name"] == crossing.base), None)
    if base is None:
        raise CompareError(f"there is no corner {crossing.base}")
    found = {"temp": base["temp"], "vdd": base["vdd"], **base.get("params", {})}
    return found | crossing.changes


def check_header(text, expected, where):
    """What in a header or deck differs from the crossing's conditions."""
    wrong = []
    for name, pattern in HEADER_LINES.items():
        values = pattern.findall(text)
        if not values:
            wrong.append(f"{where} sets no {name}")
        elif any(abs(float(value) - float(expected[name])) > 1e-9 for value in values):
            wrong.append(f"{where} sets {name} {', '.join(values)}, not {expected[name]:g}")
    if set(WIRE_INCLUDE.findall(text)) != {"nominal"}:
        wrong.append(f"{where} does not include wire_nominal.sp alone")
    return wrong


def header_summary(text):
    return ", ".join(f"{name} {pattern.findall(text)[0]}" for name, pattern in HEADER_LINES.items()
                     if pattern.findall(text))


def decks_checked(folder, expected, result):
    """Every deck a bench wrote carries the crossing's header; returns how many there were and the first one's text."""
    count, first = 0, ""
    for base, _, names in sorted(os.walk(folder)):
        for name in sorted(names):
            if not name.endswith(".sp"):
                continue
            path = os.path.join(base, name)
            with open(path, errors="replace") as handle:
                text = handle.read()
            if not HEADER_LINES["temp"].search(text):
                continue
            count += 1
            first = first or text
            result.problems += check_header(text, expected, os.path.relpath(path, ROOT))
    return count, first


# runs

def run_signoff(crossing, bench, expected, config, signoff):
    folder = os.path.join(OUT, crossing.name)
    out, log = os.path.join(folder, bench), os.path.join(folder, f"{bench}.log")
    os.makedirs(folder, exist_ok=True)
    command = [signoff, "sim", config, bench, "--corner", crossing.base]
    for name, value in crossing.changes.items():
        command += ["--at", f"{name}={value:g}"]
    command += ["-j", "1", "--out", out]
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT)
    with open(log, "a") as handle:
        handle.write(f"exit {done.returncode}\n")
    return read_signoff(crossing, bench, expected)


def read_signoff(crossing, bench, expected):
    folder = os.path.join(OUT, crossing.name)
    out, log = os.path.join(folder, bench), os.path.join(folder, f"{bench}.log")
    result = Result(crossing, bench, "signoff sim --at", log=log)
    points = os.path.join(out, "spec", bench)
    found = sorted(os.listdir(points)) if os.path.isdir(points) else []
    if len(found) != 1:
        result.problems.append(f"{len(found)} run folders in {points}, not one")
        return result
    point = os.path.join(points, found[0])
    read_bench(result, os.path.join(point, "command.log"), os.path.join(point, "header.spice"), point, expected)
    return result


def run_restart(crossing, expected):
    folder = os.path.join(OUT, crossing.name, "restart")
    log = folder + ".log"
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_") and name != "COPTRA_WIRE"}
    environment |= {"SIGNOFF_CORNER": crossing.base, "SIGNOFF_DIR": os.path.abspath(folder),
                    **{f"SIGNOFF_{name.upper()}": f"{expected[name]:g}" for name in ("vdd", "temp", "cscale", "rscale")}}
    with open(log, "w") as handle:
        handle.write(" ".join(f"{name}={environment[name]}" for name in sorted(environment) if name.startswith("SIGNOFF_"))
                     + f" {sys.executable} scripts/crossings.py --restart-bench\n")
        handle.flush()
        done = subprocess.run([sys.executable, "scripts/crossings.py", "--restart-bench"], stdout=handle,
                              stderr=subprocess.STDOUT, cwd=ROOT, env=environment)
    with open(log, "a") as handle:
        handle.write(f"exit {done.returncode}\n")
    return read_restart(crossing, expected)


def read_restart(crossing, expected):
    folder = os.path.join(OUT, crossing.name, "restart")
    result = Result(crossing, "restart", "direct, SIGNOFF_* environment", log=folder + ".log")
    read_bench(result, folder + ".log", None, folder, expected)
    return result


def read_bench(result, log, header, folder, expected):
    if not os.path.isfile(log):
        result.problems.append(f"no log {log}")
        return
    result.figures = {name: values[-1] for name, values in read_figures(log).items()}
    with open(log, errors="replace") as handle:
        text = handle.read()
    if re.search(r"(?m)^exit [1-9]", text) and "cpu_s" not in result.figures:
        result.problems.append(f"the bench failed, see {log}")
    if header:
        if not os.path.isfile(header):
            result.problems.append(f"no header {header}")
        else:
            with open(header) as handle:
                given = handle.read()
            result.header = header_summary(given)
            result.problems += check_header(given, expected, os.path.relpath(header, ROOT))
    decks, first = decks_checked(folder, expected, result) if os.path.isdir(folder) else (0, "")
    if not decks:
        result.problems.append(f"no deck with a .temp line in {folder}")
    result.header = (result.header or header_summary(first)) + f" ({decks} decks)"


def restart_bench():
    """Tuning at the two ratios of the model bench's restarts, then its restart runs."""
    sys.path.insert(0, ROOT)
    from coptra import blocks, spice

    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    model_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(model_bench)

    ratios = sorted({ratio for pair in model_bench.CHANGES for ratio in pair})
    _, steps = blocks.tuning("restart", ratios=ratios)
    codes = {ratio: (entry["band"], entry["integ"]) for ratio, entry in steps.items()}
    results = {(first, second): blocks.restart_run(f"restart/restart_{first}_{second}", first, second, codes)
               for first, second in model_bench.CHANGES}
    _, worst = blocks.worst_restart(results)
    for ratio, (band, integ) in sorted(codes.items()):
        print(f"band_{ratio} = {band}")
        print(f"integ_{ratio} = {integ}")
    for (first, second), result in results.items():
        print(f"restart_delay_{first}_{second}_ps = {result['restart_delay'] * 1e12:.3f}")
    print(f"restart_delay_ps = {worst * 1e12:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


# table

def rows_of(bench, rows):
    return [row for row in rows if row["figure"].split(".", 1)[0] == bench]


def bench_lines(result, rows):
    """(figure, value, row name, limit, status) for every key figure and every row of the bench."""
    carried = {row["figure"].split(".", 1)[1]: row for row in rows_of(result.bench, rows)}
    lines = []
    for name in list(dict.fromkeys(KEY_FIGURES[result.bench] + list(carried))):
        value = result.figures.get(name)
        if value is None and name in OPTIONAL:
            lines.append((name, "not printed (optional)", "", "", ""))
            continue
        if value is None:
            result.problems.append(f"{name} missing")
        row = carried.get(name)
        if row:
            status = judge(row, value)
            if row.get("corners"):
                status += f" (row set for {', '.join(row['corners'])})"
            lines.append((name, number(value), row["name"], limit_text(row), status))
        else:
            lines.append((name, number(value), "none, budgeted" if name in BUDGETED else "", "", ""))
    return lines


def report(results, rows):
    figures = {id(result): bench_lines(result, rows) for result in results}
    lines = ["# Crossings", ""]
    for crossing in CROSSINGS:
        mine = [result for result in results if result.crossing.name == crossing.name]
        if not mine:
            continue
        changes = ", ".join(f"{name}={value:g}" for name, value in crossing.changes.items())
        about = crossing.about[0].upper() + crossing.about[1:]
        lines += [f"## {crossing.name}", "", f"{about}: corner {crossing.base} with {changes}.", "",
                  "| Bench | Run by | Header given | CPU (s) | Problems |", "|---|---|---|---|---|"]
        for result in mine:
            lines.append(f"| {result.bench} | {result.how} | {result.header} | {number(result.figures.get('cpu_s'))} | "
                         f"{'; '.join(result.problems) or 'none'} |")
        lines += ["", "| Bench | Figure | Value | Row | Limit | Status |", "|---|---|---|---|---|---|"]
        for result in mine:
            for figure, value, row, limit, status in figures[id(result)]:
                lines.append(f"| {result.bench} | {figure} | {value} | {row} | {limit} | {status} |")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", action="append", default=[], metavar="BENCH", help=f"some of {', '.join(BENCHES)}")
    parser.add_argument("--crossing", action="append", default=[], metavar="NAME",
                        help=f"some of {', '.join(crossing.name for crossing in CROSSINGS)}")
    parser.add_argument("--jobs", type=int, default=4, help="benches at once, at most 4")
    parser.add_argument("--table-only", action="store_true", help="read the run folders in build/crossings, run nothing")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--markdown", default="build/crossings.md")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--restart-bench", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args()
    os.chdir(ROOT)

    if args.restart_bench:
        restart_bench()
        return 0

    benches = [name for part in args.only for name in part.split(",")] or BENCHES
    chosen = [name for part in args.crossing for name in part.split(",")]
    unknown = [name for name in benches if name not in BENCHES]
    unknown += [name for name in chosen if name not in [crossing.name for crossing in CROSSINGS]]
    if unknown:
        print(f"crossings: unknown bench or crossing {', '.join(unknown)}", file=sys.stderr)
        return 2
    crossings = [crossing for crossing in CROSSINGS if not chosen or crossing.name in chosen]
    try:
        corners, rows = load_config(args.config)
        expected = {crossing.name: conditions(crossing, corners) for crossing in crossings}
    except CompareError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    jobs = [(crossing, bench) for bench in BENCHES if bench in benches for crossing in crossings]
    if args.table_only:
        results = [read_restart(crossing, expected[crossing.name]) if bench == "restart"
                   else read_signoff(crossing, bench, expected[crossing.name]) for crossing, bench in jobs]
    else:
        print(f"crossings: {len(jobs)} runs, {min(args.jobs, 4)} at once, results in {OUT}", flush=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 4))) as pool:
            futures = [pool.submit(run_restart, crossing, expected[crossing.name]) if bench == "restart"
                       else pool.submit(run_signoff, crossing, bench, expected[crossing.name], args.config, args.signoff)
                       for crossing, bench in jobs]
            results = [future.result() for future in futures]
    results.sort(key=lambda result: (CROSSINGS.index(result.crossing), BENCHES[::-1].index(result.bench)))

    text = report(results, rows)
    print(text)
    os.makedirs(os.path.dirname(os.path.abspath(args.markdown)), exist_ok=True)
    with open(args.markdown, "w") as handle:
        handle.write(text + "\n")
    failed = [result for result in results if result.problems]
    for result in failed:
        print(f"crossings: {result.crossing.name} {result.bench}: {'; '.join(result.problems)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
