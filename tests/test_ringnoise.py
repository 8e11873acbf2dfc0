import numpy as np
import pytest

from coptra import ringnoise, spice

PERIOD = 250e-12
Q_MAX = 150e-15
CHARGE = 3e-15
START = 1e-9


def known_gamma(phase):
    return 0.1 + 0.45 * np.sin(2 * np.pi * phase + 1.2)


def edge_runs(kicks, gamma, cycles=120):
    """Edges of both runs: every kick moves the later edges by its share of the known sensitivity."""
    base = START + np.arange(cycles) * PERIOD
    reference = [base + ((node / 8 + half / 2) % 1) * PERIOD for node in range(8) for half in (0, 1)]
    centres = np.asarray(kicks) + ringnoise.KICK_WIDTH / 2
    phases = ((centres - START) / PERIOD) % 1
    delays = -gamma(phases) * CHARGE / Q_MAX * PERIOD / (2 * np.pi)

    kicked = []
    for edges in reference:
        moved = edges.copy()
        for centre, delay in zip(centres, delays):
            # the first cycle after a kick carries only part of its shift
            moved[(edges > centre) & (edges <= centre + PERIOD)] += delay / 2
            moved[edges > centre + PERIOD] += delay
        kicked.append(moved)
    return reference, kicked, phases


def schedule(count=ringnoise.KICKS):
    return START + 2 * PERIOD + np.arange(count) * (ringnoise.GAP + 1 / count) * PERIOD


def test_sensitivity_from_synthetic_kicks():
    kicks = schedule()
    reference, kicked, phases = edge_runs(kicks, known_gamma)
    shifts = ringnoise.phase_shifts(reference, kicked, kicks, PERIOD)
    found_phases, gamma = ringnoise.sensitivity(kicks, shifts, reference[0], CHARGE, Q_MAX)
    assert found_phases == pytest.approx(phases, abs=1e-9)
    assert gamma == pytest.approx(known_gamma(phases), abs=1e-6)


def test_advanced_edges_give_positive_sensitivity():
    kicks = schedule(2)
    base = START + np.arange(20) * PERIOD
    reference = [base + ((node / 8 + half / 2) % 1) * PERIOD for node in range(8) for half in (0, 1)]
    kicked = [edges - 100e-15 * (edges > kicks[0] + PERIOD) for edges in reference]
    shifts = ringnoise.phase_shifts(reference, kicked, kicks, PERIOD)
    _, gamma = ringnoise.sensitivity(kicks, shifts, reference[0], CHARGE, Q_MAX)
    # 100 fs of 250 ps is 4e-4 cycles, times 2 pi x 50
    assert gamma == pytest.approx([0.12566, 0.0], abs=1e-5)


def test_combination_against_hand_worked_numbers():
    phases = np.arange(256) / 256
    gamma = 0.2 + np.cos(2 * np.pi * phases)
    white = np.full(256, 1e-22)
    flicker = np.full(256, 1e-15)
    result = ringnoise.combine(phases, gamma, phases, white, flicker, 100e-15)
    # 8 x 0.54 x 1e-22 / (8 pi^2 x 1e-26) and 8 x 0.2^2 x 1e-15 / (8 pi^2 x 1e-26)
    assert result["ring_white"] == pytest.approx(547.13, rel=2e-3)
    assert result["ring_flicker"] == pytest.approx(4.0528e8, rel=2e-3)
    assert result["gamma_rms"] == pytest.approx(np.sqrt(0.54), rel=1e-3)
    assert result["gamma_dc"] == pytest.approx(0.2, abs=1e-3)
    assert 10 * np.log10(result["ring_white"] / 1e6**2) == pytest.approx(-92.62, abs=0.01)


def test_flicker_of_independent_drivers_does_not_cancel():
    phases = np.arange(1024) / 1024
    gamma = np.sin(2 * np.pi * phases)
    first_half = np.where(phases < 0.5, 1e-15, 0.0)
    second_half = 3 * (1e-15 - first_half)
    white = np.full((2, 1024), 1e-22)
    flicker = np.array([first_half, second_half])
    result = ringnoise.combine(phases, gamma, phases, white, flicker, 100e-15)
    swapped = ringnoise.combine(phases, gamma, phases, white, flicker[::-1], 100e-15)
    # each half: (sqrt(a) / pi)^2, so 8 x 4e-15 / pi^2 / (8 pi^2 x 1e-26)
    assert result["ring_flicker"] == pytest.approx(4.1064e9, rel=1e-2)
    assert swapped["ring_flicker"] == pytest.approx(result["ring_flicker"], rel=1e-9)
    assert result["flicker_driver"] == 1 and swapped["flicker_driver"] == 0
    assert result["gamma_eff_dc"] == pytest.approx(swapped["gamma_eff_dc"], rel=1e-9)
    assert result["gamma_eff_dc"] == pytest.approx(-1 / np.pi, rel=1e-2)


def test_split_of_a_known_spectrum():
    frequency = 10.0 ** np.arange(3, 10)
    white, flicker, slope = ringnoise.split(frequency, 1e-22 + 1e-16 / frequency)
    assert white == pytest.approx(1e-22, rel=1e-3)
    assert flicker == pytest.approx(1e-16, rel=1e-3)
    assert slope == pytest.approx(1.0, abs=1e-3)


def ring_waves(cycles, vdd=0.7, step=1e-12):
    time = np.arange(0, cycles * PERIOD, step)
    waves = {name: vdd / 2 * (1 + np.sin(2 * np.pi * (time / PERIOD - index / 8)))
             for index, name in enumerate(ringnoise.PHASES)}
    return time, waves


def test_cycle_bias_points():
    time, waves = ring_waves(6)
    period, phases, bias, swing = ringnoise.cycle(time, waves, 0.7, PERIOD / 2)
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert bias["p0"][0] == pytest.approx(0.35, abs=2e-3)
    assert bias["p0"][4] == pytest.approx(0.7, abs=2e-3)
    assert bias["p2"][0] == pytest.approx(0.0, abs=2e-3)
    assert swing == pytest.approx(0.7, abs=2e-3)


def test_short_transient_fails():
    time, waves = ring_waves(1.6)
    with pytest.raises(spice.SimulationError):
        ringnoise.cycle(time, waves, 0.7, 0.0)


def test_garbled_transient_fails():
    time, waves = ring_waves(6)
    shuffled = time.copy()
    shuffled[100], shuffled[101] = shuffled[101], shuffled[100]
    with pytest.raises(spice.SimulationError):
        ringnoise.cycle(shuffled, waves, 0.7, 0.0)
    broken = dict(waves, p3=np.where(time > 3e-10, np.nan, waves["p3"]))
    with pytest.raises(spice.SimulationError):
        ringnoise.cycle(time, broken, 0.7, 0.0)
    with pytest.raises(spice.SimulationError):
        ringnoise.cycle(time, dict(waves, p0=np.full_like(time, 0.2)), 0.7, 0.0)


def test_lost_or_extra_edges_fail():
    kicks = schedule()
    reference, kicked, _ = edge_runs(kicks, known_gamma)
    lost = list(kicked)
    lost[5] = np.delete(lost[5], range(30, 50))
    with pytest.raises(spice.SimulationError):
        ringnoise.phase_shifts(reference, lost, kicks, PERIOD)
    extra = list(kicked)
    extra[3] = np.sort(np.concatenate([extra[3], extra[3][30:50] + PERIOD / 2]))
    with pytest.raises(spice.SimulationError):
        ringnoise.phase_shifts(reference, extra, kicks, PERIOD)


def test_crossing_pair_at_a_kick_is_ignored():
    kicks = schedule()
    reference, kicked, phases = edge_runs(kicks, known_gamma)
    kicked[0] = np.sort(np.concatenate([kicked[0], kicks[7] + [1e-12, 3e-12]]))
    shifts = ringnoise.phase_shifts(reference, kicked, kicks, PERIOD)
    _, gamma = ringnoise.sensitivity(kicks, shifts, reference[0], CHARGE, Q_MAX)
    assert gamma == pytest.approx(known_gamma(phases), abs=1e-6)


def test_kicks_too_close_or_run_too_short_fail():
    kicks = START + 2 * PERIOD + np.arange(24) * 1.5 * PERIOD
    reference, kicked, _ = edge_runs(kicks, known_gamma)
    with pytest.raises(spice.SimulationError):
        ringnoise.phase_shifts(reference, kicked, kicks, PERIOD)
    kicks = schedule()
    reference, kicked, _ = edge_runs(kicks, known_gamma, cycles=40)
    with pytest.raises(spice.SimulationError):
        ringnoise.phase_shifts(reference, kicked, kicks, PERIOD)


def test_missing_or_diverged_capacitance_fails():
    log = "susceptance = -1.3e-03\n" * 15
    with pytest.raises(spice.SimulationError):
        ringnoise.read_capacitance(log, 16)
    with pytest.raises(spice.SimulationError):
        ringnoise.read_capacitance(log + "susceptance = 3.4e-03\n", 16)
    with pytest.raises(spice.SimulationError):
        ringnoise.read_capacitance(log + "susceptance = -3.9e-03\n", 16)
    values = ringnoise.read_capacitance("susceptance = -1.3e-03\n" * 16, 16)
    assert values == pytest.approx(np.full(16, 1.3e-3 / (2 * np.pi * 1e9)))


def test_drivers_of_the_kicked_node():
    devices, drivers = ringnoise.ring_devices()
    assert drivers == ["nh0", "nm0n", "nm0p", "nx0n", "nx0p"]
    loads = sorted(tokens[0].lower() for tokens in devices if tokens[2] == "p0")
    assert loads == ["nm5n", "nm5p", "nx4n", "nx4p"]


def test_reference_deck_keeps_the_kick_breakpoints(monkeypatch):
    monkeypatch.setattr(spice, "kit_cells", lambda: "kit.sp")
    kicks = schedule(3)

    def kick_line(peak):
        text = ringnoise.deck(ringnoise.dco.Point(15, 431), 3e-9, kicks, peak)
        line = next(line for line in text.splitlines() if line.startswith("Ikick"))
        values = line[line.index("(") + 1:line.rindex(")")].split()
        return values[0::2], [float(value) for value in values[1::2]]

    (reference_times, reference_levels), (kicked_times, kicked_levels) = kick_line(0.0), kick_line(1.5e-3)
    assert reference_times == kicked_times
    assert len(reference_times) == 3 * len(kicks) + 2
    assert max(reference_levels) == 0.0 and max(kicked_levels) == 1.5e-3


def test_deck_starts_from_the_held_operating_point(monkeypatch):
    monkeypatch.setattr(spice, "kit_cells", lambda: "kit.sp")
    text = ringnoise.deck(ringnoise.dco.Point(15, 431), 3e-9)
    assert "Vhold hold 0 pwl(0 {vdd} 2e-10 {vdd} 2.1e-10 0)" in text
    assert "tran 5e-12 3.000000e-09\n" in text


def held_bias(points=4):
    names = {*ringnoise.RING_NODES.values(), ringnoise.LOAD}
    return {name: np.linspace(0.1, 0.6, points) for name in names}


def test_bank_noise_is_read_on_its_own_source(monkeypatch):
    monkeypatch.setattr(spice, "kit_cells", lambda: "kit.sp")
    text, sources = ringnoise.bias_deck(ringnoise.dco.Point(15, 547), held_bias(), 0.7)
    _, drivers = ringnoise.ring_devices()
    assert sources == [*drivers, "bank"]

    bank = next(line for line in text.splitlines() if line.startswith("Xbank"))
    assert bank.split()[1] == "d_bank"
    assert "Vd_bank d_bank 0 dc 0.100000 ac 1" in text
    assert "Hs_bank s_bank 0 Vd_bank 1" in text
    sums = [line for line in text.splitlines() if line.startswith("let susceptance")]
    assert len(sums) == 4 and all("i(Vd_bank)" in line and "i(Vnode)" in line for line in sums)
    assert text.count("noise v(s_bank) Vnode") == 4
    assert text.count("wrdata noise_3_bank.txt") == 1
    assert "alter Vd_bank dc=0.600000" in text


def write_spectra(folder, sources, points, white, flicker):
    frequency = 10.0 ** np.arange(3, 10)
    for row, name in enumerate(sources):
        for index in range(points):
            amplitude = np.sqrt(white[row] + flicker[row] / frequency)
            np.savetxt(folder / f"noise_{index}_{name}.txt", np.column_stack([frequency, amplitude]))


def test_noise_of_every_source_is_read(tmp_path):
    write_spectra(tmp_path, ["nm0n", "bank"], 3, [2e-22, 6e-24], [4e-16, 1e-19])
    white, flicker, slope = ringnoise.read_noise(str(tmp_path), 3, ["nm0n", "bank"])
    assert white[:, 2] == pytest.approx([2e-22, 6e-24], rel=1e-3)
    assert flicker[:, 0] == pytest.approx([4e-16, 1e-19], rel=1e-3)
    assert slope == pytest.approx(1.0, abs=1e-3)


def test_missing_or_garbled_bank_spectrum_fails(tmp_path):
    write_spectra(tmp_path, ["nm0n", "bank"], 2, [2e-22, 6e-24], [4e-16, 1e-19])
    (tmp_path / "noise_1_bank.txt").write_text("frequency onoise\n1e3 nan\n")
    with pytest.raises(spice.SimulationError):
        ringnoise.read_noise(str(tmp_path), 2, ["nm0n", "bank"])
    (tmp_path / "noise_1_bank.txt").unlink()
    with pytest.raises(spice.SimulationError):
        ringnoise.read_noise(str(tmp_path), 2, ["nm0n", "bank"])


def test_share_of_one_source():
    phases = np.arange(256) / 256
    gamma = 0.2 + np.cos(2 * np.pi * phases)
    white = np.array([np.full(256, 3e-22), np.full(256, 1e-22)])
    flicker = np.array([np.full(256, 1e-15), np.zeros(256)])
    result = ringnoise.combine(phases, gamma, phases, white, flicker, 100e-15)
    # 547.13 Hz of white from the second source against 2188.5 Hz of white and 4.0528e8 Hz^2 in all
    assert result["white_parts"] == pytest.approx([1641.4, 547.13], rel=2e-3)
    assert result["flicker_parts"] == pytest.approx([4.0528e8, 0.0], rel=2e-3)
    assert ringnoise.share(result, 1, 1e6) == pytest.approx(547.13 / (2188.5 + 405.28), rel=2e-3)
    assert ringnoise.share(result, 0, 1e6) + ringnoise.share(result, 1, 1e6) == pytest.approx(1.0)
