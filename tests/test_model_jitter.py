import numpy as np
import pytest
from scipy.special import erfc

from jitter_runs import write_jitter_run
from model import budget as budgets
from model import jitter
from model.io import InputError


def test_q_at_1e12():
    q = jitter.q_factor(1e-12)
    assert q == pytest.approx(7.034, abs=1e-3)
    assert 0.5 * erfc(7.03 / np.sqrt(2)) == pytest.approx(1.03e-12, rel=0.02)


def test_group_delay_of_a_continuous_tracker():
    tau = 1 / (2 * np.pi * 100e6)
    t = np.arange(1, 4000) * 10e-12
    assert jitter.group_delay_dc(t, 1 - np.exp(-t / tau)) == pytest.approx(tau, rel=0.02)


@pytest.mark.parametrize("phase", [0.5e-9, 1.5e-9])
def test_per_pulse_fit_of_a_100_mhz_tracker_at_two_sample_phases(phase):
    # a -3 dB search on the same samples read 117 and 83 MHz
    tau = 1 / (2 * np.pi * 100e6)
    times = phase + np.arange(20) * 2e-9
    k, share, misfit = jitter.per_pulse_fit(times, 1 - np.exp(-times / tau), 2e-9)
    assert jitter.tracking_from_k(k, 500e6) == pytest.approx(100e6, rel=0.05)
    assert k == pytest.approx(1 - np.exp(-2e-9 / tau), abs=1e-4)
    assert share == pytest.approx(phase / 2e-9, abs=1e-3)
    assert misfit < 1e-6


@pytest.mark.parametrize("k", [0.4, 0.7, 0.9])
def test_per_pulse_fit_of_a_ring(k):
    # y[n] = 1 - (1 - k)^n from the first moved edge on
    n = np.arange(1, 21)
    fitted, share, _ = jitter.per_pulse_fit(3e-9 + (n - 1) * 2e-9, 1 - (1 - k) ** n, 2e-9)
    assert fitted == pytest.approx(k, abs=1e-4)
    assert share == pytest.approx(1.0, abs=1e-3)


def test_tracking_from_k():
    # -ln(1 - k) 500 MHz / 2 pi: 72.9 MHz at k = 0.6 and 100 MHz at 0.7154
    assert jitter.tracking_from_k(0.6, 500e6) == pytest.approx(72.92e6, rel=1e-3)
    assert jitter.tracking_from_k(1 - np.exp(-0.4 * np.pi), 500e6) == pytest.approx(100e6)
    for k in (0.0, 1.0, 1.2):
        with pytest.raises(InputError):
            jitter.tracking_from_k(k, 500e6)


def test_per_pulse_fit_refuses_garbled_input():
    n = np.arange(1, 21)
    times, response = (n - 1) * 2e-9, 1 - 0.3 ** n
    with pytest.raises(InputError):
        jitter.per_pulse_fit(times[:3], response[:3], 2e-9)
    with pytest.raises(InputError):
        jitter.per_pulse_fit(times, response[:-1], 2e-9)
    broken = response.copy()
    broken[5] = np.nan
    with pytest.raises(InputError):
        jitter.per_pulse_fit(times, broken, 2e-9)
    with pytest.raises(InputError):
        jitter.per_pulse_fit(times * 0.75, response, 2e-9)
    with pytest.raises(InputError):
        jitter.per_pulse_fit(times, np.zeros_like(response), 2e-9)


def test_correlated_residual():
    assert jitter.correlated_residual(1.0, 20e6, 0.0, 0.2) == pytest.approx(0.0)
    assert jitter.correlated_residual(0.0, 20e6, 2.5e-9, 0.2) == pytest.approx(0.2)
    # a perfect tracker still leaves the mismatch: |1 - exp(-j w L)| = 2 sin(w L / 2)
    assert jitter.correlated_residual(1.0, 20e6, 2.5e-9, 0.2) == pytest.approx(0.4 * np.sin(np.pi * 20e6 * 2.5e-9))


def test_correlated_residual_of_a_lagging_tracker():
    # H = 1/(1 + j0.2) lags, so the mismatch adds to its lag: 0.1003 UI; with
    # the exponent's sign swapped the lag would cancel it, 0.0234 UI
    gain = 1 / (1 + 0.2j)
    assert jitter.correlated_residual(gain, 20e6, 2.5e-9, 0.2) == pytest.approx(0.100287, abs=1e-5)


def test_sine_phasor():
    t = np.linspace(0, 100e-9, 51)
    values = 3 * np.cos(2 * np.pi * 50e6 * t - 0.4) + 1
    assert jitter.sine_phasor(t, values, 50e6) == pytest.approx(3 * np.exp(-0.4j))


def test_sine_phasor_ignores_a_ramp():
    t = np.arange(25) * 2e-9
    values = 20 * np.sin(2 * np.pi * 20e6 * t) + 5 + 0.02e9 * t
    assert jitter.sine_phasor(t, values, 20e6) == pytest.approx(-20j, abs=1e-9)


@pytest.mark.parametrize("shift", [4.0, -4.0])
def test_duty_residue_both_orders(shift):
    # periods 2000 + shift and 2000 - shift: every odd edge sits shift from its grid
    edges = np.cumsum([0.0] + [2000 + shift, 2000 - shift] * 5)
    assert budgets.duty_residue(edges) == pytest.approx(abs(shift))


def test_edge_deviation_grid_by_parity():
    edges = np.cumsum([0.0] + [2010, 1990] * 6)
    edges[8:] += 20
    _, deviation = jitter.edge_deviation(edges, 2000, edges[5] + 1)
    assert np.allclose(deviation[:8], 0.0)
    assert np.allclose(deviation[8:], 20.0)


def test_edge_deviation_too_few_or_missing():
    with pytest.raises(InputError):
        jitter.edge_deviation([0.0, 2000.0], 2000, 1000)
    with pytest.raises(InputError):
        jitter.edge_deviation([0.0, 2000.0, 4000.0, 8000.0, 10000.0, 12000.0, 14000.0], 2000, 5000)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_step_both_orders(order):
    times = [100.0, 130.0, 220.0, 1900.0][::order]
    rows = [(0, code, 0, 500.0, [t, 0, 0, 0]) for code, t in enumerate(times)]
    rows.append((0, 9, 1, 480.0, [0, 0, 0, 0]))
    # gaps 30, 90, 1680 and 200 around the circle
    assert budgets.largest_step(rows) == pytest.approx(1680.0)


@pytest.mark.parametrize("errors", [(3.0, -7.0), (-7.0, 3.0)])
def test_sampling_errors_worst(errors):
    times = [100.0 + errors[0], 100.0 + errors[1], 600.0, 1100.0]
    trims = np.zeros(256)
    result = budgets.sampling_errors(times, trims, [128, 128, 128, 128], 100.0)
    assert max(abs(e) for e in result) == pytest.approx(7.0)


# the clock's own drift leaves the response with the run without step, even at
# -0.04 ps/ns (1.2 ps over the step window, as at slow, and 6 % of the 20 ps step)
@pytest.mark.parametrize("drift, tolerance", [(0.0, 3e-3), (-0.04, 3e-3)])
def test_transfer_of_a_first_order_tracker(tmp_path, drift, tolerance):
    write_jitter_run(tmp_path, drift=drift)
    h = budgets.transfer(tmp_path)
    a, period = 0.3, 2e-9
    assert h["k"] == pytest.approx(1 - a, abs=1e-4)
    assert h["tracking_hz"] == pytest.approx(-np.log(a) * 500e6 / (2 * np.pi), rel=1e-3)
    assert not h["follows"]
    # the first clock edge after the pad's moves 0.7 of the 20 ps step, two edges and 1.5 ns later
    delay = 2 * 2000 + 1500 + 0.7 * 20 - 20
    # that edge (at 64.3 ns) has drifted since the first edge of the record (at 36 ns)
    assert h["delay_s"] == pytest.approx((delay + drift * 28.3) * 1e-12, abs=0.01e-12)
    z = np.exp(-2j * np.pi * 20e6 * period)
    expected = (1 - a) * np.exp(-2j * np.pi * 20e6 * delay * 1e-12) / (1 - a * z)
    assert jitter.transfer_from_step(h["times"], h["response"], [20e6])[0] == pytest.approx(expected, abs=tolerance)
    assert h["settled"] == pytest.approx(1.0, abs=tolerance)
    assert h["sine_error"] < 0.005
    # at 100 MHz |(1 - a) / (1 - a z)| = 0.736, the sine's start inside the window
    assert abs(h["fit_gain"]) == pytest.approx(0.7360, abs=1e-3)
    assert abs(h["sine_gain"]) == pytest.approx(0.736, abs=0.01)
    assert h["duty_ps"] == pytest.approx(0.0, abs=0.005)


@pytest.mark.parametrize("offset", [1500.0, 500.0])
def test_transfer_of_a_100_mhz_tracker_at_two_sample_phases(tmp_path, offset):
    write_jitter_run(tmp_path, tau=1e12 / (2 * np.pi * 100e6), offset=offset)
    h = budgets.transfer(tmp_path)
    assert h["tracking_hz"] == pytest.approx(100e6, rel=0.05)
    assert not h["follows"]
    assert h["sine_error"] < 0.01


def test_transfer_of_a_ring_that_follows_each_pulse(tmp_path):
    # the whole step in the first moved edge: reported as such, with the
    # bandwidth of k = 0.99 (366.5 MHz) as a floor
    write_jitter_run(tmp_path, a=0.0)
    h = budgets.transfer(tmp_path)
    assert h["follows"]
    assert h["k"] > 0.99
    assert h["tracking_hz"] == pytest.approx(-np.log(0.01) * 500e6 / (2 * np.pi))
    assert h["sine_error"] < 0.005


def test_transfer_refuses_a_step_that_has_not_settled(tmp_path):
    # 8 % of the step follows a pole at 0.96, so 4.9 % is left at the sine
    write_jitter_run(tmp_path, tail=0.08)
    with pytest.raises(InputError, match="not within 1 %"):
        budgets.transfer(tmp_path)


def test_transfer_needs_the_run_without_step(tmp_path):
    write_jitter_run(tmp_path, still=False)
    with pytest.raises(InputError):
        budgets.transfer(tmp_path)


def test_transfer_refuses_a_base_run_of_other_edges(tmp_path):
    write_jitter_run(tmp_path)
    lines = (tmp_path / "jitter_base.txt").read_text().splitlines()
    # the base run's clock a whole period late from its tenth rising edge on
    shifted = [lines[0]]
    for line in lines[1:]:
        t, pad, clock = line.split()
        shifted.append(f"{float(t) + (2e-9 if float(t) > 56e-9 else 0.0):.12e} {pad} {clock}")
    (tmp_path / "jitter_base.txt").write_text("\n".join(shifted) + "\n")
    with pytest.raises(InputError):
        budgets.transfer(tmp_path)


@pytest.mark.parametrize("gain, fails", [(0.9, True), (0.97, False), (1.03, False), (1.1, True)])
def test_sine_check_limit(tmp_path, gain, fails):
    write_jitter_run(tmp_path, sine_gain=gain)
    if fails:
        with pytest.raises(InputError, match="prediction"):
            budgets.transfer(tmp_path)
    else:
        assert budgets.transfer(tmp_path)["sine_error"] == pytest.approx(abs(gain - 1), abs=0.005)


@pytest.mark.parametrize("shift", [3.0, -3.0])
def test_alternate_period_shift_moves_width_exactly(tmp_path, shift):
    write_jitter_run(tmp_path)
    terms = {"duty_ui": budgets.transfer(tmp_path)["duty_ps"] / budgets.UI_PS, "rj_ui": 0.28}
    plain = budgets.width_ui(300.0, terms)
    write_jitter_run(tmp_path, alternate=shift)
    residue = budgets.transfer(tmp_path)["duty_ps"]
    # the sampling instant of every other edge moves by shift, and the width by as much
    assert residue == pytest.approx(abs(shift), abs=0.005)
    terms["duty_ui"] = residue / budgets.UI_PS
    assert plain - budgets.width_ui(300.0, terms) == pytest.approx(abs(shift) / budgets.UI_PS, abs=1e-5)


def test_jitter_run_missing(tmp_path):
    with pytest.raises(InputError):
        budgets.transfer(tmp_path)
    write_jitter_run(tmp_path)
    (tmp_path / "jitter.manifest").write_text("step_ps 60000\n")
    with pytest.raises(InputError):
        budgets.transfer(tmp_path)


def test_sine_away_from_the_check_frequency(tmp_path):
    write_jitter_run(tmp_path, frequency=20e6)
    with pytest.raises(InputError, match="not the check's 100 MHz"):
        budgets.transfer(tmp_path)


def test_sine_shorter_than_two_periods(tmp_path):
    write_jitter_run(tmp_path, periods=1)
    with pytest.raises(InputError, match="two whole periods"):
        budgets.transfer(tmp_path)


def test_flat_ring_fails_the_check_of_a_100_mhz_fit(tmp_path):
    # a ring that follows each pulse, while its step reads as a 100 MHz tracker
    write_jitter_run(tmp_path, a=0.0)
    tracker = tmp_path / "tracker"
    tracker.mkdir()
    write_jitter_run(tracker, tau=1e12 / (2 * np.pi * 100e6), offset=1500.0)
    flat = (tmp_path / "jitter.txt").read_text().splitlines()
    follow = (tracker / "jitter.txt").read_text().splitlines()
    cut = 1 + next(i for i, line in enumerate(flat[1:]) if float(line.split()[0]) > 98e-9)
    cut_follow = 1 + next(i for i, line in enumerate(follow[1:]) if float(line.split()[0]) > 98e-9)
    (tmp_path / "jitter.txt").write_text("\n".join(follow[:cut_follow] + flat[cut:]) + "\n")
    (tmp_path / "jitter_base.txt").write_text((tracker / "jitter_base.txt").read_text())
    with pytest.raises(InputError, match="per-pulse fit"):
        budgets.transfer(tmp_path)


def two_pole_step(count, delay=4e-9, fast=0.38, slow=0.96, tail=0.08, period=2e-9):
    """Samples of a step response from delay on: 1 - (1 - tail) fast^(n+1) - tail slow^(n+1)."""
    n = np.arange(count)
    return delay + n * period, 1 - (1 - tail) * fast ** (n + 1) - tail * slow ** (n + 1)


def test_settled_step_gives_the_analytic_residual():
    # a ring with an 8 % slow tail behind 4 ns of fixed delay; analytic
    # residual at 5 UI 0.0916 UI, where the step cut at 30 ns and closed to 1
    # there read 0.073 UI
    f, period, mismatch = 20e6, 2e-9, 2.5e-9
    z = np.exp(-2j * np.pi * f * period)
    ring = 0.92 * 0.62 / (1 - 0.38 * z) + 0.08 * 0.04 / (1 - 0.96 * z)
    analytic = jitter.correlated_residual(ring, f, mismatch, 0.2)
    assert analytic == pytest.approx(0.0916, abs=1e-4)

    times, response = two_pole_step(80)
    settle = jitter.settling_time(times, response, 0.01)
    assert settle == pytest.approx(4e-9 + 2e-9 * 49)
    delay = jitter.fixed_delay(times, response, 0.05)
    assert delay == pytest.approx(4e-9)
    gain = jitter.transfer_from_step(times, response, [f])[0] * np.exp(2j * np.pi * f * delay)
    assert jitter.correlated_residual(gain, f, mismatch, 0.2) == pytest.approx(analytic, abs=5e-4)

    short = times < 34e-9
    assert jitter.settling_time(times[short], response[short], 0.01) is None


@pytest.mark.parametrize("order", [1, -1])
def test_settling_time_on_pairs(order):
    # an alternation of +-1.5 % about 1 is settled; a pair 2 % low is not
    times = np.arange(10) * 2.0
    response = np.array([0.5, 0.9, 1.03, 0.97, 1.015, 0.985, 1.015, 0.985, 1.015, 0.985])
    assert jitter.settling_time(times, response, 0.01, span=2) == pytest.approx(4.0)
    response[4:6] = [0.97, 0.99][::order]
    assert jitter.settling_time(times, response, 0.01, span=2) == pytest.approx(10.0)


def test_settling_time_on_four_edges():
    # a pattern of four edges, +-3 %, about 1 from the third edge on
    times = np.arange(12) * 2.0
    response = np.array([0.3, 0.8] + [1.03, 1.02, 0.97, 0.98] * 2 + [1.03, 1.02])
    assert jitter.settling_time(times, response, 0.01) == pytest.approx(4.0)
    assert jitter.settling_time(times, response, 0.01, span=2) is None
    response[-4:] -= 0.02
    assert jitter.settling_time(times, response, 0.01) is None


def test_fixed_delay_first_moved_edge():
    times = np.arange(6) * 2.0 + 1.0
    assert jitter.fixed_delay(times, [0.01, -0.02, 0.3, 0.9, 1.0, 1.0], 0.05) == pytest.approx(5.0)
    assert jitter.fixed_delay(times, [0.01, -0.2, 0.3, 0.9, 1.0, 1.0], 0.05) == pytest.approx(3.0)
    with pytest.raises(InputError):
        jitter.fixed_delay(times, [0.0] * 6, 0.05)


def test_step_prediction_of_a_sampled_tracker():
    # y[n] = 0.5 y[n-1] + 0.5 x[n-1], edges every 2 ns, the output 1.5 ns after its input edge
    rng = np.random.default_rng(3)
    x = rng.normal(size=30)
    y = np.zeros(30)
    for n in range(1, 30):
        y[n] = 0.5 * y[n - 1] + 0.5 * x[n - 1]
    edges = np.arange(30) * 2.0
    times, response = np.arange(1, 40) * 2.0 + 1.5, 1 - 0.5 ** np.arange(1, 40)
    predicted = jitter.step_prediction(edges, x, times, response, edges + 1.5)
    assert predicted == pytest.approx(y, abs=1e-9)


@pytest.mark.parametrize("detune, slope", [(21, -1.25), (30, -5.0)])
def test_phase_slope_skips_copied_codes(detune, slope):
    # codes 20 to 23 copy the sample at 24 (1000 ps), then 5 ps a code down to 1960 at 32
    rows = []
    for code in range(40):
        if code < 20:
            rows.append((0, code, 1, 480.0, [0.0] * 4))
        elif code < 24:
            rows.append((0, code, 0, 500.0, [1000.0, 0, 0, 0]))
        else:
            rows.append((0, code, 0, 500.0, [(1000.0 - 5.0 * (code - 24)) % 2000, 0, 0, 0]))
    # at 21 only the later side is locked: (995 - 1000) / 4
    assert budgets.phase_slope(rows, 0, detune) == pytest.approx(slope)
