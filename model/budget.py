from pathlib import Path

import numpy as np

from . import blocks
from . import eye as eyes
from . import jitter
from .io import InputError, read_pairs
from .waveform import wrap

UI_PS = 500.0
PERIOD_PS = 2000.0
BER = 1e-12
RJ_RMS_UI = 0.02
SJ_PP_UI = 0.2
SJ_HZ = 20e6
MISMATCH_UI = 5
NYQUIST_HZ = 250e6
PULSE_HZ = 500e6
SETTLED = 0.01          # of the pad's step
MOVED = 0.05            # of the step, for the fixed delay
HOLD_PS = 10000.0       # end of the step window, settled
REFERENCE_PS = 8000.0   # before the step, the clock's reference
CHECK_HZ = 100e6        # sine check of the per-pulse fit
SINE_ERROR = 0.05       # sine check, against the fit's prediction


def read_codes(path):
    codes = read_pairs(path)
    if codes.get("status", "DONE") != "DONE":
        raise InputError(f"{path}: training ended in {codes['status']} ({codes.get('flags', 'no flags')})")
    result = {}
    for name in ["phase_sel", "detune", "coarse"] + [f"trim{k}" for k in range(4)] + [f"clk_trim{k}" for k in range(4)]:
        if name not in codes:
            raise InputError(f"{path}: no {name}")
        try:
            result[name] = int(codes[name])
        except ValueError:
            raise InputError(f"{path}: {name} is not an integer") from None
    limits = {"phase_sel": 3, "detune": 127, "coarse": 3, **{f"trim{k}": 63 for k in range(4)},
              **{f"clk_trim{k}": 255 for k in range(4)}}
    for name, high in limits.items():
        if not 0 <= result[name] <= high:
            raise InputError(f"{path}: {name} = {result[name]} is out of range")
    return result


def phase_row(phases, sel, detune):
    for row in phases:
        if row[0] == sel and row[1] == detune:
            return row
    raise InputError(f"no phase entry for phase_sel {sel}, detune {detune}")


def largest_step(phases):
    """Largest gap between neighbouring locked phases of slicer 0's clock around the period."""
    locked = np.sort([row[4][0] % PERIOD_PS for row in phases if row[2] == 0])
    if locked.size < 2:
        raise InputError("fewer than two locked settings")
    gaps = np.diff(np.concatenate((locked, [locked[0] + PERIOD_PS])))
    return float(gaps.max())


def sampling_errors(times, trims, clk_trims, centre):
    """Each slicer's sampling instant against the eye centre, ps, wrapped on one UI."""
    return [float(wrap(t + trims[c] - centre, UI_PS)) for t, c in zip(times, clk_trims)]


def opening_centre(inner, level):
    """Middle of the opening about the eye's maximum, ps after the clock crossing."""
    count = inner.size
    peak = int(np.argmax(inner))
    left = right = 0
    while right < count and inner[(peak + right + 1) % count] > level:
        right += 1
    while left < count and inner[(peak - left - 1) % count] > level:
        left += 1
    return (peak + (right - left) / 2) % count


def duty_residue(edges):
    """Peak-to-peak movement of a clock's sampling instant between its even and
    odd periods: half the difference of their mean lengths, ps."""
    periods = np.diff(np.sort(edges))
    if periods.size < 2:
        raise InputError("too few clock periods for the duty-cycle residue")
    return float(abs(periods[0::2].mean() - periods[1::2].mean()) / 2)


def transfer(inputs):
    """Jitter transfer from the step and the sine of the jitter run."""
    values, pad, clock, still = blocks.jitter_run(inputs)
    step_at = values["step_ps"]
    sine_at = values["sine_ps"]
    pad, pad_deviation = jitter.edge_deviation(pad, PERIOD_PS, step_at)
    moved = np.nonzero((pad > step_at) & (pad_deviation > values["step_size_ps"] / 2))[0]
    if moved.size == 0:
        raise InputError("jitter run: the pad clock did not step")
    pad_step = pad[moved[0]]
    size = pad_deviation[(pad >= pad_step) & (pad < sine_at)].mean()

    # step response against the clock just before it, less the same edge of the
    # run without step or sine, which holds the clock path's own settling
    clock, clock_deviation = jitter.edge_deviation(clock, PERIOD_PS, step_at)
    still, still_deviation = jitter.edge_deviation(still, PERIOD_PS, step_at)
    if still.size < clock.size or np.any(np.abs(still[:clock.size] - clock) > PERIOD_PS / 2):
        raise InputError("jitter run: the run without step does not hold the same clock edges")
    clock_deviation = clock_deviation - still_deviation[:clock.size]
    since = clock - pad_step
    reference = (since > -REFERENCE_PS) & (since < 0)
    if reference.sum() < 4:
        raise InputError("jitter run: too few clock edges just before the step")
    offset = clock_deviation - clock_deviation[reference].mean()
    hold = (sine_at - HOLD_PS - pad_step, sine_at - pad_step)
    held = (since > hold[0]) & (since < hold[1])
    after = (since > 0) & (since < hold[1])
    if after.sum() < 5 or held.sum() < 4:
        raise InputError("jitter run: too few clock edges after the step")
    times = since[after] * 1e-12
    step = offset[after] / size
    settle = jitter.settling_time(times, step, SETTLED)
    if settle is None or settle > hold[0] * 1e-12:
        raise InputError(f"jitter run: the step of slicer 0's clock is not within {100 * SETTLED:g} % of "
                         f"the pad's before the last {HOLD_PS / 1000:g} ns of the step window")
    delay = jitter.fixed_delay(times, step, MOVED)
    frequencies = np.arange(0.5e6, NYQUIST_HZ + 1, 0.5e6)
    gain = jitter.transfer_from_step(times, step, frequencies)

    # per-pulse correction from the first moved edge to the end of the window;
    # a 1 - k below the 1 % to which the step is judged settled is not resolved
    moved = times >= delay - 1e-15
    k, share, misfit = jitter.per_pulse_fit(times[moved], step[moved], PERIOD_PS * 1e-12)
    follows = k > 1 - SETTLED
    tracking = jitter.tracking_from_k(min(k, 1 - SETTLED), PULSE_HZ)
    fitted = np.zeros_like(step)
    fitted[moved] = jitter.per_pulse_response(k, share, moved.sum())

    # sine check of the fitted response over whole periods from the first edge that can follow
    f = values["sine_mhz"] * 1e6
    if f != CHECK_HZ:
        raise InputError(f"jitter run: the sine is at {f / 1e6:g} MHz, not the check's {CHECK_HZ / 1e6:g} MHz")
    periods = values["sine_periods"]
    if periods != int(periods) or periods < 2:
        raise InputError("jitter run: the sine must run for two whole periods or more")
    span = periods * 1e12 / f
    start = sine_at + pad_step - step_at
    window = (clock >= start + delay * 1e12) & (clock < start + delay * 1e12 + span)
    driven = (pad >= start) & (pad < start + span)
    if window.sum() < span / PERIOD_PS - 1 or driven.sum() < span / PERIOD_PS - 1:
        raise InputError(f"jitter run: less than {periods:g} periods of the {f / 1e6:g} MHz sine "
                         f"after the clock's delay")
    at = clock[window]
    measured = jitter.sine_phasor(at * 1e-12, offset[window], f)

    def sine_from(response):
        moves = jitter.step_prediction((pad - pad_step) * 1e-12, pad_deviation, times, response, (at - pad_step) * 1e-12)
        return jitter.sine_phasor(at * 1e-12, moves, f)

    predicted = sine_from(fitted)
    from_step = sine_from(step)
    drive = jitter.sine_phasor(pad[driven] * 1e-12, pad_deviation[driven], f)
    error = abs(measured - predicted) / abs(predicted)
    if not error <= SINE_ERROR:
        raise InputError(f"jitter run: at {f / 1e6:g} MHz slicer 0's clock lies {100 * error:.1f} % from the "
                         f"per-pulse fit's prediction (k = {k:.3f}), above {100 * SINE_ERROR:g} %")
    ring = per_pulse_gain(k, share, f)

    segments = [clock[clock < pad_step], clock[(since > hold[0]) & (since < hold[1])]]
    residues = [duty_residue(s) for s in segments if s.size >= 3]
    if not residues:
        raise InputError("jitter run: too few quiet clock edges for the duty-cycle residue")
    return {
        "times": times, "response": step, "frequencies": frequencies, "gain": gain,
        "k": k, "first_share": share, "fit_rms": misfit, "follows": follows, "tracking_hz": tracking,
        "delay_s": delay, "group_delay_s": jitter.group_delay_dc(times, step),
        "settled": offset[held].mean() / size, "settle_s": settle,
        "sine_hz": f, "sine_gain": measured / drive, "fit_gain": ring,
        "sine_error": error, "sine_step_error": abs(measured - from_step) / abs(from_step), "duty_ps": max(residues),
    }


def per_pulse_gain(k, share, frequency):
    """Gain at frequency of the fitted step response after the fixed delay:
    the first sample's move, then a pole at 1 - k, one sample a pulse period."""
    z = np.exp(-2j * np.pi * frequency / PULSE_HZ)
    first = 1 - (1 - k) ** share
    return first + (1 - first) * k * z / (1 - (1 - k) * z)


def width_ui(open_ps, terms):
    """Opening at the decision level less every timing term (all in UI)."""
    return open_ps / UI_PS - sum(terms.values())


def horizontal(model, codes, h):
    """Terms and figures of the horizontal opening at the trained codes, given
    the jitter transfer h; returns the figures, the terms and width_ui."""
    t, inner = model["eye"]
    offsets = model["offsets"]
    trims = model["trims"]
    params = model["params"]
    sensitivity = params["sensitivity_uv"] * 1e-6
    residual = max(abs(offsets[k, codes[f"trim{k}"]]) for k in range(4))
    level = 2 * (residual + sensitivity)
    open_ps = eyes.opening(model["eye_raw"][1], level, 1.0)
    centre = opening_centre(inner, level)

    sel, detune = codes["phase_sel"], codes["detune"]
    row = phase_row(model["phases"], sel, detune)
    if row[2] != 0:
        raise InputError(f"phase_sel {sel}, detune {detune} is not locked 1:1 in the tables")
    errors = sampling_errors(row[4], trims, [codes[f"clk_trim{k}"] for k in range(4)], centre)

    # the ring's own transfer, with the clock path's fixed delay taken out
    tracking = h["tracking_hz"]
    gain_20 = jitter.transfer_from_step(h["times"], h["response"], [SJ_HZ])[0]
    ring_20 = gain_20 * np.exp(2j * np.pi * SJ_HZ * h["delay_s"])
    own_ui = jitter.correlated_residual(ring_20, SJ_HZ, h["delay_s"], SJ_PP_UI)

    q = jitter.q_factor(BER)
    terms = {
        "rj_ui": 2 * q * RJ_RMS_UI,
        "correlated_ui": jitter.correlated_residual(ring_20, SJ_HZ, MISMATCH_UI * UI_PS * 1e-12, SJ_PP_UI),
        "half_step_ui": largest_step(model["phases"]) / 2 / UI_PS,
        "skew_ui": 2 * max(abs(e) for e in errors) / UI_PS,
        "duty_ui": h["duty_ps"] / UI_PS,
        # opening lost to the slicer's sampling function, which the tables' eye already holds
        "aperture_ui": (open_ps - eyes.opening(inner, level, 1.0)) / UI_PS,
    }
    width = width_ui(open_ps, terms)
    lag = h["group_delay_s"] - h["delay_s"]

    figures = [("width_ui", width),
               ("width_own_ui", width + terms["correlated_ui"] - own_ui),
               ("own_delay_ui", h["group_delay_s"] / (UI_PS * 1e-12)),
               ("tracking_mhz", tracking / 1e6),
               ("follows_each_pulse", int(h["follows"])),
               ("pulse_k", h["k"]), ("first_pulse_share", h["first_share"]), ("pulse_fit_rms", h["fit_rms"]),
               ("width_without_step_ui", width + terms["half_step_ui"]),
               ("opening_ui", open_ps / UI_PS), ("isi_xtalk_ui", 1 - open_ps / UI_PS)]
    figures += list(terms.items())
    figures += [
        ("correlated_own_ui", own_ui),
        ("q", q), ("inner_eye_mv", inner.max() * 1e3), ("eye_centre_ps", centre),
        ("offset_residual_mv", residual * 1e3), ("sensitivity_mv", sensitivity * 1e3),
        ("aperture_ps", params["aperture_ps"]), ("sampling_centroid_ps", params["sampling_centroid_ps"]),
        ("sampling_area", params["sampling_area"]), ("duty_ps", h["duty_ps"]),
        ("skew_ps", max(abs(e) for e in errors)), ("largest_step_ps", 2 * terms["half_step_ui"] * UI_PS),
        ("clock_delay_ns", h["group_delay_s"] * 1e9), ("ring_lag_ns", lag * 1e9),
        ("transport_ns", h["delay_s"] * 1e9), ("mismatch_ui", h["delay_s"] / (UI_PS * 1e-12)),
        ("step_settled", h["settled"]), ("step_settle_ns", h["settle_s"] * 1e9),
        ("sine_mhz", h["sine_hz"] / 1e6), ("sine_gain", abs(h["sine_gain"])), ("fit_gain", abs(h["fit_gain"])),
        ("sine_check_pct", 100 * h["sine_error"]), ("sine_step_pct", 100 * h["sine_step_error"]),
    ]
    return figures, terms, width


def budget(inputs, codes, model):
    """Every term of the horizontal opening, and the margin that drift may use, as (name, value) pairs."""
    figures, terms, width = horizontal(model, codes, transfer(inputs))
    sel, detune = codes["phase_sel"], codes["detune"]

    # margin of the trained lane, which bench drift's clock slopes use up
    figures += [
        ("locked_ps_per_code", phase_slope(model["phases"], sel, detune)),
        ("margin_ps", max(0.0, width + terms["half_step_ui"]) * UI_PS / 2),
    ]
    return figures


def phase_slope(phases, sel, detune, span=4):
    """ps of slicer 0's locked phase a detune code about detune, from the locked
    codes at least span away on either side; the table copies a sampled code to
    its neighbours, so nearer codes may show no slope."""
    rows = {row[1]: row for row in phases if row[0] == sel and row[2] == 0}
    if detune not in rows:
        raise InputError("the trained code is not locked in the table")
    low = max((c for c in rows if c <= detune - span), default=detune)
    high = min((c for c in rows if c >= detune + span), default=detune)
    if low == high:
        raise InputError("no locked code either side of the trained code for the phase slope")
    return float(wrap(rows[high][4][0] - rows[low][4][0], PERIOD_PS)) / (high - low)


def pick(contract):
    """Codes from the tables alone: the locked setting whose slicer-0 sample is
    nearest the centre of the opening, then each slicer's trims."""
    eye = contract["eye"]
    offset = contract["offset"]
    trims = [int(np.argmin(np.abs(offset[k]))) for k in range(4)]
    # each slicer is centred between the eye's edges at its decision level, as training does
    sensitivity = float(contract["params"]["sensitivity_uv"]) * 1e-3
    level = 2 * (max(abs(offset[k, trims[k]]) * 1e3 for k in range(4)) + sensitivity)
    centre = opening_centre(eye, level)
    best = None
    locked = {}
    for sel, detune, state, *_ in contract["phase"]:
        if state == 0:
            locked.setdefault(sel, []).append(detune)
    for sel, detune, state, mhz, *times in contract["phase"]:
        if state != 0:
            continue
        middle = (min(locked[sel]) + max(locked[sel])) / 2
        key = (round(abs(float(wrap(times[0] - centre, UI_PS))), 1), abs(detune - middle))
        if best is None or key < best[0]:
            best = (key, sel, detune, times)
    if best is None:
        raise InputError("no locked setting in the tables")
    _, sel, detune, times = best
    codes = {"phase_sel": sel, "detune": detune}
    for k in range(4):
        codes[f"trim{k}"] = trims[k]
    for k in range(4):
        target = -float(wrap(times[k] - centre, UI_PS))
        codes[f"clk_trim{k}"] = int(np.argmin(np.abs(contract["trim"] - target)))
    codes["status"] = "DONE"
    codes["flags"] = "none"
    return codes
