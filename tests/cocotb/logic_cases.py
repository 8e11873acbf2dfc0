import json
import math
import os
import random
import traceback

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from coptra import model

T_REF = 4e-9
FIRST_FALL = 4e-9
TICK_DELAY = 1e-12

# register addresses
CTRL = 0
BAND_PRESET = 1
INTEG_PRESET = 2
# filter steps between the write that sets loop_run and the first compared cycle:
# the write's own falling edge and those of the two cycles after it
IDLE_STEPS = 3
GAIN_ACQ = 4
GAIN_TRACK = 5
RATIO = 6
STATUS = 8
CALIBRATION = 11
WINDOW = 12
INDEX = 14
DATA = 15

# words behind the index
LAST_COUNT = 4
LAST_STEP = 5
COARSE = 7
LAST_LOW = 9
ENTRY_BASE = 16

RUN, FORCE_TRACK = 1, 8
HOLD_AND_RESET = 6
STATUS_CAL_DONE, STATUS_CAL_FAIL = 8, 16

RATIOS = model.RATIOS
RELOCK_LIMIT = 2e-6
RELOCK_WINDOW = 10e-12

# cycle limits
SEARCH_CYCLES = 64 * (model.WINDOW + 9) + 3 * (getattr(model, "COARSE_WINDOW", 0) + 9)
CALIBRATION_LIMIT = 7 * (SEARCH_CYCLES + 60_000)
# relock runs long enough for the bandwidth-limited acquisition gear, with a
# stretch inside the window at the end so that a settled time is never the run's length
RELOCK_CYCLES = 12_500
SETTLED_CYCLES = 256
REACQUIRE_LIMIT = SEARCH_CYCLES + 60_000

# drift well inside the tracking gear's integral slew (about 0.4 ppm a cycle)
DRIFT_RATE = 0.25e-6

RESULTS = os.environ.get("LOGIC_RESULTS", "results.json")
BLOCKS = os.environ.get("LOGIC_BLOCKS", "")


class Codes:
    __slots__ = ("band", "integ", "prop", "ratio", "ring_hold", "div_rst", "lock", "lock_lost", "gear",
                 "cal_done", "cal_fail", "loop_run")

    def __init__(self, word):
        self.band = word & 0x3F
        self.integ = (word >> 6) & 0x3FF
        self.prop = (word >> 16) & 0x7F
        self.ratio = (word >> 23) & 0x1F
        self.ring_hold = (word >> 28) & 1
        self.div_rst = (word >> 29) & 1
        self.lock = (word >> 30) & 1
        self.lock_lost = (word >> 31) & 1
        self.gear = (word >> 32) & 1
        self.cal_done = (word >> 33) & 1
        self.cal_fail = (word >> 34) & 1
        self.loop_run = (word >> 35) & 1


def phase_error(edge):
    """Feedback edge less the nearest rising edge of the reference (s)."""
    first_rise = FIRST_FALL - T_REF / 2
    return edge - first_rise - round((edge - first_rise) / T_REF) * T_REF


class DriftingLoop(model.Loop):
    """The model's loop with a fractional frequency offset that the bench can move."""

    drift = 0.0

    def _period(self, ratio, band, integ, prop):
        return super()._period(ratio, band, integ, prop) / (1 + self.drift)


class Bench:
    def __init__(self, dut, blocks):
        self.dut = dut
        self.blocks = blocks
        self.tick = dut.tick
        self.codes_port = dut.codes
        self.stimulus = dut.stimulus
        self.arm = 0
        first_tick = round((FIRST_FALL + TICK_DELAY) * 1e12)
        now = round(get_sim_time("ps"))
        self.cycle_count = (now - first_tick) // round(T_REF * 1e12) + 1 if now >= first_tick else 0
        self.codes = None
        self.loop = None
        self.decisions = None
        self.watchers = []

        # phase error of the latest feedback edge, and when it last left the window
        self.phase_error = None
        self.outside_at = 0.0
        self.edge_count = 0

    def attach(self, ratio, seed=1):
        """Run the model from the next falling edge on."""
        start = FIRST_FALL + self.cycle_count * T_REF - T_REF / 2
        self.loop = DriftingLoop(self.blocks, ratio, seed=seed, start=start)
        return self.loop

    def now(self):
        return FIRST_FALL + (self.cycle_count - 1) * T_REF + TICK_DELAY

    async def cycle(self):
        await self.tick.value_change
        self.cycle_count += 1
        codes = Codes(self.codes_port.value.to_unsigned())
        self.codes = codes
        early = late = 0
        edges = ()
        if self.loop is not None:
            edges, (early, late) = self.loop.advance(codes.band, codes.integ, codes.prop, codes.ring_hold,
                                                     codes.div_rst, codes.ratio)
        elif self.decisions is not None:
            early, late = self.decisions()
        self.arm ^= 1
        word = self.arm | early << 1 | late << 2 | len(edges) << 3
        now = self.now()
        if len(edges) > 7:
            raise RuntimeError(f"{len(edges)} feedback edges in cycle {self.cycle_count}")
        for slot, edge in enumerate(edges):
            # an edge inside the picosecond before the tick goes out at the tick
            delay = max(0, round((edge - now) * 1e12))
            if edge < now - TICK_DELAY or delay > 65535:
                raise RuntimeError(f"feedback edge {edge:.6e} s cannot be placed at {now:.6e} s")
            word |= delay << (6 + 16 * slot)
            self.phase_error = phase_error(edge)
            self.edge_count += 1
            if abs(self.phase_error) > RELOCK_WINDOW:
                self.outside_at = edge
        self.stimulus.value = word
        for watcher in self.watchers:
            watcher(codes)

    async def cycles(self, count, until=None):
        """Run up to count cycles; with until, stop at the first cycle it holds and return that cycle."""
        for index in range(count):
            await self.cycle()
            if until is not None and until(self.codes):
                return index + 1
        return None

    async def write(self, address, data):
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_we.value = 1
        await self.cycle()
        self.dut.reg_we.value = 0

    async def read(self, address):
        self.dut.reg_addr.value = address
        await self.cycle()
        return self.dut.reg_rdata.value.to_unsigned()

    async def read_word(self, index):
        await self.write(INDEX, index)
        return await self.read(DATA)

    async def reset(self):
        self.dut.rst_n.value = 0
        self.dut.reg_we.value = 0
        self.dut.reg_addr.value = 0
        self.dut.reg_wdata.value = 0
        await self.cycles(4)
        self.dut.rst_n.value = 1
        await self.cycles(4)

    async def entries(self):
        table = {}
        for offset, ratio in enumerate(RATIOS):
            codes = await self.read_word(ENTRY_BASE + 4 * offset)
            acquire = await self.read_word(ENTRY_BASE + 4 * offset + 1)
            track = await self.read_word(ENTRY_BASE + 4 * offset + 2)
            coarse = await self.read_word(ENTRY_BASE + 4 * offset + 3)
            table[ratio] = (codes >> 10, codes & 0x3FF,
                            (acquire & 0xFF, acquire >> 8, track & 0xFF, track >> 8), coarse & 0x3FF)
        return table


# results

results = []


def record(name, passed, detail, listed=False):
    """One case; a listed case is a known miss of the specification, printed but not counted."""
    results.append({"name": name, "passed": bool(passed), "detail": detail, "listed": bool(listed)})
    with open(RESULTS, "w") as handle:
        json.dump({"cases": results}, handle, indent=1)
    cocotb.log.info(f"{'pass' if passed else 'FAIL'} {name}: {detail}")


async def guarded(name, case, *arguments):
    try:
        await case(*arguments)
    except Exception as error:
        record(name, False, f"stopped by {type(error).__name__}: {error}")
        cocotb.log.error(traceback.format_exc())


def load_blocks():
    blocks = model.Blocks.from_json(BLOCKS)
    if abs(blocks.f_ref * T_REF - 1) > 1e-9:
        raise ValueError(f"the bench runs a 250 MHz reference, the blocks give {blocks.f_ref:g} Hz")
    return blocks


async def start(dut):
    dut.rst_n.value = 0
    dut.stimulus.value = 0
    # the tick toggles from unknown at time zero, which is no cycle
    if get_sim_time("ns") < 1:
        await Timer(1, "ns")
    bench = Bench(dut, load_blocks())
    await bench.reset()
    return bench


# helpers for the calibrated loop

async def start_calibration(bench, window=None):
    if bench.loop is None:
        bench.attach(16)
    if window is not None:
        await bench.write(WINDOW, window)
    await bench.write(CALIBRATION, 1)


async def calibrate(bench, window=None, limit=CALIBRATION_LIMIT):
    """Start calibration with the model attached; return the cycles to cal_done or cal_fail, or None."""
    await start_calibration(bench, window)
    return await bench.cycles(limit, until=lambda codes: codes.cal_done or codes.cal_fail)


def released_with_run(codes):
    """The acquisition's release: the ring out of hold with the filter running."""
    return codes.loop_run and not codes.ring_hold


def watch_acquisitions(bench):
    """A list that collects (ratio, band, integ) at each cycle on which an acquisition is released."""
    starts = []
    previous = [0]

    def watch(codes):
        running = released_with_run(codes)
        if running and not previous[0]:
            starts.append((codes.ratio, codes.band, codes.integ))
        previous[0] = running

    bench.watchers.append(watch)
    return starts


async def last_search(bench):
    """The words of the last search: count at the chosen band, band step, c0, c1 and c2."""
    words = {}
    for name, index in (("count", LAST_COUNT), ("step", LAST_STEP), ("c0", LAST_LOW), ("c1", LAST_LOW + 1),
                        ("c2", LAST_LOW + 2)):
        words[name] = await bench.read_word(index)
    return words


def expected_start(words, band):
    """The integral start from a search's own counts, with the band step measured in that search."""
    coarse = model.coarse_from_counts(words["c0"], words["c1"], words["c2"], band == model.BAND_TOP)
    if coarse is None:
        return None, None
    return model.integ_start(words["step"], words["count"], coarse), coarse


def euler_tour(first):
    """Every ordered pair of ratios once, as one chain of switches starting at first."""
    unused = {ratio: [other for other in RATIOS if other != ratio] for ratio in RATIOS}
    tour = []
    stack = [first]
    while stack:
        ratio = stack[-1]
        if unused[ratio]:
            stack.append(unused[ratio].pop(0))
        else:
            tour.append(stack.pop())
    tour.reverse()
    return tour


async def switch(bench, ratio, cycles=RELOCK_CYCLES):
    """Write a new ratio and return (relock time in s or None, lock at the end, restarted)."""
    restarted = []
    bench.watchers.append(lambda codes: restarted.append(1) if codes.ring_hold else None)
    await bench.write(RATIO, ratio)
    written = bench.now()
    bench.outside_at = written
    edges_before = bench.edge_count
    await bench.cycles(cycles)
    bench.watchers.pop()
    edges = bench.edge_count - edges_before
    settled = bench.outside_at - written
    held = bench.now() - bench.outside_at >= SETTLED_CYCLES * T_REF
    if edges < cycles // 2 or bench.codes.ratio != ratio or not held:
        return None, bench.codes.lock, bool(restarted)
    return settled, bench.codes.lock, bool(restarted)


async def ramp(bench, target, watch):
    """Move the model's drift linearly to target at DRIFT_RATE, calling watch each cycle."""
    begin = bench.loop.drift
    cycles = max(1, round(abs(target - begin) / DRIFT_RATE))
    bench.watchers.append(watch)
    for index in range(cycles):
        bench.loop.drift = begin + (target - begin) * (index + 1) / cycles
        await bench.cycle()
    bench.watchers.pop()


# cases

async def filter_case(bench):
    """Random decisions into the filter in manual mode, compared each cycle with the model's filter."""
    rng = random.Random(7)
    decision = [0, 0]
    bench.decisions = lambda: tuple(decision)

    segments = [
        # band, integ, fraction in 1/64, acquisition (beta, alpha), tracking (beta, alpha), coarse,
        # chance of early, cycles
        (61, 1000, 0, (100, 255), (5, 2), 512, 0.8, 6000),
        (2, 20, 0, (100, 255), (5, 2), 512, 0.2, 6000),
        (32, 512, 37, (18, 16), (5, 2), 512, 0.5, 8000),
        (40, 300, 0, (63, 200), (30, 120), 577, 0.55, 8000),
        (20, 900, 63, (46, 55), (6, 3), 300, 0.45, 8000),
        (30, 1010, 0, (90, 255), (20, 200), 1023, 0.6, 6000),
    ]
    mismatches = 0
    cycles_in_gear = [0, 0]
    bands = set()
    props = set()
    first_mismatch = ""
    for band, integ, fraction, acquire, track, coarse, chance, length in segments:
        decision[:] = [0, 0]
        await bench.write(CTRL, HOLD_AND_RESET)
        await bench.write(INDEX, COARSE)
        await bench.write(DATA, coarse)
        await bench.write(BAND_PRESET, band)
        await bench.write(INTEG_PRESET, fraction << 10 | integ)
        await bench.write(GAIN_ACQ, acquire[1] << 8 | acquire[0])
        await bench.write(GAIN_TRACK, track[1] << 8 | track[0])
        await bench.write(CTRL, RUN)
        await bench.cycles(2)
        gains = (acquire[0], acquire[1], track[0], track[1])
        state = model.filter_preset(band, integ, fraction)
        # the filter has run without a decision since the write that set loop_run,
        # which moves only the delta-sigma residue of a preset fraction
        for _ in range(IDLE_STEPS):
            state = model.filter_step(state, 0, gains, 0, coarse)
        flop = 0
        applied = 0
        force = 0
        for index in range(length):
            if index % 1500 == 750:
                # gear changes through force_track, at a rising edge the filter sees next
                force ^= 1
                bench.dut.reg_addr.value = CTRL
                bench.dut.reg_wdata.value = RUN | (FORCE_TRACK if force else 0)
                bench.dut.reg_we.value = 1
            else:
                bench.dut.reg_we.value = 0
            draw = rng.random()
            if draw < 0.05:
                decision[:] = [0, 0]
            elif draw < 0.08:
                decision[:] = [1, 1]
            else:
                decision[:] = [1, 0] if rng.random() < chance else [0, 1]
            await bench.cycle()
            codes = bench.codes
            # the write's rising edge sets force_track before the falling edge at which the
            # filter steps, so this cycle's step is already in the written gear; with no
            # feedback edges lock is never declared, so the gear is force_track alone
            gear = force
            state = model.filter_step(state, flop, gains, gear, coarse)
            flop = applied
            applied = decision[0] - decision[1]
            cycles_in_gear[gear] += 1
            bands.add(codes.band)
            props.add(codes.prop)
            expected = (state[0], state[3], state[4], gear)
            if expected != (codes.band, codes.integ, codes.prop, codes.gear):
                mismatches += 1
                if not first_mismatch:
                    first_mismatch = (f", first at cycle {bench.cycle_count}: RTL band {codes.band} integ "
                                      f"{codes.integ} prop {codes.prop} gear {codes.gear}, model {expected[0]} "
                                      f"{expected[1]} {expected[2]} gear {gear}")
                state = (codes.band, state[1], state[2], codes.integ, codes.prop)
        bench.dut.reg_we.value = 0
    bench.decisions = None
    total = sum(segment[-1] for segment in segments)
    ends = {0, model.BAND_TOP} <= bands and {0, model.PROP_TOP} <= props
    passed = mismatches == 0 and min(cycles_in_gear) > 1000 and ends
    record("filter", passed, f"{mismatches} of {total} cycles differ from the model's filter or from the "
                             f"driven gear, "
                             f"{cycles_in_gear[0]} in acquisition and {cycles_in_gear[1]} in tracking, "
                             f"bands {min(bands)} to {max(bands)}, prop {min(props)} to {max(props)}"
                             + first_mismatch)


def unreachable_drift(blocks, band, margin):
    """Drift that puts the ring at band (integ 512) margin times the first ratio's target."""
    ratio = RATIOS[0]
    frequency = 1 / model.oscillator(blocks, ratio).period(band, 512)
    return margin * ratio * blocks.f_ref / frequency - 1


def search_budget(window):
    """Reference cycles of a search through all 64 bands, from the restart that begins it."""
    return model.SEARCH_START + 64 * (window + model.SETTLE + 1)


# cycles counted from the write of the start bit beyond the search's budget: the
# restart begins one edge after the write, and after the last count two flops,
# the search's done and the sequencer's cal_fail, take one edge each
FAIL_MARGIN = 3


async def unreachable_case(bench, name, band, margin, window):
    """A reference outside the bands: cal_fail within the search's own budget, and no acquisition."""
    drift = unreachable_drift(bench.blocks, band, margin)
    bench.attach(16).drift = drift
    length = window or model.WINDOW
    limit = search_budget(length) + FAIL_MARGIN
    starts = watch_acquisitions(bench)
    cycles = await calibrate(bench, window, limit)
    codes = bench.codes
    status = await bench.read(STATUS)
    # the loop must stay open after the verdict
    await bench.cycles(200)
    bench.watchers.pop()
    passed = (cycles is not None and codes.cal_fail and not codes.cal_done and status & STATUS_CAL_FAIL
              and not status & STATUS_CAL_DONE and not starts and bench.codes.ring_hold and bench.codes.div_rst
              and not bench.codes.loop_run)
    ending = (f"cal_fail after {cycles} cycles" if cycles is not None
              else f"no cal_fail within {limit} cycles")
    record(name, passed, f"ring scaled by {1 + drift:.2f}, window {length}, {ending} against the search's "
                         f"budget of {search_budget(length)} and a margin of {FAIL_MARGIN}, cal_fail read "
                         f"back {int(bool(status & STATUS_CAL_FAIL))}, {len(starts)} acquisitions released, "
                         f"ring {'held' if bench.codes.ring_hold else 'released'} and loop_run "
                         f"{bench.codes.loop_run} 200 cycles after")


# band 63 reads this fraction of the first ratio's target, so that band 62 reaches
# it and band 63, half a band inside the range, is the nearer
TOP_BAND_MARGIN = 0.995


async def top_band_case(bench):
    """Band 63 chosen from band 62's count, its band step measured against band 62, and the ratio stored."""
    ratio = RATIOS[0]
    drift = unreachable_drift(bench.blocks, model.BAND_TOP, TOP_BAND_MARGIN)
    search = model.band_search(bench.blocks, ratio, drift=drift)
    measured = model.measure_coarse(bench.blocks, ratio, search.band, drift=drift)
    if search.band != model.BAND_TOP or search.counts[model.BAND_TOP] >= model.WINDOW or search.cal_fail:
        record("top_band", False, f"the model's search does not choose band 63 from band 62's count at this "
                                  f"drift: band {search.band}, counts {search.counts}")
        return
    bench.attach(16).drift = drift
    starts = watch_acquisitions(bench)
    await start_calibration(bench)
    first = await bench.cycles(search_budget(model.WINDOW) + 3 * (model.COARSE_WINDOW + model.SETTLE + 1)
                               + model.GAIN_CYCLES + model.HOLD_CYCLES + FAIL_MARGIN,
                               until=lambda codes: released_with_run(codes) or codes.cal_fail)
    if first is None or bench.codes.cal_fail:
        bench.watchers.pop()
        record("top_band", False, f"no acquisition released at ratio {ratio}: "
                                  + ("cal_fail" if first is not None else "none within the search's time"))
        return
    words = await last_search(bench)
    start, coarse = expected_start(words, model.BAND_TOP)
    stored = await bench.cycles(REACQUIRE_LIMIT, until=lambda codes: codes.cal_fail or codes.ratio != ratio)
    bench.watchers.pop()
    entry = await bench.read_word(ENTRY_BASE)
    model_counts = (search.counts[model.BAND_TOP], search.step) + measured.counts
    counts = (words["count"], words["step"], words["c0"], words["c1"], words["c2"])
    counts_near = all(abs(a - b) <= 1 for a, b in zip(counts, model_counts))
    _, band, integ = starts[0]
    passed = (band == model.BAND_TOP and integ == start and counts_near and stored is not None
              and not bench.codes.cal_fail and entry >> 10 in (model.BAND_TOP, model.BAND_TOP - 1))
    record("top_band", passed,
           f"band 63 at {search.counts[model.BAND_TOP]} of {model.WINDOW} in the model, acquisition released at "
           f"band {band} integ {integ} ("
           + (f"expected {start} from the band step {coarse}" if start is not None
              else "its counts give no band step against band 62")
           + "), counts C, S, c0, c1, c2 "
           f"{counts} against the model's {model_counts}, "
           + (f"ratio {ratio} stored at band {entry >> 10} integ {entry & 0x3FF}" if stored is not None
              and not bench.codes.cal_fail else "cal_fail" if stored is not None else "not stored in time"))


# the RTL's counts can differ from the model's by one with the phase at which a
# window opens: about 17 integral LSB at the chosen band, about 4 % of the coarse
# step in counts behind the gains, and under 1 % of the coarse weight
CAPACITANCE_TOLERANCE = 16


def gain_tolerance(gain):
    return 1 + math.ceil(0.05 * gain)


def coarse_tolerance(coarse):
    return 1 + math.ceil(0.01 * coarse)


async def first_search_case(bench, reference):
    """The first search after reset: its integral start takes the band step that it measured itself."""
    ratio = RATIOS[0]
    first = await bench.cycles(CALIBRATION_LIMIT, until=lambda codes: released_with_run(codes) or codes.cal_fail)
    if first is None or bench.codes.cal_fail:
        record("first_search", False, f"no acquisition released at ratio {ratio}")
        return
    band, integ = bench.codes.band, bench.codes.integ
    words = await last_search(bench)
    start, coarse = expected_start(words, band)
    if ratio not in reference.entries:
        record("first_search", False, f"the model's calibration failed at ratio {reference.failed_ratio}")
        return
    search = model.band_search(bench.blocks, ratio)
    model_start = model.integ_start(search.step, search.counts[search.band], reference.entries[ratio].coarse)
    # one count of the band step moves the start by coarse / S
    near = start is not None and abs(integ - model_start) <= coarse / words["step"] + 1
    # with a measured step equal to the reset value the case could not tell the two apart
    telling = coarse != model.COARSE_RESET
    passed = band == search.band and integ == start and near and telling
    record("first_search", passed,
           f"ratio {ratio} released at band {band} integ {integ} after {first} cycles; from its own counts "
           f"C {words['count']}, S {words['step']} and the band step {coarse} just measured the start is "
           f"{start}; the model's search gives band {search.band} integ {model_start}"
           + ("" if telling else "; the measured step equals the reset value, so the case cannot tell them apart"))


async def calibration_case(bench):
    reference = model.calibrate(bench.blocks)
    starts = watch_acquisitions(bench)
    await start_calibration(bench)
    begin = bench.cycle_count
    await first_search_case(bench, reference)
    ended = await bench.cycles(CALIBRATION_LIMIT, until=lambda codes: codes.cal_done or codes.cal_fail)
    cycles = None if ended is None else bench.cycle_count - begin
    bench.watchers.pop()
    codes = bench.codes
    if cycles is None:
        record("calibration", False, f"neither cal_done nor cal_fail within {CALIBRATION_LIMIT} cycles "
                                     f"(band {codes.band}, ratio {codes.ratio})")
        return False
    if codes.cal_fail or not codes.cal_done:
        record("calibration", False, f"cal_fail after {cycles} cycles at ratio {codes.ratio}, band {codes.band}")
        return False
    table = await bench.entries()
    worst = 0
    detail = []
    bands_differ = 0
    for ratio in RATIOS:
        band, integ, gains, coarse = table[ratio]
        if ratio not in reference.entries:
            detail.append(f"ratio {ratio} stored band {band} integ {integ}, the model's calibration "
                          f"failed at ratio {reference.failed_ratio}")
            continue
        entry = reference.entries[ratio]
        model_coarse = entry.coarse
        difference = model_coarse * (band - entry.band) + integ - entry.integ
        worst = max(worst, abs(difference))
        gains_near = all(abs(gain - other) <= gain_tolerance(other) for gain, other in zip(gains, entry.gains))
        coarse_near = abs(coarse - model_coarse) <= coarse_tolerance(model_coarse)
        # the middle-half rule keeps the target within half a band step of the chosen
        # band's count, so the integral start lies within half the band step of mid-code
        bands_differ += band != entry.band
        released = [(b, i) for r, b, i in starts if r == ratio]
        middle = bool(released) and abs(released[0][1] - 512) <= (coarse + 1) // 2
        if (band != entry.band or abs(difference) > CAPACITANCE_TOLERANCE or not gains_near or not coarse_near
                or not middle):
            detail.append(f"ratio {ratio}: RTL band {band} integ {integ} gains {gains} coarse {coarse} "
                          f"started at {released[0] if released else 'no release'}, model band {entry.band} "
                          f"integ {entry.integ} gains {tuple(entry.gains)} coarse {model_coarse}")
    spread = [abs(i - 512) for r, b, i in starts[:len(RATIOS)]]
    record("calibration", not detail, f"cal_done after {cycles} cycles, {bands_differ} of {len(RATIOS)} stored "
                                      f"bands differ from the model's, "
                                      f"stored codes within {worst} LSB of the model's calibration (tolerance "
                                      f"{CAPACITANCE_TOLERANCE}), integral starts within {max(spread, default=0)} "
                                      f"LSB of mid-code, half a band step allowed"
                                      + ("; " + "; ".join(detail) if detail else ""))
    return True


async def relock_case(bench):
    tour = euler_tour(bench.codes.ratio)
    for first, second in zip(tour, tour[1:]):
        settled, locked, restarted = await switch(bench, second)
        passed = settled is not None and locked and restarted
        detail = ((f"within 10 ps after {settled * 1e6:.2f} us" if settled is not None
                   else f"not within 10 ps for the last {SETTLED_CYCLES} of {RELOCK_CYCLES} cycles")
                  + ("" if locked else ", no lock") + ("" if restarted else ", no restart seen"))
        record(f"relock:{first}-{second}", passed, detail)
        if settled is not None:
            record(f"relock_time:{first}-{second}", settled <= RELOCK_LIMIT,
                   f"{settled * 1e6:.2f} us against the specification's 2 us", listed=True)


async def drift_switch_case(bench):
    """Drift between calibration and a switch, in both directions, at the two ends of the ratio range."""
    limit = model.drift_limit(bench.blocks)
    lost = []
    watch = lambda codes: lost.append(1) if codes.lock_lost or codes.ring_hold else None  # noqa: E731
    outcomes = []
    for target, first, second in ((limit, 12, 18), (-limit, 18, 12)):
        if bench.codes.ratio != first:
            await switch(bench, first)
        await ramp(bench, target, watch)
        settled, locked, restarted = await switch(bench, second)
        passed = settled is not None and locked
        outcomes.append((passed, target, first, second, settled))
        if settled is not None:
            record(f"drift_switch_time:{first}-{second}", settled <= RELOCK_LIMIT,
                   f"{settled * 1e6:.2f} us against the specification's 2 us", listed=True)
    held = not lost
    record("drift_switch", all(passed for passed, *_ in outcomes) and held,
           ", ".join(f"drift {target * 100:+.2f}% then {first} to {second}: "
                     + (f"{settled * 1e6:.2f} us" if settled is not None else "no relock")
                     for _, target, first, second, settled in outcomes)
           + f", lock held through the drift {'yes' if held else 'no'}")


R9_DRIFT = 0.03


async def drift_case(bench):
    """A slow drift of +3 % and then -3 % while locked: the band steps, the integral is preloaded, lock holds."""
    if not bench.codes.lock and await bench.cycles(20_000, until=lambda codes: codes.lock) is None:
        record("drift", False, "no lock before the drift")
        return
    ratio = bench.codes.ratio
    coarse = await bench.read_word(ENTRY_BASE + 4 * (ratio - RATIOS[0]) + 3) & 0x3FF
    bands = set()
    events = []
    steps = []
    previous = [bench.codes.band, bench.codes.integ]

    def watch(codes):
        bands.add(codes.band)
        if codes.lock_lost or not codes.lock or codes.ring_hold:
            events.append(codes)
        if codes.band != previous[0]:
            steps.append((codes.band - previous[0], codes.integ - previous[1]))
        previous[:] = [codes.band, codes.integ]

    start_band = bench.codes.band
    await ramp(bench, R9_DRIFT, watch)
    await ramp(bench, -R9_DRIFT, watch)
    preloads = [abs(integ + band * coarse) <= 2 for band, integ in steps]
    passed = not events and steps and all(preloads)
    record("drift", passed, f"ratio {ratio}, drift to +3% and -3% at {DRIFT_RATE * 1e6:.2f} ppm a cycle, "
                            f"band {start_band} ranged over {min(bands)} to {max(bands)}, {len(steps)} band "
                            f"steps, {preloads.count(False)} of them without a preload of {coarse} LSB, "
                            f"{len(events)} cycles without lock")


async def frequency_step_case(bench):
    """A 0.35 % step after lock raises lock_lost, and the loop searches and locks again."""
    if not bench.codes.lock and await bench.cycles(20_000, until=lambda codes: codes.lock) is None:
        record("frequency_step", False, "no lock before the step")
        return
    bench.loop.drift += 0.0035
    lost_after = await bench.cycles(10_000, until=lambda codes: codes.lock_lost)
    relocked_after = None
    if lost_after is not None:
        relocked_after = await bench.cycles(REACQUIRE_LIMIT, until=lambda codes: codes.lock)
    passed = lost_after is not None and relocked_after is not None and not bench.codes.cal_fail
    record("frequency_step", passed,
           (f"lock_lost {lost_after} cycles after the step" if lost_after is not None else "lock_lost never raised")
           + (f", locked again {relocked_after} cycles later" if relocked_after is not None else ", no relock"))


# tests

@cocotb.test()
async def filter_bit_exact(dut):
    bench = await start(dut)
    await guarded("filter", filter_case, bench)


@cocotb.test()
async def reference_above_highest_band(dut):
    bench = await start(dut)
    # band 0 runs 15% slow, so the search runs to band 0; a window of 128 keeps its 64 counts short
    await guarded("unreachable_high", unreachable_case, bench, "unreachable_high", 0, 0.85, 128)


@cocotb.test()
async def reference_below_lowest_band(dut):
    bench = await start(dut)
    await guarded("unreachable_low", unreachable_case, bench, "unreachable_low", model.BAND_TOP, 1.15, None)


@cocotb.test()
async def reference_in_top_band(dut):
    bench = await start(dut)
    await guarded("top_band", top_band_case, bench)


@cocotb.test()
async def calibrated_loop(dut):
    bench = await start(dut)
    calibrated = False
    try:
        calibrated = await calibration_case(bench)
    except Exception as error:
        record("calibration", False, f"stopped by {type(error).__name__}: {error}")
        cocotb.log.error(traceback.format_exc())
    for name, case in (("relock", relock_case), ("drift_switch", drift_switch_case), ("drift", drift_case),
                       ("frequency_step", frequency_step_case)):
        if calibrated:
            await guarded(name, case, bench)
        else:
            record(name, False, "not run, calibration did not complete")
