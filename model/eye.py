import numpy as np

from .io import InputError


class Pulse:
    """A pulse response v(t) - baseline over [start, stop), zero outside. The
    baseline may be a callable of time."""

    def __init__(self, times, values, baseline, start, stop):
        times = np.asarray(times, dtype=float)
        keep = (times >= start) & (times < stop)
        if keep.sum() < 4:
            raise InputError(f"pulse window {start:g} to {stop:g} ps holds no samples")
        self.times = times[keep]
        level = baseline(self.times) if callable(baseline) else baseline
        self.values = np.asarray(values, dtype=float)[keep] - level
        self.start = start
        self.stop = stop

    def filtered(self, offsets, weights):
        """The pulse as a slicer with this sampling function sees it at each clock edge."""
        offsets = np.asarray(offsets, dtype=float)
        weights = np.asarray(weights, dtype=float)
        times = np.arange(self.start - offsets.max(), self.stop - offsets.min(), 1.0)
        values = np.zeros_like(times)
        for offset, weight in zip(offsets, weights):
            values += weight * self.at(times + offset)
        return Pulse(times, values, 0.0, times[0], times[-1] + 1.0)

    def at(self, t):
        t = np.asarray(t, dtype=float)
        inside = (t >= self.start) & (t < self.stop)
        return np.where(inside, np.interp(t, self.times, self.values), 0.0)

    def samples(self, tau, ui):
        """Samples at tau + n ui over the whole record, one row per tau."""
        tau = np.atleast_1d(np.asarray(tau, dtype=float))
        first = np.floor((self.start - tau.min()) / ui) - 1
        last = np.ceil((self.stop - tau.min()) / ui) + 1
        n = np.arange(first, last + 1)
        return self.at(tau[:, None] + n[None, :] * ui)


def peak_distortion(victim, aggressors, tau, ui):
    """Inner eye opening at sampling instants tau (worst-case bit patterns).

    For a cursor sample s_n the opening is s_n less every other |s_m|, and the
    crosstalk takes off every |x_m| of each aggressor. The best cursor is taken
    at each instant, since the slicer decides whichever bit it lands in.
    """
    s = victim.samples(tau, ui)
    total = np.abs(s).sum(axis=1)
    inner = (s - (total[:, None] - np.abs(s))).max(axis=1)
    for aggressor in aggressors:
        inner = inner - np.abs(aggressor.samples(tau, ui)).sum(axis=1)
    return inner


def opening(eye, level, step):
    """Width of the region about the maximum of a periodic eye where eye > level.

    eye is sampled every step over one period; edges are interpolated.
    """
    eye = np.asarray(eye, dtype=float)
    count = eye.size
    centre = int(np.argmax(eye))
    if eye[centre] <= level:
        return 0.0
    width = 0.0
    for direction in (1, -1):
        index = centre
        for _ in range(count):
            following = (index + direction) % count
            if eye[following] <= level:
                width += step * (eye[index] - level) / (eye[index] - eye[following])
                break
            width += step
            index = following
            if index == centre:
                return count * step
    return width


def waveform(pulse, bits, reference_bit, ui, times):
    """Superposed response to a bit stream, bit i placed (i - reference_bit) ui after the pulse."""
    result = np.zeros_like(np.asarray(times, dtype=float))
    for index, bit in enumerate(bits):
        if bit:
            result += pulse.at(times - (index - reference_bit) * ui)
    return result
