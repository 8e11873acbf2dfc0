"""Phase noise of the free-running ring from its impulse sensitivity function.

ngspice has no periodic noise analysis and its devices are silent in transient, so every
figure here is an estimate (Hajimiri and Lee, "A general theory of phase noise in
electrical oscillators", IEEE Journal of Solid-State Circuits, 1998).
"""
import os
import re

import numpy as np

from coptra import dco, spice

NODES = 8
KICKED = "p0"
PHASES = [f"p{index}" for index in range(NODES)]
KICKS = 20
# the shift settles within two cycles of a kick, and six cycles between kicks gave the
# same sensitivity as three
GAP = 3
SETTLE_CYCLES = 2
LEAD_CYCLES = 2
POINTS = 16
KICK_WIDTH = 4e-15
KICK_SHARE = 0.02
# kicked runs at a 2 ps step gave the same sensitivity within 0.02, at 2.5 times the cost
STEP = 5e-12
# these decks start from the held operating point, unlike the oscillator bench's, which start
# from zero charge, so nothing moves before the release and the hold can be short
RELEASE = 0.2e-9
SETTLE = 1e-9
CYCLE_WINDOW = 1e-9
CAPACITANCE_FREQUENCY = 1e9
NOISE_SWEEP = (1e3, 1e9)
GRID = 512

# ring subcircuit nodes as they appear in the oscillator deck
RING_NODES = {"hold": "xdco.hold_g", "vr": "xdco.xring.vr", **{name: name for name in PHASES}}
LOAD = "divider_in"
BANK = "bank"

NOTE = ("schematic estimate from charge kicks in transient and .noise at the cycle's bias points; "
        "the BSIM-CMG cards carry no noise parameters, so the model's default flicker and "
        "thermal noise apply")


def deck(point, stop, kicks=(), peak=0.0, step=STEP):
    """Oscillator deck with a triangular current kick into the kicked node at each kick time.

    The reference run keeps the kick source at zero amplitude, so that both runs share
    their breakpoints.
    """
    vdd = dco.supply()
    levels = dco.code_lines(point)
    sources = "\n".join(f"V{name} {name} 0 {level * vdd:g}" for name, level in levels.items())
    ports = " ".join(levels)

    shape = ["0 0"]
    for start in kicks:
        shape += [f"{start:.15e} 0", f"{start + KICK_WIDTH / 2:.15e} {peak:.6e}",
                  f"{start + KICK_WIDTH:.15e} 0"]
    shape.append(f"{stop:.6e} 0")
    probes = " ".join(f"v({name})" for name in [*RING_NODES.values(), LOAD])

    return f"""* ring noise, kicked oscillator
{spice.header()}
.include {spice.kit_cells()}
{spice.cells()}
{spice.level("dco.sp")}

Vsupply vdd 0 {{vdd}}
Vhold hold 0 pwl(0 {{vdd}} {RELEASE:g} {{vdd}} {RELEASE + 10e-12:g} 0)
{sources}
Xdco vdd 0 hold p0 p1 p2 p3 p4 p5 p6 p7 {ports} dco

* divider clock input and output buffer input
Xdivider 0 vdd p0 divider_in INVx1_ASAP7_75t_R
Cdivider divider_in 0 {{cwire*wire_factor}}
Xbuffer 0 vdd p4 buffer_in INVx1_ASAP7_75t_R
Cbuffer buffer_in 0 {{cwire*wire_factor}}

* charge kicks
Ikick 0 {KICKED} pwl({" ".join(shape)})

.option method=gear klu
.control
set filetype=binary
tran {step:g} {stop:.6e}
write wave.raw {probes} i(vsupply)
quit
.endc
.end
"""


def ring_devices():
    """Devices of the ring subcircuit with a terminal on the kicked node, as token lists."""
    text = spice.cells()
    match = re.search(r"^\.subckt\s+ring\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise spice.SimulationError("ring subcircuit not found")
    devices = []
    for line in match.group(0).splitlines()[1:-1]:
        line = line.split("$")[0].strip()
        if not line or line[0] in "*+" or line[0].lower() != "n":
            continue
        tokens = line.split()
        if KICKED in tokens[1:5]:
            devices.append(tokens)
    drivers = [tokens[0].lower() for tokens in devices if tokens[1] == KICKED]
    if not drivers:
        raise spice.SimulationError(f"no device drives {KICKED}")
    return devices, drivers


def bias_deck(point, bias, vdd):
    """The kicked node with its bank, divider load and the ring devices on it, held at each bias point.

    Every source that stands for the node carries the ac drive, so that the sum of their
    currents gives the node capacitance. Each driver's drain and the bank have their own
    source, and .noise reads each one's noise as the current in it. Returns the deck and
    the noise sources, drivers first and the bank last.
    """
    devices, drivers = ring_devices()
    names = sorted({node for tokens in devices for node in tokens[1:5]} - {KICKED, "vdd", "vss"})
    missing = [name for name in names if name not in RING_NODES]
    if missing:
        raise spice.SimulationError(f"no probe for ring nodes {missing}")

    lines = [f"Vn_{name} n_{name} 0 dc {bias[RING_NODES[name]][0]:.6f}" for name in names]
    node_sources = ["Vnode"]
    for tokens in devices:
        name = tokens[0].lower()
        terminals = []
        for position, node in enumerate(tokens[1:5]):
            if node == KICKED:
                terminals.append(f"d_{name}" if position == 0 else "node")
            else:
                terminals.append({"vdd": "vdd", "vss": "0"}.get(node, f"n_{node}"))
        lines.append(f"{tokens[0]} {' '.join(terminals)} {' '.join(tokens[5:])}")
        if name in drivers:
            lines.append(f"Vd_{name} d_{name} 0 dc {bias[RING_NODES[KICKED]][0]:.6f} ac 1")
            lines.append(f"Hs_{name} s_{name} 0 Vd_{name} 1")
            node_sources.append(f"Vd_{name}")

    levels = dco.code_lines(point)
    codes = "\n".join(f"V{name} {name} 0 {level * vdd:g}" for name, level in levels.items())

    sources = [*drivers, BANK]
    node_sources.append(f"Vd_{BANK}")

    control = ["set wr_singlescale"]
    for index in range(len(bias[KICKED])):
        control += [f"alter Vnode dc={bias[KICKED][index]:.6f}"]
        control += [f"alter Vd_{name} dc={bias[KICKED][index]:.6f}" for name in sources]
        control += [f"alter Vn_{name} dc={bias[RING_NODES[name]][index]:.6f}" for name in names]
        control += [f"alter Vload dc={bias[LOAD][index]:.6f}"]
        currents = " + ".join(f"i({source})" for source in node_sources)
        control += [f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
                    f"let susceptance = imag({currents})",
                    "print susceptance"]
        for name in sources:
            control += [f"noise v(s_{name}) Vnode dec 1 {NOISE_SWEEP[0]:g} {NOISE_SWEEP[1]:g}",
                        "setplot previous",
                        f"wrdata noise_{index}_{name}.txt onoise_spectrum"]

    return f"""* ring noise, bias points of the kicked node
{spice.header()}
.include {spice.kit_cells()}
{spice.cells()}

Vsupply vdd 0 {vdd:g}
Vnode node 0 dc {bias[KICKED][0]:.6f} ac 1
{chr(10).join(lines)}

* bank and divider input on the node
* the bank has its own source, because the plate resistors and the switches are noise
* sources that the node's source would otherwise absorb
* the divider inverter's output is held too, because left free its operating point
* diverged at ss_hot (amperes in the pmos, output above the supply)
{codes}
Vd_{BANK} d_{BANK} 0 dc {bias[KICKED][0]:.6f} ac 1
Hs_{BANK} s_{BANK} 0 Vd_{BANK} 1
Xbank d_{BANK} 0 {" ".join(levels)} cap_bank
Xdivider 0 vdd node {LOAD} INVx1_ASAP7_75t_R
Vload {LOAD} 0 dc {bias[LOAD][0]:.6f}

* the BSIM-CMG cards carry no noise parameters, so .noise gives the model's default
* flicker and thermal noise; klu breaks .noise
.option sparse
.control
{chr(10).join(control)}
quit
.endc
.end
""", sources


def check_wave(time, waves):
    """Fail on a transient that is cut short, unordered or not finite."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 10:
        raise spice.SimulationError("transient has too few points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise spice.SimulationError("transient time is not increasing")
    for name, wave in waves.items():
        if np.shape(wave) != time.shape or not np.all(np.isfinite(wave)):
            raise spice.SimulationError(f"transient vector {name} is garbled")


def cycle(time, waves, vdd, start, points=POINTS):
    """Period and the probed voltages at evenly spaced phases of the last whole cycle after start.

    Phase zero is the rising crossing of the kicked node through half supply.
    """
    check_wave(time, waves)
    rises = spice.crossings(time, waves[KICKED], vdd / 2)
    rises = rises[rises > start]
    if len(rises) < 3:
        raise spice.SimulationError(f"only {len(rises)} settled cycles in the transient")
    periods = np.diff(rises)
    period = periods[-1]
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.02):
        raise spice.SimulationError("cycle periods disagree by more than 2%")
    phases = np.arange(points) / points
    at = rises[-2] + phases * period
    bias = {name: np.interp(at, time, wave) for name, wave in waves.items()}
    swing = np.ptp(waves[KICKED][(time >= rises[-2]) & (time <= rises[-1])])
    if swing < vdd / 2:
        raise spice.SimulationError(f"swing of {swing:.3f} V on {KICKED}")
    return period, phases, bias, swing


def edge_sets(time, waves, vdd):
    return [spice.crossings(time, waves[name], vdd / 2, rising) for name in PHASES for rising in (True, False)]


def nearest(edges, times):
    """Offset of the nearest edge to each time."""
    index = np.clip(np.searchsorted(edges, times), 1, len(edges) - 1)
    before, after = edges[index - 1], edges[index]
    return np.where(times - before < after - times, before, after) - times


def phase_shifts(reference, kicked, kicks, period, skip=SETTLE_CYCLES):
    """Edge delay (s, positive late) that each kick adds, against the unkicked run.

    Every kick is judged by the mean offset of all edges between skip cycles after it and
    the next kick, less the same mean before it. Edges are paired by time, not by count,
    because a kick on the kicked node near half supply can add a crossing pair there.
    """
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) < 2 or np.any(np.diff(kicks) <= (skip + 0.5) * period):
        raise spice.SimulationError("kicks too close for the phase shift to settle")
    if any(len(edges) < 2 for edges in [*reference, *kicked]):
        raise spice.SimulationError("too few edges in the kicked or reference run")
    window = kicks[1] - kicks[0] - skip * period
    starts = np.concatenate([[kicks[0] - window], kicks + skip * period])
    stops = np.concatenate([kicks, [kicks[-1] + skip * period + window]])

    means = []
    for start, stop in zip(starts, stops):
        offsets = []
        for ref, kick in zip(reference, kicked, strict=True):
            chosen = ref[(ref >= start) & (ref < stop)]
            inner = kick[(kick >= start + period / 4) & (kick < stop - period / 4)]
            offset = nearest(kick, chosen)
            if np.any(np.abs(offset) > period / 4) or np.any(np.abs(nearest(ref, inner)) > period / 4):
                raise spice.SimulationError(f"kicked run lost or gained an edge in {start:.4e} to {stop:.4e} s")
            offsets.append(offset)
        offsets = np.concatenate(offsets)
        if len(offsets) < len(reference):
            raise spice.SimulationError(f"fewer than one cycle of edges in {start:.4e} to {stop:.4e} s")
        means.append(offsets.mean())
    return np.diff(means)


def sensitivity(kicks, shifts, rises, charge, q_max):
    """Phase of each kick within the cycle and the impulse sensitivity there.

    A charge that advances the edges gives a positive value, so that
    gamma = 2 pi x (phase shift in cycles) x q_max / charge.
    """
    centres = np.asarray(kicks) + KICK_WIDTH / 2
    index = np.searchsorted(rises, centres) - 1
    if np.any(index < 0) or np.any(index + 1 >= len(rises)):
        raise spice.SimulationError("kick outside the measured edges")
    periods = rises[index + 1] - rises[index]
    phases = (centres - rises[index]) / periods
    gamma = -2 * np.pi * np.asarray(shifts) / periods * q_max / charge
    return phases, gamma


def split(frequency, density):
    """White density (A^2/Hz), flicker coefficient (A^2, density = coefficient / f) and flicker slope.

    The slope is taken between the two lowest frequencies, so it is 1 for a pure 1/f source.
    """
    white = max(density[-1] - density[0] * frequency[0] / frequency[-1], 0.0)
    low, next_ = density[0] - white, density[1] - white
    slope = np.log(low / next_) / np.log(frequency[1] / frequency[0]) if low > 0 and next_ > 0 else np.nan
    return white, max(low, 0.0) * frequency[0], slope


def combine(isf_phases, gamma, noise_phases, white, flicker, q_max, nodes=NODES):
    """Phase-noise coefficients from the impulse sensitivity and the noise sources on the node.

    white (A^2/Hz) and flicker (A^2) are [source, bias point] arrays. Every source (a driver
    or the bank) is independent and its density follows the cycle, so white noise enters
    through the mean of gamma^2 x density, and flicker, slow against the cycle, through the
    square of the mean of gamma x flicker amplitude, source by source. Every node of the
    ring adds the same, because the pseudo-differential ring is symmetric. white_parts and
    flicker_parts are each source's share of ring_white and ring_flicker.
    """
    grid = (np.arange(GRID) + 0.5) / GRID
    sensitivity_grid = np.interp(grid, isf_phases, gamma, period=1.0)
    white = np.atleast_2d(white)
    flicker = np.atleast_2d(flicker)
    white_grid = np.array([np.interp(grid, noise_phases, row, period=1.0) for row in white])
    flicker_grid = np.array([np.interp(grid, noise_phases, row, period=1.0) for row in flicker])
    scale = nodes / (8 * np.pi**2 * q_max**2)

    white_parts = np.mean(sensitivity_grid**2 * white_grid, axis=1)
    flicker_parts = np.mean(sensitivity_grid * np.sqrt(flicker_grid), axis=1) ** 2

    # effective sensitivities for the figures
    total_white = white_grid.sum(axis=0)
    alpha = np.sqrt(total_white / total_white.max())
    worst = int(np.argmax(flicker_parts))
    peak_flicker = flicker_grid[worst].max()
    alpha_flicker = np.sqrt(flicker_grid[worst] / peak_flicker) if peak_flicker > 0 else 0 * grid
    busiest = int(np.argmax(flicker.sum(axis=0)))
    return {
        "ring_white": float(scale * white_parts.sum()),
        "ring_flicker": float(scale * flicker_parts.sum()),
        "white_parts": scale * white_parts,
        "flicker_parts": scale * flicker_parts,
        "gamma_rms": float(np.sqrt(np.mean(sensitivity_grid**2))),
        "gamma_dc": float(np.mean(sensitivity_grid)),
        "gamma_eff_rms": float(np.sqrt(np.mean((sensitivity_grid * alpha) ** 2))),
        "gamma_eff_dc": float(np.mean(sensitivity_grid * alpha_flicker)),
        "flicker_driver": worst,
        "source_corner": float(flicker[:, busiest].sum() / white[:, busiest].sum()),
    }


def share(result, row, offset):
    """Part of the phase noise at offset (Hz) that one source of combine's result gives."""
    part = result["white_parts"][row] / offset**2 + result["flicker_parts"][row] / offset**3
    return float(part / (result["ring_white"] / offset**2 + result["ring_flicker"] / offset**3))


def read_noise(folder, points, sources):
    white = np.zeros((len(sources), points))
    flicker = np.zeros_like(white)
    slopes = []
    for row, name in enumerate(sources):
        for index in range(points):
            path = os.path.join(folder, f"noise_{index}_{name}.txt")
            try:
                data = np.loadtxt(path, ndmin=2)
            except (OSError, ValueError) as error:
                raise spice.SimulationError(f"{path}: noise spectrum unreadable ({error})") from error
            if data.shape[0] < 3 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
                raise spice.SimulationError(f"{path}: garbled noise spectrum")
            white[row, index], flicker[row, index], slope = split(data[:, 0], data[:, 1] ** 2)
            slopes.append((flicker[row, index], slope))
    return white, flicker, max(slopes)[1]


def read_capacitance(log, points):
    values = [float(value) for value in re.findall(r"^susceptance\s*=\s*([-+0-9.eE]+)", log, re.M)]
    if len(values) != points:
        raise spice.SimulationError(f"node capacitance found at {len(values)} of {points} bias points")
    capacitance = -np.array(values) / (2 * np.pi * CAPACITANCE_FREQUENCY)
    # a diverged operating point shows as a capacitance far from the others
    if np.any(capacitance <= 0) or np.any(np.abs(capacitance / np.median(capacitance) - 1) > 0.5):
        raise spice.SimulationError(f"node capacitance out of line: {capacitance}")
    return capacitance


def transient(point, stop, name, kicks=(), peak=0.0):
    folder = spice.run_folder(name)
    spice.run(deck(point, stop, kicks, peak), folder, "ring")
    vectors = spice.read_raw(os.path.join(folder, "wave.raw"))
    time = vectors.pop("time")
    current = vectors.pop("i(vsupply)", None)
    waves = {key[2:-1]: value for key, value in vectors.items() if key.startswith("v(")}
    missing = [name for name in [*RING_NODES.values(), LOAD] if name not in waves]
    if current is None or missing:
        raise spice.SimulationError(f"{folder}: vectors missing from the transient {missing}")
    check_wave(time, {**waves, "supply": current})
    return time, waves, current


def power(time, current, rises, vdd):
    span = (time >= rises[0]) & (time <= rises[-1])
    return -np.trapezoid(current[span], time[span]) / (rises[-1] - rises[0]) * vdd


def estimate(band, integ, prop=dco.PROP_MID, name="ringnoise"):
    """Phase noise of the free-running ring at these codes, at the active corner.

    Returns ring_f0 (Hz), ring_white (Hz, L = ring_white / df^2), ring_flicker
    (Hz^2, L = ring_flicker / df^3) and the figures behind them. One kicked node
    stands for all eight, because the pseudo-differential ring is symmetric.
    """
    started = spice.cpu_seconds()
    point = dco.Point(band, integ, prop)
    vdd = dco.supply()

    # settled cycle
    start = RELEASE + SETTLE
    time, waves, current = transient(point, start + CYCLE_WINDOW, f"{name}/cycle")
    period, noise_phases, bias, swing = cycle(time, waves, vdd, start)
    rises = spice.crossings(time, waves[KICKED], vdd / 2)
    supply_power = power(time, current, rises[rises > start], vdd)

    # sources and node capacitance at the bias points
    folder = spice.run_folder(f"{name}/bias")
    text, sources = bias_deck(point, bias, vdd)
    log = spice.run(text, folder, "bias")
    capacitance = read_capacitance(log, POINTS)
    white, flicker, slope = read_noise(folder, POINTS, sources)
    q_max = capacitance.mean() * swing

    # kicked and reference runs
    charge = KICK_SHARE * q_max
    first = start + LEAD_CYCLES * period
    kicks = first + np.arange(KICKS) * (GAP + 1 / KICKS) * period
    stop = kicks[-1] + (GAP + 0.5) * period
    peak = 2 * charge / KICK_WIDTH
    reference = transient(point, stop, f"{name}/reference", kicks, 0.0)
    kicked = transient(point, stop, f"{name}/kicked", kicks, peak)
    reference_edges = edge_sets(*reference[:2], vdd)
    kicked_edges = edge_sets(*kicked[:2], vdd)
    shifts = phase_shifts(reference_edges, kicked_edges, kicks, period)
    rises = spice.crossings(reference[0], reference[1][KICKED], vdd / 2)
    isf_phases, gamma = sensitivity(kicks, shifts, rises, charge, q_max)

    result = combine(isf_phases, gamma, noise_phases, white, flicker, q_max)
    f0 = (len(rises[rises > start]) - 1) / np.ptp(rises[rises > start])
    ring_white, ring_flicker = result["ring_white"], result["ring_flicker"]
    level = 10 * np.log10(ring_white / 1e6**2 + ring_flicker / 1e6**3)
    bank = sources.index(BANK)
    figures = {
        "ring_l_1mhz_dbc_hz_est": level,
        "ring_l_1mhz_white_dbc_hz_est": 10 * np.log10(ring_white / 1e6**2),
        "ring_corner_1_f3_mhz_est": ring_flicker / ring_white / 1e6,
        "source_corner_1_f_mhz_default_noise": result["source_corner"] / 1e6,
        "source_flicker_slope_default_noise": slope,
        "gamma_rms": result["gamma_rms"],
        "gamma_dc": result["gamma_dc"],
        "gamma_eff_rms": result["gamma_eff_rms"],
        "gamma_eff_dc_worst_driver": result["gamma_eff_dc"],
        "oscillator_power_mw": supply_power * 1e3,
        "node_capacitance_ff": capacitance.mean() * 1e15,
        "swing_v": swing,
        "q_max_fc": q_max * 1e15,
        "kick_fc": charge * 1e15,
        "kicks": len(kicks),
        "bias_points": POINTS,
        "noisy_nodes": NODES,
        "drivers_per_node": len(sources) - 1,
        "bank_share_1mhz_pct": 100 * share(result, bank, 1e6),
        "bank_white_share_pct": 100 * result["white_parts"][bank] / ring_white,
        "cpu_s": spice.cpu_seconds() - started,
    }
    return {"ring_f0": float(f0), "ring_white": ring_white, "ring_flicker": ring_flicker,
            "figures": {key: float(value) for key, value in figures.items()}, "note": NOTE,
            "isf": {"phase": isf_phases.tolist(), "gamma": gamma.tolist()}}
