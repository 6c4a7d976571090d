import subprocess
import sys
from pathlib import Path

import pytest

from model import drift
from model.io import InputError

ROOT = Path(__file__).resolve().parent.parent
POINTS = {"train": (25.0, 1.2), "cold": (10.0, 1.2), "hot": (40.0, 1.2), "low": (25.0, 1.14), "high": (25.0, 1.26)}
MANIFEST = {"temp": 25, "vdd": 1.2, "trained_code": 100, "zero_code": 67, "trained_ps_per_code": -3.0,
            "zero_ps_per_code": -2.0, "trained_mhz_per_code": 2.0, "zero_mhz_per_code": 2.5}


def point_row(code, label, temperature, supply, locked=1):
    """One bench row with linear drift: at the trained code the free ring moves
    0.9 MHz/C and 300 MHz/V, the pulse 0.2 ps/C and -400 ps/V, ph0 -1.3 ps/C and
    -800 ps/V and clk_buf 0.3 ps/C and -1500 ps/V; at the zero-detune code the
    free ring moves 0.8 MHz/C and 280 MHz/V and ph0 behind its pulse -0.9 ps/C
    and -1200 ps/V."""
    dt, dv = temperature - 25.0, supply - 1.2
    inject = 672.0 + 0.2 * dt - 400.0 * dv
    if code == 100:
        mhz = 566.0 + 0.9 * dt + 300.0 * dv
        ring = (60.0 - 1.3 * dt - 800.0 * dv) % 2000.0
        clock = (ring + 1040.0 + 0.3 * dt - 1500.0 * dv) % 2000.0
    else:
        mhz = 500.0 + 0.8 * dt + 280.0 * dv
        ring = (inject + 1900.0 - 0.9 * dt - 1200.0 * dv) % 2000.0
        clock = (ring + 1040.0) % 2000.0
    return f"{code} {label} {temperature:g} {supply:g} {clock:.3f} {ring:.3f} {inject:.3f} {mhz:.4f} {locked}"


def write_bench(folder, unlocked=(), order=None, manifest=MANIFEST, skip=()):
    labels = order or list(POINTS)
    rows = [point_row(code, label, *POINTS[label], locked=int((code, label) not in unlocked))
            for code in (100, 67) for label in labels if (code, label) not in skip]
    (folder / "drift_points.txt").write_text("\n".join(rows) + "\n")
    (folder / "drift.manifest").write_text("".join(f"{name} {value}\n" for name, value in manifest.items()))


def figures(folder):
    return dict(drift.figures(*drift.read_points(folder)))


def test_clock_slope_adds_its_four_parts():
    assert drift.clock_slope(-1.82, 453.0, -1100.0, -570.0, -1875.0) == pytest.approx(-1.82 * 453.0 - 3545.0)
    assert drift.clock_slope(-1.82, 0.97, 0.2, -0.1, 0.44) == pytest.approx(-1.2254)


def test_lock_slope_takes_out_the_free_running_share():
    assert drift.lock_slope(-1400.0, -1.8, 450.0) == pytest.approx(-590.0)
    assert drift.lock_slope(-1.9, -1.8, 1.0) == pytest.approx(-0.1)


def test_tolerated_step_either_sign():
    assert drift.tolerated(146.0, -4.0) == pytest.approx(36.5)
    assert drift.tolerated(146.0, 4.0) == pytest.approx(36.5)
    assert drift.tolerated(146.0, 0.0) == float("inf")


def test_margin_is_half_the_row_opening():
    assert drift.MARGIN_PS == pytest.approx(62.5)


@pytest.mark.parametrize("order", [list(POINTS), list(POINTS)[::-1]])
def test_figures_of_a_linear_drift(tmp_path, order):
    write_bench(tmp_path, order=order)
    result = figures(tmp_path)
    assert result["locked_ps_per_mhz"] == pytest.approx(-1.5)
    assert result["dac_mhz_per_code"] == pytest.approx(2.0)
    assert result["ring_mhz_per_c"] == pytest.approx(0.9, rel=1e-3)
    assert result["ring_mhz_per_v"] == pytest.approx(300.0, rel=1e-3)
    # -0.9 ps/C behind the pulse less -0.8 ps/MHz of 0.8 MHz/C
    assert result["lock_ps_per_c"] == pytest.approx(-0.26, abs=1e-3)
    assert result["lock_ps_per_v"] == pytest.approx(-976.0, rel=1e-3)
    assert result["clock_ps_per_c"] == pytest.approx(-1.11, abs=1e-3)
    assert result["clock_ps_per_v"] == pytest.approx(-3326.0, rel=1e-3)
    assert result["model_ratio_c"] == pytest.approx(1.11, abs=1e-3)
    assert result["drift_c"] == pytest.approx(62.5 / 1.11, rel=1e-3)
    assert result["drift_mv"] == pytest.approx(62.5 / 3326.0 * 1000.0, rel=1e-3)
    assert "lock_limit_c" not in result and "lock_limit_mv" not in result


@pytest.mark.parametrize("lost, kept", [("hot", "cold"), ("cold", "hot")])
def test_an_unlocked_point_limits_the_drift(tmp_path, lost, kept):
    write_bench(tmp_path, unlocked={(100, lost)})
    result = figures(tmp_path)
    assert result["lock_limit_c"] == pytest.approx(15.0)
    assert result["drift_c"] == pytest.approx(15.0)
    # the slope comes from the training point and the side that holds lock
    assert result["clock_ps_per_c"] == pytest.approx(-1.11, abs=1e-3)
    assert "lock_limit_mv" not in result


def test_the_nearer_unlocked_point_limits_in_either_order(tmp_path):
    points = dict(POINTS, cold=(15.0, 1.2))
    for lost in ({(100, "cold"), (100, "hot")}, {(100, "hot"), (100, "cold")}):
        rows = [point_row(code, label, *points[label], locked=int((code, label) not in lost))
                for code in (100, 67) for label in points]
        (tmp_path / "drift_points.txt").write_text("\n".join(rows) + "\n")
        (tmp_path / "drift.manifest").write_text("".join(f"{n} {v}\n" for n, v in MANIFEST.items()))
        result = figures(tmp_path)
        assert result["lock_limit_c"] == pytest.approx(10.0)
        assert result["drift_c"] == pytest.approx(10.0)
        assert "clock_ps_per_c" not in result


def test_a_large_margin_is_cut_by_the_lock_limit_on_supply(tmp_path):
    write_bench(tmp_path, unlocked={(100, "low")})
    result = dict(drift.figures(*drift.read_points(tmp_path), margin_ps=1000.0))
    assert result["lock_limit_mv"] == pytest.approx(60.0)
    assert result["drift_mv"] == pytest.approx(60.0)
    assert result["drift_c"] == pytest.approx(1000.0 / 1.11, rel=1e-3)


def test_unlocked_training_point_fails(tmp_path):
    write_bench(tmp_path, unlocked={(100, "train")})
    with pytest.raises(InputError):
        drift.read_points(tmp_path)
    write_bench(tmp_path, unlocked={(67, "train")})
    with pytest.raises(InputError):
        drift.read_points(tmp_path)


def test_missing_or_garbled_readings_fail(tmp_path):
    write_bench(tmp_path, skip={(67, "hot")})
    with pytest.raises(InputError):
        drift.read_points(tmp_path)
    write_bench(tmp_path, manifest={k: v for k, v in MANIFEST.items() if k != "zero_mhz_per_code"})
    with pytest.raises(InputError):
        drift.read_points(tmp_path)
    write_bench(tmp_path, manifest=dict(MANIFEST, temp="warm"))
    with pytest.raises(InputError):
        drift.read_points(tmp_path)
    write_bench(tmp_path)
    text = (tmp_path / "drift_points.txt").read_text()
    (tmp_path / "drift_points.txt").write_text(text.replace(" 1\n", " 2\n", 1))
    with pytest.raises(InputError):
        drift.read_points(tmp_path)
    (tmp_path / "drift_points.txt").write_text(text.replace("cold 10", "cold ten", 1))
    with pytest.raises(InputError):
        drift.read_points(tmp_path)
    (tmp_path / "drift_points.txt").write_text(text.replace("100 hot", "99 hot", 1))
    with pytest.raises(InputError):
        drift.read_points(tmp_path)
    (tmp_path / "drift_points.txt").write_text(text + text.splitlines()[1] + "\n")
    with pytest.raises(InputError):
        drift.read_points(tmp_path)
    (tmp_path / "drift_points.txt").unlink()
    with pytest.raises(InputError):
        drift.read_points(tmp_path)


def test_command_prints_the_figures(tmp_path):
    write_bench(tmp_path)
    done = subprocess.run([sys.executable, "-m", "model", "drift", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(lines["drift_c"]) == pytest.approx(56.31, abs=0.01)
    (tmp_path / "drift.manifest").write_text("temp 25\n")
    done = subprocess.run([sys.executable, "-m", "model", "drift", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "no vdd" in done.stderr
