#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from coptra import detector, spice  # noqa: E402

COARSE = [2, 3, 5, 10, 30, 100, 1000, 1900]

# the mismatch runs put a threshold offset on every detector device through
# delvtrand, with sigma = 30 mV / sqrt(nfin) and the seeds 1 to 6.


def main():
    skew = detector.skew()

    # coarse sweep, every sample after a preset of the other decision
    coarse = sorted(((sign * value, sign > 0) for value in COARSE for sign in (-1, 1)),
                    key=lambda item: abs(item[0]))
    coarse_results, power, edges = detector.simulate(
        "coarse", detector.schedule([(offset - skew, preset) for offset, preset in coarse]))
    for (target, _), item in zip(coarse, coarse_results):
        item["target"] = target
    wrong = detector.wrong_count(coarse_results)
    near = [item["delay"] for item in coarse_results if abs(item["target"]) == min(COARSE)]

    # flip point, bracketed separately after early and after late presets
    start = detector.bracket(coarse_results)
    windows = {True: start, False: start}
    refined = detector.refine(windows, period=detector.SHORT_PERIOD)
    shift = float(np.median([item["offset"] - item["programmed"] for item in refined]))
    flips = {preset: (low + high) / 2 for preset, (low, high) in windows.items()}

    # resolution times come from the bisection's own samples and from a sweep
    # approaching each flip point. The flip point moves by tens of fs with the
    # offsets of the cycles before it, so a sweep point near it can keep the
    # other decision (decided in time, and left out). The time constant is
    # fitted on the bisection's samples, whose history matches, unless a side
    # has fewer than three of them.
    samples = detector.resolution_samples(flips)
    swept, _, _ = detector.simulate("resolution", detector.schedule(samples, detector.SHORT_PERIOD),
                                    period=detector.SHORT_PERIOD)
    sides = detector.resolution_times(refined + detector.label(swept, samples), flips)
    tau, unresolved = detector.regeneration(detector.resolution_times(refined, flips), sides)

    # random-decision window of the model
    band = detector.decision_band(refined + swept)
    window = detector.model_window(band, unresolved)

    # mismatch seeds
    seeds = detector.seed_offsets(skew)
    offset, sigma = detector.seed_statistics([value for value, _ in seeds.values()])
    wrong += sum(count for _, count in seeds.values())

    noise = detector.noise_time(tau, edges["fb_edge_ps"])

    delays = [item["delay"] for item in coarse_results + refined + swept if item["delay"] is not None]
    for item in coarse_results + refined + swept:
        delay = "-" if item["delay"] is None else f"{item['delay']:.2f}"
        print(f"* offset {item['offset']:9.4f} ps  {item['decision']:5s}  clk-to-q {delay}", file=sys.stderr)
    for side, (distances, times) in sides.items():
        for distance, time in sorted(zip(distances, times), key=lambda pair: -pair[0]):
            shown = "unresolved" if time is None else f"{time:.2f} ps"
            print(f"* {side} {distance:7.1f} fs from the flip point: {shown}", file=sys.stderr)
    for seed, (flip, count) in seeds.items():
        print(f"* seed {seed}: flip point {flip:.4f} ps, {count} wrong", file=sys.stderr)

    resolve = {side: detector.worst_resolution(*sides[side]) for side in sides}
    values = {"wrong_decisions": wrong, "offset_ps": offset, "offset_sigma_ps": sigma,
              "offset_nominal_ps": float(np.mean(list(flips.values()))) + shift,
              "hysteresis_ps": abs(flips[True] - flips[False]), "power_uw": power * 1e6, **edges,
              "resolve_early_max_ps": resolve["early"], "resolve_late_max_ps": resolve["late"],
              "resolve_max_ps": max(resolve.values()), "regeneration_tau_ps": tau,
              "decision_band_fs": band, "unresolved_log10_fs": unresolved, "metastable_window_fs": window,
              "noise_fs": noise * 1e15}
    if len(near) == 2 and None not in near:
        values["clk_to_q_ps"] = max(near)
    if delays:
        values["clk_to_q_max_ps"] = max(delays)
    names = ["wrong_decisions", "offset_ps", "offset_sigma_ps", "offset_nominal_ps", "hysteresis_ps",
             "clk_to_q_ps", "clk_to_q_max_ps", "resolve_early_max_ps", "resolve_late_max_ps",
             "resolve_max_ps", "regeneration_tau_ps", "decision_band_fs", "unresolved_log10_fs",
             "metastable_window_fs", "noise_fs", "power_uw", "ref_edge_ps", "fb_edge_ps"]
    spice.require(values, *names)
    for name in names:
        print(f"{name} = {values[name]:.4g}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
