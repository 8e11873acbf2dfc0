"""Detector measurements shared by the bbpd bench and the model bench.

Times inside the benches are in ps and distances from the flip point in fs.
Input that cannot be judged raises ValueError, and a failed simulation raises
spice.SimulationError.
"""
import os
import re

import numpy as np

from coptra import spice

PERIOD = 4000.0
FIRST = 2500.0
SOURCE_EDGE = 20.0
# one maximum step for every detector deck. At 2 ps, trap and gear stalled at ref ("timestep too
# small") after some reference edges at ff_cold, and a retry at a finer step would tie the figures
# to the runs that stalled. From 1 to 0.5 ps the detector noise moved by 0.3% (the model bench's
# detector runs at ff_cold, schematic).
MAX_STEP = 1.0
FB_LOAD = "1.2f"
CELL = "bbpd"

# threshold mismatch of one fin, scaled by 1/sqrt(nfin)
SIGMA_VT = 30e-3
SEEDS = (1, 2, 3, 4, 5, 6)

# the flip point, resolution and seed runs use a 1 ns period to cut their
# cost. Decisions resolve within 60 ps, far inside its 500 ps half period.
SHORT_PERIOD = 1000.0
SEED_POINTS = 5
SEED_ROUNDS = 2
SEED_CHECKS = (2.0, 3.0)

# resolution times are judged from 50 fs of the flip point and fitted from 20 fs to 2 ps
DISTANCES_FS = (500.0, 200.0, 50.0, 20.0, 5.0, 1.0)
NEAR_FS = 50.0
FIT_FS = (20.0, 2000.0)
REFINE_POINTS = 3
REFINE_RUNS = 6

# the flip point moves by tens of fs with the feedback timing of the cycles
# before it, so the model's short sweep stays 200 fs or more away from it.
MODEL_DISTANCES_FS = (2000.0, 1000.0, 500.0, 200.0)

# the logic captures the decision on the falling edge of the reference
CAPTURE = PERIOD / 2

# the sources place every edge to 1e-6 ps, so no sample can show a window narrower than that
WINDOW_FLOOR_FS = 1e-3

NOISE_START = 1e4


def first_crossing(time, wave, level, start, stop, rising=True):
    """First crossing of level in the chosen direction inside (start, stop), or None."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("time or wave contains NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    if not stop > start:
        raise ValueError(f"empty interval {start} to {stop}")
    times = spice.crossings(time, wave, level, rising)
    inside = times[(times > start) & (times < stop)]
    return float(inside[0]) if inside.size else None


def worst_resolution(distances, times, near=NEAR_FS):
    """Longest resolution time of the decisions at least near fs from the flip point.

    A decision that never resolved is given as None or NaN and is the worst,
    so the result is infinite.
    """
    distances = np.asarray(distances, dtype=float)
    if distances.ndim != 1 or distances.size != len(times) or distances.size == 0:
        raise ValueError("distances and times must be equal, non-empty lists")
    if not np.all(np.isfinite(distances)) or np.any(distances <= 0):
        raise ValueError("distances must be positive and finite")
    values = np.array([np.inf if value is None else float(value) for value in times])
    values[np.isnan(values)] = np.inf
    judged = values[distances >= near]
    if judged.size == 0:
        raise ValueError(f"no decision at {near} fs or more from the flip point")
    return float(np.max(judged))


def fit_regeneration(distances, times, low=FIT_FS[0], high=FIT_FS[1]):
    """Fit t = t0 - tau ln(d) over distances low to high fs; returns (tau, t0) in the units of times.

    Unresolved points (None or NaN) are left out. A slope of the wrong sign
    means the decisions did not regenerate and raises.
    """
    distances = np.asarray(distances, dtype=float)
    if distances.ndim != 1 or distances.size != len(times):
        raise ValueError("distances and times must be equal lists")
    values = np.array([np.nan if value is None else float(value) for value in times])
    used = (distances >= low) & (distances <= high) & np.isfinite(values) & np.isfinite(distances)
    if np.count_nonzero(used) < 3 or np.unique(distances[used]).size < 3:
        raise ValueError("fewer than three distinct resolved distances to fit")
    slope, t0 = np.polyfit(np.log(distances[used]), values[used], 1)
    tau = -slope
    if not tau > 0:
        raise ValueError(f"resolution time does not grow toward the flip point (tau {tau:.3g})")
    return float(tau), float(t0)


def unresolved_log10(tau, t0, capture=CAPTURE):
    """log10 of the half width (fs) about the flip point that the fit leaves undecided at capture.

    The width is exp((t0 - capture) / tau) fs, far below the smallest float
    for a tau of a few ps and a capture 2 ns after the sampling edge, so only
    its logarithm is formed.
    """
    if not (np.isfinite(tau) and tau > 0 and np.isfinite(t0) and np.isfinite(capture)):
        raise ValueError("tau must be positive and every value finite")
    return float((t0 - capture) / tau / np.log(10))


def regeneration(sides, fallback=None, capture=CAPTURE):
    """Worst regeneration time constant (ps) and unresolved half width (log10 of fs) over both sides.

    sides maps a side to its (distances in fs, resolution times in ps). A side
    with too few points to fit is taken from fallback, when given.
    """
    fits = []
    for side in ("early", "late"):
        if side not in sides:
            raise ValueError(f"no {side} side to fit")
        try:
            fits.append(fit_regeneration(*sides[side]))
        except ValueError:
            if fallback is None:
                raise
            fits.append(fit_regeneration(*fallback[side]))
    return max(tau for tau, _ in fits), max(unresolved_log10(tau, t0, capture) for tau, t0 in fits)


def decision_band(results):
    """Half width (fs) of the band of programmed offsets inside which the decision was not seen to follow the offset.

    The band reaches from the last early decision below every other outcome
    to the first late decision above every other outcome, so it holds every
    sample that did not follow the offset and the unsampled gap beside it.
    Over samples after both presets it takes in the flip point's dependence
    on the cycles before and the last bracket of the search.
    """
    outcomes = {"early": [], "late": [], "none": []}
    for item in results:
        offset = float(item["programmed"])
        if not np.isfinite(offset):
            raise ValueError(f"programmed offset {offset}")
        outcomes[item["decision"]].append(offset)
    other_than_early = outcomes["late"] + outcomes["none"]
    other_than_late = outcomes["early"] + outcomes["none"]
    if not other_than_early or not other_than_late:
        raise ValueError("the band needs both early and late decisions")
    low = [value for value in outcomes["early"] if value < min(other_than_early)]
    high = [value for value in outcomes["late"] if value > max(other_than_late)]
    if not low or not high:
        raise ValueError("no early decision below, or no late decision above, every other outcome")
    return (min(high) - max(low)) / 2 * 1e3


def model_window(band_fs, unresolved_log10_fs, floor=WINDOW_FLOOR_FS):
    """Random-decision half width (fs) for the loop model, the wider of the decision band and the unresolved band.

    Raises SimulationError on a window below floor, which no sample can show,
    or wider than the time to capture, where no decision would be made.
    """
    if not (np.isfinite(band_fs) and band_fs >= 0 and np.isfinite(unresolved_log10_fs)):
        raise ValueError("the band must be finite and not negative, and the unresolved width finite")
    if not (np.isfinite(floor) and floor > 0):
        raise ValueError(f"floor {floor} must be positive")
    exponent = max(np.log10(band_fs) if band_fs > 0 else -np.inf, unresolved_log10_fs)
    if exponent < np.log10(floor):
        raise spice.SimulationError(f"metastable window of 1e{exponent:.1f} fs, below the floor of {floor:g} fs")
    if exponent > np.log10(CAPTURE * 1e3):
        raise spice.SimulationError(f"metastable window of 1e{exponent:.1f} fs, wider than the time to capture")
    return float(10.0 ** exponent)


def seed_statistics(flips):
    """Mean and sample spread of the flip points over the seeds."""
    values = np.asarray(flips, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("at least two seeds are needed for a spread")
    if not np.all(np.isfinite(values)):
        raise ValueError("a flip point is NaN or infinite")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def threshold_shifts(nfins, seed, sigma=SIGMA_VT):
    """Threshold offsets in V, one a device, normal with sigma/sqrt(nfin)."""
    nfins = np.asarray(nfins, dtype=float)
    if nfins.ndim != 1 or nfins.size == 0 or np.any(nfins < 1) or not np.all(np.isfinite(nfins)):
        raise ValueError("nfin must be a list of whole fin counts of at least one")
    generator = np.random.default_rng(seed)
    return generator.normal(0.0, 1.0, nfins.size) * sigma / np.sqrt(nfins)


def with_mismatch(netlist, seed, cell=CELL, sigma=SIGMA_VT):
    """Copy of netlist with delvtrand on every device line of cell's subcircuit."""
    lines = netlist.splitlines()
    start = [index for index, line in enumerate(lines)
             if re.match(rf"\s*\.subckt\s+{cell}\s", line, re.I)]
    if len(start) != 1:
        raise ValueError(f"{len(start)} definitions of subcircuit {cell}")
    end = next((index for index in range(start[0] + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise ValueError(f"subcircuit {cell} has no .ends")
    devices, nfins = [], []
    for index in range(start[0] + 1, end):
        body = lines[index].split("$")[0]
        if not re.match(r"\s*n", body, re.I):
            continue
        if re.search(r"delvtrand", body, re.I):
            raise ValueError(f"device line already has delvtrand: {lines[index]}")
        found = re.search(r"\bnfin\s*=\s*(\d+)\b", body, re.I)
        if not found:
            raise ValueError(f"device line without nfin: {lines[index]}")
        devices.append(index)
        nfins.append(int(found.group(1)))
    if not devices:
        raise ValueError(f"subcircuit {cell} has no devices")
    shifts = threshold_shifts(nfins, seed, sigma)
    for index, shift in zip(devices, shifts):
        body, dollar, comment = lines[index].partition("$")
        lines[index] = f"{body.rstrip()} delvtrand={shift:.6g}" + (f" {dollar}{comment}" if dollar else "")
    return "\n".join(lines) + "\n"


def schedule(samples, period=PERIOD):
    """Cycles (offset, sample) with a preset of the chosen decision before each sample.

    The feedback keeps a 50% duty, so each rising edge must come later than
    the previous one minus half a period, and the preset offset is chosen
    inside that window.
    """
    high_time = period / 2
    far = period / 4
    cycles = []
    previous = None
    for offset, preset_early in samples:
        low = -period if previous is None else previous - high_time
        high = offset + high_time
        if preset_early:
            preset = max(min(-far, high - 40.0), low + 40.0)
            if preset >= -20.0:
                raise ValueError(f"no early preset fits before {offset} ps")
        else:
            preset = min(max(far, low + 40.0), high - 40.0)
            if preset <= 20.0:
                raise ValueError(f"no late preset fits before {offset} ps")
        cycles.append((preset, False))
        cycles.append((offset, True))
        previous = offset
    return cycles


def pwl(edges, start_high):
    points = [(0.0, int(start_high))]
    for time, rising in edges:
        points.append((time - SOURCE_EDGE / 2, int(not rising)))
        points.append((time + SOURCE_EDGE / 2, int(rising)))
    return " ".join(f"{time:.6f}p {{{value}*vdd}}" for time, value in points)


def deck(cycles, netlist=None, period=PERIOD):
    high_time = period / 2
    edges = []
    for index, (offset, _) in enumerate(cycles):
        rise = FIRST + index * period + offset
        edges += [(rise, True), (rise + high_time, False)]
    inverted = [(time, not rising) for time, rising in edges]
    stop = FIRST + len(cycles) * period - period / 8
    vdd = spice.corner()["vdd"]
    cells = spice.cells() if netlist is None else netlist
    return f"""* bbpd bench
{spice.header()}
{cells}
.include {spice.kit_cells()}

Vdd vdd 0 {{vdd}}
Vdet vdet 0 {{vdd}}

* reference
Vrefsrc refsrc 0 PULSE({{vdd}} 0 {FIRST - SOURCE_EDGE / 2}p {SOURCE_EDGE}p {SOURCE_EDGE}p {high_time - SOURCE_EDGE}p {period}p)
Xrefdrv 0 vdd refsrc ref INVx1_ASAP7_75t_R
Cref ref 0 {{cwire*wire_factor}}

* feedback pair
Vfbsrc fbsrc 0 PWL({pwl(inverted, True)})
Vfbbsrc fbbsrc 0 PWL({pwl(edges, False)})
Xfbdrv 0 vdd fbsrc fb INVx1_ASAP7_75t_R
Xfbbdrv 0 vdd fbbsrc fbb INVx1_ASAP7_75t_R
Cfb fb 0 {{{FB_LOAD} + cwire*wire_factor}}
Cfbb fbb 0 {{{FB_LOAD} + cwire*wire_factor}}

Xdut vdet 0 ref fb fbb early late {CELL}

* logic inputs
Xearly 0 vdd early early_logic INVx1_ASAP7_75t_R
Xlate 0 vdd late late_logic INVx1_ASAP7_75t_R
Cearly early 0 {{cwire*wire_factor}}
Clate late 0 {{cwire*wire_factor}}
Cearlylogic early_logic 0 {{cwire*wire_factor}}
Clatelogic late_logic 0 {{cwire*wire_factor}}

.ic v(early)={vdd:g} v(late)=0
.option method=trap reltol=1e-4
.tran 1p {stop:.1f}p 0 {MAX_STEP:g}p
.control
run
wrdata waves.txt v(ref) v(fb) v(fbb) v(early) v(late) i(vdet)
quit
.endc
.end
"""


def edge_time(time, wave, vdd, rising=True):
    """Median 20 to 80% transition time."""
    low = spice.crossings(time, wave, 0.2 * vdd, rising)
    high = spice.crossings(time, wave, 0.8 * vdd, rising)
    count = min(len(low), len(high))
    if count == 0:
        raise spice.SimulationError("no full transition to time")
    return float(np.median(np.abs(high[:count] - low[:count])))


def simulate(name, cycles, netlist=None, period=PERIOD):
    """Decision, clock-to-output, resolution time and feedback offset of every sample cycle, and the power."""
    folder = spice.run_folder(os.path.join("bbpd", name))
    spice.run(deck(cycles, netlist, period), folder)
    time, data = spice.read_table(os.path.join(folder, "waves.txt"))
    time = time * 1e12
    ref, fb, fbb, early, late, current = data.T
    vdd = spice.corner()["vdd"]
    half = vdd / 2
    high_time = period / 2

    ref_edges = spice.crossings(time, ref, half)[:len(cycles)]
    fb_edges = spice.crossings(time, fb, half)
    moves = np.sort(np.concatenate([spice.crossings(time, wave, half, rising)
                                    for wave in (early, late) for rising in (True, False)]))
    if len(ref_edges) != len(cycles) or len(fb_edges) < len(cycles):
        raise spice.SimulationError(f"{name}: {len(ref_edges)} reference and {len(fb_edges)} feedback edges "
                                    f"for {len(cycles)} cycles")

    results = []
    for index, (offset, sample) in enumerate(cycles):
        start = ref_edges[index]
        capture = start + high_time
        fb_edge = fb_edges[np.argmin(np.abs(fb_edges - start - offset))]
        e, l = np.interp(capture, time, early), np.interp(capture, time, late)
        if e > 0.9 * vdd and l < 0.1 * vdd:
            decision = "early"
        elif l > 0.9 * vdd and e < 0.1 * vdd:
            decision = "late"
        else:
            decision = "none"
        inside = moves[(moves > start) & (moves < capture)]
        delay = float(inside[-1] - start) if len(inside) else None
        stop = min(start + period, time[-1])
        rises = {side: first_crossing(time, wave, half, start, stop)
                 for side, wave in (("early", early), ("late", late))}
        rises = {side: None if value is None else value - start for side, value in rises.items()}
        if sample:
            results.append({"programmed": offset, "offset": float(fb_edge - start),
                            "decision": decision, "delay": delay, "rise": rises})

    window = (time >= ref_edges[0]) & (time <= ref_edges[-1])
    energy = -np.trapezoid(current[window], time[window]) * 1e-12 * vdd
    power = energy / ((ref_edges[-1] - ref_edges[0]) * 1e-12)
    edges = {"ref_edge_ps": edge_time(time, ref, vdd), "fb_edge_ps": edge_time(time, fb, vdd)}
    return results, power, edges


def bracket(results):
    """Interval holding the decision flip, in programmed offsets."""
    early = [item["programmed"] for item in results if item["decision"] == "early"]
    late = [item["programmed"] for item in results if item["decision"] == "late"]
    if not early or not late:
        raise spice.SimulationError("no decision flip inside the swept offsets")
    low, high = max(early), min(late)
    return (low, high) if low < high else (high, low)


def wrong_count(results):
    """Decisions of the wrong sign or undecided, judged on the measured offset."""
    return sum(1 for item in results if item["decision"] != ("early" if item["offset"] < 0 else "late"))


def resolution_samples(flips, distances=DISTANCES_FS):
    """Sample points (programmed offset, preset early) approaching each flip point from its own side.

    Each point follows a preset of the other decision, so the decided output
    must switch. flips maps the preset (True for early) to the flip point in
    programmed ps.
    """
    samples = []
    for distance in distances:
        samples.append((flips[False] - distance * 1e-3, False))
        samples.append((flips[True] + distance * 1e-3, True))
    return samples


def resolution_sequence(flip, distances=MODEL_DISTANCES_FS, period=SHORT_PERIOD):
    """Cycles approaching flip from both sides in turn, and the samples as (offset, preset early).

    Each sample follows a sample of the other side rather than a far preset,
    as in the seed runs, so its previous cycle also had its feedback edge near
    the reference edge.
    """
    cycles = [(-period / 4, False)]
    samples = []
    for distance in distances:
        samples += [(flip + distance * 1e-3, True), (flip - distance * 1e-3, False)]
    cycles += [(offset, True) for offset, _ in samples]
    return cycles, samples


def resolution_times(results, flips):
    """Resolution times (ps) against distance from the flip point (fs) on each side.

    flips maps the preset (True for early) to the flip point in programmed ps.
    Only samples on the other side of the flip from their preset count,
    because only they must switch the outputs. One that is not decided at
    the capture edge is unresolved (None). One that kept its preset's
    decision was decided, the other way, and is left out, because near the
    flip point the sign is free and only the time matters.
    """
    sides = {"early": ([], []), "late": ([], [])}
    for item in results:
        flip = flips[item["preset"]]
        expected = "early" if item["programmed"] < flip else "late"
        kept = "early" if item["preset"] else "late"
        if expected == kept or item["decision"] == kept:
            continue
        rise = item["rise"][expected] if item["decision"] == expected else None
        sides[expected][0].append(abs(item["programmed"] - flip) * 1e3)
        sides[expected][1].append(rise)
    return sides


def refine(windows, runs=REFINE_RUNS, points=REFINE_POINTS, period=PERIOD, name="refine"):
    """Bisect the flip point after each preset from its window; returns every sample.

    windows maps the preset (True for early) to an interval of programmed
    offsets whose ends are taken to decide early and late, and is narrowed
    in place by a factor points + 1 a run. Each preset must then have seen
    both decisions among its own samples, or the flip point may lie outside
    its window, and SimulationError is raised.
    """
    refined = []
    for run in range(runs):
        samples = []
        for preset, (low, high) in windows.items():
            step = (high - low) / (points + 1)
            samples += [(low + step * (point + 1), preset) for point in range(points)]
        samples.sort(key=lambda item: item[0])
        results, _, _ = simulate(f"{name}{run}", schedule(samples, period), period=period)
        label(results, samples)
        for preset in windows:
            low, high = windows[preset]
            ours = [item for item in results if item["preset"] == preset]
            ours += [{"programmed": low, "decision": "early"}, {"programmed": high, "decision": "late"}]
            windows[preset] = bracket(ours)
        refined += results
    for preset in windows:
        seen = {item["decision"] for item in refined if item["preset"] == preset}
        if not {"early", "late"} <= seen:
            raise spice.SimulationError(f"the samples after {'early' if preset else 'late'} presets "
                                        f"decided only {sorted(seen)}")
    return refined


def skew(netlist=None, name="calibrate", period=PERIOD):
    """Measured feedback offset at the detector for a programmed offset of zero, in ps.

    The source paths to the ports differ by about 2 ps, so sample points are
    placed from this measured skew.
    """
    results, _, _ = simulate(name, schedule([(0.0, True)], period), netlist, period)
    return results[0]["offset"]


def seed_flip(seed, netlist, skew, rounds=SEED_ROUNDS, points=SEED_POINTS, checks=SEED_CHECKS, window=(-2.0, 2.0)):
    """Flip point (programmed ps), the median measured minus programmed offset, and the wrong decisions of one seed.

    With checks, the first run also checks the sign at each of them and near
    half a period, every check after the other decision. Each round then places points in
    rising order after a far early cycle, which measures the flip after an
    early decision, and the next round bisects the observed bracket.
    """
    far = SHORT_PERIOD / 2 - 50.0
    cycles = []
    if checks:
        cycles.append((far, True))
        for check in checks:
            cycles += [(-check - skew, True), (check - skew, True)]
        cycles.append((-far, True))
    low, high = window[0] - skew, window[1] - skew
    observed = []
    wrong = 0
    shifts = []
    for round_index in range(rounds):
        step = (high - low) / (points + 1)
        cycles += [(-SHORT_PERIOD / 4, False)] + [(low + step * (point + 1), True) for point in range(points)]
        results, _, _ = simulate(f"seed{seed}_round{round_index}", cycles, netlist, SHORT_PERIOD)
        if round_index == 0 and checks:
            wrong = wrong_count(results[:2 * len(checks) + 2])
        low, high = bracket(observed + results)
        observed = [{"programmed": low, "decision": "early"}, {"programmed": high, "decision": "late"}]
        shifts += [item["offset"] - item["programmed"] for item in results[-points:]]
        cycles = []
    return (low + high) / 2, float(np.median(shifts)), wrong


def noise_deck(inputs, analysis, netlist=None):
    vdd = spice.corner()["vdd"]
    cells = spice.cells() if netlist is None else netlist
    return f"""* bbpd input noise
{spice.header()}
{cells}
.include {spice.kit_cells()}

Vdd vdd 0 {{vdd}}
Vref ref 0 {{vdd}}
{inputs}
Cfb fb 0 {{{FB_LOAD} + cwire*wire_factor}}
Cfbb fbb 0 {{{FB_LOAD} + cwire*wire_factor}}
Xdut vdd 0 ref fb fbb early late {CELL}
Xearly 0 vdd early early_logic INVx1_ASAP7_75t_R
Xlate 0 vdd late late_logic INVx1_ASAP7_75t_R

.option sparse
.control
{analysis}
quit
.endc
.end
"""


def input_noise(stop_frequency, netlist=None, name="noise"):
    """Noise referred to fb (V rms) from NOISE_START to stop_frequency, and the bias used.

    The input buffers are biased at their trip point (output equal to input)
    with both inputs equal and the tail on, which is the state of the input
    pair at the sampling instant of a decision at the flip point.
    """
    if not (np.isfinite(stop_frequency) and stop_frequency > NOISE_START):
        raise ValueError(f"stop frequency {stop_frequency} must be above {NOISE_START:g} Hz")
    vdd = spice.corner()["vdd"]
    folder = spice.run_folder(os.path.join("bbpd", name))

    # trip point of the input buffers, both inputs swept together
    inputs = "Vfb fb 0 DC 0\nEfbb fbb 0 fb 0 1"
    sweep = f"dc vfb 0 {vdd:.6g} 0.5m\nmeas dc trip find v(fb) when v(xdut.high_e)=v(fb)"
    log = spice.run(noise_deck(inputs, sweep, netlist), folder, "trip")
    bias, = spice.require(spice.measures(log), "trip")
    if not 0 < bias < vdd:
        raise spice.SimulationError(f"buffer trip point {bias} V outside the supply")

    # fbb mirrors fb about the bias, so the source moves the two inputs apart
    inputs = f"Vfb fb 0 DC {bias:.6g} AC 1\nVcm cm 0 {2 * bias:.6g}\nEfbb fbb 0 cm fb 1"
    analysis = (f"noise v(xdut.set_e, xdut.set_l) vfb dec 20 {NOISE_START:g} {stop_frequency:.6g}\n"
                "setplot noise2\nprint inoise_total")
    log = spice.run(noise_deck(inputs, analysis, netlist), folder)
    value, = spice.require(spice.measures(log), "inoise_total")
    if not (np.isfinite(value) and value > 0):
        raise spice.SimulationError(f"input noise of {value}")
    return value, bias


def seed_offsets(skew_ps, seeds=SEEDS, checks=SEED_CHECKS):
    """Flip point (measured ps) and wrong decisions of each mismatch seed, as {seed: (flip, wrong)}."""
    cells = spice.cells()
    found = {}
    for seed in seeds:
        flip, shift, wrong = seed_flip(seed, with_mismatch(cells, seed), skew_ps, checks=checks)
        found[seed] = (flip + shift, wrong)
    return found


def label(results, samples):
    for (programmed, preset), item in zip(samples, results):
        item["programmed"] = programmed
        item["preset"] = preset
    return results


def noise_time(tau_ps, fb_edge_ps, netlist=None, name="noise"):
    """Input-referred noise in time (s rms).

    The noise referred to fb is integrated up to 1/(2 pi tau) and divided by
    the slope of fb at mid-supply, taken as 60% of the supply over its 20 to
    80% time. The kit's cards carry no noise parameters, so the simulator's
    default thermal and flicker noise applies.
    """
    if not (np.isfinite(tau_ps) and tau_ps > 0 and np.isfinite(fb_edge_ps) and fb_edge_ps > 0):
        raise ValueError("tau and the feedback edge time must be positive")
    voltage, _ = input_noise(1 / (2 * np.pi * tau_ps * 1e-12), netlist, name)
    slope = 0.6 * spice.corner()["vdd"] / (fb_edge_ps * 1e-12)
    return voltage / slope


def for_model():
    """Detector parameters of the loop model at the active corner, in seconds.

    A short form of the bbpd bench, with every run at the short period and
    no sign checks.
    """
    skew_ps = skew(name="model_calibrate", period=SHORT_PERIOD)
    # the bbpd bench judges every decision 2 ps or more from zero
    start = (-2.0 - skew_ps, 2.0 - skew_ps)
    windows = {True: start, False: start}
    refined = refine(windows, period=SHORT_PERIOD, name="model_refine")
    flip = float(np.mean([(low + high) / 2 for low, high in windows.values()]))
    cycles, samples = resolution_sequence(flip)
    results, _, edges = simulate("model_resolution", cycles, period=SHORT_PERIOD)
    label(results, samples)
    tau, unresolved = regeneration(resolution_times(results, {True: flip, False: flip}))
    window = model_window(decision_band(refined + results), unresolved)

    seeds = seed_offsets(skew_ps, checks=())
    offset, sigma = seed_statistics([value for value, _ in seeds.values()])
    return {"detector_offset": offset * 1e-12, "detector_offset_sigma": sigma * 1e-12,
            "detector_noise": noise_time(tau, edges["fb_edge_ps"], name="model_noise"),
            "metastable_window": window * 1e-15}
