"""The loop's settling run: behavioural oscillator and divider fitted at the corner, transistor detector."""
import math
import os
import sys

from coptra import cosim, dco, loopdeck, spice

MODELS = os.path.join(spice.ROOT, "benches", "models")

FIT_KEYS = ("frequency", "integ_lsb", "prop_lsb", "coarse", "divider_delay", "fbb_lead")
PHASE_ERROR = -15e-12
RUNNING_CYCLES = 700
EDGE_RISE = 15e-12

# open-loop window: opens 2 ns after the ring leaves hold and holds 60
# periods, inside the 4.5 reference cycles that the run lasts (the
# behavioural ring has no bank plates to settle)
OPEN_WINDOWS = ((2e-9, 60),)

# how closely the open-loop run must give back the fit
FREQUENCY_PPM = 5
EDGE_PS = 0.5


def check_fit(fit):
    """The fitted values as floats; a missing, non-finite or impossible value raises ValueError."""
    missing = [key for key in FIT_KEYS if key not in fit]
    if missing:
        raise ValueError(f"fit lacks {missing}")
    values = {}
    for key in FIT_KEYS:
        try:
            values[key] = float(fit[key])
        except (TypeError, ValueError):
            raise ValueError(f"fit {key} is not a number: {fit[key]!r}") from None
        if not math.isfinite(values[key]) or values[key] <= 0:
            raise ValueError(f"fit {key} must be finite and positive, got {fit[key]!r}")
    if values["divider_delay"] >= 1 / values["frequency"]:
        raise ValueError(f"divider delay of {values['divider_delay'] * 1e12:.1f} ps is not within one ring period")
    if values["fbb_lead"] >= values["divider_delay"]:
        raise ValueError(f"fbb lead of {values['fbb_lead'] * 1e12:.1f} ps is not inside the divider delay")
    return values


def analog(codes, fit):
    """The loop deck's analog view: fitted phase-domain ring and divider, kit reference buffer and transistor bbpd."""
    values = check_fit(fit)
    band, integ = codes
    whole = loopdeck.integ_word(integ) & 1023
    codes_pins = " ".join(cosim.vectors("b", 6, False) + cosim.vectors("i", 10, False) + cosim.vectors("q", 7, False))
    models = "".join(f".include {os.path.join(MODELS, name)}\n" for name in ("dco_phase.sp", "divider_phase.sp"))
    text = (f".include {spice.kit_cells()}\n"
            + spice.cells() + "\n" + models
            + "* ring hold retimed on the buffered reference\n"
            + "Xholdin 0 vdd hold hold_n INVx1_ASAP7_75t_R\n"
            + "Cwhold_n hold_n 0 {cwire*wire_factor}\n"
            + "Xholdff 0 vdd ref_g hold_n hold_r DFFHQNx1_ASAP7_75t_R\n"
            + "Cwhold_r hold_r 0 {cwire*wire_factor}\n"
            + "* fitted ring and divider\n"
            + f"Xdco vdd 0 hold_r phase p0 {codes_pins} dco_phase f0={values['frequency']:.9g} band0={band} "
            + f"integ0={whole} prop0={dco.PROP_MID} ki={values['integ_lsb']:.6g} kp={values['prop_lsb']:.6g} "
            + f"coarse={values['coarse']:.6g} phase0=0.75\n"
            + f"Xdiv vdd 0 phase fb fbb divider_phase ratio={loopdeck.RATIO} f0={values['frequency']:.9g} "
            + f"delay={values['divider_delay']:.6g} lead={values['fbb_lead']:.6g} rise={EDGE_RISE:g}\n"
            + "Cwfb fb 0 {cwire*wire_factor}\n"
            + "Cwfbb fbb 0 {cwire*wire_factor}\n"
            + "* reference buffer and detector\n"
            + "Xrefbuf 0 vdd ref ref_g BUFx4_ASAP7_75t_R\n"
            + "Cwref ref_g 0 {cwire*wire_factor}\n"
            + "Xbbpd vdd 0 ref_g fb fbb early late bbpd\n"
            + "Cwearly early 0 {cwire*wire_factor}\n"
            + "Cwlate late 0 {cwire*wire_factor}\n"
            + "* logic input pins\n"
            + "Xearly 0 vdd early early_in INVx1_ASAP7_75t_R\n"
            + "Xlate 0 vdd late late_in INVx1_ASAP7_75t_R\n")
    return loopdeck.Analog("settling", text, spice.OPTIONS, loopdeck.TRANSISTOR_STEP,
                           {"ref": "v(ref_g)", "osc": "v(p0)"}, 1, ("v(early)", "v(late)", "v(fbb)"))


def check_open_loop(start, values):
    """Measured ring frequency, divider delay and fbb lead of the open-loop run against the fit."""
    frequency = start["frequencies"][0]
    checks = {"frequency_ppm": ((frequency / values["frequency"] - 1) * 1e6, FREQUENCY_PPM),
              "divider_delay_ps": ((start["divider_delay"] - values["divider_delay"]) * 1e12, EDGE_PS),
              "fbb_lead_ps": ((start["fbb_lead"] - values["fbb_lead"]) * 1e12, EDGE_PS)}
    wrong = {key: round(error, 3) for key, (error, limit) in checks.items() if not abs(error) <= limit}
    if wrong:
        raise spice.SimulationError(f"open-loop run off its fit: {wrong}")
    return {key: error for key, (error, _) in checks.items()}


def settling_run(folder, codes, settings, fit, vdd, figures):
    """The loop from the preset codes and a 15 ps phase error until 32 judged cycles after lock.

    codes is (band, integral preset in LSB, fraction allowed) and settings
    ((beta, alpha) in acquisition, (beta, alpha) in tracking). fit holds the
    ring's frequency at the codes as the open-loop run holds them (the
    integral register at the preset's whole code, proportional at mid code),
    integ_lsb and prop_lsb as relative period steps per LSB, coarse in
    integral LSB per band, divider_delay from the ring edge to fb and
    fbb_lead, all at the corner. The open-loop run places the reference and
    must give the fit back. Returns (changes, ref_edges, fb_edges).
    """
    values = check_fit(fit)
    view = analog(codes, fit)
    figures.update(settling_frequency_ghz=values["frequency"] / 1e9, settling_integ_lsb_ppm=values["integ_lsb"] * 1e6,
                   settling_prop_lsb_ppm=values["prop_lsb"] * 1e6, settling_coarse=values["coarse"],
                   settling_divider_delay_ps=values["divider_delay"] * 1e12,
                   settling_fbb_lead_ps=values["fbb_lead"] * 1e12)

    try:
        start = loopdeck.open_loop(folder, "settling_open", view, codes, settings, vdd, windows=OPEN_WINDOWS)
        for key, error in check_open_loop(start, values).items():
            figures[f"settling_open_loop_{key}"] = error

        _, changes, ref_edges, fb_edges, _ = loopdeck.settle(folder, "settling", view, codes, settings, start,
                                                             PHASE_ERROR, RUNNING_CYCLES, vdd, figures,
                                                             "settling_")
    finally:
        figures["settling_cpu_s"] = sum(spice.RUN_CPU.get(os.path.join(folder, name + ".sp"), 0.0)
                                        for name in ("settling_open", "settling"))
    if not figures["settling_locked"]:
        reason = ("the lock flag never rose" if "settling_lock_time_ns" not in figures
                  else "judged edges outside 10 ps or the flag fell")
        print(f"settling: not locked after {figures['settling_running_cycles']:.0f} running cycles, {reason}",
              file=sys.stderr)
    return changes, ref_edges, fb_edges
