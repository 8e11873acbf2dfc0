"""Lock, spur and limit-cycle measurements from edge times.

Times are in seconds. Input that cannot be judged raises ValueError rather
than yielding a value.
"""
import numpy as np

MINIMUM_EDGES = 8
PERIOD_TOLERANCE = 0.25


def _samples(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return array


def _sweep(time, wave, time_name, wave_name):
    time = _samples(time, time_name, 2)
    wave = _samples(wave, wave_name, 2)
    if time.size != wave.size:
        raise ValueError(f"{time_name} has {time.size} points, {wave_name} has {wave.size}")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{time_name}: not monotonic")
    return time, wave


def _scalar(value, name, positive=False):
    number = float(value)
    if not np.isfinite(number):
        raise ValueError(f"{name}: not a finite number")
    if positive and number <= 0:
        raise ValueError(f"{name}: must be positive, got {number}")
    return number


def _edge_train(values, name, minimum=MINIMUM_EDGES):
    """Edges of one clock: strictly increasing, with no missing or extra edge."""
    times = _samples(values, name, minimum)
    periods = np.diff(times)
    if np.any(periods <= 0):
        raise ValueError(f"{name}: edge times not strictly increasing")
    median = np.median(periods)
    if np.any(np.abs(periods / median - 1) > PERIOD_TOLERANCE):
        worst = periods[np.argmax(np.abs(periods / median - 1))]
        raise ValueError(f"{name}: period of {worst * 1e12:.1f} ps against a median of "
                         f"{median * 1e12:.1f} ps, a missing or extra edge")
    return times


def _line_fit(edges):
    """Least-squares edge grid: fitted times and the mean period."""
    index = np.arange(edges.size, dtype=float)
    index -= index.mean()
    offset = edges - edges[0]
    slope = np.dot(index, offset) / np.dot(index, index)
    fitted = offset.mean() + slope * index
    return fitted + edges[0], slope


def edges(time, wave, level, rising=True):
    """Interpolated times at which wave crosses level in the chosen direction.

    Time may repeat (ngspice breakpoints) but never step back. A wave that
    never crosses the level raises, because an empty edge list is a failed
    measurement.
    """
    time, wave = _sweep(time, wave, "time", "wave")
    level = _scalar(level, "level")
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    if index.size == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {level:g}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def lock_decision(ref_edges, fb_edges, lock_time, lock_value, cycles=32, window_ps=10, *,
                  full_scale=0.7):
    """Judge lock over the last `cycles` reference edges; return (1 or 0, details).

    The loop counts as locked only when
      - the lock flag (lock_value sampled at lock_time) stays above full_scale/2
        from the first to the last judged reference edge, and
      - every judged reference edge has exactly one feedback edge within half a
        reference period of it, and that edge lies within +-window_ps.
    A slipped, missing or extra feedback edge therefore fails the decision
    rather than raising. The phase error is fb minus ref, positive when the
    feedback edge is late.

    details:
      worst_phase_error_ps  signed error of largest magnitude, each judged
                            reference edge against its nearest feedback edge
      cycles                reference edges judged
      flag_set              lock flag high over the judged span
      missing, extra        judged edges with no or several feedback edges
      outside_window        judged edges whose nearest feedback edge is
                            beyond the window
    """
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles: must be a positive integer, got {cycles}")
    cycles = int(cycles)
    window = _scalar(window_ps, "window_ps", positive=True) * 1e-12
    threshold = _scalar(full_scale, "full_scale", positive=True) / 2

    ref = _edge_train(ref_edges, "ref_edges", 2)
    if ref.size < cycles:
        raise ValueError(f"ref_edges: {ref.size} edges, {cycles} cycles to judge")
    fb = _samples(fb_edges, "fb_edges", 1)
    if np.any(np.diff(fb) <= 0):
        raise ValueError("fb_edges: edge times not strictly increasing")
    time, value = _sweep(lock_time, lock_value, "lock_time", "lock_value")

    period = np.median(np.diff(ref))
    if window >= period / 2:
        raise ValueError(f"window_ps: {window_ps} ps is not below half the reference period")
    judged = ref[-cycles:]

    # lock flag over the judged span
    start, stop = judged[0], judged[-1]
    if time[0] > start or time[-1] < stop:
        raise ValueError(f"lock flag covers {time[0]:.4g} to {time[-1]:.4g} s, "
                         f"judged span is {start:.4g} to {stop:.4g} s")
    inside = value[(time >= start) & (time <= stop)]
    ends = np.interp([start, stop], time, value)
    flag_set = bool(np.all(inside > threshold) and np.all(ends > threshold))

    # feedback edges per reference cycle
    bounds = np.concatenate(([judged[0] - period / 2], (judged[:-1] + judged[1:]) / 2,
                             [judged[-1] + period / 2]))
    counts = np.diff(np.searchsorted(fb, bounds, side="left"))

    # nearest feedback edge
    after = np.clip(np.searchsorted(fb, judged), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    late = fb[after] - judged
    early = fb[before] - judged
    error = np.where(np.abs(early) < np.abs(late), early, late)
    worst = error[np.argmax(np.abs(error))]

    outside = int(np.count_nonzero(np.abs(error) > window))
    missing = int(np.count_nonzero(counts == 0))
    extra = int(np.count_nonzero(counts > 1))
    locked = int(flag_set and missing == 0 and extra == 0 and outside == 0)
    details = {"worst_phase_error_ps": float(worst * 1e12), "cycles": cycles, "flag_set": flag_set,
               "missing": missing, "extra": extra, "outside_window": outside}
    return locked, details


def ref_spur_dbc(out_edges, f_ref):
    """Reference spur of the output clock in dBc, from its rising-edge times.

    The last whole number of reference periods in the record is used (at
    least two). The time-interval error is taken against the least-squares
    edge grid, whose slope is the mean period, and its component at f_ref
    gives the timing amplitude A. The line and the tone at f_ref are fitted
    together, because a tone over M whole periods projects onto a ramp and a
    line fitted alone would read it low by 6/(pi*M)**2.

    Assumptions:
      - the spur is phase modulation only, seen at the rising edges (duty
        and amplitude modulation are not measured)
      - the time-interval error is real, so the tones at +f_ref and -f_ref
        are the same and the two sidebands are equal
      - the modulation is narrowband (phase amplitude well under 1 rad), so
        each sideband is J1/J0 = phi_peak/2 of the carrier with
        phi_peak = 2*pi*f_out*A, and spur = 20*log10(phi_peak/2)
      - harmonics of f_ref and any other tone are ignored, and f_ref lies
        below half the output frequency, the Nyquist rate of edge sampling
    A record with no tone at all returns -inf.
    """
    record = _edge_train(out_edges, "out_edges")
    f_ref = _scalar(f_ref, "f_ref", positive=True)
    period = np.median(np.diff(record))
    ratio = 1 / (period * f_ref)
    if ratio < 2:
        raise ValueError(f"f_ref: {f_ref:g} Hz is not below half the output frequency")
    whole = int(np.floor((record[-1] - record[0]) * f_ref + 1e-6))
    if whole < 2:
        raise ValueError(f"out_edges: span of {whole} reference periods, at least 2 needed")
    count = int(round(whole * ratio))
    if count < MINIMUM_EDGES:
        raise ValueError(f"out_edges: {count} edges in {whole} reference periods")
    train = record[-count:]

    _, slope = _line_fit(train)
    index = np.arange(count, dtype=float)
    index -= index.mean()
    phase = 2 * np.pi * f_ref * slope * index
    design = np.column_stack((np.ones(count), index, np.cos(phase), np.sin(phase)))
    solution, *_ = np.linalg.lstsq(design, train - train[0], rcond=None)
    f_out = 1 / solution[1]
    amplitude = np.hypot(solution[2], solution[3])
    phi_peak = 2 * np.pi * f_out * amplitude
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(phi_peak / 2))


def detector_errors(ref_edges, fb_edges):
    """Feedback minus reference at the detector, one feedback edge for each reference edge.

    Each reference edge is paired with the feedback edges within half a
    period of it, of which there must be exactly one.
    """
    ref = _edge_train(ref_edges, "ref_edges", 2)
    fb = _samples(fb_edges, "fb_edges", 2)
    if np.any(np.diff(fb) <= 0):
        raise ValueError("fb_edges: edge times not strictly increasing")
    half = np.median(np.diff(ref)) / 2
    errors = []
    for edge in ref:
        near = fb[np.abs(fb - edge) < half]
        if near.size != 1:
            raise ValueError(f"{near.size} feedback edges within half a period of the reference edge "
                             f"at {edge * 1e9:.3f} ns")
        errors.append(near[0] - edge)
    return np.array(errors)


def lc_jitter_pp_ps(ref_edges, fb_edges):
    """Limit-cycle deterministic jitter: peak to peak of feedback minus reference at the detector, in ps.

    Nothing is fitted out, so a window whose phase slews reads its slew;
    tracking_window judges whether the window may be used at all.
    """
    errors = detector_errors(ref_edges, fb_edges)
    if errors.size < MINIMUM_EDGES:
        raise ValueError(f"{errors.size} reference cycles, at least {MINIMUM_EDGES} needed")
    return float(np.ptp(errors) * 1e12)


def tracking_window(ref_edges, fb_edges, integ_lsb, drift_limit=2e-12):
    """Phase drift and mean feedback period of a tracking window; ValueError when it cannot be used.

    The drift is the least-squares line through feedback minus reference,
    taken over the window's span. The mean feedback period is compared with
    the mean reference period in units of integ_lsb (a relative frequency
    step). A window that drifts by more than drift_limit, or whose mean
    period is off by more than one integral LSB, is refused.
    """
    errors = detector_errors(ref_edges, fb_edges)
    if errors.size < MINIMUM_EDGES:
        raise ValueError(f"{errors.size} reference cycles, at least {MINIMUM_EDGES} needed")
    integ_lsb = _scalar(integ_lsb, "integ_lsb", positive=True)
    drift_limit = _scalar(drift_limit, "drift_limit", positive=True)
    ref = np.asarray(ref_edges, dtype=float)
    fb = ref + errors
    index = np.arange(errors.size, dtype=float)
    slope = np.polyfit(index, errors, 1)[0]
    drift = slope * (errors.size - 1)
    period_ref = (ref[-1] - ref[0]) / (ref.size - 1)
    period_fb = (fb[-1] - fb[0]) / (fb.size - 1)
    offset = (period_fb - period_ref) / period_ref
    figures = {"drift_ps": drift * 1e12, "period_offset_lsb": offset / integ_lsb}
    if abs(drift) > drift_limit:
        raise ValueError(f"window phase drifts {drift * 1e12:.2f} ps, over {drift_limit * 1e12:.2f} ps")
    if abs(offset) > integ_lsb:
        raise ValueError(f"mean feedback period {offset * 1e6:.1f} ppm off, over one integral LSB "
                         f"({integ_lsb * 1e6:.1f} ppm)")
    return figures


def step_correction(step_errors, twin_errors, codes, flip, prop_lsb, integ_lsb, period, latency=1.5):
    """Correction of a phase step against a frozen twin, and its ratio to what the decisions predict.

    step_errors and twin_errors are feedback minus reference on the same
    reference edges of two runs from one start, the filter running in the
    first and frozen in the second. codes holds, for each edge's decision,
    the proportional and integral code offsets from the start that the
    filter applies after it (positive codes slow the ring); each holds for
    one reference cycle from latency cycles after its edge, and each LSB
    changes the period by its relative step. The correction is the
    difference of the two trajectories at the last edge, counted toward the
    flip point. Returns (correction, ratio to the prediction, prediction) in
    seconds; the ratio is 0 when the decisions predict no move toward the
    flip point.
    """
    step = _samples(step_errors, "step_errors", 3)
    twin = _samples(twin_errors, "twin_errors", 3)
    codes = np.asarray(codes, dtype=float)
    if codes.shape != (step.size, 2) or not np.all(np.isfinite(codes)):
        raise ValueError(f"codes: expected {step.size} finite (proportional, integral) pairs, got shape {codes.shape}")
    if twin.size != step.size:
        raise ValueError(f"{step.size} step cycles against {twin.size} twin cycles")
    if abs(step[0] - twin[0]) > 0.2 * abs(step[0] - flip) + 0.1e-12:
        raise ValueError(f"runs start {(step[0] - twin[0]) * 1e12:.2f} ps apart")
    for name, value in (("prop_lsb", prop_lsb), ("integ_lsb", integ_lsb), ("period", period)):
        _scalar(value, name, positive=True)
    toward = np.sign(_scalar(flip, "flip") - step[0])
    if toward == 0:
        raise ValueError("the step starts on the flip point")

    # share of a cycle that each code holds before the last edge
    held = np.clip(step.size - 1 - (np.arange(step.size) + latency), 0.0, 1.0)
    prediction = period * np.sum(held * (codes[:, 0] * prop_lsb + codes[:, 1] * integ_lsb))
    correction = toward * (step[-1] - twin[-1])
    predicted = toward * prediction
    if predicted <= 0:
        return correction, 0.0, predicted
    return correction, correction / predicted, predicted


def correction_agreement_pct(reference, candidate):
    """Largest difference of two correction trajectories in percent of the reference's largest."""
    reference = _samples(reference, "reference", 3)
    candidate = _samples(candidate, "candidate", 3)
    if reference.size != candidate.size:
        raise ValueError(f"{reference.size} reference cycles against {candidate.size} candidate cycles")
    scale = np.max(np.abs(reference))
    if scale == 0:
        raise ValueError("reference: no correction to compare with")
    return float(np.max(np.abs(candidate - reference)) / scale * 100)


def shortest_pulse_share(time, wave, level, periods):
    """Shortest whole pulse of a clock waveform as a share of the period in force where it starts.

    periods holds (start time, period) pairs in rising order of time, the
    first starting at or before the first crossing. A pulse runs from one
    crossing of level to the next crossing in the other direction, so the
    partial pulses before the first and after the last crossing are not
    counted. A wave with fewer than one whole pulse raises.
    """
    starts = np.array([start for start, _ in periods], dtype=float)
    lengths = np.array([length for _, length in periods], dtype=float)
    if starts.size == 0 or np.any(np.diff(starts) <= 0) or not np.all(np.isfinite(lengths) & (lengths > 0)):
        raise ValueError("periods need rising start times and positive lengths")
    rising = edges(time, wave, level, rising=True)
    falling = edges(time, wave, level, rising=False)
    crossings = np.sort(np.concatenate((rising, falling)))
    if crossings.size < 2:
        raise ValueError(f"{crossings.size} crossing of {level:g}, no whole pulse")
    index = np.searchsorted(starts, crossings[:-1], side="right") - 1
    if np.any(index < 0):
        raise ValueError("a pulse starts before the first period")
    return float(np.min(np.diff(crossings) / lengths[index]))


def flip_point(errors, decisions):
    """Detector flip point from phase errors and the decisions taken on them, in seconds.

    decisions are +1 (early) and -1 (late). Early is decided below the flip
    point, so the flip lies between the latest error decided early and the
    earliest decided late. Returns (flip point, width of that bracket); a
    negative width means the two sides overlap by that much. Both decisions
    must occur.
    """
    errors = _samples(errors, "errors", 2)
    decisions = _samples(decisions, "decisions", 2)
    if errors.size != decisions.size:
        raise ValueError(f"{errors.size} errors against {decisions.size} decisions")
    if not np.all(np.isin(decisions, (-1, 1))):
        raise ValueError("decisions: expected +1 (early) or -1 (late)")
    early, late = errors[decisions > 0], errors[decisions < 0]
    if not early.size or not late.size:
        raise ValueError("decisions: both early and late are needed to bracket the flip point")
    low, high = float(early.max()), float(late.min())
    return (low + high) / 2, high - low
