import dataclasses
import json
import math
import os

import numpy as np
import pytest

from coptra import model
from coptra.model import ACC_TOP, PROP_MID, filter_step

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
NOMINAL = os.path.join(CASES, "blocks_nominal.json")
RATIO = 16
GAINS = (40, 48, 5, 2)


@pytest.fixture(scope="module")
def blocks():
    return model.Blocks.from_json(NOMINAL)


def state(band=20, integ=512, fraction=0, residue=0, prop=PROP_MID):
    return (band, (integ << 8) + fraction, residue, integ, prop)


def on_frequency(blocks, ratio, band, integ):
    """Drift that puts the ring exactly on the reference at these codes."""
    period = model.oscillator(blocks, ratio).period(band, integ)
    return ratio * period * blocks.f_ref - 1


# filter

def test_filter_early_raises_prop_and_accumulator():
    band, accumulator, residue, integ, prop = filter_step(state(), 1, GAINS, 0)
    assert (band, accumulator, prop) == (20, (512 << 8) + 48, PROP_MID + 40)
    assert integ == 512 and residue == 48


def test_filter_late_in_tracking_gear():
    band, accumulator, residue, integ, prop = filter_step(state(), -1, GAINS, 1)
    assert (band, accumulator, prop) == (20, (512 << 8) - 2, PROP_MID - 5)
    assert (integ, residue) == (511, 254)


def test_filter_neither_holds_accumulator_and_dithers():
    codes = []
    current = state(fraction=64)
    for _ in range(8):
        current = filter_step(current, 0, GAINS, 0)
        codes.append(current[3])
    assert current[1] == (512 << 8) + 64 and current[4] == PROP_MID
    assert codes == [512, 512, 512, 513, 512, 512, 512, 513]


def test_filter_band_step_at_top():
    current = (20, ACC_TOP - 10, 0, 1023, PROP_MID)
    band, accumulator, _, integ, _ = filter_step(current, 1, GAINS, 0)
    assert band == 21
    assert accumulator == ACC_TOP - 10 + 48 - (512 << 8)
    assert integ == 512


def test_filter_band_step_at_bottom():
    current = (20, 10, 0, 0, PROP_MID)
    band, accumulator, _, integ, _ = filter_step(current, -1, GAINS, 0)
    assert band == 19
    assert accumulator == 10 - 48 + (512 << 8)
    assert integ == 511


@pytest.mark.parametrize("coarse", [577, 1023, 256])
def test_filter_band_step_by_coarse(coarse):
    up = filter_step((20, ACC_TOP - 10, 0, 1023, PROP_MID), 1, GAINS, 0, coarse)
    assert up[0] == 21 and up[1] == ACC_TOP - 10 + 48 - (coarse << 8)
    assert up[3] == up[1] >> 8
    down = filter_step((20, 10, 0, 0, PROP_MID), -1, GAINS, 0, coarse)
    assert down[0] == 19 and down[1] == 10 - 48 + (coarse << 8)
    assert down[3] == (down[1] >> 8) + (1 if (down[1] & 0xFF) > 0xFF else 0)


def test_filter_clamps_at_band_ends():
    high = filter_step((63, ACC_TOP - 10, 0, 1023, PROP_MID), 1, GAINS, 0)
    low = filter_step((0, 10, 0, 0, PROP_MID), -1, GAINS, 0)
    assert high[:2] == (63, ACC_TOP) and high[3] == 1023
    assert low[:2] == (0, 0) and low[3] == 0


def test_filter_carry_stops_at_top_code():
    current = (20, (1023 << 8) + 200, 100, 1023, PROP_MID)
    assert filter_step(current, 0, GAINS, 0)[3] == 1023


def test_filter_prop_clamps():
    assert filter_step(state(), 1, (70, 0, 0, 0), 0)[4] == 127
    assert filter_step(state(), -1, (70, 0, 0, 0), 0)[4] == 0
    assert filter_step(state(), -1, (64, 0, 0, 0), 0)[4] == 0
    # the sum saturates for any 8-bit beta, as in the RTL
    assert filter_step(state(), 1, (200, 0, 0, 0), 0)[4] == 127
    assert filter_step(state(), 1, (255, 0, 0, 0), 0)[4] == 127


# parameters

def test_blocks_round_trip(blocks, tmp_path):
    path = tmp_path / "blocks.json"
    blocks.to_json(path, {"script": "test"})
    again = model.Blocks.from_json(path)
    assert again == blocks
    assert set(again.steps) == set(model.RATIOS)


@pytest.mark.parametrize("change", [
    lambda r: r.pop("detector_noise"),
    lambda r: r.update(ring_white="loud"),
    lambda r: r.update(f_ref=-250e6),
    lambda r: r.update(restart_delay=None),
    lambda r: r["steps"]["16"].pop("prop_lsb"),
    lambda r: r["steps"].update({"19": r["steps"]["16"]}),
    lambda r: r["tuning"].__setitem__(0, [63, 1023, 127]),
    lambda r: r["tuning"].__setitem__(0, [64, 0, 0, 1e9]),
    lambda r: r.update(ring_nose=1.0),
    lambda r: r["tuning"][10].__setitem__(3, r["tuning"][10][3] * 1.05),
])
def test_garbled_blocks_fail(change, tmp_path):
    with open(NOMINAL) as handle:
        record = json.load(handle)
    change(record)
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        model.Blocks.from_json(path)


def test_truncated_blocks_fail(tmp_path):
    path = tmp_path / "truncated.json"
    path.write_text(open(NOMINAL).read()[:500])
    with pytest.raises(ValueError):
        model.Blocks.from_json(path)


def test_missing_ratio_fails(blocks):
    reduced = model.Blocks(**{**blocks.__dict__, "steps": {16: blocks.steps[16]}})
    with pytest.raises(KeyError):
        model.oscillator(reduced, 12)


def test_oscillator_uses_measured_steps(blocks):
    ring = model.oscillator(blocks, RATIO)
    step = blocks.steps[RATIO]
    period = ring.period(step["band"], step["integ"])
    assert ring.period(step["band"], step["integ"] + 1) / period - 1 == pytest.approx(step["integ_lsb"], rel=1e-9)
    assert ring.period(step["band"], step["integ"], PROP_MID + 1) / period - 1 == pytest.approx(step["prop_lsb"],
                                                                                                rel=1e-9)
    assert 1 / (RATIO * period) == pytest.approx(blocks.f_ref, rel=0.01)


# loop

def test_frequency_error_slips_per_cycle(blocks):
    band, integ = blocks.steps[RATIO]["band"], blocks.steps[RATIO]["integ"]
    for offset in (300e-6, -300e-6):
        drift = on_frequency(blocks, RATIO, band, integ) + offset
        run = model.simulate(blocks, RATIO, band, integ, (0, 0, 0, 0), 0.0, 40, frequency_offset=drift)
        slip = np.diff(run["phase_error"])
        expected = RATIO * model.oscillator(blocks, RATIO).period(band, integ) / (1 + drift) - 1 / blocks.f_ref
        assert expected == pytest.approx(-offset / blocks.f_ref, rel=0.01)
        assert np.allclose(slip, expected, rtol=1e-6, atol=1e-18)


def test_phase_step_slew(blocks):
    band, integ = blocks.steps[RATIO]["band"], blocks.steps[RATIO]["integ"]
    drift = on_frequency(blocks, RATIO, band, integ)
    beta = 30
    slew = beta * blocks.steps[RATIO]["prop_lsb"] / blocks.f_ref
    for step in (20e-12, -20e-12):
        run = model.simulate(blocks, RATIO, band, integ, (beta, 0, 0, 0), step, 12, gear=0,
                             frequency_offset=drift)
        error = run["phase_error"]
        # the first decision reaches the ring 1.5 cycles late, so edge 2 sees half a cycle of it
        assert error[1] == pytest.approx(step, abs=1e-18)
        assert error[2] - error[1] == pytest.approx(-math.copysign(slew / 2, step), rel=1e-3)
        assert np.allclose(np.diff(error[3:10]), -math.copysign(slew, step), rtol=1e-3)


def test_restart_lands_one_ratio_late(blocks):
    band, integ = blocks.steps[RATIO]["band"], blocks.steps[RATIO]["integ"]
    drift = on_frequency(blocks, RATIO, band, integ)
    fb_period = RATIO * model.oscillator(blocks, RATIO).period(band, integ) / (1 + drift)
    run = model._run(blocks, RATIO, band, integ, GAINS, -1 - blocks.restart_delay / fb_period, 4,
                     run_start=1, drift=drift)
    assert run[0][1] == pytest.approx(blocks.restart_delay, rel=1e-6)


def test_lock_and_quiet_run(blocks):
    band, integ = blocks.steps[RATIO]["band"], blocks.steps[RATIO]["integ"]
    run = model.simulate(blocks, RATIO, band, integ, GAINS, 15e-12, 600)
    first = int(np.argmax(run["lock"]))
    assert 64 < first < 400
    assert run["gear"][first] == 1 and run["gear"][first - 1] == 0
    assert np.all(np.abs(run["phase_error"][first:]) < 5e-12)
    assert model.events(run["lock_lost"]) == 0


def test_large_frequency_error_loses_lock(blocks):
    band, integ = blocks.steps[RATIO]["band"], blocks.steps[RATIO]["integ"]
    # 2 ppm a cycle, over four times the tracking gear's integral slew
    run = model._run(blocks, RATIO, band, integ, GAINS, 0.0, 6000, drift_end=0.01, ramp_begin=1000,
                     ramp_cycles=5000)
    lock = run[model.NAMES.index("lock")]
    lost = run[model.NAMES.index("lock_lost")]
    assert lock[999] == 1 and not lost[:1000].any()
    assert model.events(lost) >= 1


def test_events_counts_rising_edges():
    assert model.events([0, 1, 1, 0, 1, 0]) == 2
    assert model.events([1, 0, 0, 1]) == 2
    assert model.events([0, 0]) == 0


def test_loop_object_matches_core(blocks):
    band, integ = blocks.steps[RATIO]["band"], blocks.steps[RATIO]["integ"]
    ring = model.oscillator(blocks, RATIO)
    fb_period = RATIO * ring.period(band, integ)
    cycles = 60
    run = model._run(blocks, RATIO, band, integ, GAINS, -1 - blocks.restart_delay / fb_period, cycles,
                     run_start=1)
    error, decisions = run[0], run[2]

    # loop_run from the falling edge after release, as in the core
    loop = model.Loop(blocks, RATIO)
    current = model.filter_preset(band, integ)
    flop = 0
    returned = []
    t_ref = 1 / blocks.f_ref
    edges_seen = []
    for call in range(cycles):
        if call >= 2:
            current = filter_step(current, flop, GAINS, 0)
            flop = returned[call - 1]
        edges, (early, late) = loop.advance(current[0], current[3], current[4], 0, 0, RATIO)
        edges_seen += edges
        returned.append(1 if early else -1)
        assert returned[-1] == decisions[call]
    rising = (np.arange(cycles) + 1) * t_ref
    nearest = np.array([min(edges_seen, key=lambda t: abs(t - r)) for r in rising[1:-1]])
    assert np.allclose(nearest - rising[1:-1], error[1:-1], atol=1e-16)


def test_loop_object_holds_ring(blocks):
    loop = model.Loop(blocks, RATIO)
    for _ in range(4):
        edges, decision = loop.advance(20, 512, PROP_MID, 1, 1, RATIO)
        assert edges == [] and decision == (0, 1)
    loop.advance(20, 512, PROP_MID, 1, 0, RATIO)
    edges, _ = loop.advance(20, 512, PROP_MID, 0, 0, RATIO)
    assert edges == []
    edges, _ = loop.advance(20, 512, PROP_MID, 0, 0, RATIO)
    release = 6 / blocks.f_ref
    period = RATIO * model.oscillator(blocks, RATIO).period(20, 512)
    assert edges[0] == pytest.approx(release + period + blocks.restart_delay, rel=1e-9)


def test_loop_object_divider_released_after_ring(blocks):
    loop = model.Loop(blocks, RATIO)
    t_ref = 1 / blocks.f_ref
    ring_period = model.oscillator(blocks, RATIO).period(20, 512)
    loop.advance(20, 512, PROP_MID, 1, 1, RATIO)
    loop.advance(20, 512, PROP_MID, 0, 1, RATIO)
    for _ in range(3):
        edges, decision = loop.advance(20, 512, PROP_MID, 0, 1, RATIO)
        assert edges == [] and decision == (0, 1)
    edges, _ = loop.advance(20, 512, PROP_MID, 0, 0, RATIO)
    edges += loop.advance(20, 512, PROP_MID, 0, 0, RATIO)[0]

    # ring from rising edge 2, divider from rising edge 5, then N ring periods and the divider's delay
    ring_start = 2 * t_ref + blocks.restart_delay - blocks.divider_delay
    first_ring_edge = ring_start + math.ceil((5 * t_ref - ring_start) / ring_period) * ring_period
    assert edges[0] == pytest.approx(first_ring_edge + RATIO * ring_period + blocks.divider_delay, rel=1e-9)
    assert edges[1] - edges[0] == pytest.approx(RATIO * ring_period, rel=1e-9)


def test_loop_object_offset(blocks):
    band, integ = blocks.steps[RATIO]["band"], blocks.steps[RATIO]["integ"]
    decisions = {}
    for offset in (-300e-12, 300e-12):
        loop = model.Loop(blocks, RATIO, offset=offset)
        decisions[offset] = [loop.advance(band, integ, PROP_MID, 0, 0, RATIO)[1] for _ in range(4)][2:]
    # the restart leaves the feedback about 100 ps late, between the two offsets
    assert decisions[-300e-12] == [(0, 1)] * 2 and decisions[300e-12] == [(1, 0)] * 2


# calibration and table

def expected_gains(lsb):
    gains = []
    for beta_target, alpha_target in zip(model.BETA_TARGET, model.ALPHA_TARGET):
        gains.append(min(round(beta_target * 1e-6 / (lsb * model.PROP_RATIO / 256)), 63))
        gains.append(min(round(256 * alpha_target / 64 * 1e-6 / lsb), 255))
    return tuple(gains)


def test_gains_from_coarse_counts():
    # 8192-cycle counts 1023 LSB apart at about 58 ppm a LSB
    gains, lsb = model.gains_from_coarse(8400, 7912)
    assert lsb == pytest.approx(488 / (1023 * 8156))
    assert gains == expected_gains(lsb) == (4, 21, 1, 2)
    assert model.gains_from_coarse(8400, 8399)[0][:2] == (63, 255)


def test_integ_start_takes_the_measured_step():
    # C - W = 6 counts of a 26-count band step is 6/26 of a band, in the band's own LSB
    assert model.integ_start(26, 1030, 512) == 630
    assert model.integ_start(26, 1030, 575) == 645
    assert model.integ_start(26, 1018, 679) == 355
    assert model.integ_start(2, 1300, 512) == 1023 and model.integ_start(2, 700, 512) == 1


def test_worked_example_of_the_logic_reference():
    # Loop logic, section "Gains and integral start": c0 8305, c1 7832, c2 8031, C 1008, S 34,
    # reset targets
    assert model.coarse_from_counts(8305, 7832, 8031) == 578
    gains, _ = model.gains_from_coarse(8305, 7832)
    assert gains == (4, 21, 1, 2)
    assert model.integ_start(34, 1008, 578) == 240


@pytest.mark.parametrize("f_ref", [80e6, 600e6])
def test_band_search_fails_out_of_range(blocks, f_ref):
    assert model.band_search(blocks, RATIO, f_ref=f_ref).cal_fail


def test_band_search_keeps_middle_half(blocks):
    search = model.band_search(blocks, RATIO)
    assert not search.cal_fail
    count = search.counts[search.band]
    assert abs(count - model.WINDOW) <= search.step / 2 + 1
    neighbours = [search.counts[b] for b in (search.band - 1, search.band + 1) if b in search.counts]
    assert all(abs(count - model.WINDOW) <= abs(c - model.WINDOW) for c in neighbours)


def coded(entry):
    return entry.band, entry.integ


def small_table():
    return model.CodeTable({16: model.Entry(20, 500, GAINS, coarse=577),
                            12: model.Entry(24, 1010, GAINS, coarse=600),
                            18: model.Entry(18, 5, GAINS, coarse=560)})


def test_refresh_shifts_by_ratio_from_base():
    table = small_table()
    # sixteen refreshes of one LSB each move the others as one of 16
    model.refresh_table(table, 16, [(20, 500 + k) for k in range(1, 17)])
    assert coded(table.entries[16]) == (20, 516)
    # 16 x 16 / 12 = 21.3 and 16 x 16 / 18 = 14.2, each band step by the entry's own coarse
    assert coded(table.entries[12]) == (25, 1010 + 21 - 600)
    assert coded(table.entries[18]) == (18, 5 + 14)
    assert table.entries[12].base == (24, 1010)

    model.refresh_table(table, 16, [(20, 480)])
    # 20 x 16 / 12 = 26.7 and 20 x 16 / 18 = 17.8
    assert coded(table.entries[12]) == (24, 1010 - 27)
    assert coded(table.entries[18]) == (17, 5 - 18 + 560)

    model.refresh_table(table, 16, [(20, 500)])
    assert coded(table.entries[12]) == (24, 1010) and coded(table.entries[18]) == (18, 5)


def test_refresh_counts_the_running_band_by_its_coarse():
    table = small_table()
    model.refresh_table(table, 16, [(21, 0)])
    # 577 x 21 less 577 x 20 + 500 is 77, and 77 x 16 / 18 = 68.4
    assert coded(table.entries[18]) == (18, 5 + 68)


def test_renormalise_takes_fewest_steps():
    assert model.renormalise(20, 1024, 577) == (21, 447)
    assert model.renormalise(20, -1, 577) == (19, 576)
    assert model.renormalise(20, -578, 577) == (18, 576)
    assert model.renormalise(20, 1023 + 600, 300) == (22, 1023)
    assert model.renormalise(63, 1100, 577) == (63, 1023)
    assert model.renormalise(0, -5, 577) == (0, 0)


def linear_counts(coarse, below=False, window=8192, lsb=58e-6):
    """Counts of a ring whose period is linear in the code, on target at (b, 512)."""
    def count(steps):
        return math.floor(window / (1 + lsb * (steps - 512)))
    neighbour = -coarse if below else coarse
    return count(0), count(1023), count(neighbour)


@pytest.mark.parametrize("below", [False, True])
@pytest.mark.parametrize("coarse", [483, 575, 679])
def test_coarse_from_counts(coarse, below):
    c0, c1, c2 = linear_counts(coarse, below)
    assert abs(model.coarse_from_counts(c0, c1, c2, below) - coarse) <= 2


def test_coarse_from_counts_clamps_and_fails():
    assert model.coarse_from_counts(8400, 7900, 8350) == model.COARSE_LOW
    assert model.coarse_from_counts(8400, 7900, 7000) == 1023
    assert model.coarse_from_counts(8400, 8400, 8100) is None
    assert model.coarse_from_counts(8400, 7900, 8500) is None


def test_settled_takes_last_excursion():
    error = np.array([30, 12, 5, 11, 3, 2, 1]) * 1e-12
    assert model._settled(error) == 4
    assert model._settled(np.array([1, 20]) * 1e-12) is None


# linear loop

def test_stability_limit():
    t_ref = 4e-9
    assert model._stable(t_ref, 5, 2, 5e-6, 58e-6, 1e12)
    assert not model._stable(t_ref, 63, 0, 5e-6, 58e-6, 1e13)


def test_detector_gain_fixed_point(blocks):
    step = blocks.steps[RATIO]
    k_bb, sigma, cycle = model.detector_gain(blocks, RATIO, step["band"], step["integ"], GAINS, 1)
    assert k_bb == pytest.approx(math.sqrt(2 / math.pi) / sigma)
    linear = model._sigma_linear(blocks, RATIO, GAINS[2], GAINS[3], k_bb)
    assert sigma == pytest.approx(math.hypot(linear, cycle), rel=1e-3)


def test_reference_jitter_floor():
    # the floor alone: L f_ref / (2 pi f_ref)^2 taken over 0 to f_ref / 2
    floor = 10 ** (model.REFERENCE_FLOOR / 10)
    assert model.reference_jitter(250e6) > math.sqrt(floor * 250e6) / (2 * math.pi * 250e6) * 0.95


def test_fixed_point_matches_noisy_run(blocks):
    step = blocks.steps[RATIO]
    entry = model.Entry(step["band"], step["integ"], GAINS)
    for gear in (0, 1):
        _, sigma, _ = model.detector_gain(blocks, RATIO, entry.band, entry.integ, GAINS, gear)
        simulated = model.simulated_sigma(blocks, entry, RATIO, gear, cycles=32768)
        assert simulated == pytest.approx(sigma, rel=0.25)


@pytest.fixture(scope="module")
def table(blocks):
    calibrated = model.calibrate(blocks)
    assert not calibrated.cal_fail
    return calibrated


def test_calibration_measures_coarse(blocks, table):
    for ratio, entry in table.entries.items():
        ring = model.oscillator(blocks, ratio)
        own = (ring.band_period[entry.band + 1] - ring.band_period[entry.band]) / ring.integ_step
        # one count in 8192 is worth about 2 LSB of coarse
        assert abs(entry.coarse - own) <= 4
        assert entry.base == (entry.band, entry.integ)


def test_relock_without_drift(blocks, table):
    # 100 ps of restart error at 0.075 to 0.09 ps a cycle, then settling
    for first, second in ((12, 18), (18, 12)):
        assert 4e-6 < model.relock(blocks, table, first, second, 0.0) < 9e-6


# listed miss: with the gains that keep both bandwidths inside their limits the
# loop slews about 0.08 ps a cycle, so relock takes several microseconds
@pytest.mark.xfail(reason="relock over 2 us at the bandwidth-limited gains, listed in signoff/pending",
                   strict=False)
@pytest.mark.parametrize("first, second, sign", [(12, 18, 1), (18, 12, -1), (16, 15, -1)])
def test_relock_after_drift(blocks, table, first, second, sign):
    held, lost = model.hold_at(blocks, table, first, sign * model.drift_limit(blocks))
    assert lost == 0
    time, run = model.relock_run(blocks, held, second, sign * model.drift_limit(blocks))
    assert time < 2e-6 and not run.searches


def test_loss_of_lock_searches_again(blocks, table):
    ratio = 16
    own = table.copy()
    entry = own.entries[ratio]
    u0 = model._start_phase(blocks, ratio, entry.band, entry.integ, 0.0)
    # a 1% step, which the tracking gear cannot follow
    run = model.run_sequenced(blocks, own, ratio, u0, 100_000, drift_end=0.01, ramp_begin=1000, ramp_cycles=100)
    assert len(run.searches) == 1 and not run.failure
    lost = run.searches[0]
    search = model.band_search(blocks, ratio, drift=0.01)
    gap = model.search_cycles(search)
    error = run.run["phase_error"]
    assert np.all(np.isinf(error[lost:lost + gap])) and np.isfinite(error[lost + gap])
    assert run.run["lock"][lost + gap:].any()
    assert np.all(np.abs(error[-1000:]) < 10e-12)
    assert own.entries[ratio].gains == model.measure_coarse(blocks, ratio, search.band, drift=0.01).gains


def test_offset_cases(blocks):
    cases = model.offset_cases(blocks)
    shift = model.OFFSET_SIGMAS * blocks.detector_offset_sigma
    assert cases["worst_seed"].detector_offset == pytest.approx(blocks.detector_offset + shift)
    negative = dataclasses.replace(blocks, detector_offset=-1e-13)
    assert model.offset_cases(negative)["worst_seed"].detector_offset == pytest.approx(-1e-13 - shift)
