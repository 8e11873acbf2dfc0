"""Edge-by-edge model of the Coptra loop, one step per reference cycle."""
import argparse
import dataclasses
import json
import math
import re
import sys

import numpy as np
from numba import njit

RATIOS = tuple(range(12, 19))
BAND_TOP = 63
INTEG_TOP = 1023
PROP_TOP = 127
PROP_MID = 64
FRACTION = 8
ACC_TOP = (1 << 18) - 1

# sequencer and calibration registers at reset
WINDOW = 1024
COARSE_WINDOW = 8192
COARSE_RESET = 512
COARSE_LOW = 256
SETTLE = 8
PROP_RATIO = 22
BETA_TARGET = (20, 6)
ALPHA_TARGET = (300, 29)  # 1/64 ppm
QUIET = 64
RUN_LIMIT = 8
REFRESH = 256
RECIP = {n: int(math.floor(65536 / n + 0.5)) for n in RATIOS}

# sequencer timing in reference cycles
HOLD_CYCLES = 6
SEARCH_START = 5
GAIN_CYCLES = 60

# worst mismatch seed of the detector
OFFSET_SIGMAS = 3.0

# relock and drift
RELOCK_WINDOW = 10e-12
RELOCK_CYCLES = 25_000
SUPPLY_DRIFT = 5e-3
TEMPERATURE_DRIFT = 10.0
DRIFT_CYCLES = 250_000
ACQUIRE_LIMIT = 400_000

# reference phase noise, dBc/Hz
REFERENCE_10K = -140.0
REFERENCE_FLOOR = -155.0

# jitter integration band
RJ_LOW = 10e3
RJ_HIGH = 100e6

# flicker generator, one lorentzian an octave
FLICKER_LOW = 1e3
FLICKER_OCTAVES = 17

GEAR_AUTO = -1
FIT_TOLERANCE = 0.01
# tuning points that place the ring at a ratio's lock codes, in integral codes
ANCHOR_SPAN = 80


# model parameters

FIELDS = {
    "corner": "str",
    "f_ref": "positive",
    "tuning": "tuning",
    "steps": "steps",
    "divider_delay": "nonnegative",
    "restart_delay": "finite",
    "supply_sensitivity": "finite",
    "temperature_sensitivity": "finite",
    "detector_offset": "finite",
    "detector_offset_sigma": "nonnegative",
    "detector_noise": "nonnegative",
    "metastable_window": "nonnegative",
    "ring_f0": "positive",
    "ring_white": "nonnegative",
    "ring_flicker": "nonnegative",
}


def _number(value, name, kind):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name}: expected a number, got {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name}: not finite")
    if kind == "positive" and number <= 0:
        raise ValueError(f"{name}: must be positive, got {number}")
    if kind == "nonnegative" and number < 0:
        raise ValueError(f"{name}: must not be negative, got {number}")
    return number


def _code(value, name, top):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
        raise ValueError(f"{name}: expected an integer code 0 to {top}, got {value!r}")
    return value


def _tuning(value):
    if not isinstance(value, (list, tuple)) or len(value) < 4:
        raise ValueError("tuning: at least 4 points of [band, integ, prop, frequency_hz] needed")
    points = []
    for k, point in enumerate(value):
        if not isinstance(point, (list, tuple)) or len(point) != 4:
            raise ValueError(f"tuning[{k}]: expected [band, integ, prop, frequency_hz], got {point!r}")
        points.append([_code(point[0], f"tuning[{k}] band", BAND_TOP),
                       _code(point[1], f"tuning[{k}] integ", INTEG_TOP),
                       _code(point[2], f"tuning[{k}] prop", PROP_TOP),
                       _number(point[3], f"tuning[{k}] frequency", "positive")])
    return points


def _steps(value):
    if not isinstance(value, dict) or not value:
        raise ValueError("steps: expected a table of ratios")
    table = {}
    for key, entry in value.items():
        try:
            ratio = int(key)
        except (TypeError, ValueError):
            raise ValueError(f"steps: ratio {key!r} is not a number") from None
        if ratio not in RATIOS:
            raise ValueError(f"steps: ratio {ratio} outside 12 to 18")
        if not isinstance(entry, dict) or set(entry) != {"band", "integ", "integ_lsb", "prop_lsb"}:
            raise ValueError(f"steps[{ratio}]: expected band, integ, integ_lsb and prop_lsb")
        table[ratio] = {"band": _code(entry["band"], f"steps[{ratio}] band", BAND_TOP),
                        "integ": _code(entry["integ"], f"steps[{ratio}] integ", INTEG_TOP),
                        "integ_lsb": _number(entry["integ_lsb"], f"steps[{ratio}] integ_lsb", "positive"),
                        "prop_lsb": _number(entry["prop_lsb"], f"steps[{ratio}] prop_lsb", "positive")}
    return table


@dataclasses.dataclass
class Blocks:
    corner: str
    f_ref: float
    tuning: list
    steps: dict
    divider_delay: float
    restart_delay: float
    supply_sensitivity: float
    temperature_sensitivity: float
    detector_offset: float
    detector_offset_sigma: float
    detector_noise: float
    metastable_window: float
    ring_f0: float
    ring_white: float
    ring_flicker: float

    def __post_init__(self):
        for name, kind in FIELDS.items():
            value = getattr(self, name)
            if kind == "str":
                if not isinstance(value, str) or not value:
                    raise ValueError(f"{name}: expected a name, got {value!r}")
            elif kind == "tuning":
                value = _tuning(value)
            elif kind == "steps":
                value = _steps(value)
            else:
                value = _number(value, name, kind)
            setattr(self, name, value)
        tuning_fit(self)

    def to_json(self, path, generator=None):
        record = dataclasses.asdict(self)
        record["steps"] = {str(ratio): entry for ratio, entry in sorted(self.steps.items())}
        if generator is not None:
            record["generator"] = generator
        text = json.dumps(record, indent=1)
        text = re.sub(r"\[\s+([^\[\]{}]+?)\s+\]", lambda m: "[" + " ".join(m.group(1).split()) + "]", text)
        with open(path, "w") as handle:
            handle.write(text + "\n")

    @classmethod
    def from_json(cls, path):
        with open(path) as handle:
            record = json.load(handle)
        if not isinstance(record, dict):
            raise ValueError(f"{path}: expected one object of model parameters")
        record.pop("generator", None)
        missing = sorted(set(FIELDS) - set(record))
        unknown = sorted(set(record) - set(FIELDS))
        if missing:
            raise ValueError(f"{path}: missing {', '.join(missing)}")
        if unknown:
            raise ValueError(f"{path}: unknown field {', '.join(unknown)}")
        return cls(**record)


# oscillator

@dataclasses.dataclass
class Tuning:
    """The oscillator's part of the model parameters, for a ring without the other blocks."""
    corner: str
    tuning: list
    steps: dict

    def __post_init__(self):
        self.tuning = _tuning(self.tuning)
        self.steps = _steps(self.steps)


def _features(band, integ, prop, prop_ratio, with_integ):
    x = (512.0 * np.asarray(band) + np.asarray(integ) + prop_ratio * (np.asarray(prop) - PROP_MID)) / 32768.0
    columns = [np.ones_like(x), x, x * x, x * x * x]
    if with_integ:
        weight = np.asarray(integ, dtype=float) / 1024.0
        columns += [weight, weight * x]
    return np.stack(columns, axis=-1)


def tuning_fit(blocks):
    """Period against the equivalent code, with terms for the integral array's own weight."""
    points = np.array(blocks.tuning, dtype=float)
    band, integ, prop, frequency = points.T
    prop_ratio = float(np.median([s["prop_lsb"] / s["integ_lsb"] for s in blocks.steps.values()]))
    with_integ = any(len(set(integ[band == b])) > 1 for b in set(band))
    design = _features(band, integ, prop, prop_ratio, with_integ)
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("tuning: the points do not determine the curve")
    coefficients = np.linalg.lstsq(design, 1 / frequency, rcond=None)[0]
    miss = np.abs(design @ coefficients * frequency - 1)
    if miss.max() > FIT_TOLERANCE:
        k = int(np.argmax(miss))
        raise ValueError(f"tuning: the curve misses point {blocks.tuning[k]} by {miss[k] * 100:.2f}%")

    def period(b, i, p=PROP_MID):
        return _features(b, i, p, prop_ratio, with_integ) @ coefficients

    return period


@dataclasses.dataclass
class Oscillator:
    ratio: int
    band_period: np.ndarray
    integ_step: float
    prop_step: float
    integ_ref: int

    def period(self, band, integ, prop=PROP_MID):
        return ring_period(self.band_period, self.integ_step, self.prop_step, self.integ_ref,
                           band, integ, prop)


def measured_period(blocks, ratio, reference):
    """Period at the ratio's lock codes from the nearest tuning points of its own band and its measured steps.

    The points taken are those within ANCHOR_SPAN integral codes of the
    band's point nearest the lock code, so that a span measured far from
    the lock code in an earlier pass is left out.
    """
    step = blocks.steps[ratio]
    points = np.array([point for point in blocks.tuning if point[0] == step["band"]], dtype=float)
    if not len(points):
        raise ValueError(f"tuning: no point at band {step['band']}, the band of ratio {ratio}")
    distance = np.abs(points[:, 1] - step["integ"])
    points = points[distance <= distance.min() + ANCHOR_SPAN]
    _, integ, prop, frequency = points.T
    local = (1 / frequency - step["integ_lsb"] * reference * (integ - step["integ"])
             - step["prop_lsb"] * reference * (prop - PROP_MID))
    return float(np.mean(local))


def oscillator(blocks, ratio):
    """Ring period at one ratio: the fitted curve across bands, placed on the period measured at the lock codes.

    The curve misses single points by up to about 200 ppm, several integral
    LSB, so at each ratio it is moved to the period that the tuning points of
    the ratio's own band give there, and the measured steps are taken about it.
    """
    if ratio not in blocks.steps:
        raise KeyError(f"no measured steps at ratio {ratio} (corner {blocks.corner})")
    step = blocks.steps[ratio]
    curve = tuning_fit(blocks)
    bands = np.arange(BAND_TOP + 1)
    fitted = float(curve(step["band"], step["integ"]))
    reference = measured_period(blocks, ratio, fitted)
    band_period = curve(bands, np.full(bands.size, step["integ"])) + reference - fitted
    if np.any(band_period <= 0) or np.any(np.diff(band_period) <= 0):
        raise ValueError("tuning: fitted period is not positive and rising with the band")
    return Oscillator(ratio, band_period.astype(np.float64), step["integ_lsb"] * reference,
                      step["prop_lsb"] * reference, step["integ"])


def operating_point(ring, band, integ, prop=PROP_MID):
    """Frequency and the fractional steps of one integral and one proportional LSB at the given codes."""
    period = float(ring.period(band, integ, prop))
    return {"frequency": 1 / period, "integ_lsb": ring.integ_step / period, "prop_lsb": ring.prop_step / period}


@njit(cache=False)
def ring_period(band_period, integ_step, prop_step, integ_ref, band, integ, prop):
    return band_period[band] + integ_step * (integ - integ_ref) + prop_step * (prop - PROP_MID)


# detector

@njit(cache=False)
def decide(error, offset, window, draw):
    """+1 early, -1 late; draw in [0, 1) settles a metastable decision."""
    if abs(error - offset) < window:
        return 1 if draw < 0.5 else -1
    return 1 if error < offset else -1


# filter

@njit(cache=False)
def filter_step(state, decision, gains, gear, coarse=COARSE_RESET):
    """One falling edge of loop_filter with loop_run set.

    state is (band, accumulator, residue, integ, prop); decision is the
    registered decision (+1 early, -1 late, 0 neither or both); gains are
    (beta_acq, alpha_acq, beta_track, alpha_track); coarse is the band step
    in integral LSB (the running entry's, or the manual register).
    """
    band, accumulator, residue, integ, prop = state
    beta = gains[2] if gear else gains[0]
    alpha = gains[3] if gear else gains[1]
    step = coarse << FRACTION

    # proportional path
    prop_high = min(PROP_MID + beta, PROP_TOP)
    prop_low = 0 if beta > PROP_MID else (PROP_MID - (beta & 0x7F)) & 0x7F
    prop = PROP_MID
    if decision > 0:
        prop = prop_high
    elif decision < 0:
        prop = prop_low

    # integral path with band step
    if decision > 0:
        raised = accumulator + alpha
        if raised <= ACC_TOP:
            accumulator = raised
        elif band != BAND_TOP:
            accumulator = (raised - step) & ACC_TOP
            band += 1
        else:
            accumulator = ACC_TOP
    elif decision < 0:
        lowered = accumulator - alpha
        if lowered >= 0:
            accumulator = lowered
        elif band != 0:
            accumulator = (lowered + step) & ACC_TOP
            band -= 1
        else:
            accumulator = 0

    # delta-sigma on the fraction
    dither = residue + (accumulator & 0xFF)
    whole = accumulator >> FRACTION
    integ = whole + 1 if dither > 0xFF and whole != INTEG_TOP else whole
    return (band, accumulator, dither & 0xFF, integ, prop)


def filter_preset(band, integ, fraction=0):
    """Filter state while loop_run is clear; fraction is the preset's in 1/64 LSB."""
    return (band, integ << FRACTION | fraction << 2, 0, integ, PROP_MID)


def preset_code(integ):
    """Whole code and fraction in 1/64 LSB of an integral preset given in LSB, as the INTEG register holds it."""
    steps = int(round(integ * 64))
    whole, fraction = divmod(steps, 64)
    return _code(whole, "integ", INTEG_TOP), fraction


# loop core

@njit(cache=False)
def _core(ratio, t_ref, band_period, integ_step, prop_step, integ_ref,
          band0, integ0, gains, coarse, gear_mode, quiet_count, u0, cycles, run_start,
          drift_start, drift_end, ramp_begin, ramp_cycles,
          offset, window, detector_sigma, reference_sigma, ring_sigma, flicker_rho, flicker_amplitude,
          noise, seed, stop_on_loss, fraction0=0):
    np.random.seed(seed)
    error = np.zeros(cycles)
    detector_input = np.zeros(cycles)
    decisions = np.zeros(cycles, np.int64)
    bands = np.zeros(cycles, np.int64)
    integs = np.zeros(cycles, np.int64)
    props = np.zeros(cycles, np.int64)
    gears = np.zeros(cycles, np.int64)
    locks = np.zeros(cycles, np.int64)
    losses = np.zeros(cycles, np.int64)
    refresh = np.full(cycles, -1, np.int64)
    accumulators = np.zeros(cycles, np.int64)

    state = (band0, integ0 << FRACTION | fraction0, 0, integ0, PROP_MID)
    flop = 0
    flicker = np.zeros(flicker_rho.size)
    u = u0
    period = ring_period(band_period, integ_step, prop_step, integ_ref, band0, integ0, PROP_MID)

    # lock_detect registers
    lock = 0
    lost = 0
    quiet = 0
    run_length = 0
    last = 0
    slip = 0
    # feedback edges between falling edges, two deep for the synchroniser
    seen = np.zeros(2, np.int64)
    fall_previous = np.floor(u0 - 0.5 * t_ref / (ratio * period))
    refresh_count = 0
    end = cycles

    for k in range(cycles):
        y = drift_end
        if k < ramp_begin:
            y = drift_start
        elif k < ramp_begin + ramp_cycles:
            y = drift_start + (drift_end - drift_start) * (k - ramp_begin) / ramp_cycles
        fb_period = ratio * period / (1.0 + y)

        # detector at the rising edge
        jitter = 0.0
        detector_noise = 0.0
        if noise:
            jitter = reference_sigma * np.random.standard_normal()
            detector_noise = detector_sigma * np.random.standard_normal()
        e = -(u - np.floor(u + 0.5)) * fb_period - jitter
        v = e + detector_noise
        d = decide(v, offset, window, np.random.random_sample())
        error[k] = e
        detector_input[k] = v
        decisions[k] = d

        # lock_detect at the rising edge, on the registered decision
        fb_edges = seen[1]
        if k <= run_start:
            run_length = 0
            quiet = 0
            lock = 0
            lost = 0
            slip = 0
        else:
            quiet_old = quiet
            if flop != 0:
                following = run_length + 1 if run_length < RUN_LIMIT else run_length
                run_next = 1 if run_length == 0 or flop != last else following
                run_length = run_next
                last = flop
                if run_next == RUN_LIMIT:
                    quiet = 0
                elif quiet != quiet_count:
                    quiet += 1
            if lock == 0 and fb_edges != 1:
                quiet = 0
            if lock == 0:
                slip = 0
                if quiet_old == quiet_count:
                    lock = 1
                    lost = 0
                    refresh_count = 0
            else:
                slip_next = slip + fb_edges - 1
                if slip_next >= 2 or slip_next <= -2:
                    lock = 0
                    lost = 1
                    quiet = 0
                    run_length = 0
                else:
                    slip = slip_next
        gear = lock if gear_mode < 0 else gear_mode
        gears[k] = gear
        locks[k] = lock
        losses[k] = lost

        # ring to the falling edge, where the feedback count is sampled
        u += 0.5 * t_ref / fb_period
        fall = np.floor(u)
        seen[1] = seen[0]
        seen[0] = np.int64(fall - fall_previous)
        fall_previous = fall

        # filter at the falling edge
        if k >= run_start:
            state = filter_step(state, flop, gains, gear, coarse)
            flop = d
        period = ring_period(band_period, integ_step, prop_step, integ_ref, state[0], state[3], state[4])
        fb_period = ratio * period / (1.0 + y)
        bands[k] = state[0]
        integs[k] = state[3]
        props[k] = state[4]
        accumulators[k] = state[1]

        # running entry refresh
        if lock == 1:
            refresh_count += 1
            if refresh_count == REFRESH:
                refresh_count = 0
                refresh[k] = coarse * state[0] + (state[1] >> FRACTION)

        # ring to the next rising edge
        u += 0.5 * t_ref / fb_period
        if noise:
            wander = ring_sigma * np.random.standard_normal()
            for j in range(flicker_rho.size):
                flicker[j] = flicker_rho[j] * flicker[j] + flicker_amplitude[j] * np.random.standard_normal()
                wander += flicker[j] * t_ref
            u += wander / fb_period

        # the sequencer answers a loss of lock with a band search
        if stop_on_loss and lost == 1:
            end = k + 1
            break

    return (error, detector_input, decisions, bands, integs, props, gears, locks, losses, refresh,
            accumulators, end)


def _flicker(blocks):
    t_ref = 1 / blocks.f_ref
    corners = FLICKER_LOW * 2.0 ** np.arange(FLICKER_OCTAVES)
    rho = np.exp(-2 * np.pi * corners * t_ref)
    variance = 2 * blocks.ring_flicker * math.log(2) / blocks.ring_f0**2
    return rho, np.sqrt(variance * (1 - rho**2))


def reference_phase_noise(offset):
    """Single-sideband phase noise of the reference (linear, per Hz): a 1/f part and a floor."""
    offset = np.asarray(offset, dtype=float)
    return 10 ** (REFERENCE_10K / 10) * 1e4 / offset + 10 ** (REFERENCE_FLOOR / 10)


def reference_jitter(f_ref):
    """rms time jitter of one reference edge, the phase noise taken from 10 kHz to half the rate."""
    offset = np.logspace(math.log10(RJ_LOW), math.log10(f_ref / 2), 2000)
    density = 2 * reference_phase_noise(offset) / (2 * np.pi * f_ref) ** 2
    return math.sqrt(np.trapezoid(density, offset))


def _gains_array(gains):
    values = np.array([int(g) for g in gains], dtype=np.int64)
    if values.size != 4 or np.any(values < 0) or np.any(values > 255):
        raise ValueError(f"gains: expected four 8-bit codes, got {gains!r}")
    return values


def _run(blocks, ratio, band, integ, gains, u0, cycles, noise=False, seed=1, quiet=QUIET,
         gear=GEAR_AUTO, run_start=0, drift=0.0, drift_end=None, ramp_begin=0, ramp_cycles=0,
         coarse=COARSE_RESET, stop_on_loss=False):
    ring = oscillator(blocks, ratio)
    t_ref = 1 / blocks.f_ref
    rho, amplitude = _flicker(blocks)
    ring_sigma = math.sqrt(blocks.ring_white * t_ref) / blocks.ring_f0
    *arrays, end = _core(ratio, t_ref, ring.band_period, ring.integ_step, ring.prop_step, ring.integ_ref,
                         _code(int(band), "band", BAND_TOP), _code(int(integ), "integ", INTEG_TOP),
                         _gains_array(gains), _coarse_code(coarse), int(gear), int(quiet), float(u0),
                         int(cycles), int(run_start), float(drift),
                         float(drift if drift_end is None else drift_end), int(ramp_begin), int(ramp_cycles),
                         blocks.detector_offset, blocks.metastable_window, blocks.detector_noise,
                         reference_jitter(blocks.f_ref), ring_sigma, rho, amplitude, bool(noise), int(seed),
                         bool(stop_on_loss))
    return tuple(array[:end] for array in arrays)


def _coarse_code(coarse):
    if isinstance(coarse, bool) or int(coarse) != coarse or not COARSE_LOW <= coarse <= INTEG_TOP:
        raise ValueError(f"coarse: expected an integer {COARSE_LOW} to {INTEG_TOP}, got {coarse!r}")
    return int(coarse)


NAMES = ("phase_error", "detector_input", "decision", "band", "integ", "prop", "gear", "lock",
         "lock_lost", "refresh", "accumulator")


def _start_phase(blocks, ratio, band, integ, phase_error, drift=0.0):
    period = oscillator(blocks, ratio).period(band, integ)
    return -phase_error * (1 + drift) / (ratio * period)


def simulate(blocks, ratio, band, integ, gains, phase_error, cycles, noise=False, seed=1, quiet=QUIET,
             gear=GEAR_AUTO, frequency_offset=0.0, coarse=COARSE_RESET):
    """Loop running from the given codes and phase error (feedback minus reference, s).

    gear is -1 for the lock detector's choice, 0 or 1 to force it.
    frequency_offset is a fractional change of the ring frequency (drift).
    coarse is the filter's band step in integral LSB.
    """
    u0 = _start_phase(blocks, ratio, band, integ, phase_error, frequency_offset)
    arrays = _run(blocks, ratio, band, integ, gains, u0, cycles, noise, seed, quiet, gear,
                  drift=frequency_offset, coarse=coarse)
    return dict(zip(NAMES, arrays))


def local_step(ratio, f_ref, frequency, integ_lsb, prop_lsb, band, integ, gains, phase_error, cycles,
               offset=0.0, window=0.0, gear=0, coarse=COARSE_RESET):
    """Noiseless phase error per cycle (s) about one operating point, with no tuning curve.

    The ring runs at frequency at the given codes and moves by the measured
    fractional steps integ_lsb and prop_lsb, as a loop run started in lock
    sees it for a few cycles. Bands other than the start band are placed one
    coarse step apart and are never reached in so short a run. integ may
    carry a fraction, rounded to the INTEG register's 1/64 LSB.
    """
    integ, fraction = preset_code(integ)
    period = 1.0 / frequency
    integ_step = integ_lsb * period
    band_period = period + (np.arange(BAND_TOP + 1) - band) * coarse * integ_step
    u0 = -phase_error / (ratio * period)
    arrays = _core(int(ratio), 1.0 / f_ref, band_period.astype(np.float64), integ_step, prop_lsb * period,
                   _code(int(integ), "integ", INTEG_TOP), _code(int(band), "band", BAND_TOP),
                   _code(int(integ), "integ", INTEG_TOP), _gains_array(gains), _coarse_code(coarse), int(gear),
                   QUIET, float(u0), int(cycles), 0, 0.0, 0.0, 0, 0, float(offset), float(window), 0.0, 0.0, 0.0,
                   np.zeros(1), np.zeros(1), False, 1, False, fraction << 2)
    return arrays[0]


def events(flag):
    flag = np.asarray(flag)
    return int(np.count_nonzero((flag[1:] == 1) & (flag[:-1] == 0)) + (flag[:1] == 1).sum())


# calibration and code table

@dataclasses.dataclass
class Entry:
    band: int
    integ: int
    gains: tuple
    integ_lsb: float = 0.0
    coarse: int = COARSE_RESET
    base: tuple = None

    def __post_init__(self):
        if self.base is None:
            self.base = (self.band, self.integ)

    @property
    def capacitance(self):
        return self.coarse * self.band + self.integ

    @property
    def base_capacitance(self):
        return self.coarse * self.base[0] + self.base[1]


@dataclasses.dataclass
class Search:
    ratio: int
    band: int
    counts: dict
    step: int
    cal_fail: bool


def _count(ring, ratio, t_ref, drift, u, band, integ, window):
    """Feedback edges over window reference cycles after SETTLE, and the phase at the end."""
    fb_period = ratio * ring.period(band, integ) / (1 + drift)
    u += SETTLE * t_ref / fb_period
    start = math.floor(u)
    u += window * t_ref / fb_period
    return math.floor(u) - start, u


def band_search(blocks, ratio, f_ref=None, drift=0.0):
    """Upward search from the lowest band, counting feedback edges over WINDOW reference cycles."""
    ring = oscillator(blocks, ratio)
    t_ref = 1 / (f_ref or blocks.f_ref)
    counts = {}
    u = 0.0

    def count(band):
        nonlocal u
        counts[band], u = _count(ring, ratio, t_ref, drift, u, band, 512, WINDOW)
        return counts[band]

    band = BAND_TOP
    while True:
        if count(band) >= WINDOW or band == 0:
            break
        band -= 1

    if band == BAND_TOP:
        count(BAND_TOP - 1)
        step = counts[BAND_TOP - 1] - counts[BAND_TOP]
        fail = 2 * (counts[BAND_TOP] - WINDOW) > step or step <= 0
        return Search(ratio, BAND_TOP, counts, step, fail)

    step = counts[band] - counts[band + 1]
    if counts[band] < WINDOW:
        return Search(ratio, band, counts, step, 2 * (WINDOW - counts[band]) > step or step <= 0)
    if abs(counts[band + 1] - WINDOW) < abs(counts[band] - WINDOW):
        band += 1
    return Search(ratio, band, counts, step, False)


@dataclasses.dataclass
class Coarse:
    band: int
    counts: tuple
    coarse: int
    gains: tuple
    integ_lsb: float
    failure: str = ""


def _rounded(numerator, denominator):
    return (2 * numerator + denominator) // (2 * denominator)


def coarse_from_counts(c0, c1, c2, below=False):
    """Integral LSB a band from the counts at (b, 0), (b, 1023) and (b + 1, 0), or (b - 1, 0) when below.

    The period, not the frequency, is close to linear in the switched capacitance,
    so the band step and the integral span are compared as differences of
    reciprocal counts. Taken on the counts themselves, the ratio reads high by
    about (1023 - coarse) integral LSB of frequency, 2.5% at the typical step.
    """
    span = (c0 - c1) * c2
    step = (c2 - c0 if below else c0 - c2) * c1
    if span <= 0 or step <= 0:
        return None
    return min(max(_rounded(INTEG_TOP * step, span), COARSE_LOW), INTEG_TOP)


def measure_coarse(blocks, ratio, band, f_ref=None, drift=0.0):
    """The three counts over COARSE_WINDOW at the chosen band, the band step and the gains from them."""
    ring = oscillator(blocks, ratio)
    t_ref = 1 / (f_ref or blocks.f_ref)
    below = band == BAND_TOP
    neighbour = band - 1 if below else band + 1
    counts = []
    u = 0.0
    for code in ((band, 0), (band, INTEG_TOP), (neighbour, 0)):
        count, u = _count(ring, ratio, t_ref, drift, u, *code, COARSE_WINDOW)
        counts.append(count)
    coarse = coarse_from_counts(*counts, below)
    if coarse is None:
        return Coarse(band, tuple(counts), COARSE_RESET, (0, 0, 0, 0), 0.0,
                      f"counts {counts} at band {band} give no coarse step")
    gains, lsb = gains_from_coarse(counts[0], counts[1])
    return Coarse(band, tuple(counts), coarse, gains, lsb)


def _gains(lsb_numerator, lsb_denominator):
    """Gains of both gears for an integral LSB of lsb_numerator / lsb_denominator, rounded as the RTL does."""
    gains = []
    for beta_target, alpha_target in zip(BETA_TARGET, ALPHA_TARGET):
        beta = _rounded(beta_target * lsb_denominator << 8, 10**6 * lsb_numerator * PROP_RATIO)
        alpha = _rounded(alpha_target * lsb_denominator << 2, 10**6 * lsb_numerator)
        gains += [min(max(beta, 1), 63), min(max(alpha, 1), 255)]
    return tuple(gains), lsb_numerator / lsb_denominator


def gains_from_coarse(c0, c1):
    """Gains from the integral LSB (c0 - c1) / (1023 c_mid), c_mid = (c0 + c1) / 2."""
    return _gains(2 * (c0 - c1), INTEG_TOP * (c0 + c1))


def integ_start(step, count, coarse):
    """Integral code that puts the ring on the count's target, 512 + coarse (count - WINDOW) / step.

    coarse is the band step in integral LSB measured in the same search, so the
    count's distance from the target, a fraction of a band step, becomes LSB.
    """
    offset = _rounded(coarse * abs(count - WINDOW), step)
    code = 512 + offset if count >= WINDOW else 512 - offset
    return min(max(code, 1), INTEG_TOP)


def search_cycles(search):
    """Reference cycles from the restart that begins a search to the release of the acquisition."""
    counted = len(search.counts) * (WINDOW + SETTLE + 1) + 3 * (COARSE_WINDOW + SETTLE + 1)
    return SEARCH_START + counted + GAIN_CYCLES + HOLD_CYCLES


@dataclasses.dataclass
class CodeTable:
    entries: dict
    cal_fail: bool = False
    failed_ratio: int = 0
    failure: str = ""
    lock_cycles: dict = dataclasses.field(default_factory=dict)

    def copy(self):
        return CodeTable({r: dataclasses.replace(e) for r, e in self.entries.items()},
                         self.cal_fail, self.failed_ratio, self.failure, dict(self.lock_cycles))


def calibrate(blocks, f_ref=None, limit=ACQUIRE_LIMIT):
    """Band search, band step, gains and acquisition at every ratio, as the sequencer runs them."""
    table = CodeTable({})
    for ratio in RATIOS:
        search = band_search(blocks, ratio, f_ref)
        if search.cal_fail:
            side = "below the lowest" if search.band == BAND_TOP else "above the highest"
            table.cal_fail, table.failed_ratio, table.failure = True, ratio, f"reference {side} band"
            return table
        measured = measure_coarse(blocks, ratio, search.band, f_ref)
        if measured.failure:
            table.cal_fail, table.failed_ratio, table.failure = True, ratio, measured.failure
            return table
        start = integ_start(search.step, search.counts[search.band], measured.coarse)
        run = _restart(blocks, ratio, search.band, start, measured.gains, limit, f_ref=f_ref,
                       coarse=measured.coarse)
        locked = np.nonzero(run[NAMES.index("lock")])[0]
        if locked.size == 0:
            table.cal_fail, table.failed_ratio = True, ratio
            table.failure = f"no lock in {limit} cycles from band {search.band}, integ {start}"
            return table
        k = locked[0]
        table.lock_cycles[ratio] = int(k)
        table.entries[ratio] = Entry(int(run[NAMES.index("band")][k]),
                                     int(run[NAMES.index("accumulator")][k] >> FRACTION),
                                     measured.gains, measured.integ_lsb, measured.coarse)
    return table


def renormalise(band, integ, coarse):
    """Fewest band steps of coarse LSB that bring integ back into 0..1023, then the clamps."""
    moved = band
    if integ > INTEG_TOP:
        moved += -(-(integ - INTEG_TOP) // coarse)
    elif integ < 0:
        moved -= -(integ // coarse)
    clamped = min(max(moved, 0), BAND_TOP)
    return clamped, min(max(integ - (clamped - band) * coarse, 0), INTEG_TOP)


def refresh_table(table, ratio, updates):
    """Refresh while locked: the running entry follows, every other entry is its base shifted by N_run / N_e.

    updates are the (band, accumulator whole part) pairs at each refresh.
    """
    running = table.entries[ratio]
    for band, integ in updates:
        running.band, running.integ = int(band), int(integ)
        delta = running.capacitance - running.base_capacitance
        for other, entry in table.entries.items():
            if other == ratio:
                continue
            size = (abs(delta) * ratio * RECIP[other] + 32768) >> 16
            shift = size if delta > 0 else -size
            entry.band, entry.integ = renormalise(entry.base[0], entry.base[1] + shift, entry.coarse)
    return table


def _restart(blocks, ratio, band, integ, gains, cycles, drift=0.0, f_ref=None, **options):
    """Loop from a held ring: cycle 0 is the reference edge at which the retimed ring_hold releases."""
    if f_ref is not None and f_ref != blocks.f_ref:
        blocks = dataclasses.replace(blocks, f_ref=f_ref)
    return _run(blocks, ratio, band, integ, gains, _release_phase(blocks, ratio, band, integ, drift), cycles,
                run_start=1, drift=drift, **options)


def _release_phase(blocks, ratio, band, integ, drift):
    fb_period = ratio * oscillator(blocks, ratio).period(band, integ) / (1 + drift)
    return -1.0 - blocks.restart_delay / fb_period


def _drift_at(k, drift, drift_end, ramp_begin, ramp_cycles):
    end = drift if drift_end is None else drift_end
    if k < ramp_begin:
        return drift
    if k >= ramp_begin + ramp_cycles:
        return end
    return drift + (end - drift) * (k - ramp_begin) / ramp_cycles


@dataclasses.dataclass
class Sequenced:
    run: dict
    searches: list
    failure: str = ""

    @property
    def lock_lost(self):
        return events(self.run["lock_lost"])


def run_sequenced(blocks, table, ratio, u0, cycles, noise=False, seed=1, run_start=0, drift=0.0, drift_end=None,
                  ramp_begin=0, ramp_cycles=0, extend=False):
    """Loop at one ratio from its table entry, as the sequencer runs it.

    The table is refreshed while locked. A loss of lock is followed by a band
    search, the band step and new gains at the running ratio, and a restart,
    whose cycles are kept with the loop open (phase error infinite). With
    extend the run is lengthened by those cycles.
    """
    entry = table.entries[ratio]
    band, integ, gains = entry.band, entry.integ, entry.gains
    pieces = []
    searches = []
    failure = ""
    done = 0
    store = False
    while done < cycles:
        arrays = _run(blocks, ratio, band, integ, gains, u0, cycles - done, noise, seed + len(searches),
                      run_start=run_start, drift=drift, drift_end=drift_end, ramp_begin=ramp_begin - done,
                      ramp_cycles=ramp_cycles, coarse=entry.coarse, stop_on_loss=True)
        run = dict(zip(NAMES, arrays))
        length = run["phase_error"].size
        pieces.append(run)

        # new gains are stored at the lock that follows a search
        locked = np.nonzero(run["lock"])[0]
        if store and locked.size:
            entry.gains = gains
            store = False
            k = locked[0]
            refresh_table(table, ratio, [(run["band"][k], run["accumulator"][k] >> FRACTION)])
        at = np.nonzero(run["refresh"] >= 0)[0]
        refresh_table(table, ratio, zip(run["band"][at], run["accumulator"][at] >> FRACTION))

        done += length
        if done >= cycles:
            break

        # band search at the running ratio
        searches.append(done)
        y = _drift_at(done, drift, drift_end, ramp_begin, ramp_cycles)
        search = band_search(blocks, ratio, drift=y)
        measured = measure_coarse(blocks, ratio, search.band, drift=y)
        gap = cycles - done if search.cal_fail or measured.failure else search_cycles(search)
        if extend:
            cycles += gap
        band = search.band
        integ = integ_start(search.step, search.counts[search.band], measured.coarse)
        pieces.append(_open(gap, band, integ))
        done += gap
        if search.cal_fail or measured.failure:
            failure = measured.failure or f"band search failed at cycle {done - gap}"
            break
        gains = measured.gains
        store = True
        run_start = 1
        u0 = _release_phase(blocks, ratio, band, integ, _drift_at(done, drift, drift_end, ramp_begin, ramp_cycles))

    joined = {name: np.concatenate([piece[name] for piece in pieces])[:cycles] for name in NAMES}
    return Sequenced(joined, searches, failure)


def _open(cycles, band, integ):
    """Cycles with the loop open, as the arrays of a run."""
    run = {name: np.zeros(cycles, np.int64) for name in NAMES}
    run["phase_error"] = np.full(cycles, np.inf)
    run["detector_input"] = np.full(cycles, np.inf)
    run["band"][:] = band
    run["integ"][:] = integ
    run["prop"][:] = PROP_MID
    run["refresh"][:] = -1
    run["accumulator"][:] = integ << FRACTION
    return run


def _settled(error, window=RELOCK_WINDOW):
    outside = np.nonzero(np.abs(error) > window)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == error.size - 1:
        return None
    return int(outside[-1] + 1)


def hold_at(blocks, table, ratio, drift, cycles=DRIFT_CYCLES):
    """Lock at one ratio from its entry and ramp the drift in while the refresh runs.

    Returns the table as refreshed and the lock_lost events.
    """
    held = table.copy()
    entry = held.entries[ratio]
    u0 = _start_phase(blocks, ratio, entry.band, entry.integ, blocks.detector_offset)
    run = run_sequenced(blocks, held, ratio, u0, cycles, drift=0.0, drift_end=drift, ramp_begin=cycles // 8,
                        ramp_cycles=cycles // 2)
    return held, run.lock_lost


def relock_run(blocks, table, to_ratio, drift, cycles=RELOCK_CYCLES):
    """The run after a change to to_ratio from the table as it stands, and the relock time (s)."""
    switched = table.copy()
    entry = switched.entries[to_ratio]
    u0 = _release_phase(blocks, to_ratio, entry.band, entry.integ, drift)
    run = run_sequenced(blocks, switched, to_ratio, u0, cycles, run_start=1, drift=drift, extend=True)
    settled = _settled(run.run["phase_error"][1:])
    if settled is None:
        return math.inf, run
    return (settled + 1 + HOLD_CYCLES) / blocks.f_ref, run


def relock(blocks, table, from_ratio, to_ratio, drift, held=None, cycles=RELOCK_CYCLES):
    """Time from the ratio change until the phase error is within 10 ps and stays there (s).

    held is the table after the time locked at from_ratio with the drift, when already run.
    """
    if held is None:
        held, _ = hold_at(blocks, table, from_ratio, drift)
    return relock_run(blocks, held, to_ratio, drift, cycles)[0]


def drift_limit(blocks):
    return (abs(blocks.supply_sensitivity) * SUPPLY_DRIFT
            + abs(blocks.temperature_sensitivity) * TEMPERATURE_DRIFT)


def relock_all(blocks, table):
    """Worst relock over the 42 ordered ratio pairs and both drift directions.

    Returns the worst time, its (from, to, sign), every time, the lock_lost
    events while the drift was ramped in at each first ratio, and the searches
    after a loss of lock in the relock runs.
    """
    times = {}
    losses = {}
    searches = {}
    for sign in (1, -1):
        drift = sign * drift_limit(blocks)
        for first in RATIOS:
            held, losses[(first, sign)] = hold_at(blocks, table, first, drift)
            for second in RATIOS:
                if second != first:
                    pair = (first, second, sign)
                    times[pair], run = relock_run(blocks, held, second, drift)
                    searches[pair] = len(run.searches)
    worst = max(times, key=times.get)
    return times[worst], worst, times, losses, searches


def offset_cases(blocks):
    """The mean detector offset, and the worst mismatch seed's, OFFSET_SIGMAS spreads further from zero."""
    sign = 1.0 if blocks.detector_offset >= 0 else -1.0
    worst = blocks.detector_offset + sign * OFFSET_SIGMAS * blocks.detector_offset_sigma
    return {"mean": blocks, "worst_seed": dataclasses.replace(blocks, detector_offset=worst)}


# linearised loop

def _loop_gain(frequency, t_ref, beta, alpha, prop_lsb, integ_lsb, k_bb):
    z = np.exp(1j * 2 * np.pi * frequency * t_ref)
    path = beta * prop_lsb + alpha / 256 * integ_lsb / (1 - 1 / z)
    return k_bb * t_ref / 2 * (z**-2 + z**-3) / (1 - 1 / z) * path


def _stable(t_ref, beta, alpha, prop_lsb, integ_lsb, k_bb):
    p = k_bb * t_ref / 2 * beta * prop_lsb
    i = k_bb * t_ref / 2 * alpha / 256 * integ_lsb
    # z^2 (z - 1)^2 + (z + 1)(p (z - 1) + i z)
    polynomial = np.array([1.0, -2.0, 1.0, 0.0, 0.0])
    polynomial[2:] += np.polymul([1.0, 1.0], [p + i, -p])
    return bool(np.all(np.abs(np.roots(polynomial)) < 1))


def _source_densities(blocks, frequency, output=False):
    """One-sided densities of time error (s^2/Hz) of each source before the loop."""
    t_ref = 1 / blocks.f_ref
    a, b, f0 = blocks.ring_white, blocks.ring_flicker, blocks.ring_f0
    ring = 2 * (a / frequency**2 + b / frequency**3) / (2 * np.pi * f0) ** 2
    if not output:
        # sampled at the reference edges the ring's random walk folds in
        ring = ring * (np.pi * frequency * t_ref / np.sin(np.pi * frequency * t_ref)) ** 2
    reference = 2 * reference_phase_noise(frequency) / (2 * np.pi * blocks.f_ref) ** 2
    detector = np.full(frequency.size, 2 * blocks.detector_noise**2 * t_ref)
    return ring, reference, detector


def _delta_sigma(t_ref, integ_lsb, frequency):
    return (t_ref * integ_lsb) ** 2 * np.cos(np.pi * frequency * t_ref) ** 2 * t_ref / 6


def limit_cycle(blocks, ratio, band, integ, gains, gear, cycles=8192):
    """rms of the noiseless phase error about its mean once settled (s).

    The tracking gear takes a few thousand cycles to take up the table
    entry's whole-code frequency error at the largest integral LSB (ss_hot,
    ratio 12), so the run is long, and a tail whose two halves differ by more
    than half is refused as unsettled.
    """
    run = simulate(blocks, ratio, band, integ, gains, blocks.detector_offset, cycles, gear=gear)
    tail = run["phase_error"][cycles // 2:]
    halves = np.std(tail[:tail.size // 2]), np.std(tail[tail.size // 2:])
    if max(halves) > 1.5 * min(halves) + 1e-15:
        raise ValueError(f"ratio {ratio}, gear {gear}: noiseless loop not settled in {cycles} cycles "
                         f"(rms {halves[0] * 1e12:.3f} then {halves[1] * 1e12:.3f} ps)")
    return float(np.std(tail))


def _sigma_linear(blocks, ratio, beta, alpha, k_bb):
    step = blocks.steps[ratio]
    t_ref = 1 / blocks.f_ref
    frequency = np.logspace(2, math.log10(blocks.f_ref / 2) - 1e-6, 3000)
    gain = _loop_gain(frequency, t_ref, beta, alpha, step["prop_lsb"], step["integ_lsb"], k_bb)
    total = sum(_source_densities(blocks, frequency))
    return math.sqrt(np.trapezoid(total * np.abs(1 / (1 + gain)) ** 2, frequency))


def detector_gain(blocks, ratio, band, integ, gains, gear):
    """K_BB and the whole jitter at the detector input, solved as a fixed point."""
    step = blocks.steps[ratio]
    t_ref = 1 / blocks.f_ref
    beta, alpha = (gains[2], gains[3]) if gear else (gains[0], gains[1])
    cycle = limit_cycle(blocks, ratio, band, integ, gains, gear)

    def whole(sigma):
        k_bb = math.sqrt(2 / math.pi) / sigma
        if not _stable(t_ref, beta, alpha, step["prop_lsb"], step["integ_lsb"], k_bb):
            return math.inf
        return math.hypot(_sigma_linear(blocks, ratio, beta, alpha, k_bb), cycle)

    grid = np.logspace(-15, -9, 241)
    residue = np.array([whole(s) - s for s in grid])
    crossing = np.nonzero((residue[:-1] > 0) & (residue[1:] <= 0))[0]
    if crossing.size == 0:
        raise ValueError(f"ratio {ratio}, gear {gear}: no fixed point of K_BB")
    low, high = grid[crossing[0]], grid[crossing[0] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if whole(middle) > middle:
            low = middle
        else:
            high = middle
    sigma = math.sqrt(low * high)
    return math.sqrt(2 / math.pi) / sigma, sigma, cycle


def bandwidths(blocks, ratio, gains, band=None, integ=None):
    """Closed-loop -3 dB bandwidth of each gear with K_BB at its fixed point."""
    step = blocks.steps[ratio]
    band = step["band"] if band is None else band
    integ = step["integ"] if integ is None else integ
    t_ref = 1 / blocks.f_ref
    frequency = np.logspace(4, math.log10(blocks.f_ref / 2) - 1e-6, 4000)
    result = {}
    for gear, name in ((0, "acquire"), (1, "track")):
        k_bb, sigma, cycle = detector_gain(blocks, ratio, band, integ, gains, gear)
        beta, alpha = (gains[2], gains[3]) if gear else (gains[0], gains[1])
        gain = _loop_gain(frequency, t_ref, beta, alpha, step["prop_lsb"], step["integ_lsb"], k_bb)
        closed = np.abs(gain / (1 + gain))
        above = np.nonzero(closed >= 1 / math.sqrt(2))[0]
        bandwidth = float(frequency[above[-1]]) if above.size else float(frequency[0])
        result[name] = {"bandwidth": bandwidth, "k_bb": k_bb, "sigma_t": sigma, "limit_cycle": cycle,
                        "proportional": k_bb * beta * step["prop_lsb"] / (2 * math.pi)}
    return result


def phase_noise(blocks, ratio, gains, k_bb, frequency):
    """Output phase noise by source (dBc/Hz at the output frequency), tracking gear."""
    step = blocks.steps[ratio]
    t_ref = 1 / blocks.f_ref
    gain = _loop_gain(frequency, t_ref, gains[2], gains[3], step["prop_lsb"], step["integ_lsb"], k_bb)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2
    ring, reference, detector = _source_densities(blocks, frequency, output=True)
    densities = {"ring": ring * high_pass, "reference": reference * low_pass, "detector": detector * low_pass,
                 "delta_sigma": _delta_sigma(t_ref, step["integ_lsb"], frequency) * high_pass}
    densities["total"] = sum(densities.values())
    scale = (2 * np.pi * ratio * blocks.f_ref) ** 2 / 2
    return {name: 10 * np.log10(value * scale) for name, value in densities.items()}, densities


def random_jitter(blocks, table):
    """Integrated random jitter, 10 kHz to 100 MHz, in the tracking gear at every ratio; the worst wins."""
    frequency = np.logspace(math.log10(RJ_LOW), math.log10(RJ_HIGH), 2000)
    per_ratio = {}
    for ratio, entry in table.entries.items():
        k_bb, sigma, _ = detector_gain(blocks, ratio, entry.band, entry.integ, entry.gains, 1)
        spectra, densities = phase_noise(blocks, ratio, entry.gains, k_bb, frequency)
        rms = {name: math.sqrt(np.trapezoid(value, frequency)) for name, value in densities.items()}
        per_ratio[ratio] = {"rms": rms["total"], "by_source": rms, "k_bb": k_bb, "sigma_t": sigma,
                            "spectra": spectra}
    worst = max(per_ratio, key=lambda r: per_ratio[r]["rms"])
    return {"rms": per_ratio[worst]["rms"], "ratio": worst, "offset": frequency,
            "spectra": per_ratio[worst]["spectra"], "per_ratio": per_ratio}


def simulated_sigma(blocks, entry, ratio, gear, cycles=65536, seed=1):
    """rms of the detector input in a noisy run forced into one gear, after the first quarter."""
    run = simulate(blocks, ratio, entry.band, entry.integ, entry.gains, blocks.detector_offset, cycles,
                   noise=True, seed=seed, gear=gear, coarse=entry.coarse)
    return float(np.std(run["detector_input"][cycles // 4:]))


def lock_lost_events(blocks, table, cycles=250_000, seed=1):
    """lock_lost events in a noisy run of 1 ms at each ratio from its table entry, searches included."""
    counts = {}
    for ratio in table.entries:
        own = table.copy()
        entry = own.entries[ratio]
        u0 = _start_phase(blocks, ratio, entry.band, entry.integ, blocks.detector_offset)
        run = run_sequenced(blocks, own, ratio, u0, cycles, noise=True, seed=seed)
        if not run.run["lock"].any():
            raise RuntimeError(f"ratio {ratio}: never locked in the noisy run")
        counts[ratio] = run.lock_lost
    return sum(counts.values()), counts


def _sign(value):
    return "+" if value > 0 else "-"


def figures(blocks):
    """Every figure of the model at one corner, relock and lock_lost for the mean and worst detector offset."""
    tables = {}
    for case, case_blocks in offset_cases(blocks).items():
        tables[case] = calibrate(case_blocks)
        if tables[case].cal_fail:
            raise RuntimeError(f"calibration failed at ratio {tables[case].failed_ratio} "
                               f"({case} offset): {tables[case].failure}")
    table = tables["mean"]
    rows = {}
    jitter = random_jitter(blocks, table)
    rows["rj_rms_ps"] = jitter["rms"] * 1e12

    # relock and long runs for each detector offset
    worst = None
    lost = 0
    for case, case_blocks in offset_cases(blocks).items():
        time, pair, times, holds, searches = relock_all(case_blocks, tables[case])
        rows[f"relock_{case}_us"] = time * 1e6
        rows[f"relock_{case}_pair"] = f"{pair[0]} to {pair[1]}, drift {_sign(pair[2])}"
        rows[f"relock_{case}_median_us"] = float(np.median(list(times.values()))) * 1e6
        rows[f"relock_{case}_searches"] = sum(searches.values())
        rows[f"drift_lock_lost_{case}_events"] = sum(holds.values())
        rows[f"lock_lost_{case}_events"], _ = lock_lost_events(case_blocks, tables[case])
        lost += rows[f"lock_lost_{case}_events"]
        if worst is None or time > worst[0]:
            worst = (time, case, pair)
    rows["relock_us"] = worst[0] * 1e6
    rows["relock_worst"] = f"{worst[2][0]} to {worst[2][1]}, drift {_sign(worst[2][2])}, {worst[1]} offset"
    rows["lock_lost_events"] = lost

    widths = {ratio: bandwidths(blocks, ratio, entry.gains, entry.band, entry.integ)
              for ratio, entry in table.entries.items()}
    for name in ("acquire", "track"):
        highest = max(widths, key=lambda r: widths[r][name]["bandwidth"])
        rows[f"bw_{name}_mhz"] = widths[highest][name]["bandwidth"] / 1e6
        rows[f"bw_{name}_ratio"] = highest
        rows[f"k_bb_{name}_per_ps"] = widths[highest][name]["k_bb"] * 1e-12
        rows[f"sigma_t_{name}_ps"] = widths[highest][name]["sigma_t"] * 1e12
        rows[f"sigma_t_{name}_simulated_ps"] = simulated_sigma(
            blocks, table.entries[highest], highest, 0 if name == "acquire" else 1) * 1e12
    return rows, table, jitter, widths


# stepping object for the logic bench

class Loop:
    """Ring, divider and detector around the logic, advanced once a reference cycle.

    Call advance at every falling edge of the reference with the codes that the
    logic has just produced. Reference rising edge k is at start + k / f_ref, and
    the first call is the falling edge of cycle 0. offset replaces the detector
    offset of the blocks (a mismatch seed).
    """

    def __init__(self, blocks, ratio, seed=1, noise=False, start=0.0, offset=None):
        self.blocks = blocks
        self.t_ref = 1 / blocks.f_ref
        self.start = start
        self.cycle = 0
        self.ring_running = False
        self.divider_running = False
        self.ring_phase = 0.0
        self.u = 0.0
        self.offset = blocks.detector_offset if offset is None else offset
        self.noise = noise
        self.rng = np.random.default_rng(seed)
        self.rings = {}
        self.flicker_rho, self.flicker_amplitude = _flicker(blocks)
        self.flicker = np.zeros(self.flicker_rho.size)
        self.reference_sigma = reference_jitter(blocks.f_ref)
        self.ring_sigma = math.sqrt(blocks.ring_white * self.t_ref) / blocks.ring_f0

    @property
    def running(self):
        return self.ring_running and self.divider_running

    def _period(self, ratio, band, integ, prop):
        if ratio not in self.rings:
            self.rings[ratio] = oscillator(self.blocks, ratio)
        ring = self.rings[ratio]
        return ratio * ring_period(ring.band_period, ring.integ_step, ring.prop_step, ring.integ_ref,
                                   band, integ, prop)

    def _edges(self, begin, end, fb_period):
        first = math.floor(self.u) + 1
        last = math.floor(self.u + (end - begin) / fb_period)
        # after a release the phase starts below -1, and the crossing of -1 is no edge
        times = [begin + (n - self.u) * fb_period for n in range(max(first, 0), last + 1)]
        self.u += (end - begin) / fb_period
        return times

    def advance(self, band, integ, prop, ring_hold, div_rst, ratio):
        """Feedback edges until the next falling edge, and (early, late) at the next rising edge."""
        falling = self.start + (self.cycle + 0.5) * self.t_ref
        rising = falling + 0.5 * self.t_ref
        fb_period = self._period(ratio, band, integ, prop)
        ring_period = fb_period / ratio

        # divider released at the last rising edge while the ring runs
        if self.ring_running and not self.divider_running and not div_rst:
            self.divider_running = True
            wait = math.floor(self.ring_phase) + 1 - self.ring_phase + ratio
            first = rising - self.t_ref + wait * ring_period + self.blocks.divider_delay
            self.u = -(first - falling) / fb_period

        edges = []
        if self.running:
            edges += self._edges(falling, rising, fb_period)

        # detector
        early, late = 0, 1
        if self.running:
            error = -(self.u - math.floor(self.u + 0.5)) * fb_period
            if self.noise:
                error += self.blocks.detector_noise * self.rng.standard_normal()
                error -= self.reference_sigma * self.rng.standard_normal()
            d = decide(error, self.offset, self.blocks.metastable_window, self.rng.random())
            early, late = (1, 0) if d > 0 else (0, 1)

        # ring_hold acts through the retiming flop at the rising edge
        held = not self.ring_running
        if not held:
            self.ring_phase += self.t_ref / ring_period
            if self.ring_phase >= 1:
                self.ring_phase -= math.floor(self.ring_phase)
        if ring_hold:
            self.ring_running = False
        elif held:
            # the ring's first edge comes restart_delay less the divider's delay after the release
            self.ring_running = True
            self.ring_phase = -(self.blocks.restart_delay - self.blocks.divider_delay) / ring_period
            self.u = -1.0 - self.blocks.restart_delay / fb_period
        if div_rst:
            self.divider_running = False
        elif held:
            self.divider_running = True

        if self.running:
            if self.noise:
                wander = self.ring_sigma * self.rng.standard_normal()
                self.flicker = (self.flicker_rho * self.flicker
                                + self.flicker_amplitude * self.rng.standard_normal(self.flicker.size))
                self.u += (wander + self.flicker.sum() * self.t_ref) / fb_period
            edges += self._edges(rising, rising + 0.5 * self.t_ref, fb_period)
        self.cycle += 1
        return edges, (early, late)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m coptra.model")
    parser.add_argument("blocks", help="model parameters (JSON)")
    args = parser.parse_args(argv[1:])
    blocks = Blocks.from_json(args.blocks)
    rows, table, jitter, widths = figures(blocks)
    for ratio, entry in table.entries.items():
        print(f"ratio {ratio}: band {entry.band} integ {entry.integ} coarse {entry.coarse} gains {entry.gains} "
              f"lock after {table.lock_cycles[ratio]} cycles")
    for name, value in rows.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
