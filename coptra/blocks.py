"""Block figures for the loop model, measured on the analog top with the loop deck's loads and settings."""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from coptra import dco, model, spice

F_REF = 250e6
T_REF = 1 / F_REF
FIRST_EDGE = 0.5e-9
EDGE = 20e-12
SOURCE_OHMS = 100
TREE_LOAD = 20e-15
STEP = 5e-12
RATIOS = range(12, 19)
PROP_TOP = 2**dco.PROP_BITS - 1

# The tuning runs hold the ring as long as the oscillator decks do, whose plates settle to the
# held codes within the hold, so the wait rule's release case applies to them.
TUNING_EDGE = dco.RELEASE

# room after N ring periods for the first divided edge of a restart
RESTART_SPAN = 0.7e-9

# Logic outputs change this long after the reference edge, as d_cosim drives them in the loop deck.
LOGIC_DELAY = 2e-12

# ngspice drops trtol to 1 in any deck with XSPICE devices, so the loop deck runs at 1.
# The same option here keeps the ring's simulated period equal to the loop deck's.
OPTIONS = spice.OPTIONS + ".option trtol=1\n"

PHASE_PROBES = {phase: f"v(xana.{phase})" for phase in dco.PHASES}
PROBES = {**PHASE_PROBES, "ref": "v(xana.ref_g)", "pin": "v(ref)", "fb": "v(fb)", "fbb": "v(fbb)",
          "hold": "v(xana.hold_r)"}


def bits(letter, value, width):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 2**width:
        raise ValueError(f"code {letter}={value!r} out of range")
    return {f"{letter}{k}": (int(value) >> k) & 1 for k in range(width)}


def code_levels(band, integ, prop, ratio):
    return {**bits("b", band, dco.BAND_BITS), **bits("i", integ, dco.INTEG_BITS),
            **bits("q", prop, dco.PROP_BITS), **bits("n", ratio, 5)}


def line_source(name, changes):
    """A logic line as a source with 20 ps edges from (time, level) changes in time order."""
    level = changes[0][1]
    points = [f"0 {{{level}*vdd}}"]
    last = 0.0
    for time, new in changes[1:]:
        if new == level:
            continue
        if time <= last:
            raise ValueError(f"line {name}: change at {time:.4e} s out of order")
        points += [f"{time:.6e} {{{level}*vdd}}", f"{time + EDGE:.6e} {{{new}*vdd}}"]
        level, last = new, time + EDGE
    if len(points) == 1:
        return f"V{name} {name} 0 {{{level}*vdd}}"
    return f"V{name} {name} 0 PWL({' '.join(points)})"


def reference_source(edges):
    """Rising edges at the given times, high for half a period, through the source resistance."""
    points = ["0 0"]
    for time in edges:
        points += [f"{time - EDGE / 2:.6e} 0", f"{time + EDGE / 2:.6e} {{vdd}}",
                   f"{time + T_REF / 2 - EDGE / 2:.6e} {{vdd}}", f"{time + T_REF / 2 + EDGE / 2:.6e} 0"]
    return f"Vrefsource refsource 0 PWL({' '.join(points)})\nRref refsource ref {SOURCE_OHMS}\n"


def schedule(sequence):
    """Line changes from (time, {line: level}) settings; the first setting holds from time 0."""
    lines = {}
    for time, levels in sequence:
        for name, level in levels.items():
            lines.setdefault(name, [(0.0, level)])
            if lines[name][-1][1] != level:
                lines[name].append((time, level))
    return lines


def corner_header(temperature_offset=0.0):
    header = spice.header()
    if temperature_offset:
        match = re.search(r"^\.temp\s+([-+0-9.eE]+)\s*$", header, re.M)
        if not match:
            raise spice.SimulationError("corner header has no .temp line")
        header = header.replace(match.group(0), f".temp {float(match.group(1)) + temperature_offset:g}")
    return header


def top_deck(title, lines, edges, stop, raw, step=STEP, supply_offset=0.0, temperature_offset=0.0):
    """The analog top as the loop deck builds it, every logic line from a source."""
    codes = " ".join(f"{letter}{k}" for letter, width in (("b", 6), ("i", 10), ("q", 7)) for k in range(width))
    ratio = " ".join(f"n{k}" for k in range(5))
    sources = "\n".join(line_source(name, changes) for name, changes in lines.items())
    return (f"* {title}\n"
            + corner_header(temperature_offset)
            + f".include {spice.kit_cells()}\n"
            + spice.cells() + "\n" + spice.level("dco.sp") + "\n" + spice.level("coptra_analog.sp") + "\n"
            + f"Xana vdd 0 ref hold drst {ratio} {codes} early late fb fbb out coptra_analog\n"
            + f"Ctree out 0 {TREE_LOAD:g}\n"
            + "* logic input pins\n"
            + "Xearly 0 vdd early early_in INVx1_ASAP7_75t_R\n"
            + "Xlate 0 vdd late late_in INVx1_ASAP7_75t_R\n"
            + f"Vdd vdd 0 {{vdd + {supply_offset:g}}}\n"
            + reference_source(edges)
            + sources + "\n"
            + OPTIONS
            + ".control\n"
            + f"save {' '.join(PROBES.values())}\n"
            + f"tran 1p {stop:g} 0 {step:g} uic\n"
            + f"write {raw}\n"
            + "quit\n.endc\n.end\n")


def simulate(name, lines, edges, stop, **options):
    folder = spice.run_folder(name)
    raw = os.path.join(folder, "top.raw")
    # a run that stalls at a kit cell's edge is repeated at a slightly smaller maximum step,
    # which moves the time points, as the oscillator runs do
    for attempt in range(3):
        if os.path.exists(raw):
            os.remove(raw)
        step = STEP * 0.8**attempt
        try:
            spice.run(top_deck(name, lines, edges, stop, raw, step=step, **options), folder, "top")
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == 2:
                raise
            print(f"{name}: timestep collapsed, repeated at a {STEP * 0.8**(attempt + 1):g} s step",
                  file=sys.stderr)
    waves = spice.read_raw(raw)
    return waves["time"], {key: waves[probe] for key, probe in PROBES.items()}


def crossings(time, wave, vdd, rising=True):
    found = spice.crossings(time, wave, vdd / 2, rising)
    if not len(found):
        raise spice.SimulationError("a probed node never crossed half supply")
    return found


def released_at(time, waves, vdd, after, name):
    """Fall of the retimed hold after the given time; exactly one is expected in the first quarter cycle."""
    falls = crossings(time, waves["hold"], vdd, rising=False)
    falls = falls[falls > after - T_REF / 4]
    if len(falls) != 1 or not after < falls[0] < after + T_REF / 4:
        raise spice.SimulationError(f"{name}: ring released at {np.round(falls * 1e9, 3)} ns, "
                                    f"expected once after {after * 1e9:.1f} ns")
    return falls[0]


def tuning_schedule(points, periods, frequencies, release=TUNING_EDGE):
    """Code changes, window openings and window ends of a tuning run.

    The first point's codes hold from time 0 and its wait counts from release.
    Each later point's codes change where the window before it ends, and its
    wait counts from the end of the change's edge. A window ends its length
    for the expected frequency after it opens.
    """
    if not len(points) == len(periods) == len(frequencies) or not len(points):
        raise ValueError("one window length and one expected frequency a point")
    changes, opens, closes = [], [], []
    time, before = release, None
    for point, count, expected in zip(points, periods, frequencies):
        point = dco.Point(*point)
        changes.append(time)
        wait = dco.settle_time(before, point) + (EDGE if before is not None else 0.0)
        opens.append(time + wait)
        closes.append(time + wait + dco.window_length(count, expected))
        time, before = closes[-1], point
    return changes, opens, closes


def phase_trains(time, waves, vdd):
    return dco.edge_trains(time, [waves[phase] for phase in dco.PHASES], vdd)


def divider_ratio(frequency):
    """The ratio nearest the frequency over f_ref, within the product's ratios, at which the divider counts."""
    return int(min(max(round(frequency / F_REF), RATIOS.start), RATIOS.stop - 1))


def tuning_run(points, name, periods, frequencies, supply_offset=0.0, temperature_offset=0.0):
    """Ring frequency at each (band, integ, prop), visited in turn after one release.

    Each point holds its count of periods once the wait after release or
    after its change has passed. The divider leaves reset while the ring is
    held and counts at the ratio nearest each point's expected frequency, as
    in the running loop; held in reset instead, it left the ring 0.5 ppm
    faster at ff_cold, band 38, integral code 859. The reference stops after
    the edge that releases the ring.
    """
    changes, opens, closes = tuning_schedule(points, periods, frequencies)
    levels = [code_levels(band, integ, prop, divider_ratio(expected))
              for (band, integ, prop), expected in zip(points, frequencies)]
    sequence = [(0.0, {**levels[0], "hold": 0, "drst": 1}), (TUNING_EDGE / 2, {"drst": 0})]
    sequence += [(change, level) for change, level in zip(changes[1:], levels[1:])]
    time, waves = simulate(name, schedule(sequence), [TUNING_EDGE], closes[-1],
                           supply_offset=supply_offset, temperature_offset=temperature_offset)
    vdd = dco.supply()
    release = released_at(time, waves, vdd, TUNING_EDGE, name)
    opens[0] = release + dco.settle_time(None, dco.Point(*points[0]))
    trains = phase_trains(time, waves, vdd)
    return [dco.timed(trains, start, count, stop).frequency for start, count, stop in zip(opens, periods, closes)]


def band_curve(survey):
    """Period at integ 512 as a function of the band, and integral codes to a band, from the survey.

    The periods at integ 512 are interpolated by a polynomial of up to fourth
    order. Against the model's tuning fit of the sign-off run at commit a317f6d
    it placed the lock codes within 13 codes at every corner, where a parabola
    through three bands left them 50 to 207 codes off. A band measured at two integral codes gives the codes to a band there.
    """
    middle = sorted((point[0], 1 / frequency) for point, frequency in survey if point[1] == 512)
    if len({band for band, _ in middle}) != len(middle) or len(middle) < 2 \
            or not all(frequency > 0 for _, frequency in survey):
        raise ValueError(f"survey points {survey} do not give a slope")
    bands, periods = np.array(middle).T
    curve = np.poly1d(np.polyfit(bands, periods, min(len(middle) - 1, 4)))
    slope = curve.deriv()
    if not all(slope(band) > 0 for band in (0, 2**dco.BAND_BITS - 1)):
        raise ValueError(f"survey points {survey}: the period does not rise with the band")
    spans = [(first, second) for first in survey for second in survey
             if first[0][0] == second[0][0] and first[0][1] < second[0][1]]
    if len(spans) != 1:
        raise ValueError(f"survey points {survey}: need one band at two integral codes")
    (low, f_low), (high, f_high) = spans[0]
    integ_period = (1 / f_high - 1 / f_low) / (high[1] - low[1])
    if integ_period <= 0:
        raise ValueError(f"survey points {survey}: the period does not rise with the integral code")
    return curve, slope(low[0]) / integ_period


def predict(survey, ratio):
    """Band and integral code for N x f_ref from the survey.

    The band is the one whose period at integ 512 lies nearest, as the
    product's band search picks it.
    """
    curve, per_band = band_curve(survey)
    top = 2**dco.BAND_BITS - 1
    grid = np.linspace(-top, 2 * top, 24 * top + 1)
    position = float(np.interp(1 / (ratio * F_REF), curve(grid), grid))
    band = int(min(max(round(position), 0), top))
    integ = int(min(max(round(512 + (position - band) * per_band), 64), dco.INTEG_TOP - 64))
    return band, integ


# The band search floors its counts, so its pick between two bands whose counts at integ 512 lie
# within two counts of equally far from the window can go either way; the margin adds one count
# for the model's own change as points are added.
SEARCH_MARGIN = 3


def close_rival(period, band, target):
    """The neighbouring band on the target's side where the band search's pick between the two is close.

    period gives a band's period at integ 512. Returns (gap, neighbour),
    gap being how far apart, in counts, the two bands' counts lie from
    equally far from the window, or None where the gap is SEARCH_MARGIN or
    more.
    """
    neighbour = band - 1 if period(band) > target else band + 1
    if not 0 <= neighbour <= model.BAND_TOP:
        return None
    distances = [abs(model.WINDOW * (target / period(each) - 1)) for each in (band, neighbour)]
    gap = abs(distances[0] - distances[1])
    return (gap, neighbour) if gap < SEARCH_MARGIN else None


def survey_rival(survey, ratio):
    """The close rival of the predicted band on the survey's curve, as (gap, (band, integ)), or None."""
    curve, per_band = band_curve(survey)
    band, integ = predict(survey, ratio)
    found = close_rival(curve, band, 1 / (ratio * F_REF))
    if found is None:
        return None
    gap, neighbour = found
    return gap, (neighbour, int(min(max(round(integ + (band - neighbour) * per_band), 64), dco.INTEG_TOP - 64)))


def first_places(survey, ratios):
    """Codes of the first pass: the predicted ones, and the rivals that fit beside them.

    A pass takes as long as its longer deck, and seven ratios leave one deck
    a job short, so rivals are added, closest pick first, while the longer
    deck keeps its number of jobs. A rival left out is measured in a later
    pass if the search picks it.
    """
    places = {ratio: [predict(survey, ratio)] for ratio in ratios}

    def longest(places):
        jobs = [step_job(ratio, step_points(*place)) for ratio, codes in places.items() for place in codes]
        return max(len(deck) for deck in split(jobs))

    jobs = longest(places)
    for _, ratio, place in sorted((found[0], ratio, found[1]) for ratio in ratios
                                  for found in [survey_rival(survey, ratio)] if found):
        trial = {**places, ratio: places[ratio] + [place]}
        if longest(trial) <= jobs:
            places = trial
    return places


def step_points(band, integ, span=128):
    """The integral code span above the base, then the base with the proportional array low, high and low.

    The proportional step is taken against the mean of the points either
    side of it, which removes a steady drift.
    """
    base = min(max(integ - span // 2, 0), dco.INTEG_TOP - span)
    return [(band, base + span, 0), (band, base, 0), (band, base, PROP_TOP), (band, base, 0)]


def steps_at(target, points, frequencies):
    """Lock code, fractional integral and proportional steps from the four step points.

    Periods are interpolated linearly in each code, as the arrays add capacitance.
    """
    (band, upper, _), (_, base, _), (_, _, prop_top), _ = points
    frequencies = np.asarray(frequencies, dtype=float)
    if len(frequencies) != 4 or not np.all(frequencies > 0) or upper <= base:
        raise ValueError("step points need four positive frequencies and a rising integral code")
    integ_high, low, prop_high, low_again = 1 / frequencies
    low = (low + low_again) / 2
    integ_period = (integ_high - low) / (upper - base)
    prop_period = (prop_high - low) / prop_top
    if integ_period <= 0 or prop_period <= 0:
        raise ValueError(f"band {band}: frequency does not fall as the codes rise "
                         f"({np.round(frequencies / 1e9, 6)} GHz)")
    centre = low + dco.PROP_MID * prop_period
    lock = base + (1 / target - centre) / integ_period
    return {"band": band, "lock": lock, "integ_lsb": integ_period * target, "prop_lsb": prop_period * target,
            "integ_period": integ_period, "prop_period": prop_period, "centre_period": centre}


def first_divided(fb_edges, release, ratio, period):
    """First feedback edge of the count after release, skipping any edge in the first half count."""
    later = fb_edges[fb_edges > release + ratio * period / 2]
    if not len(later):
        raise spice.SimulationError("no divided feedback edge after release")
    return later[0]


def restart_figures(release, p0_edges, fb_edges, fbb_falls, ratio, period):
    """Restart delay, divider delay and the lead of fbb at the first divided edge after release.

    release is the reference edge, at its pin, that clocks the release through
    the retiming flop. The restart delay is the first divided edge's distance
    from release plus ratio periods of the settled ring, because the model
    runs its ring at the settled period from the restart on.
    """
    running = p0_edges[p0_edges > release]
    if len(running) < ratio:
        raise spice.SimulationError(f"{len(running)} ring edges after release, {ratio} needed")
    if not period > 0:
        raise ValueError(f"ring period {period} s")
    rough = np.median(np.diff(running[:ratio]))
    edge = first_divided(fb_edges, release, ratio, rough)
    before = running[running < edge]
    if not len(before) or fbb_falls is None or not len(fbb_falls):
        raise spice.SimulationError("no ring edge or fbb edge to time the divided edge from")
    lead = edge - fbb_falls[np.argmin(np.abs(fbb_falls - edge))]
    if abs(lead) > period / 2:
        raise spice.SimulationError(f"fbb edge {lead * 1e12:.1f} ps from the fb edge")
    return {"restart_delay": edge - (release + ratio * period), "divider_delay": edge - before[-1],
            "fb_skew": lead, "period": period, "edge": edge}


def settled_window(trains, released, point, expected):
    """The ring's window of dco.window_periods periods once the wait after release has passed."""
    opens = released + dco.settle_time(None, dco.Point(*point))
    return dco.timed(trains, opens, dco.window_periods(expected))


def worst_restart(results):
    """The ratio change whose first divided edge lands furthest from its place, early or late, as (pair, delay)."""
    if not results:
        raise ValueError("no restart measured")
    pair = max(results, key=lambda key: abs(results[key]["restart_delay"]))
    return pair, results[pair]["restart_delay"]


def restart_run(name, start, target, codes):
    """One ratio change on the analog top, from the start ratio's codes to the target's.

    codes maps ratio to (band, integ). The ring starts held, as after the
    change, and the logic lines move just after the reference edges: the new
    codes and ratio with div_rst released on one edge, ring_hold released on
    the next, and the retiming flop releases the ring on the edge after. The
    run goes on past the first divided edge until the ring has settled and
    held a window, whose period the restart delay is taken against.
    """
    edges = FIRST_EDGE + T_REF * np.arange(4)
    first = code_levels(*codes[start], dco.PROP_MID, start)
    second = code_levels(*codes[target], dco.PROP_MID, target)
    sequence = [(0.0, {**first, "hold": 1, "drst": 1}),
                (edges[0] + LOGIC_DELAY, {**second, "drst": 0}),
                (edges[1] + LOGIC_DELAY, {"hold": 0})]
    release = edges[2]
    point = (*codes[target], dco.PROP_MID)
    expected = target * F_REF
    settled = (release + dco.settle_time(None, dco.Point(*point))
               + dco.window_length(dco.window_periods(expected), expected))
    stop = max(release + T_REF + RESTART_SPAN, settled)
    time, waves = simulate(name, schedule(sequence), edges[edges < stop], stop)
    vdd = dco.supply()
    released = released_at(time, waves, vdd, release, name)
    pins = crossings(time, waves["pin"], vdd)
    pin = pins[np.argmin(np.abs(pins - release))]
    if abs(pin - release) > T_REF / 8:
        raise spice.SimulationError(f"{name}: no reference edge at the pin near {release * 1e9:.1f} ns")
    trains = phase_trains(time, waves, vdd)
    window = settled_window(trains, released, point, expected)
    fb = crossings(time, waves["fb"], vdd)
    fbb = crossings(time, waves["fbb"], vdd, rising=False)
    return restart_figures(pin, trains[0], fb, fbb, target, 1 / window.frequency)


SURVEY = [(0, 512, dco.PROP_MID), (16, 512, dco.PROP_MID), (32, 512, dco.PROP_MID), (32, 1023, dco.PROP_MID),
          (48, 512, dco.PROP_MID), (63, 512, dco.PROP_MID)]


def survey(name, points=SURVEY):
    """Frequencies at the survey's codes on the analog top, as (point, frequency) pairs.

    They place the first pass's codes, and the two end bands anchor the
    model's curve. The oscillator deck runs about 0.65% fast of the analog
    top, 50 to 250 integral codes, so it only sets the windows' expected
    frequencies.
    """
    rough = [result.frequency for result in dco.measure([dco.Point(*point) for point in points], f"{name}/rough")]
    jobs = [([point], [dco.window_periods(value)], [value]) for point, value in zip(points, rough)]
    values = [found[0] for found in run_jobs(f"{name}/top", jobs)]
    return list(zip(points, values))


def job_length(job):
    """Simulated time of a job's points run alone after release, to balance the decks."""
    points, periods, frequencies = job
    _, _, closes = tuning_schedule(points, periods, frequencies, release=0.0)
    return closes[-1]


def split(jobs):
    """Jobs of (points, periods, expected frequencies) shared over two decks of about equal simulated time.

    Returns each deck's jobs in the order they are run.
    """
    decks = [[], []]
    for job in sorted(jobs, key=lambda job: -job_length(job)):
        min(decks, key=lambda deck: sum(job_length(j) for j in deck)).append(job)
    return [deck for deck in decks if deck]


def run_jobs(name, jobs):
    """Frequencies of every job's points, each job's list in its own order.

    The jobs go into two decks run side by side. The tuning runs are the
    longest part of the model bench, which is the sign-off's critical path.
    """
    decks = split(jobs)

    def run(index, deck):
        points = [point for job in deck for point in job[0]]
        periods = [value for job in deck for value in job[1]]
        frequencies = [value for job in deck for value in job[2]]
        return tuning_run(points, f"{name}_{index}", periods, frequencies)

    with ThreadPoolExecutor(len(decks)) as pool:
        runs = [pool.submit(run, index, deck) for index, deck in enumerate(decks)]
        results = [run.result() for run in runs]

    found = {}
    for deck, values in zip(decks, results):
        start = 0
        for job in deck:
            found[id(job)] = values[start:start + len(job[0])]
            start += len(job[0])
    return [found[id(job)] for job in jobs]


# lock codes this far outside the measured span are measured again about the lock
SPAN_MARGIN = 16


def step_job(ratio, points):
    """The step points of one ratio, every window of the same number of periods at N x f_ref."""
    expected = ratio * F_REF
    return points, [dco.window_periods(expected)] * len(points), [expected] * len(points)


def searched_bands(points, steps, ratios):
    """The band that the product's band search picks at each ratio, on the model's ring from these points."""
    measured = model.Tuning("tuning", points, steps)
    return {ratio: model.band_search(measured, ratio, F_REF).band for ratio in ratios}


def code_at(points, steps, ratio, band):
    """The integral code at which the model's ring from these points runs at N x f_ref in the given band."""
    ring = model.oscillator(model.Tuning("tuning", points, steps), ratio)
    code = ring.integ_ref + (1 / (ratio * F_REF) - ring.band_period[band]) / ring.integ_step
    return int(min(max(round(code), 64), dco.INTEG_TOP - 64))


def rival_bands(points, steps, ratio, band):
    """The band, and its close rival on the model's ring from these points (close_rival)."""
    ring = model.oscillator(model.Tuning("tuning", points, steps), ratio)
    found = close_rival(lambda each: ring.period(each, 512), band, 1 / (ratio * F_REF))
    return [band] if found is None else [band, found[1]]


def pick_band(points, steps, ratio, candidates):
    """Of a ratio's steps measured in several bands, as {band: steps}, the band kept and the search's pick from it.

    A band that the search picks on the ring placed in it is kept. Where two
    are, the pick is a tie, and the lower band is kept, as the search keeps
    the faster band when two counts lie equally far from the window. Where
    none is, the first band is kept.
    """
    picks = {band: searched_bands(points, {**steps, ratio: entry}, [ratio])[ratio]
             for band, entry in candidates.items()}
    agreeing = [band for band, pick in picks.items() if pick == band]
    band = min(agreeing) if agreeing else next(iter(candidates))
    return band, picks[band]


def tuning(name, ratios=RATIOS, passes=3):
    """Tuning points and the steps at each ratio, on the analog top.

    The first pass measures at the predicted codes, and in both bands where
    the band search's pick is close on the survey's curve and the rival fits
    beside the other jobs (first_places). A later pass measures
    again, at most passes - 1 times, each ratio whose steps do not yet stand
    where the loop runs:
    - a lock code outside the integral range, at the band that the measured
      steps point to;
    - a band other than the one that the product's band search picks on the
      model's ring from the points so far, at that band, because the model's
      ring at a ratio is placed on the period measured at its lock codes and
      the loop runs in the searched band;
    - a lock code more than SPAN_MARGIN codes outside the span it was
      measured over, about that code, because the step is not linear across
      the integral array's carries.
    A ratio measured again whose lock code lies near the middle between two
    bands is measured in both (rival_bands), because a lock code
    extrapolated from a span elsewhere in the band, or a point added to the
    curve, can move the search's pick between them; a band already
    measured there within its span is not run again. Of the bands measured
    at a ratio within their spans, this pass's first, the pass keeps one
    that the search agrees with (pick_band) and measures no band again that
    is already among them. The last pass keeps what it measures. With every
    point in, a ratio whose searched band is another band measured within
    its span takes that band's steps where the search agrees with them; a
    ratio still left off the searched band shows in the model bench's band
    figures.
    """
    found = survey(f"{name}/survey")
    curve, _ = band_curve(found)
    places = first_places(found, ratios)
    top = 2**dco.BAND_BITS - 1

    points = [[*point, value] for point, value in found if point[1] == 512 and point[0] in (0, top)]
    steps = {}
    # steps of every band measured at a ratio, and whether the lock code fell within the span
    measured = {ratio: {} for ratio in ratios}
    for attempt in range(passes):
        last = attempt == passes - 1
        chosen = {(ratio, band): step_points(band, integ) for ratio, codes in places.items() for band, integ in codes}
        jobs = [step_job(key[0], chosen[key]) for key in chosen]
        values = run_jobs(f"{name}/tuning{attempt}", jobs)
        for job, found_values in zip(jobs, values):
            points += [[*point, value] for point, value in zip(job[0], found_values)]

        found_steps = {key: steps_at(key[0] * F_REF, chosen[key], found_values)
                       for key, found_values in zip(chosen, values)}
        inside = {}
        for (ratio, band), entry in found_steps.items():
            if 0 <= entry["lock"] <= dco.INTEG_TOP:
                (_, upper, _), (_, base, _) = chosen[ratio, band][:2]
                inside.setdefault(ratio, {})[band] = {"band": band, "integ": int(round(entry["lock"])),
                                                      "integ_lsb": entry["integ_lsb"], "prop_lsb": entry["prop_lsb"]}
                measured[ratio][band] = (inside[ratio][band],
                                         base - SPAN_MARGIN <= entry["lock"] <= upper + SPAN_MARGIN)
        candidates = {ratio: {**bands, **{band: entry for band, (entry, within) in measured[ratio].items()
                                          if within and band not in bands}}
                      for ratio, bands in inside.items()}

        # one band a ratio, then the search's pick on the ring placed there
        kept = {ratio: next(iter(bands.values())) for ratio, bands in inside.items()}
        searched = {}
        for ratio, bands in candidates.items():
            if len(bands) > 1:
                band, searched[ratio] = pick_band(points, {**steps, **kept}, ratio, bands)
                kept[ratio] = bands[band]
        if kept and not last:
            searched.update(searched_bands(points, {**steps, **kept}, set(kept) - set(searched)))

        again = {}
        for ratio in places:
            if ratio in kept:
                entry = kept[ratio]
                band = entry["band"]
                if not last and searched[ratio] not in candidates[ratio]:
                    target, code = searched[ratio], code_at(points, {**steps, **kept}, ratio, searched[ratio])
                elif not last and not measured[ratio][band][1]:
                    target, code = band, int(min(max(round(found_steps[ratio, band]["lock"]), 64),
                                                 dco.INTEG_TOP - 64))
                else:
                    steps[ratio] = entry
                    continue
                # a rival already measured within its span stays a candidate without a new run
                again[ratio] = [(each, code if each == target else code_at(points, {**steps, **kept}, ratio, each))
                                for each in rival_bands(points, {**steps, **kept}, ratio, target)
                                if each == target or not measured[ratio].get(each, (None, False))[1]]
                continue
            entry = found_steps[ratio, places[ratio][0][0]]
            lock = entry["lock"]
            per_band = curve.deriv()(entry["band"]) / entry["integ_period"]
            shift = round((lock - 512) / per_band)
            band = int(min(max(entry["band"] + shift, 0), top))
            again[ratio] = [(band, int(min(max(round(lock - (band - entry["band"]) * per_band), 64),
                                           dco.INTEG_TOP - 64)))]
        if not again or last:
            break
        places = again
    missing = sorted(set(ratios) - set(steps))
    if missing:
        raise spice.SimulationError(f"no lock code inside the integral range at ratios {missing}")

    # the searched band on the final curve, where it was measured within its span
    for ratio, band in searched_bands(points, steps, steps).items():
        entry, within = measured[ratio].get(band, (None, False))
        if band != steps[ratio]["band"] and within \
                and searched_bands(points, {**steps, ratio: entry}, [ratio])[ratio] == band:
            steps[ratio] = entry
    return sorted(points), steps


def integ_step_spread(steps, f_ref=F_REF):
    """Spread of the integral step in time over the calibrated bands, and each ratio's step against its neighbours.

    The step in time is integ_lsb times the period at the ratio's lock codes.
    Returns (max - min) / mean and, for each ratio, its step over the mean of
    the steps at the ratios either side, less one (one side at the ends).
    """
    ratios = sorted(steps)
    if len(ratios) < 2:
        raise ValueError(f"integral steps at {len(ratios)} ratios, two at least are needed")
    times = np.array([steps[ratio]["integ_lsb"] / (ratio * f_ref) for ratio in ratios])
    if not np.all(times > 0):
        raise ValueError(f"integral steps {times} s are not all positive")
    spread = (times.max() - times.min()) / times.mean()
    against = {}
    for index, ratio in enumerate(ratios):
        neighbours = np.concatenate((times[max(index - 1, 0):index], times[index + 1:index + 2]))
        against[ratio] = times[index] / neighbours.mean() - 1
    return float(spread), against


def sensitivities(name, band, integ, frequency_hz, pool, supply_step=5e-3, temperature_step=10.0):
    """Fractional frequency change per volt of supply and per kelvin, from three runs alike but for the change.

    Every run holds the same number of periods after the same wait. The three
    runs go to the pool side by side.
    """
    cases = [{}, {"supply_offset": supply_step}, {"temperature_offset": temperature_step}]
    periods = [dco.window_periods(frequency_hz)]

    def run(index, case):
        return tuning_run([(band, integ, dco.PROP_MID)], f"{name}/drift{index}", periods, [frequency_hz], **case)[0]

    runs = [future.result() for future in [pool.submit(run, index, case) for index, case in enumerate(cases)]]
    nominal, supply, temperature = runs
    return {"supply_sensitivity": sensitivity(nominal, supply, supply_step),
            "temperature_sensitivity": sensitivity(nominal, temperature, temperature_step),
            "frequencies": runs}


def sensitivity(nominal, changed, step):
    if not (nominal > 0 and changed > 0) or step == 0:
        raise ValueError(f"frequencies {nominal} and {changed} Hz over a step of {step}")
    return (changed - nominal) / nominal / step
