#!/usr/bin/env python3
"""Model bench: the blocks measured on transistors at this corner, then the loop model on them."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from coptra import blocks, detector, model, ringnoise, spice  # noqa: E402

CHANGES = [(12, 18), (18, 12)]
PRINTED_STEPS = (12, 16, 18)
NOISE_RATIO = 16
COMMAND = "python3 benches/model.py"

# Three ngspice runs at most at once: the tuning's two decks with the detector's runs, then the
# restart, drift and ring-noise runs. This bench is the sign-off's critical path at ff_cold.
WORKERS = 3


def measure(figures):
    """Every block figure of the model at the active corner, as Blocks fields."""
    with ThreadPoolExecutor(WORKERS) as pool:
        return _measure(figures, pool)


def _measure(figures, pool):
    detecting = pool.submit(detector.for_model)
    tuning, steps = blocks.tuning("model")
    for ratio in PRINTED_STEPS:
        figures[f"integ_lsb_ppm_{ratio}"] = steps[ratio]["integ_lsb"] * 1e6
        figures[f"prop_lsb_ppm_{ratio}"] = steps[ratio]["prop_lsb"] * 1e6
        figures[f"band_{ratio}"] = steps[ratio]["band"]
        figures[f"integ_{ratio}"] = steps[ratio]["integ"]

    spread, against = blocks.integ_step_spread(steps)
    figures["integ_step_spread_pct"] = spread * 100
    for ratio, value in sorted(against.items()):
        figures[f"integ_step_fs_{ratio}"] = steps[ratio]["integ_lsb"] / (ratio * blocks.F_REF) * 1e15
        figures[f"integ_step_vs_neighbours_pct_{ratio}"] = value * 100

    codes = {ratio: (entry["band"], entry["integ"]) for ratio, entry in steps.items()}
    band, integ = codes[NOISE_RATIO]
    restarting = {(first, second): pool.submit(blocks.restart_run, f"model/restart_{first}_{second}", first, second,
                                               codes)
                  for first, second in CHANGES}
    noise_run = pool.submit(ringnoise.estimate, band, integ, name="model/ringnoise")
    drift = blocks.sensitivities("model", band, integ, NOISE_RATIO * blocks.F_REF, pool)
    restarts = {pair: future.result() for pair, future in restarting.items()}
    for (first, second), result in restarts.items():
        figures[f"restart_delay_{first}_{second}_ps"] = result["restart_delay"] * 1e12
        figures[f"divider_delay_{second}_ps"] = result["divider_delay"] * 1e12
        figures[f"fb_skew_{second}_ps"] = result["fb_skew"] * 1e12
    _, restart_delay = blocks.worst_restart(restarts)
    divider_delay = sum(r["divider_delay"] for r in restarts.values()) / len(restarts)
    fb_skew = sum(r["fb_skew"] for r in restarts.values()) / len(restarts)
    figures["restart_delay_ps"] = restart_delay * 1e12
    figures["divider_delay_ps"] = divider_delay * 1e12
    figures["fb_skew_ps"] = fb_skew * 1e12

    figures["supply_sensitivity_pct_per_v"] = drift["supply_sensitivity"] * 100
    figures["temperature_sensitivity_ppm_per_k"] = drift["temperature_sensitivity"] * 1e6

    detected = detecting.result()
    figures["detector_offset_ps"] = detected["detector_offset"] * 1e12
    figures["detector_offset_sigma_ps"] = detected["detector_offset_sigma"] * 1e12
    figures["detector_noise_ps"] = detected["detector_noise"] * 1e12
    figures["metastable_window_fs"] = detected["metastable_window"] * 1e15

    noise = noise_run.result()
    figures["ring_f0_ghz"] = noise["ring_f0"] / 1e9
    figures["ring_white_hz"] = noise["ring_white"]
    figures["ring_flicker_hz2"] = noise["ring_flicker"]
    figures.update({name if name.startswith("ring_") else f"ring_{name}": value
                    for name, value in noise["figures"].items()})

    return model.Blocks(corner=spice.corner_name(), f_ref=blocks.F_REF, tuning=tuning, steps=steps,
                        divider_delay=divider_delay, restart_delay=restart_delay,
                        supply_sensitivity=drift["supply_sensitivity"],
                        temperature_sensitivity=drift["temperature_sensitivity"],
                        detector_offset=detected["detector_offset"],
                        detector_offset_sigma=detected["detector_offset_sigma"],
                        detector_noise=detected["detector_noise"],
                        metastable_window=detected["metastable_window"],
                        ring_f0=noise["ring_f0"], ring_white=noise["ring_white"],
                        ring_flicker=noise["ring_flicker"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks-out", metavar="PATH", help="also write the model parameters to PATH")
    args = parser.parse_args()

    figures = {}
    try:
        parameters = measure(figures)
        figures["block_cpu_s"] = spice.cpu_seconds()
        folder = os.environ.get("SIGNOFF_DIR") or spice.run_folder("model")
        generator = f"{COMMAND} (corner {parameters.corner})"
        parameters.to_json(os.path.join(folder, "blocks.json"), generator)
        if args.blocks_out:
            parameters.to_json(args.blocks_out, f"{COMMAND} --blocks-out {args.blocks_out} (corner {parameters.corner})")

        rows, table, _, _ = model.figures(parameters)
        for ratio, entry in sorted(table.entries.items()):
            figures[f"cal_band_{ratio}"] = entry.band
            figures[f"cal_integ_{ratio}"] = entry.integ
        # ratios whose steps were measured in a band other than the one calibration picks
        figures["measured_band_misses"] = sum(entry.band != parameters.steps[ratio]["band"]
                                              for ratio, entry in table.entries.items())
        figures.update({name: value for name, value in rows.items() if not isinstance(value, str)})
    finally:
        figures["cpu_s"] = spice.cpu_seconds()
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
