import numpy as np
import pytest

from coptra import detector, spice

NETLIST = """.subckt other a b
Nx a b vss vss nmos_rvt nfin=2
.ends other
.subckt bbpd vdd vss ref fb fbb early late
* sense amplifier
Nine fall_e high_e tail vss nmos_lvt nfin=8      $ input pair
Npe set_e set_l vdd vdd pmos_lvt nfin=4
Nshort fall_e vdd fall_l vss nmos_lvt nfin=1
Cse set_e vss {cwire*wire_factor}
.ends bbpd
"""


# resolution-time extraction

def regenerating(distance_fs, tau=4.0, t0=60.0, start=100.0, vdd=0.7):
    """An output that leaves 0 V at start and crosses mid-supply t0 - tau ln(d) later."""
    delay = t0 - tau * np.log(distance_fs)
    time = np.linspace(0.0, 400.0, 4001)
    wave = vdd / (1 + np.exp(-(time - start - delay) / 2.0))
    return time, wave, delay


def test_first_crossing_finds_the_known_delay():
    time, wave, delay = regenerating(50.0)
    crossing = detector.first_crossing(time, wave, 0.35, 100.0, 400.0)
    assert crossing - 100.0 == pytest.approx(delay, abs=0.01)


def test_first_crossing_keeps_direction_and_interval():
    time, wave, _ = regenerating(50.0)
    assert detector.first_crossing(time, wave, 0.35, 100.0, 400.0, rising=False) is None
    assert detector.first_crossing(time, wave, 0.35, 300.0, 400.0) is None


@pytest.mark.parametrize("garbled", ["nan", "short", "backwards", "empty_interval"])
def test_first_crossing_rejects_garbled_input(garbled):
    time, wave, _ = regenerating(50.0)
    start, stop = 100.0, 400.0
    if garbled == "nan":
        wave[10] = np.nan
    elif garbled == "short":
        wave = wave[:-5]
    elif garbled == "backwards":
        time = time[::-1]
    else:
        stop = start
    with pytest.raises(ValueError):
        detector.first_crossing(time, wave, 0.35, start, stop)


def test_resolution_times_count_only_switching_samples():
    flips = {True: 1.000, False: 0.998}
    results = [
        {"programmed": 0.948, "preset": False, "decision": "early", "rise": {"early": 41.0, "late": None}},
        {"programmed": 1.050, "preset": True, "decision": "late", "rise": {"early": None, "late": 43.0}},
        {"programmed": 1.001, "preset": True, "decision": "early", "rise": {"early": None, "late": None}},
        {"programmed": 1.020, "preset": True, "decision": "none", "rise": {"early": None, "late": None}},
        {"programmed": 1.200, "preset": False, "decision": "late", "rise": {"early": None, "late": None}},
        {"programmed": 0.500, "preset": True, "decision": "early", "rise": {"early": None, "late": None}},
        {"programmed": 0.900, "preset": False, "decision": "none", "rise": {"early": None, "late": None}},
    ]
    sides = detector.resolution_times(results, flips)
    assert sides["early"][0] == [pytest.approx(50.0), pytest.approx(98.0)]
    assert sides["early"][1] == [41.0, None]
    assert sides["late"][0] == [pytest.approx(50.0), pytest.approx(20.0)]
    assert sides["late"][1] == [43.0, None]


def test_resolution_samples_approach_each_flip_from_its_own_side():
    samples = detector.resolution_samples({True: 0.30, False: 0.28}, distances=(500.0, 1.0))
    assert samples == [(pytest.approx(-0.22), False), (pytest.approx(0.80), True),
                       (pytest.approx(0.279), False), (pytest.approx(0.301), True)]


def test_resolution_sequence_alternates_sides():
    cycles, samples = detector.resolution_sequence(0.5, distances=(200.0, 20.0), period=1000.0)
    assert cycles[0] == (-250.0, False)
    assert [offset for offset, _ in cycles[1:]] == pytest.approx([0.7, 0.3, 0.52, 0.48])
    assert all(sample for _, sample in cycles[1:])
    assert [preset for _, preset in samples] == [True, False, True, False]


def test_wrong_count_judges_the_measured_sign():
    results = [{"offset": -2.1, "decision": "early"}, {"offset": 2.0, "decision": "early"},
               {"offset": -3.0, "decision": "none"}, {"offset": 1900.0, "decision": "late"}]
    assert detector.wrong_count(results) == 2
    assert detector.wrong_count(results[::-1]) == 2


# deck and run

def test_deck_has_one_step_setting():
    cycles, _ = detector.resolution_sequence(0.5)
    lines = detector.deck(cycles, netlist=NETLIST, period=1000.0).splitlines()
    stop = detector.FIRST + len(cycles) * 1000.0 - 125.0
    assert [line for line in lines if line.lower().startswith(".tran")] == [f".tran 1p {stop:.1f}p 0 1p"]
    assert [line for line in lines if "method=" in line] == [".option method=trap reltol=1e-4"]


def test_stalled_run_fails_without_a_second_attempt(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = []

    def stall(deck, folder, name="deck", stops=False):
        decks.append(deck)
        raise spice.SimulationError("doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(spice, "run", stall)
    with pytest.raises(spice.SimulationError):
        detector.simulate("stall", detector.schedule([(0.0, True)]), netlist=NETLIST)
    assert len(decks) == 1


# worst resolution time

@pytest.mark.parametrize("order", [1, -1])
def test_worst_resolution_in_both_orders(order):
    distances = [2000.0, 200.0, 50.0, 20.0][::order]
    times = [30.0, 45.0, 60.0, 900.0][::order]
    assert detector.worst_resolution(distances, times) == 60.0


@pytest.mark.parametrize("order", [1, -1])
def test_unresolved_decision_is_the_worst(order):
    distances = [500.0, 60.0][::order]
    times = [40.0, None][::order]
    assert detector.worst_resolution(distances, times) == np.inf


def test_worst_resolution_rejects_missing_input():
    with pytest.raises(ValueError):
        detector.worst_resolution([], [])
    with pytest.raises(ValueError):
        detector.worst_resolution([20.0, 5.0], [40.0, 50.0])
    with pytest.raises(ValueError):
        detector.worst_resolution([200.0, -50.0], [40.0, 50.0])
    with pytest.raises(ValueError):
        detector.worst_resolution([200.0], [40.0, 50.0])


# regeneration fit and metastable window

def test_fit_recovers_tau_and_intercept():
    distances = [500.0, 200.0, 50.0, 20.0, 5000.0, 1.0]
    times = [60.0 - 4.0 * np.log(d) for d in distances[:4]] + [10.0, 300.0]
    tau, t0 = detector.fit_regeneration(distances, times)
    assert tau == pytest.approx(4.0, rel=1e-6)
    assert t0 == pytest.approx(60.0, rel=1e-6)


def test_unresolved_width_from_the_fit():
    # 60 - 4 ln(w) = 2000 puts w at exp(-485) fs, below the smallest float
    assert detector.unresolved_log10(4.0, 60.0, 2000.0) == pytest.approx(-485.0 / np.log(10), rel=1e-9)
    assert detector.unresolved_log10(4.0, 60.0, 40.0) == pytest.approx(5.0 / np.log(10), rel=1e-9)
    assert detector.unresolved_log10(4.0, 60.0) == pytest.approx(-485.0 / np.log(10), rel=1e-9)


def test_regeneration_takes_the_worse_side():
    slow = ([500.0, 200.0, 50.0, 20.0], [70.0 - 6.0 * np.log(d) for d in (500.0, 200.0, 50.0, 20.0)])
    fast = ([500.0, 200.0, 50.0, 20.0], [50.0 - 3.0 * np.log(d) for d in (500.0, 200.0, 50.0, 20.0)])
    for sides in ({"early": slow, "late": fast}, {"early": fast, "late": slow}):
        tau, window = detector.regeneration(sides, capture=100.0)
        assert tau == pytest.approx(6.0)
        assert window == pytest.approx(-5.0 / np.log(10))


def test_fit_rejects_no_regeneration_and_garbled_input():
    distances = [500.0, 200.0, 50.0, 20.0]
    with pytest.raises(ValueError):
        detector.fit_regeneration(distances, [40.0 + 2.0 * np.log(d) for d in distances])
    with pytest.raises(ValueError):
        detector.fit_regeneration(distances, [40.0, None, None, 50.0])
    with pytest.raises(ValueError):
        detector.fit_regeneration(distances, [40.0, 45.0])
    with pytest.raises(ValueError):
        detector.unresolved_log10(-1.0, 60.0, 2000.0)
    with pytest.raises(ValueError):
        detector.regeneration({"early": (distances, [40.0] * 4)})
    with pytest.raises(ValueError):
        detector.regeneration({"early": ([500.0, 200.0], [40.0, 42.0]), "late": ([500.0], [40.0])})


def test_regeneration_takes_a_starved_side_from_the_fallback():
    distances = [500.0, 200.0, 50.0, 20.0]
    full = [60.0 - 4.0 * np.log(d) for d in distances]
    starved = {"early": (distances, full), "late": ([500.0], [full[0]])}
    fallback = {"early": (distances, [70.0 - 8.0 * np.log(d) for d in distances]), "late": (distances, full)}
    tau, window = detector.regeneration(starved, fallback, capture=100.0)
    assert tau == pytest.approx(4.0)
    assert window == pytest.approx(-10.0 / np.log(10))


def fake_simulate(flip):
    def simulate(name, cycles, netlist=None, period=detector.PERIOD):
        results = [{"programmed": offset, "offset": offset,
                    "decision": "early" if offset < flip else "late"} for offset, sample in cycles if sample]
        return results, 0.0, {}
    return simulate


def test_refine_brackets_the_flip_after_both_presets(monkeypatch):
    monkeypatch.setattr(detector, "simulate", fake_simulate(0.3))
    windows = {True: (-2.0, 2.0), False: (-2.0, 2.0)}
    detector.refine(windows, period=1000.0)
    for low, high in windows.values():
        assert low < 0.3 < high and high - low == pytest.approx(4.0 / 4**6)


def test_refine_fails_on_a_flip_outside_its_window(monkeypatch):
    monkeypatch.setattr(detector, "simulate", fake_simulate(-2.5))
    with pytest.raises(spice.SimulationError):
        detector.refine({True: (-2.0, 2.0), False: (-2.0, 2.0)}, period=1000.0)


# decision band and the model's window

def decided(pairs):
    return [{"programmed": offset, "decision": decision} for offset, decision in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_band_of_a_clean_bracket(order):
    results = decided([(-2.0, "early"), (0.100, "early"), (0.104, "late"), (2.0, "late")])[::order]
    assert detector.decision_band(results) == pytest.approx(2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_band_spans_overlapping_and_undecided_samples(order):
    # after early presets the flip sits at 0.110 ps, after late ones at 0.090 ps
    overlap = decided([(0.108, "early"), (0.112, "late"), (0.088, "early"), (0.092, "late")])
    assert detector.decision_band(overlap[::order]) == pytest.approx(12.0)
    undecided = overlap + decided([(0.130, "none"), (0.134, "late")])
    assert detector.decision_band(undecided[::order]) == pytest.approx(23.0)


def test_band_needs_a_decision_outside_every_other_outcome():
    with pytest.raises(ValueError):
        detector.decision_band(decided([(0.1, "early"), (0.2, "late"), (0.3, "none")]))
    with pytest.raises(ValueError):
        detector.decision_band(decided([(0.1, "late"), (0.2, "early")]))


def test_band_rejects_missing_or_garbled_input():
    with pytest.raises(ValueError):
        detector.decision_band(decided([(0.1, "early"), (0.2, "early")]))
    with pytest.raises(ValueError):
        detector.decision_band([])
    with pytest.raises(ValueError):
        detector.decision_band(decided([(0.1, "early"), (np.nan, "late")]))
    with pytest.raises(KeyError):
        detector.decision_band(decided([(0.1, "early"), (0.2, "later")]))


def test_window_takes_the_wider_band_without_underflow():
    # the sign-off run's tt figure: exp((t0 - 2000) / tau) fs near 1e-304 fs
    assert detector.model_window(6.0, -304.0) == pytest.approx(6.0)
    assert detector.model_window(6.0, 1.5) == pytest.approx(10.0 ** 1.5)
    assert detector.model_window(0.0, -1.0) == pytest.approx(0.1)


@pytest.mark.parametrize("band, unresolved", [(0.0, -304.0), (5e-4, -304.0), (0.0, -3.5)])
def test_window_below_the_floor_fails(band, unresolved):
    assert band < detector.WINDOW_FLOOR_FS and unresolved < np.log10(detector.WINDOW_FLOOR_FS)
    with pytest.raises(spice.SimulationError):
        detector.model_window(band, unresolved)


def test_window_wider_than_the_capture_fails():
    with pytest.raises(spice.SimulationError):
        detector.model_window(3e6, -304.0)


@pytest.mark.parametrize("band, unresolved", [(-1.0, -300.0), (np.nan, -300.0), (1.0, np.inf), (1.0, np.nan)])
def test_window_rejects_garbled_input(band, unresolved):
    with pytest.raises(ValueError):
        detector.model_window(band, unresolved)


# offset and spread over seeds

@pytest.mark.parametrize("order", [1, -1])
def test_seed_statistics(order):
    flips = [0.1, 0.5, -0.3, 0.9, 0.3][::order]
    mean, sigma = detector.seed_statistics(flips)
    assert mean == pytest.approx(0.3)
    assert sigma == pytest.approx(np.sqrt(0.8 / 4), rel=1e-9)


def test_seed_statistics_rejects_bad_input():
    with pytest.raises(ValueError):
        detector.seed_statistics([0.2])
    with pytest.raises(ValueError):
        detector.seed_statistics([0.2, np.nan, 0.1])


# threshold mismatch

def test_sigma_scales_with_inverse_root_of_nfin():
    count = 40000
    one = detector.threshold_shifts([1] * count, seed=3)
    four = detector.threshold_shifts([4] * count, seed=3)
    assert np.std(one) == pytest.approx(30e-3, rel=0.02)
    assert np.std(four) == pytest.approx(15e-3, rel=0.02)
    assert abs(np.mean(one)) < 1e-3


def test_shifts_are_fixed_by_the_seed():
    first = detector.threshold_shifts([1, 2, 8], seed=5)
    assert np.array_equal(first, detector.threshold_shifts([1, 2, 8], seed=5))
    assert not np.array_equal(first, detector.threshold_shifts([1, 2, 8], seed=6))


def test_mismatch_reaches_every_detector_device_only():
    text = detector.with_mismatch(NETLIST, seed=2)
    lines = text.splitlines()
    marked = [line for line in lines if "delvtrand=" in line]
    assert len(marked) == 3
    assert all(line.split()[0] in ("Nine", "Npe", "Nshort") for line in marked)
    assert "Nx a b vss vss nmos_rvt nfin=2" in lines
    assert any(line.startswith("Nine") and line.endswith("$ input pair") for line in lines)
    shifts = detector.threshold_shifts([8, 4, 1], seed=2)
    values = [float(line.split("delvtrand=")[1].split()[0]) for line in marked]
    assert values == pytest.approx(list(shifts), rel=1e-5)


@pytest.mark.parametrize("netlist", [
    "",
    NETLIST.replace(".ends bbpd", ""),
    NETLIST.replace("nfin=4", ""),
    NETLIST.replace("nfin=1", "nfin=1 delvtrand=0.01"),
    NETLIST + NETLIST.split(".ends other\n")[1],
])
def test_mismatch_rejects_garbled_netlist(netlist):
    with pytest.raises(ValueError):
        detector.with_mismatch(netlist, seed=1)


def test_shifts_reject_bad_fin_counts():
    with pytest.raises(ValueError):
        detector.threshold_shifts([], seed=1)
    with pytest.raises(ValueError):
        detector.threshold_shifts([0, 2], seed=1)
