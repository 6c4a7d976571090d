import numpy as np
from scipy.special import erfc
from scipy.optimize import brentq, least_squares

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


def settling_time(times, response, tolerance, span=4):
    """Time after which the response stays within tolerance of 1, judged on the
    mean of each span neighbouring samples, so that a short pattern of the
    clock's own edges is not read as settling; None if the last mean is
    outside."""
    times = np.asarray(times, dtype=float)
    response = np.asarray(response, dtype=float)
    if response.size < span:
        raise InputError("too few samples to judge settling")
    means = np.convolve(response, np.ones(span) / span, mode="valid")
    outside = np.nonzero(np.abs(means - 1) > tolerance)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == means.size - 1:
        return None
    return float(times[outside[-1] + 1])


def fixed_delay(times, response, threshold):
    """Time of the first sample that has moved by more than threshold of the step."""
    moved = np.nonzero(np.abs(np.asarray(response, dtype=float)) > threshold)[0]
    if moved.size == 0:
        raise InputError("no edge moved after the step")
    return float(np.asarray(times, dtype=float)[moved[0]])


def transfer_from_step(times, response, frequencies):
    """H(f) of a settled, sampled step response: the transform of its
    differences, with the remainder to 1 placed one sample after the last."""
    times = np.asarray(times, dtype=float)
    response = np.asarray(response, dtype=float)
    delta = np.diff(np.concatenate(([0.0], response, [1.0])))
    at = np.concatenate((times, [times[-1] + (times[-1] - times[-2])]))
    f = np.asarray(frequencies, dtype=float)
    return (delta[None, :] * np.exp(-2j * np.pi * f[:, None] * at[None, :])).sum(axis=1)


def step_prediction(input_times, input_values, times, response, at):
    """Output at the times at of a sampled path with this step response, for an
    input that holds input_values from each of input_times on. Each lag takes
    the response sample nearest to it, 0 before the first sample and 1 after
    the last."""
    input_times = np.asarray(input_times, dtype=float)
    moves = np.diff(np.concatenate(([0.0], np.asarray(input_values, dtype=float))))
    times = np.asarray(times, dtype=float)
    response = np.concatenate(([0.0], np.asarray(response, dtype=float), [1.0]))
    spacing = np.median(np.diff(times))
    edges = np.concatenate(([times[0] - spacing / 2], (times[1:] + times[:-1]) / 2, [times[-1] + spacing / 2]))
    lag = np.asarray(at, dtype=float)[:, None] - input_times[None, :]
    shape = response[np.searchsorted(edges, lag)]
    return (shape * moves[None, :]).sum(axis=1)


def per_pulse_fit(times, response, period, largest=12.0):
    """Per-pulse correction k fitted to a step response sampled once a pulse
    period from its first moved sample on, as y = 1 - (1 - k)^(n - 1 + x) for
    n = 1, 2, ...; x is the share of a pulse period that the first sample has
    had to correct (1 for a ring that corrects once a pulse, less or more for
    a continuous tracker sampled early or late). Returns k, x and the rms
    misfit. The fit works on a = -ln(1 - k), bounded by largest."""
    times = np.asarray(times, dtype=float)
    response = np.asarray(response, dtype=float)
    if times.size != response.size or times.size < 4:
        raise InputError("too few samples of the step for the per-pulse fit")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(response)):
        raise InputError("the step response holds a value that is not a number")
    steps = np.diff(times) / period
    if np.any(np.abs(steps - np.round(steps)) > 0.1) or np.any(np.round(steps) < 1):
        raise InputError("the step's samples are not on the pulse grid")
    n = 1 + np.concatenate(([0.0], np.cumsum(np.round(steps))))
    if response[-4:].mean() < 0.5:
        raise InputError("the step response does not reach the step")

    def misfit(parameters):
        a, x = parameters
        return 1 - np.exp(-a * (n - 1 + x)) - response

    # a coarse grid first, since the misfit is flat in x where k is near 1
    grid_a = np.geomspace(1e-3, largest, 120)
    grid_x = np.linspace(0.02, 2.0, 100)
    model = 1 - np.exp(-grid_a[:, None, None] * (n[None, None, :] - 1 + grid_x[None, :, None]))
    cost = ((model - response[None, None, :]) ** 2).sum(axis=2)
    i, j = np.unravel_index(np.argmin(cost), cost.shape)
    fit = least_squares(misfit, [grid_a[i], grid_x[j]], bounds=([1e-3, 0.01], [largest, 2.0]))
    a, x = fit.x
    return float(1 - np.exp(-a)), float(x), float(np.sqrt(np.mean(fit.fun ** 2)))


def per_pulse_response(k, x, count):
    """The fitted step response at its first count samples."""
    n = np.arange(1, count + 1)
    return 1 - (1 - k) ** (n - 1 + x)


def tracking_from_k(k, pulse_hz):
    """Bandwidth of a per-pulse correction k, -ln(1 - k) f_pulse / 2 pi."""
    if not 0 < k < 1:
        raise InputError(f"per-pulse correction {k:g} has no bandwidth")
    return -np.log(1 - k) * pulse_hz / (2 * np.pi)


def group_delay_dc(times, response):
    """First moment of the step's differences: low-frequency delay of the path."""
    delta = np.diff(np.concatenate(([0.0], np.asarray(response, dtype=float), [1.0])))
    times = np.asarray(times, dtype=float)
    at = np.concatenate((times, [times[-1] + (times[-1] - times[-2])]))
    return float((delta * at).sum())


def sine_phasor(times, values, frequency):
    """Least-squares phasor of a sine at frequency, with an offset and a slope."""
    times = np.asarray(times, dtype=float)
    w = 2 * np.pi * frequency
    centred = times - times.mean()
    basis = np.column_stack((np.cos(w * times), np.sin(w * times), np.ones_like(times), centred))
    (a, b, _, _), *_ = np.linalg.lstsq(basis, np.asarray(values, dtype=float), rcond=None)
    # a cos + b sin = Re{(a - jb) exp(jwt)}
    return a - 1j * b


def correlated_residual(gain, frequency, mismatch, amplitude_pp):
    """Peak-to-peak residual of a sine that reaches the data mismatch later than the clock."""
    return amplitude_pp * abs(1 - gain * np.exp(-2j * np.pi * frequency * mismatch))
