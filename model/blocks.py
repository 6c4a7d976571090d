from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import eye as eyes
from .io import InputError, get_number, read_pairs, read_rows, read_wrdata
from .waveform import circular_mean, crossings, phases, wrap

PERIOD_PS = 2000.0


def _ps(table):
    return table["time"] * 1e12


# PULSE RESPONSES
def read_pulses(inputs, column):
    """Victim and both neighbours' pulse responses at the slicer input (v(in0))
    or the pad (v(rx_pad_d)), in volts against the quiet level, times in ps."""
    inputs = Path(inputs)
    manifest = read_pairs(inputs / "pulses.manifest")
    where = "pulses.manifest"
    table = read_wrdata(inputs / "pulses.txt", (column, "v(rx_pad_c)"))
    t = _ps(table)
    victim = get_number(manifest, "victim_ps", where)
    a = get_number(manifest, "neighbour_a_ps", where)
    b = get_number(manifest, "neighbour_b_ps", where)
    stop = get_number(manifest, "stop_ps", where)
    if not victim < a < b < stop or t[-1] < stop - 1:
        raise InputError(f"{inputs}: pulse windows out of order or past the run")
    v = table[column]

    def quiet(start, stop):
        return float(np.interp(np.linspace(start, stop, 101), t, v).mean())

    # The bench settles slowly by a fraction of a mV over the run, which every
    # later UI of a record would count as ISI, so each record is taken against
    # a line through the quiet levels before it and before the next record.
    levels = [(victim - 2000, quiet(victim - 3000, victim - 1000)),
              (a - 500, quiet(a - 1000, a - 50)), (b - 500, quiet(b - 1000, b - 50))]

    def line(first, second):
        (t0, v0), (t1, v1) = first, second
        return lambda x: v0 + (v1 - v0) * (x - t0) / (t1 - t0)

    pulses = {
        "victim": eyes.Pulse(t, v, line(levels[0], levels[1]), victim - 1000, a),
        "a": eyes.Pulse(t, v, line(levels[1], levels[2]), a, b),
        "b": eyes.Pulse(t, v, levels[2][1], b, stop + 1),
    }
    baseline = levels[0][1]
    vtt = get_number(manifest, "vtt", where)
    clock = crossings(t, table["v(rx_pad_c)"], vtt, "rise")
    clock = clock[clock > 5000]
    if clock.size < 2:
        raise InputError(f"{inputs}: no forwarded clock at the pad in the pulse run")
    ui = get_number(manifest, "ui_ps", where)
    reference = circular_mean(clock, ui)
    return pulses, baseline, reference, ui, manifest


def eye_against_clock(inputs, column="v(in0)", sampling=None):
    """Peak-distortion eye (V) for t = 0..ui-1 ps after the clock's pad crossing.
    With a sampling function (offsets in ps from the clock edge, weights), each
    pulse is first weighted by it, so t is the slicer's clock edge."""
    pulses, _, reference, ui, _ = read_pulses(inputs, column)
    if sampling is not None:
        pulses = {name: pulse.filtered(*sampling) for name, pulse in pulses.items()}
    t = np.arange(int(round(ui)), dtype=float)
    # a time near the victim's bit, on the clock's grid, keeps the cursors inside the record
    anchor = pulses["victim"].times[np.argmax(pulses["victim"].values)]
    base = anchor - ((anchor - reference) % ui)
    inner = eyes.peak_distortion(pulses["victim"], [pulses["a"], pulses["b"]], base + t, ui)
    return t, inner


# SLICER OFFSET
def offset_table(inputs):
    """Threshold (V) of each slicer at every trim code, as a monotone cubic through
    the bisected codes. The capacitive trim is not additive in its bits (at typ
    the six single bits add to 6 mV less than code 63), so the table follows the
    code's value."""
    rows = read_rows(Path(inputs) / "offsets.txt", (int, int, float))
    table = np.zeros((4, 64))
    for k in range(4):
        pairs = sorted((code, value) for slicer, code, value in rows if slicer == k)
        codes = np.array([c for c, _ in pairs], dtype=float)
        values = np.array([v for _, v in pairs])
        if codes.size < 4 or codes[0] != 0 or codes[-1] != 63 or np.any(np.diff(codes) == 0):
            raise InputError(f"offsets.txt: slicer {k} needs distinct codes from 0 to 63")
        if np.any(np.diff(values) <= 0):
            raise InputError(f"offsets.txt: slicer {k}'s threshold does not rise with code")
        table[k] = PchipInterpolator(codes, values)(np.arange(64))
    return table


# CLOCK TRIM
def _mean_delay(t, reference, output, vdd, after):
    """Mean delay from the rising edges of reference after a time to the next
    rising edge of output; the delay must be under one period."""
    ins = crossings(t, reference, vdd / 2, "rise")
    ins = ins[ins > after]
    outs = crossings(t, output, vdd / 2, "rise")
    delays = []
    for x in ins:
        later = outs[outs > x]
        if later.size:
            delays.append(later[0] - x)
    if not delays:
        raise InputError("no output edge after an input edge")
    return float(np.mean(delays))


def trim_table(inputs):
    """Added delay (ps) at every clk_trim code against code 128, as a monotone cubic
    through the simulated codes, and the delay at code 128. The trim is not
    additive in its bits either (14.7 ps short at code 255 at typ)."""
    inputs = Path(inputs)
    manifest = read_pairs(inputs / "trims.manifest")
    vdd = get_number(manifest, "vdd", "trims.manifest")
    try:
        codes = sorted(int(c) for c in manifest.get("codes", "").split(",") if c)
    except ValueError:
        raise InputError("trims.manifest: codes are not integers") from None
    if not codes or codes[0] != 0 or codes[-1] != 255 or 128 not in codes:
        raise InputError("trims: the simulated codes must include 0, 128 and 255")
    table = read_wrdata(inputs / "trims.txt", ["v(in)"] + [f"v(out{c})" for c in codes])
    t = _ps(table)
    delay = np.array([_mean_delay(t, table["v(in)"], table[f"v(out{c})"], vdd, 3000) for c in codes])
    # at slow the top codes delay by more than the 2 ns period of the input
    for index in range(1, delay.size):
        while delay[index] < delay[index - 1] - PERIOD_PS / 2:
            delay[index] += PERIOD_PS
    if np.any(np.diff(delay) <= 0):
        raise InputError("trims: the clock trim is not monotonic in code")
    trims = PchipInterpolator(codes, delay)(np.arange(256))
    middle = float(delay[codes.index(128)])
    return trims - middle, middle


# PHASE SWEEP
def pair_phases(edges, references):
    """Unwrapped means of neighbouring edges' phases (ps), or None under four
    edges. Pairs cancel the alternation of the duty-cycle residue."""
    phase = phases(edges, references, PERIOD_PS)
    if phase.size < 4:
        return None
    phase = np.unwrap(phase[0] + wrap(phase - phase[0], PERIOD_PS), period=PERIOD_PS)
    return (phase[:-1] + phase[1:]) / 2


def settled_phase(edges, references):
    """Phase (ps) that a geometric settling of the pair-averaged phases tends to,
    or None when the steps do not shrink."""
    pairs = pair_phases(edges, references)
    if pairs is None:
        return None
    steps = np.diff(pairs)[-3:]
    last = steps[-1]
    # pairs scatter by a few ps where alternate edges sit 160 ps apart
    if abs(last) < 3.0 or np.all(np.abs(steps) < 6.0):
        return float(pairs[-1] % PERIOD_PS)
    ratios = steps[1:] / steps[:-1]
    if np.all((ratios > -0.2) & (ratios < 0.8)):
        ratio = min(max(float(ratios[-1]), 0.0), 0.8)
        return float((pairs[-1] + last * ratio / (1 - ratio)) % PERIOD_PS)
    return None


def still_phase(edges, references, limit=30.0):
    """Last pair-averaged phase (ps) when the pairs still move by less than limit
    ps a period at the end of the dwell, else None."""
    pairs = pair_phases(edges, references)
    if pairs is None:
        return None
    if abs(pairs[-1] - pairs[-2]) >= limit:
        return None
    return float(pairs[-1] % PERIOD_PS)


def classify(edges, window_start, window_stop, references):
    """Lock state, ring MHz and slicer phases (ps) from the edges in one dwell.

    edges is a list of four arrays of rising edges (ps), slicer 0 first. A 10 ns
    dwell holds about five edges and the ring relocks in 4 to 8 ns, so the
    locked phase is the limit of its settling (settled_phase), or, where the
    steps do not shrink but stay under 30 ps a period, its last phase
    (still_phase); any other dwell is not locked 1:1.
    """
    inside = [e[(e >= window_start) & (e < window_stop)] for e in edges]
    first = inside[0]
    if first.size < 3:
        return 3, 0.0, [0.0] * 4
    period = (first[-1] - first[0]) / (first.size - 1)
    if abs(period - PERIOD_PS) < 50.0:
        times = [settled_phase(e, references) for e in inside]
        if all(t is not None for t in times):
            return 0, 500.0, times
        # At slow the ring relocks with a time constant longer than the dwell.
        # A dwell that still moves less than 30 ps a period at its end is taken
        # as locked at its last pair-averaged phase.
        times = [still_phase(e, references) for e in inside]
        if all(t is not None for t in times):
            return 0, 500.0, times
    for ratio in (2.0, 0.5, 1.5, 2 / 3, 3.0):
        if abs(period - PERIOD_PS * ratio) < 2.0 * ratio:
            return 2, float(1e6 / period), [0.0] * 4
    return 1, float(1e6 / period), [0.0] * 4


def sweep_points(inputs, vdd, vtt, window=10000.0):
    """Measured sweep points: {(sel, code): (state, mhz, [t0..t3])} and the
    relock times (ns) after each change of code within a phase_sel."""
    inputs = Path(inputs)
    names = ("v(rx_pad_c)", "v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)", "v(ck0)")
    table = read_wrdata(inputs / "phase_sweep.txt", names)
    schedule = read_rows(inputs / "phase_sweep.schedule", (int, int, float, float))
    t = _ps(table)
    references = crossings(t, table["v(rx_pad_c)"], vtt, "rise")
    ring = [crossings(t, table[f"v(ph{90 * k})"], vdd / 2, "rise") for k in range(4)]
    edges = buffered_edges(ring, crossings(t, table["v(ck0)"], vdd / 2, "rise"))
    points = {}
    relock = []
    previous = None
    for sel, code, start, stop in schedule:
        state, mhz, times = classify(edges, stop - window, stop, references)
        points[(sel, code)] = (state, mhz, times)
        if state == 0 and previous is not None and previous[0] == sel and points[previous][0] == 0:
            relock.append(settling_time(edges[0], references, start, stop, times[0]))
        previous = (sel, code)
    return points, relock


def buffered_edges(ring, clock0):
    """Slicer clock edges from the ring's four phases. Only slicer 0's buffer is
    simulated whole, so every phase takes its delay (ck0 against the ph0 edge
    before it), interpolated in time."""
    pairs = []
    for edge in clock0:
        before = ring[0][ring[0] < edge]
        if before.size and edge - before[-1] < PERIOD_PS:
            pairs.append((edge, edge - before[-1]))
    if len(pairs) < 2:
        raise InputError("phase sweep: slicer 0's clock has no edges after ph0")
    at, delay = np.array(pairs).T
    return [clock0] + [edges + np.interp(edges, at, delay) for edges in ring[1:]]


def settling_time(edges, references, start, stop, final, tolerance=2.0):
    """ns after start until pair-averaged phases of slicer 0 stay within tolerance ps of final."""
    e = edges[(edges >= start) & (edges < stop)]
    phase = phases(e, references, PERIOD_PS)
    if phase.size < 4:
        return (stop - start) / 1000
    pairs = np.array([circular_mean(phase[i:i + 2], PERIOD_PS) for i in range(phase.size - 1)])
    error = np.abs(wrap(pairs - final, PERIOD_PS))
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return (e[0] - start) / 1000
    return (e[min(outside[-1] + 2, e.size - 1)] - start) / 1000


def phase_table(points):
    """Every detune code of every phase_sel from the sampled codes; locked phases are
    interpolated on the circle, and a code between a locked and an unlocked sample
    takes the state of the nearer one (the lower one at a tie)."""
    rows = []
    for sel in range(4):
        sampled = sorted(code for s, code in points if s == sel)
        if not sampled or sampled[0] != 0 or sampled[-1] != 127:
            raise InputError(f"phase sweep: phase_sel {sel} is not sampled from code 0 to 127")
        for code in range(128):
            low = max(c for c in sampled if c <= code)
            high = min(c for c in sampled if c >= code)
            a, b = points[(sel, low)], points[(sel, high)]
            if high == low:
                state, mhz, times = a
            elif a[0] == 0 and b[0] == 0:
                x = (code - low) / (high - low)
                times = [float((ta + x * wrap(tb - ta, PERIOD_PS)) % PERIOD_PS) for ta, tb in zip(a[2], b[2])]
                state, mhz = 0, 500.0
            elif a[0] == b[0]:
                x = (code - low) / (high - low)
                state, mhz, times = a[0], a[1] + x * (b[1] - a[1]), [0.0] * 4
            else:
                state, mhz, times = a if code - low <= high - code else b
            rows.append((sel, code, state, mhz, times))
    return rows


# SLICER TIMING
def slicer_timing(inputs):
    """Flip windows (ps from the clock edge) for each deficit, the arrival step
    (ps), the resolution times (ns) at each overdrive, and whether a window
    reached the end of the sweep."""
    inputs = Path(inputs)
    manifest = read_pairs(inputs / "slicer_timing.manifest")
    vdd = get_number(manifest, "vdd", "slicer_timing.manifest")
    area = get_number(manifest, "pulse_mv_ns", "slicer_timing.manifest")
    names = [f"v({kind}{k})" for k in range(4) for kind in ("ck", "op", "on")]
    table = read_wrdata(inputs / "slicer_timing.txt", names)
    schedule = read_rows(inputs / "slicer_timing.schedule", (int, int, str, float, float))
    t = _ps(table)
    flips, arrivals, resolve = {}, set(), {}
    for k, cycle, kind, value, deficit in schedule:
        edges = crossings(t, table[f"v(ck{k})"], vdd / 2, "rise")
        if cycle >= edges.size:
            raise InputError(f"slicer_timing: slicer {k} has no clock edge for cycle {cycle}")
        edge = edges[cycle]
        read = edge + 800.0
        decision = np.interp(read, t, table[f"v(op{k})"]) < np.interp(read, t, table[f"v(on{k})"])
        if kind == "warm" and cycle > 0 and decision:
            raise InputError(f"slicer_timing: slicer {k} reads above threshold with no pulse")
        if kind == "aperture":
            arrivals.add(value)
            flips.setdefault(deficit / area, [])
            if decision:
                flips[deficit / area].append(value)
        if kind == "overdrive":
            if not decision:
                # the threshold comes from the offset deck, so a small overdrive can
                # fall short here; sensitivity() then bounds it by the larger one
                resolve.setdefault(value, []).append(None)
                continue
            split = np.abs(table[f"v(op{k})"] - table[f"v(on{k})"])
            after = (t > edge) & (t < edge + 1000.0)
            resolved = crossings(t[after], split[after], 0.8 * vdd, "rise")
            if resolved.size == 0:
                raise InputError(f"slicer_timing: slicer {k} does not resolve {value:g} mV in 1 ns")
            resolve.setdefault(value, []).append((resolved[0] - edge) / 1000)
    if not arrivals or not flips:
        raise InputError("slicer_timing: no aperture cycles")
    arrivals = sorted(arrivals)
    step = float(np.min(np.diff(arrivals)))
    windows = {}
    cut = False
    for density, flipped in sorted(flips.items()):
        if not flipped:
            windows[density] = None
            continue
        if min(flipped) == arrivals[0]:
            raise InputError("slicer_timing: a pulse before the clock edge changed a decision")
        # at slow the widest window runs past the sweep, which then bounds it
        cut = cut or max(flipped) == arrivals[-1]
        windows[density] = (min(flipped), max(flipped))
    lowest = min(windows)
    if windows[lowest] is None:
        raise InputError("slicer_timing: no pulse changed a decision")
    return windows, step, resolve, cut


def sampling_function(windows, step):
    """The slicer's sampling function (weights a ps, summing to 1) on a 1 ps grid
    of times from the clock edge, stacked from the flip windows: where the
    function exceeds a density (per ns) the pulse flips that slicer. Returns the
    grid, the weights and the stack's own area, which is 1 for a complete stack."""
    known = [(density, window) for density, window in sorted(windows.items()) if window is not None]
    low = min(w[0] for _, w in known) - step
    high = max(w[1] for _, w in known) + step
    grid = np.arange(low, high + 1.0, 1.0)
    density = np.zeros_like(grid)
    previous = 0.0
    for level, (first, last) in known:
        # each flip region's edges lie half a step outside its outermost flips
        density[(grid >= first - step / 2) & (grid < last + step / 2)] += level - previous
        previous = level
    area = density.sum() * 1e-3
    return grid, density / density.sum(), float(area)


def sensitivity(resolve, available_ns):
    """Least overdrive (mV) that resolves within available_ns, from regeneration
    t = t0 + tau ln(1/v) through the worst slicer's times at two overdrives."""
    (low, times_low), (high, times_high) = sorted(resolve.items())
    if None in times_high:
        raise InputError(f"slicer_timing: a slicer misses {high:g} mV of overdrive")
    if None in times_low:
        # no regeneration constant: the resolved overdrive bounds the sensitivity
        return float(high), float("nan")
    t_low, t_high = max(times_low), max(times_high)
    if t_low <= t_high:
        raise InputError("slicer_timing: resolution is not slower at the smaller overdrive")
    tau = (t_low - t_high) / np.log(high / low)
    return float(low * np.exp(-(available_ns - t_low) / tau)), float(tau)


# JITTER RUN
def jitter_run(inputs):
    """Edges of the pad clock (both directions) and slicer 0's clock, with the
    run's manifest, and slicer 0's clock in the same run without step or sine."""
    inputs = Path(inputs)
    manifest = read_pairs(inputs / "jitter.manifest")
    where = "jitter.manifest"
    values = {name: get_number(manifest, name, where)
              for name in ("step_ps", "step_size_ps", "sine_ps", "sine_mhz", "sine_periods", "stop_ps", "vdd", "vtt")}
    table = read_wrdata(inputs / "jitter.txt", ("v(rx_pad_c)", "v(ck0)"))
    t = _ps(table)
    pad = np.sort(crossings(t, table["v(rx_pad_c)"], values["vtt"], "both"))
    clock = crossings(t, table["v(ck0)"], values["vdd"] / 2, "rise")
    base = read_wrdata(inputs / "jitter_base.txt", ("v(ck0)",))
    still = crossings(_ps(base), base["v(ck0)"], values["vdd"] / 2, "rise")
    return values, pad, clock, still
