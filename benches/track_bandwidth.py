#!/usr/bin/env python3
"""The model's tracking bandwidth at its worst ratio, on that ratio's steps measured on this tree's analog top."""
import argparse
import dataclasses
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from coptra import blocks, model, spice  # noqa: E402

PARAMETERS = os.path.join(ROOT, "tests", "cases", "blocks_tt.json")
LIMITS = os.path.join(ROOT, "signoff", "coptra.limits.toml")
FIGURE = "model.bw_track_mhz"
OVER = "tracking bandwidth over its limit"
RUN = "track_bandwidth"


class CheckError(RuntimeError):
    pass


def track_limit(path=LIMITS):
    """The tracking bandwidth's upper limit in MHz, from the specification's row."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read the limits: {error}") from None
    rows = [row for row in table.get("spec", []) if isinstance(row, dict) and row.get("figure") == FIGURE]
    if len(rows) != 1:
        raise CheckError(f"{path}: {len(rows)} rows of {FIGURE}, one expected")
    value = rows[0].get("max")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
        raise CheckError(f"{path}: the row of {FIGURE} has no upper limit")
    return float(value)


def load(path):
    try:
        return model.Blocks.from_json(path)
    except (OSError, ValueError, TypeError) as error:
        raise CheckError(f"cannot read the model parameters: {error}") from None


def tracking(parameters):
    """Calibration's table on the parameters and each ratio's tracking bandwidth (Hz)."""
    table = model.calibrate(parameters)
    if table.cal_fail:
        raise CheckError(f"calibration failed at ratio {table.failed_ratio}: {table.failure}")
    widths = {}
    for ratio, entry in sorted(table.entries.items()):
        width = model.bandwidths(parameters, ratio, entry.gains, entry.band, entry.integ)["track"]["bandwidth"]
        if not math.isfinite(width) or width <= 0:
            raise CheckError(f"ratio {ratio}: tracking bandwidth {width} Hz")
        widths[ratio] = width
    return table, widths


def with_steps(parameters, ratio, points, frequencies):
    """The parameters with one ratio's steps, and its band's tuning points, from its four step points.

    Every tuning point of the band is replaced, because the model places the
    ratio's ring on the points of its own band and points from another
    netlist would be averaged in.
    """
    found = blocks.steps_at(ratio * parameters.f_ref, points, frequencies)
    lock = int(round(found["lock"]))
    if not 0 <= lock <= model.INTEG_TOP:
        raise CheckError(f"ratio {ratio}: lock code {found['lock']:.1f} outside the integral array")
    band = points[0][0]
    steps = {**parameters.steps, ratio: {"band": band, "integ": lock, "integ_lsb": found["integ_lsb"],
                                         "prop_lsb": found["prop_lsb"]}}
    tuning = [point for point in parameters.tuning if point[0] != band]
    tuning += [[*point, float(value)] for point, value in zip(points, frequencies)]
    return dataclasses.replace(parameters, tuning=sorted(tuning), steps=steps)


def use_corner(corner):
    # The deck is built from this tree's netlists at the parameter file's corner and nominal
    # wire, whatever the caller's environment names, because every other parameter is that file's.
    for key in [key for key in os.environ if key.startswith("SIGNOFF_") and key != "SIGNOFF_DIR"]:
        del os.environ[key]
    os.environ.pop("COPTRA_WIRE", None)
    os.environ["SIGNOFF_CORNER"] = corner


def check(path):
    """Figures and the verdict line; True when the bandwidth is within the limit."""
    limit = track_limit()
    parameters = load(path)
    use_corner(parameters.corner)
    figures = {}

    # worst ratio on the committed parameters
    table, widths = tracking(parameters)
    ratio = max(widths, key=widths.get)
    entry = table.entries[ratio]
    figures["ratio"] = ratio
    figures["committed_integ_lsb_ppm"] = parameters.steps[ratio]["integ_lsb"] * 1e6
    figures["committed_prop_lsb_ppm"] = parameters.steps[ratio]["prop_lsb"] * 1e6
    figures["committed_bw_track_mhz"] = widths[ratio] / 1e6

    # its steps on this tree
    points = blocks.step_points(entry.band, entry.integ)
    frequencies = blocks.run_jobs(f"{RUN}/steps", [blocks.step_job(ratio, points)])[0]
    measured = with_steps(parameters, ratio, points, frequencies)
    step = measured.steps[ratio]
    figures["band"] = step["band"]
    figures["integ"] = step["integ"]
    figures["integ_lsb_ppm"] = step["integ_lsb"] * 1e6
    figures["prop_lsb_ppm"] = step["prop_lsb"] * 1e6

    # calibration's gains and the bandwidth on them
    table = model.calibrate(measured)
    if table.cal_fail or ratio not in table.entries:
        raise CheckError(f"calibration on the measured steps failed at ratio {table.failed_ratio}: {table.failure}")
    entry = table.entries[ratio]
    width = model.bandwidths(measured, ratio, entry.gains, entry.band, entry.integ)["track"]["bandwidth"]
    if not math.isfinite(width) or width <= 0:
        raise CheckError(f"ratio {ratio}: tracking bandwidth {width} Hz on the measured steps")
    figures["cal_band"] = entry.band
    figures["cal_integ"] = entry.integ
    figures["beta_track"] = entry.gains[2]
    figures["alpha_track"] = entry.gains[3]
    figures["bw_track_mhz"] = width / 1e6
    figures["cpu_s"] = spice.cpu_seconds()

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if width / 1e6 > limit:
        print(f"{OVER}: {width / 1e6:.2f} MHz at ratio {ratio}, limit {limit:g} MHz")
        return False
    print(f"tracking bandwidth within the limit: {width / 1e6:.2f} MHz at ratio {ratio}, limit {limit:g} MHz")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--parameters", default=PARAMETERS, metavar="PATH", help="model parameters (JSON)")
    args = parser.parse_args(argv)
    # anything that cannot be run or read exits 2 without the verdict line, so it is never taken for a catch
    try:
        return 0 if check(args.parameters) else 1
    except (CheckError, spice.SimulationError, ValueError, KeyError, RuntimeError, OSError) as error:
        print(f"{RUN}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
