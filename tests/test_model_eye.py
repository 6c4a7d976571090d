import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import eye as eyes
from model.io import InputError, read_wrdata
from model.waveform import crossings, eye_height

ROOT = Path(__file__).resolve().parents[1]
UI = 500.0


def cursor_pulse(samples, first):
    """A pulse whose value at first + n ui is samples[n], linear between."""
    times = first + UI * np.arange(len(samples))
    return eyes.Pulse(times, np.asarray(samples, dtype=float), 0.0, times[0], times[-1] + 1)


def test_peak_distortion_by_hand():
    # cursor 1.0 at 1500 ps; pre-cursor 0.1, post-cursors -0.2 and 0.05
    victim = cursor_pulse([0.0, 0.1, 1.0, -0.2, 0.05, 0.0], 500.0)
    aggressor = cursor_pulse([0.0, 0.03, -0.02, 0.0], 1000.0)
    inner = eyes.peak_distortion(victim, [aggressor], [1500.0], UI)
    assert inner[0] == pytest.approx(1.0 - 0.35 - 0.05)
    assert eyes.peak_distortion(victim, [], [1500.0], UI)[0] == pytest.approx(0.65)


def test_peak_distortion_negative_tail_counts_once():
    victim = cursor_pulse([0.0, 0.8, -0.3, 0.0], 0.0)
    assert eyes.peak_distortion(victim, [], [500.0], UI)[0] == pytest.approx(0.5)


@pytest.mark.parametrize("shift", [0, 430])
def test_opening_of_a_triangle(shift):
    # peak 100 at 250, falling 1 a ps, so 60 ps either side above 40
    t = np.arange(500)
    eye = 100 - np.abs(t - 250.0)
    eye = np.roll(eye, shift)
    assert eyes.opening(eye, 40.0, 1.0) == pytest.approx(120.0)


def test_opening_closed():
    assert eyes.opening(np.full(500, -1.0), 0.0, 1.0) == 0.0


def test_waveform_places_bits():
    pulse = eyes.Pulse(np.array([0.0, 100.0, 400.0, 499.0]), np.array([1.0, 1.0, 1.0, 1.0]), 0.0, 0.0, 500.0)
    times = np.array([50.0, 550.0, 1050.0])
    assert list(eyes.waveform(pulse, [1, 0, 1], 0, UI, times)) == [1.0, 0.0, 1.0]


def test_crossings_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert list(crossings(t, v, 0.5, "rise")) == [0.5, 2.5]
    assert list(crossings(t, v, 0.5, "fall")) == [1.5]


def test_eye_height_known():
    # two bins: high samples 0.9 and 1.0, low 0.1 and 0.3
    t = np.array([0.0, 100.0, 300.0, 400.0, 500.0, 600.0, 800.0, 900.0])
    v = np.array([1.0, 0.9, 0.1, 0.3, 1.0, 1.0, 0.1, 0.1])
    assert eye_height(t, v, 500.0, 0.5, 0.0, 1000.0, bins=1) == pytest.approx(0.9 - 0.3)


def test_eye_height_needs_both_sides():
    with pytest.raises(InputError):
        eye_height([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.0, 0.5, 0.0, 2.0)


def test_eye_height_matches_the_lane_bench(tmp_path):
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 60)
    t = np.arange(0.0, 30000.0, 5.0)
    level = bits[(t // 500).astype(int)].astype(float)
    v = 0.3 + 0.6 * np.convolve(level, np.ones(12) / 12, mode="same") + 0.01 * np.sin(t / 77.0)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack((t, v)), fmt="%.9g")
    script = f"""
source {ROOT / 'bench' / 'measure.tcl'}
set fh [open {path}]
set times {{}}; set values {{}}
foreach line [split [string trim [read $fh]] \\n] {{ lappend times [lindex $line 0]; lappend values [lindex $line 1] }}
puts [measure::eye_height $times $values 500.0 0.6 2000.0 29000.0]
"""
    tcl = float(subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True).stdout)
    assert eye_height(t, v, 500.0, 0.6, 2000.0, 29000.0) == pytest.approx(tcl, abs=1e-9)


def test_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(InputError):
        read_wrdata(tmp_path / "none.txt")
    path = tmp_path / "bad.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-12 x\n")
    with pytest.raises(InputError):
        read_wrdata(path)
    path.write_text(" time v(a)\n 0 1\n 1e-12\n")
    with pytest.raises(InputError):
        read_wrdata(path)


def test_filtered_pulse_weights_later_samples():
    pulse = eyes.Pulse(np.arange(0.0, 2000.0), np.where(np.arange(0.0, 2000.0) >= 1000, 1.0, 0.0), 0.0, 0.0, 2000.0)
    seen = pulse.filtered([0.0, 100.0], [0.5, 0.5])
    assert float(seen.at(850.0)) == pytest.approx(0.0)
    assert float(seen.at(950.0)) == pytest.approx(0.5)
    assert float(seen.at(1050.0)) == pytest.approx(1.0)
