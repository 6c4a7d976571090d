import numpy as np
import pytest

from model import drift
from model.io import InputError

TIMES = np.arange(0.0, 30000.0, 2.0)


def pad_clock(times, high=0.9, low=0.3):
    """250 MHz pad clock, rising at 1 ns and every 4 ns after."""
    return np.where(np.mod(times - 1000.0, 4000.0) < 2000.0, high, low)


def pulses(times, lag, width, supply):
    """A pulse lag ps after every pad edge, width ps wide."""
    return np.where(np.mod(times - 1000.0 - lag, 2000.0) < width, supply, 0.0)


def ring(times, lag, supply):
    """A 500 MHz ring rising lag ps after the first pulse."""
    return np.where(np.mod(times - 1000.0 - lag, 2000.0) < 1000.0, supply, 0.0)


def write_run(folder, name, paths):
    """paths: (index, supply, pulse lag ps, ring lag ps) of the path instances in drift_NAME.txt."""
    columns = {}
    for i, supply, lag, ring_lag in paths:
        columns[f"v(pad{i})"] = pad_clock(TIMES)
        columns[f"v(inj{i})"] = pulses(TIMES, lag, 120.0, supply)
        columns[f"v(lock{i})"] = ring(TIMES, lag + ring_lag, supply)
    names = list(columns)
    with open(folder / f"drift_{name}.txt", "w") as out:
        out.write(" time " + " ".join(names) + "\n")
        for index, t in enumerate(TIMES):
            out.write(f"{t * 1e-12:.9e} " + " ".join(f"{columns[n][index]:.4f}" for n in names) + "\n")


def write_paths(folder, manifest):
    # the ring lags 60, 6 and -80 ps, so at 1.26 V it leads its pulse and reads 1920 ps
    write_run(folder, "base", [(4, 1.14, 700.0, 60.0), (5, 1.2, 672.0, 6.0), (6, 1.26, 650.0, 1920.0)])
    write_run(folder, "other", [(1, 1.2, 678.0, 1994.0)])
    (folder / "drift.manifest").write_text(manifest)


ROWS = ["path_base 4 25 1.14 64", "path_base 5 25 1.2 64", "path_base 6 25 1.26 64", "path_other 1 40 1.2 64"]


def test_clock_slope_adds_its_four_parts():
    assert drift.clock_slope(-1.82, 453.0, -1100.0, -570.0, -1875.0) == pytest.approx(-1.82 * 453.0 - 3545.0)
    assert drift.clock_slope(-1.82, 0.97, 0.2, -0.1, 0.44) == pytest.approx(-1.2254)


def test_lock_slope_takes_out_the_free_running_share():
    assert drift.lock_slope(-1400.0, -1.8, 450.0) == pytest.approx(-590.0)
    assert drift.lock_slope(-1.9, -1.8, 1.0) == pytest.approx(-0.1)


def test_ring_lag_behind_the_latest_pulse():
    supply = 1.2
    pulse = pulses(TIMES, 672.0, 120.0, supply)
    assert drift.ring_lag(TIMES, pulse, ring(TIMES, 672.0 + 546.0, supply), supply, 10000.0) \
        == pytest.approx(546.0, abs=2.0)
    assert drift.ring_lag(TIMES, pulse, ring(TIMES, 672.0 + 1546.0, supply), supply, 10000.0) \
        == pytest.approx(1546.0, abs=2.0)
    with pytest.raises(InputError):
        drift.ring_lag(TIMES, pulse, np.zeros_like(TIMES), supply, 10000.0)


def test_ring_lag_of_a_ring_still_moving_fails():
    supply = 1.2
    pulse = pulses(TIMES, 672.0, 120.0, supply)
    # 2 ps a period slower than the pulses, so the halves lie some 20 ps apart
    slipping = np.where(np.mod(TIMES - 1672.0 - 546.0, 2002.0) < 1000.0, supply, 0.0)
    with pytest.raises(InputError):
        drift.ring_lag(TIMES, pulse, slipping, supply, 10000.0)
    assert drift.ring_lag(TIMES, pulse, slipping, supply, 10000.0, settle_ps=40.0) == pytest.approx(546.0 + 20.0, abs=15.0)


def test_tolerated_step_either_sign():
    assert drift.tolerated(146.0, -4.0) == pytest.approx(36.5)
    assert drift.tolerated(146.0, 4.0) == pytest.approx(36.5)
    assert drift.tolerated(146.0, 0.0) == float("inf")


def test_lag_reads_the_rising_edge_after_either_pad_edge():
    supply = 1.2
    assert drift.injection_lag(TIMES, pad_clock(TIMES), pulses(TIMES, 672.0, 120.0, supply), supply, 10000.0) \
        == pytest.approx(672.0, abs=2.0)
    # a pulse more than half a pad interval late is still read against its own edge
    assert drift.injection_lag(TIMES, pad_clock(TIMES), pulses(TIMES, 1300.0, 120.0, supply), supply, 10000.0) \
        == pytest.approx(1300.0, abs=2.0)


def test_lag_without_pulses_fails():
    with pytest.raises(InputError):
        drift.injection_lag(TIMES, pad_clock(TIMES), np.zeros_like(TIMES), 1.2, 10000.0)
    with pytest.raises(InputError):
        drift.injection_lag(TIMES, pad_clock(TIMES), pulses(TIMES, 672.0, 120.0, 1.2), 1.2, 40000.0)


@pytest.mark.parametrize("order", [ROWS, ROWS[::-1]])
def test_injection_path_slopes(tmp_path, order):
    write_paths(tmp_path, "\n".join(["base 0 25 1.14 64"] + order) + "\n")
    path = drift.injection_path(tmp_path)
    assert path["inject_ps"] == pytest.approx(672.0, abs=2.0)
    assert path["inject_ps_per_v"] == pytest.approx(-50.0 / 0.12, rel=0.01)
    assert path["inject_ps_per_c"] == pytest.approx(0.4, abs=0.02)
    assert path["code"] == 64
    assert path["path_lock_ps"] == pytest.approx(6.0, abs=2.0)
    assert path["path_lock_ps_per_v"] == pytest.approx(-140.0 / 0.12, rel=0.02)
    assert path["path_lock_ps_per_c"] == pytest.approx(-0.8, abs=0.1)


def test_injection_path_missing_or_garbled(tmp_path):
    write_paths(tmp_path, "\n".join(ROWS[:3]) + "\n")
    with pytest.raises(InputError):
        drift.injection_path(tmp_path)
    (tmp_path / "drift.manifest").write_text("\n".join(ROWS[:3] + ["path_other 1 25 1.2 64"]) + "\n")
    with pytest.raises(InputError):
        drift.injection_path(tmp_path)
    (tmp_path / "drift.manifest").write_text("\n".join(ROWS[:3] + ["path_other 1 forty 1.2 64"]) + "\n")
    with pytest.raises(InputError):
        drift.injection_path(tmp_path)
    (tmp_path / "drift.manifest").write_text("\n".join(ROWS[:2] + ["path_base 9 25 1.26 64", ROWS[3]]) + "\n")
    with pytest.raises(InputError):
        drift.injection_path(tmp_path)
    (tmp_path / "drift.manifest").write_text("\n".join(ROWS[:3] + ["path_other 1 40 1.2 72"]) + "\n")
    with pytest.raises(InputError):
        drift.injection_path(tmp_path)
