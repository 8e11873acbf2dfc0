"""Output clock buffer: edge, delay, duty and power into the clock-tree load."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from coptra import spice  # noqa: E402

RATES = {"4g5": 4.5e9, "4g": 4.0e9, "3g": 3.0e9}
SOURCE_EDGE = 0.18
CYCLES = 10
WINDOW = 4


def deck():
    stop = CYCLES / min(RATES.values())
    lines = [spice.header(), spice.cells(), "vdd vdd 0 {vdd}"]
    for name, rate in RATES.items():
        period = 1 / rate
        edge = SOURCE_EDGE * period
        # the ring is tuned by capacitance, so its node load (250 fF at 4.0 GHz) and its
        # edges grow with the period; this ring-stage driver gives edges close to a sine
        node = 250e-15 * 4.0e9 / rate
        lines += [
            "",
            f"vsrc{name} src{name} 0 pulse(0 {{vdd}} 0 {edge:.6g} {edge:.6g} "
            f"{period / 2 - edge:.6g} {period:.6g})",
            f"Nstagen{name} in{name} src{name} 0 0 nmos_rvt nfin=80",
            f"Nstagep{name} in{name} src{name} vdd vdd pmos_rvt nfin=96",
            f"Cnode{name} in{name} 0 {node:.6g}",
            f"vbuf{name} sup{name} 0 {{vdd}}",
            f"xbuf{name} sup{name} 0 in{name} out{name} clkbuf",
            f"Ctree{name} out{name} 0 20f",
            f"Cwire{name} out{name} 0 {{cwire*wire_factor}}",
        ]
    vectors = " ".join(f"v(in{name}) v(out{name}) i(vbuf{name})" for name in RATES)
    # start from zero without an operating point: gmin stepping reports a singular
    # matrix on the FinFETs' thermal nodes, which the run counts as a failure
    lines += ["", ".option method=trap", f".tran 0.25p {stop:.6g} 0 0.25p uic",
              ".control", "run", f"wrdata wave.txt v(vdd) {vectors}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edges(time, wave, level, rising, start):
    found = spice.crossings(time, wave, level, rising)
    found = found[found > start]
    if len(found) < WINDOW - 1:
        raise spice.SimulationError(f"too few edges at {level:.3f} V in the window")
    return found


def transition(time, wave, vdd, start):
    """Worse of the 20 to 80% rise and 80 to 20% fall in the window."""
    worst = 0.0
    for rising, first, last in ((True, 0.2, 0.8), (False, 0.8, 0.2)):
        begin = spice.crossings(time, wave, first * vdd, rising)
        for end in edges(time, wave, last * vdd, rising, start):
            worst = max(worst, end - begin[begin < end][-1])
    return worst


def duty(rise, fall):
    shares = []
    for now, following in zip(rise[:-1], rise[1:]):
        down = fall[(fall > now) & (fall < following)]
        if len(down) != 1:
            raise spice.SimulationError("clock edges out of order")
        shares.append((down[0] - now) / (following - now))
    return 100 * np.mean(shares)


def figures(time, vin, vout, supply, vdd, rate):
    period = 1 / rate
    stop = time[-1]
    start = stop - WINDOW * period

    window = time > start
    if vout[window].min() > 0.1 * vdd or vout[window].max() < 0.9 * vdd:
        raise spice.SimulationError("output does not swing rail to rail")

    in_rise = edges(time, vin, vdd / 2, True, start)
    in_fall = edges(time, vin, vdd / 2, False, start)
    out_rise = spice.crossings(time, vout, vdd / 2, True)
    out_fall = spice.crossings(time, vout, vdd / 2, False)
    delays = [out_rise[out_rise > edge][0] - edge for edge in in_rise[:-1]]
    delays += [out_fall[out_fall > edge][0] - edge for edge in in_fall[:-1]]

    # duty error of the driver is taken off, so this is the output for a 50% input
    out_duty = duty(edges(time, vout, vdd / 2, True, start), edges(time, vout, vdd / 2, False, start))
    in_duty = duty(in_rise, in_fall)

    grid = np.linspace(start, stop, 20000)
    power = -np.mean(np.interp(grid, time, supply)) * vdd

    return {
        "transition_ps": transition(time, vout, vdd, start) * 1e12,
        "delay_ps": np.mean(delays) * 1e12,
        "duty_pct": 50 + out_duty - in_duty,
        "power_uw": power * 1e6,
        "input_transition_ps": transition(time, vin, vdd, start) * 1e12,
    }


def main():
    folder = spice.run_folder("buffer")
    spice.run(deck(), folder, "buffer")
    time, waves = spice.read_table(os.path.join(folder, "wave.txt"))
    vdd = float(np.median(waves[:, 0]))

    results = {}
    for index, (name, rate) in enumerate(RATES.items()):
        vin, vout, supply = waves[:, 1 + 3 * index: 4 + 3 * index].T
        results[name] = figures(time, vin, vout, supply, vdd, rate)

    # edge, delay and duty at 4.5 GHz, power at 4.0 GHz, and the same set at 3.0 GHz
    report = [("transition_ps", "4g5", "transition_ps"), ("delay_ps", "4g5", "delay_ps"),
              ("duty_pct", "4g5", "duty_pct"), ("input_transition_ps", "4g5", "input_transition_ps"),
              ("power_uw", "4g", "power_uw"), ("power_4g5_uw", "4g5", "power_uw"),
              ("transition_3g_ps", "3g", "transition_ps"), ("delay_3g_ps", "3g", "delay_ps"),
              ("duty_3g_pct", "3g", "duty_pct"), ("power_3g_uw", "3g", "power_uw")]
    for figure, copy, name in report:
        print(f"{figure} = {results[copy][name]:.4g}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, IndexError, ValueError) as error:
        sys.exit(f"buffer: {error}")
