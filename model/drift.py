from pathlib import Path

import numpy as np

from .io import InputError, read_rows, read_wrdata
from .waveform import circular_mean, crossings, wrap

PERIOD_PS = 2000.0


def clock_slope(locked_ps_per_mhz, ring_mhz_per_unit, inject_ps_per_unit, lock_ps_per_unit, buf_ps_per_unit):
    """Shift of a trained lane's slicer clock against the pad, in ps a C or a V.
    The injection pulse moves by the injection path's own drift, the locked ring
    moves against the pulse as its free-running frequency drifts and by its own
    delay from pulse to ph0 at a fixed detune, and clk_buf adds its delay drift."""
    return locked_ps_per_mhz * ring_mhz_per_unit + inject_ps_per_unit + lock_ps_per_unit + buf_ps_per_unit


def lock_slope(path_ps_per_unit, path_ps_per_mhz, ring_mhz_per_unit):
    """Drift of the locked ring's ph0 behind its pulse at a fixed detune: the path
    ring's measured drift less the share of its own free-running drift."""
    return path_ps_per_unit - path_ps_per_mhz * ring_mhz_per_unit


def tolerated(margin_ps, clock_ps_per_unit):
    """Step of temperature or supply that uses the margin, or inf for a flat clock."""
    return margin_ps / abs(clock_ps_per_unit) if clock_ps_per_unit else float("inf")


def ring_lag(t, pulse, ring, supply, after, modulo=2000.0, settle_ps=5.0):
    """Lag (ps) of the ring's rising edges behind the latest injection pulse,
    as a circular mean over the period, for edges after a time. The halves of
    the window must agree within settle_ps, since a ring near its lock edge
    is still moving there and its lag would not be a locked phase."""
    pulses = crossings(t, pulse, supply / 2, "rise")
    lags = []
    for edge in crossings(t, ring, supply / 2, "rise"):
        earlier = pulses[pulses <= edge]
        if edge > after and earlier.size:
            lags.append(edge - earlier[-1])
    if len(lags) < 4:
        raise InputError(f"drift: {len(lags)} ring edges after the injection pulses, four or more are needed")
    half = len(lags) // 2
    move = float(wrap(circular_mean(lags[half:], modulo) - circular_mean(lags[:half], modulo), modulo))
    if abs(move) > settle_ps:
        raise InputError(f"drift: the path ring at {supply:g} V moves {move:.1f} ps behind its pulse, so it is not locked")
    return float(circular_mean(lags, modulo))


def injection_lag(t, pad, pulse, supply, after):
    """Mean lag (ps) of the injection pulse's rising edges behind the latest pad
    edge of either direction, from the pad's mid-swing, for pulses after a time."""
    late = t > after
    if np.count_nonzero(late) < 2:
        raise InputError("drift: the path run ends before its window")
    middle = (pad[late].max() + pad[late].min()) / 2
    references = np.sort(np.concatenate([crossings(t, pad, middle, "rise"), crossings(t, pad, middle, "fall")]))
    rises = crossings(t, pulse, supply / 2, "rise")
    rises = rises[rises > after]
    lags = []
    for edge in rises:
        earlier = references[references <= edge]
        if earlier.size:
            lags.append(edge - earlier[-1])
    if len(lags) < 4:
        raise InputError(f"drift: {len(lags)} injection pulses after the pad clock, four or more are needed")
    return float(np.mean(lags))


def injection_path(inputs, after=10000.0):
    """Pad to injection pulse (clk_amp and pulse_inj) and pulse to ph0 of a ring
    locked to it, in the drift runs: rows path_base (three supplies) and
    path_other (the middle supply at the second temperature) of drift.manifest,
    columns v(padI), v(injI) and v(lockI) of drift_base.txt and drift_other.txt.
    Returns both lags at the base point, their slopes in ps a C and ps a V, and
    the path ring's detune code."""
    inputs = Path(inputs)
    rows = read_rows(inputs / "drift.manifest", (str, int, float, float, int))
    points = {"base": [], "other": []}
    codes = set()
    for name, i, temperature, supply, code in rows:
        run = name.removeprefix("path_")
        if run == name or run not in points:
            continue
        columns = (f"v(pad{i})", f"v(inj{i})", f"v(lock{i})")
        table = read_wrdata(inputs / f"drift_{run}.txt", columns)
        t = table["time"] * 1e12
        pad, pulse, ring = (table[c] for c in columns)
        points[run].append((temperature, supply, injection_lag(t, pad, pulse, supply, after),
                            ring_lag(t, pulse, ring, supply, after)))
        codes.add(code)
    base = sorted(points["base"], key=lambda point: point[1])
    if len(base) != 3 or len(points["other"]) != 1 or len({point[0] for point in base}) != 1 or len(codes) != 1:
        raise InputError("drift: the path rows need three supplies at one temperature and one run at another, at one code")
    (temperature, low_v, low, low_ring), (_, middle_v, middle, middle_ring), (_, high_v, high, high_ring) = base
    other_c, other_v, other, other_ring = points["other"][0]
    if abs(other_v - middle_v) > 1e-9 or other_c == temperature or high_v <= low_v:
        raise InputError("drift: the second temperature's path must run at the middle supply")
    return {
        "code": codes.pop(),
        "inject_ps": middle,
        "inject_ps_per_c": (other - middle) / (other_c - temperature),
        "inject_ps_per_v": (high - low) / (high_v - low_v),
        "path_lock_ps": middle_ring,
        "path_lock_ps_per_c": float(wrap(other_ring - middle_ring, PERIOD_PS)) / (other_c - temperature),
        "path_lock_ps_per_v": float(wrap(high_ring - low_ring, PERIOD_PS)) / (high_v - low_v),
    }
