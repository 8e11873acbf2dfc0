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


def lc_jitter_pp_ps(out_edges, ref_edges=None):
    """Limit-cycle deterministic jitter, peak to peak in ps.

    The time-interval error of the output's edges against their
    least-squares edge grid (edge time fitted against edge index), so a
    constant frequency offset reads as no jitter. With ref_edges, only the
    output edges from the first to the last reference edge are used, so the
    window holds whole reference periods.

    The fitted slope takes up part of any slow periodic pattern, so a limit
    cycle of P whole periods in the window can read high by up to about 1.5/P
    of its peak to peak for a square wave (3/(pi*P) for a sine). The window
    should hold many limit cycles.
    """
    train = _edge_train(out_edges, "out_edges")
    if ref_edges is not None:
        ref = _edge_train(ref_edges, "ref_edges", 2)
        period = np.median(np.diff(train))
        if ref[0] < train[0] - period or ref[-1] > train[-1] + period:
            raise ValueError("ref_edges: window reaches beyond the output record")
        train = train[(train >= ref[0]) & (train <= ref[-1])]
        if train.size < MINIMUM_EDGES:
            raise ValueError(f"out_edges: {train.size} edges between the reference edges, "
                             f"at least {MINIMUM_EDGES} needed")
    fitted, _ = _line_fit(train)
    error = train - fitted
    return float((error.max() - error.min()) * 1e12)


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


def settling_cycles(errors, target, tolerance):
    """Cycles until the error comes within tolerance of target and stays, interpolated.

    Returns infinity when the last error is still outside.
    """
    errors = _samples(errors, "errors", 2)
    tolerance = _scalar(tolerance, "tolerance", positive=True)
    distance = np.abs(errors - _scalar(target, "target"))
    outside = np.nonzero(distance > tolerance)[0]
    if not outside.size:
        return 0.0
    last = outside[-1]
    if last == distance.size - 1:
        return float("inf")
    before, after = distance[last], distance[last + 1]
    return float(last + (before - tolerance) / (before - after))


def step_agreement_pct(reference, candidate, target, tolerance=2e-12):
    """Agreement of two phase-error trajectories after one step, in percent of the reference.

    The larger of the settling-time difference (to within tolerance of
    target, relative to the reference's settling time) and the largest
    trajectory difference (relative to the reference's start distance from
    target). Returns (agreement, details).
    """
    reference = _samples(reference, "reference", 3)
    candidate = _samples(candidate, "candidate", 3)
    if reference.size != candidate.size:
        raise ValueError(f"{reference.size} reference cycles against {candidate.size} candidate cycles")
    target = _scalar(target, "target")
    step = abs(reference[0] - target)
    if step <= tolerance:
        raise ValueError(f"step of {step * 1e12:.2f} ps is inside the {tolerance * 1e12:.2f} ps tolerance")
    settle_reference = settling_cycles(reference, target, tolerance)
    settle_candidate = settling_cycles(candidate, target, tolerance)
    if np.isinf(settle_reference):
        raise ValueError("reference: does not settle inside its cycles")
    if settle_reference <= 0:
        raise ValueError("reference: settled before its first cycle")
    settling = abs(settle_candidate - settle_reference) / settle_reference * 100
    trajectory = float(np.max(np.abs(candidate - reference)) / step * 100)
    details = {"settle_reference": settle_reference, "settle_candidate": settle_candidate,
               "settling_pct": settling, "trajectory_pct": trajectory}
    return max(settling, trajectory), details
