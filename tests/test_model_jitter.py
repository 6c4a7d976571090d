import numpy as np
import pytest
from scipy.special import erfc

from model import budget as budgets
from model import jitter
from model.io import InputError


def test_q_at_1e12():
    q = jitter.q_factor(1e-12)
    assert q == pytest.approx(7.034, abs=1e-3)
    assert 0.5 * erfc(7.03 / np.sqrt(2)) == pytest.approx(1.03e-12, rel=0.02)


def test_first_order_continuous_corner():
    tau = 1 / (2 * np.pi * 100e6)
    t = np.arange(1, 4000) * 10e-12
    response = 1 - np.exp(-t / tau)
    f = np.arange(1e6, 300e6, 0.25e6)
    gain = jitter.transfer_from_step(t, response, f)
    assert jitter.corner(f, gain) == pytest.approx(100e6, rel=0.02)
    assert jitter.group_delay_dc(t, response) == pytest.approx(tau, rel=0.02)


def test_first_order_sampled_corner():
    # one update a 2 ns period: H = (1 - a) z^-1 / (1 - a z^-1)
    period = 2e-9
    a = 0.3
    n = np.arange(1, 40)
    response = 1 - a ** n
    f = np.arange(0.5e6, 250e6, 0.05e6)
    gain = jitter.transfer_from_step(n * period, response, f)
    z = np.exp(-2j * np.pi * f * period)
    assert np.allclose(gain, (1 - a) * z / (1 - a * z), atol=1e-6)
    cosine = (1 + a * a - 2 * (1 - a) ** 2) / (2 * a)
    assert jitter.corner(f, gain) == pytest.approx(np.arccos(cosine) / (2 * np.pi * period), rel=1e-3)


def test_corner_none_when_flat():
    f = np.array([1e6, 2e6])
    assert jitter.corner(f, np.array([1.0, 0.9])) is None


def test_correlated_residual():
    assert jitter.correlated_residual(1.0, 20e6, 0.0, 0.2) == pytest.approx(0.0)
    assert jitter.correlated_residual(0.0, 20e6, 2.5e-9, 0.2) == pytest.approx(0.2)
    # a perfect tracker still leaves the mismatch: |1 - exp(-j w L)| = 2 sin(w L / 2)
    assert jitter.correlated_residual(1.0, 20e6, 2.5e-9, 0.2) == pytest.approx(0.4 * np.sin(np.pi * 20e6 * 2.5e-9))


def test_sine_phasor():
    t = np.linspace(0, 100e-9, 51)
    values = 3 * np.cos(2 * np.pi * 50e6 * t - 0.4) + 1
    assert jitter.sine_phasor(t, values, 50e6) == pytest.approx(3 * np.exp(-0.4j))


@pytest.mark.parametrize("shift", [4.0, -4.0])
def test_duty_residue_both_orders(shift):
    edges = np.cumsum([0.0] + [2000 + shift, 2000 - shift] * 5)
    assert budgets.duty_residue(edges) == pytest.approx(2 * abs(shift))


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


def write_jitter_run(folder, alternate=0.0, a=0.3, step=20.0, sine_peak=20.0):
    """Pad edges of a 250 MHz clock (one every 2 ns), and slicer 0's clock as a
    first-order tracker with one update an edge; odd clock edges moved by
    alternate ps."""
    step_at, sine_at, stop = 108000.0, 138000.0, 168000.0
    frequency = 100e6
    pad, clock = [], []
    y = 0.0
    for n in range(int(96000 / 2000), int(stop / 2000)):
        t = n * 2000.0 + 300.0
        x = (step if t >= step_at else 0.0)
        if t >= sine_at:
            x += sine_peak * np.sin(2 * np.pi * frequency * (t - sine_at) * 1e-12)
        pad.append(t + x)
        y = a * y + (1 - a) * x
        clock.append(t + 1500.0 + y + (alternate if n % 2 else 0.0))
    grid = sorted({round(e + d, 3) for e in pad + clock for d in (-10.0, 10.0)} | {96000.0, stop})

    def square(edges, rising_only):
        values = []
        for t in grid:
            before = sum(1 for e in edges if e <= t)
            if rising_only:
                near = min(edges, key=lambda e: abs(e - t))
                high = abs(t - near) < 500 and t >= near
                values.append(1.2 if high else 0.0)
            else:
                values.append(0.9 if before % 2 else 0.3)
        return values

    pad_values = square(pad, False)
    clock_values = square(clock, True)
    with open(folder / "jitter.txt", "w") as out:
        out.write(" time v(rx_pad_c) v(ck0)\n")
        for row in zip(grid, pad_values, clock_values):
            out.write(f"{row[0] * 1e-12:.12e} {row[1]} {row[2]}\n")
    (folder / "jitter.manifest").write_text(
        f"step_ps {step_at}\nstep_size_ps {step}\nsine_ps {sine_at}\nsine_mhz 100\nsine_peak_ps {sine_peak}\n"
        f"stop_ps {stop}\nvdd 1.2\nvtt 0.6\nphase_sel 0\ndetune 64\n")


def test_transfer_of_a_first_order_tracker(tmp_path):
    write_jitter_run(tmp_path)
    h = budgets.transfer(tmp_path)
    a, period = 0.3, 2e-9
    cosine = (1 + a * a - 2 * (1 - a) ** 2) / (2 * a)
    assert h["tracking_hz"] == pytest.approx(np.arccos(cosine) / (2 * np.pi * period), rel=0.02)
    assert abs(h["sine_gain"]) == pytest.approx(abs(h["step_gain"]), rel=0.03)
    assert h["duty_ps"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("shift", [3.0, -3.0])
def test_alternate_period_shift_moves_width_exactly(tmp_path, shift):
    write_jitter_run(tmp_path)
    terms = {"duty_ui": budgets.transfer(tmp_path)["duty_ps"] / budgets.UI_PS, "rj_ui": 0.28}
    plain = budgets.width_ui(300.0, terms)
    write_jitter_run(tmp_path, alternate=shift)
    residue = budgets.transfer(tmp_path)["duty_ps"]
    assert residue == pytest.approx(2 * abs(shift))
    terms["duty_ui"] = residue / budgets.UI_PS
    assert plain - budgets.width_ui(300.0, terms) == pytest.approx(2 * abs(shift) / budgets.UI_PS, abs=1e-12)


def test_jitter_run_missing(tmp_path):
    with pytest.raises(InputError):
        budgets.transfer(tmp_path)
    write_jitter_run(tmp_path)
    (tmp_path / "jitter.manifest").write_text("step_ps 108000\n")
    with pytest.raises(InputError):
        budgets.transfer(tmp_path)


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
