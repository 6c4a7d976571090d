import numpy as np

from .io import InputError


def crossings(times, values, level, direction="rise"):
    """Interpolated times at which values crosses level."""
    if direction not in ("rise", "fall", "both"):
        raise ValueError("direction must be rise, fall or both")
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    below = values[:-1] < level
    above = values[1:] >= level
    up = below & above
    down = ~below & ~above
    if direction == "rise":
        mask = up
    elif direction == "fall":
        mask = down
    else:
        mask = up | down
    index = np.nonzero(mask)[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = times[index], times[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def circular_mean(times, modulo):
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise InputError("no edges to average")
    angle = 2 * np.pi * times / modulo
    mean = np.arctan2(np.sin(angle).sum(), np.cos(angle).sum()) / (2 * np.pi) * modulo
    return mean % modulo


def wrap(x, modulo):
    """x wrapped into (-modulo/2, modulo/2]."""
    half = modulo / 2
    y = np.fmod(np.asarray(x, dtype=float) + half, modulo)
    y = np.where(y <= 0, y + modulo, y)
    return y - half


def phases(edges, references, modulo):
    """Each edge against the latest reference edge at or before it, modulo."""
    references = np.sort(np.asarray(references, dtype=float))
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(references, edges, side="right") - 1
    keep = index >= 0
    return (edges[keep] - references[index[keep]]) % modulo


def eye_height(times, values, ui, midline, t_start, t_stop, bins=50):
    """Vertical eye of an NRZ waveform, defined as the lane bench measures the pad eye.

    Samples in [t_start, t_stop] are folded on the unit interval into bins; in
    each bin the eye is the lowest sample above the midline less the highest
    below it, and the result is the largest over the bins.
    """
    if ui <= 0 or bins < 1 or t_stop <= t_start:
        raise InputError("eye needs a positive unit interval, bins and window")
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    keep = (times >= t_start) & (times <= t_stop)
    times, values = times[keep], values[keep]
    phase = np.fmod(times - t_start, ui) / ui
    index = np.minimum(bins - 1, (phase * bins).astype(int))
    best = None
    for b in range(bins):
        inside = values[index == b]
        high = inside[inside >= midline]
        low = inside[inside < midline]
        if high.size and low.size:
            height = high.min() - low.max()
            best = height if best is None or height > best else best
    if best is None:
        raise InputError("no bin holds samples on both sides of the midline")
    return float(best)
