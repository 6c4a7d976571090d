import numpy as np
from scipy.special import erfc
from scipy.optimize import brentq

from .io import InputError


def q_factor(ber):
    """Q at which one Gaussian tail holds ber."""
    return brentq(lambda q: 0.5 * erfc(q / np.sqrt(2)) - ber, 0.1, 40.0, xtol=1e-12)


def edge_deviation(edges, period, reference_stop):
    """Deviation of each edge from a grid of the given period, with the grid
    fitted to the edges before reference_stop for even and odd edges apart."""
    edges = np.sort(np.asarray(edges, dtype=float))
    if edges.size < 6:
        raise InputError("too few edges for a phase response")
    if np.any(np.abs(np.diff(edges) - period) > period / 2):
        raise InputError("an edge is missing or extra, so the edges are not on one grid")
    n = np.arange(edges.size)
    residual = edges - n * period
    before = edges < reference_stop
    deviation = np.empty_like(residual)
    for parity in (0, 1):
        pick = (n % 2) == parity
        if not np.any(pick & before):
            raise InputError("no edge of both parities before the step")
        deviation[pick] = residual[pick] - residual[pick & before].mean()
    return edges, deviation


def transfer_from_step(times, response, frequencies):
    """H(f) of a sampled step response: the transform of its differences.

    The response is taken as settled at 1 after the last sample.
    """
    times = np.asarray(times, dtype=float)
    response = np.asarray(response, dtype=float)
    delta = np.diff(np.concatenate(([0.0], response, [1.0])))
    at = np.concatenate((times, [times[-1] + (times[-1] - times[-2])]))
    f = np.asarray(frequencies, dtype=float)
    return (delta[None, :] * np.exp(-2j * np.pi * f[:, None] * at[None, :])).sum(axis=1)


def corner(frequencies, gain):
    """First frequency where |gain| falls to 1/sqrt(2), interpolated; None if it never does."""
    magnitude = np.abs(gain)
    level = 1 / np.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        return None
    i = below[0]
    f0, f1 = frequencies[i - 1], frequencies[i]
    m0, m1 = magnitude[i - 1], magnitude[i]
    return f0 + (m0 - level) * (f1 - f0) / (m0 - m1)


def group_delay_dc(times, response):
    """First moment of the step's differences: low-frequency delay of the path."""
    delta = np.diff(np.concatenate(([0.0], np.asarray(response, dtype=float), [1.0])))
    times = np.asarray(times, dtype=float)
    at = np.concatenate((times, [times[-1] + (times[-1] - times[-2])]))
    return float((delta * at).sum())


def sine_phasor(times, values, frequency):
    """Least-squares phasor of a sine at frequency (with an offset)."""
    times = np.asarray(times, dtype=float)
    w = 2 * np.pi * frequency
    basis = np.column_stack((np.cos(w * times), np.sin(w * times), np.ones_like(times)))
    (a, b, _), *_ = np.linalg.lstsq(basis, np.asarray(values, dtype=float), rcond=None)
    # a cos + b sin = Re{(a - jb) exp(jwt)}
    return a - 1j * b


def correlated_residual(gain, frequency, mismatch, amplitude_pp):
    """Peak-to-peak residual of a sine that reaches the data mismatch later than the clock."""
    return amplitude_pp * abs(1 - gain * np.exp(-2j * np.pi * frequency * mismatch))
