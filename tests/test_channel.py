import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
LINE3 = ROOT / "bench" / "line3.sp"

# PULSE THROUGH 50 OHM
AMPLITUDE = 1.0
WIDTH = 500e-12  # between the 50 % points
EDGE = 40e-12
START = 100e-12

# SWEEP AND TIME GRID
FREQ_STEP = 25e6
FREQ_STOP = 25e9
TIME_STEP = 1e-12
TRAN_STOP = 3e-9

PORTS = """
rsource source a2 50
rload b2 0 50
rnear1 a1 0 50
rfar1 b1 0 50
rnear3 a3 0 50
rfar3 b3 0 50
xline a1 a2 a3 b1 b2 b3 0 line3
"""


# MEASUREMENT HELPERS

def trapezoid_spectrum(freq, amplitude, width, edge, start):
    centre = start + edge / 2 + width / 2
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-2j * np.pi * freq * centre))


def pulse_response(freq, transfer, amplitude, width, edge, start, time_step):
    """Time response of a trapezoid pulse through a transfer sampled from 0 Hz."""
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if freq.ndim != 1 or freq.size < 3 or transfer.shape != freq.shape:
        raise ValueError("transfer must be sampled on a 1-D grid of at least 3 points")
    if freq[0] != 0.0:
        raise ValueError("frequency grid must start at 0 Hz")
    step = freq[1] - freq[0]
    if step <= 0 or not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise ValueError("frequency grid must be uniform and rising")
    if not np.all(np.isfinite(transfer)):
        raise ValueError("transfer holds non-finite samples")

    points = int(round(1 / (step * time_step)))
    if points < 2 * freq.size:
        raise ValueError("time step too coarse for the frequency grid")
    spectrum = transfer * trapezoid_spectrum(freq, amplitude, width, edge, start)
    wave = np.fft.irfft(spectrum, n=points) / time_step
    return np.arange(points) * time_step, wave


def main_cursor(time, wave):
    index = int(np.argmax(wave))
    return wave[index], time[index]


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path.name}: ngspice wrote no output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RuntimeError(f"{path.name}: no data rows")
    header = lines[0]
    if header[: len(names)] != list(names) or len(header) < len(names):
        raise RuntimeError(f"{path.name}: header {header} does not start with {list(names)}")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise RuntimeError(f"{path.name}: garbled row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise RuntimeError(f"{path.name}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path.name}: non-finite value")
    return data


def run_ngspice(folder, deck, output, names):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode}: {result.stderr[-400:]}")
    # ngspice -b exits 0 after an error in its control section
    failures = [line for line in (result.stdout + result.stderr).splitlines()
                if line.lstrip().lower().startswith("error") or "failed!" in line]
    if failures:
        raise RuntimeError(f"ngspice reported: {failures[0]}")
    return read_table(folder / output, names)


# LINE3 DECKS

def line3_s21(folder):
    deck = f"""line3 s21
.include {LINE3}
vsource source 0 dc 0 ac 1
{PORTS}
.control
set wr_singlescale
set wr_vecnames
ac lin {int(round(FREQ_STOP / FREQ_STEP)) + 1} 0 {FREQ_STOP}
wrdata s21.txt v(b2)
.endc
.end
"""
    data = run_ngspice(folder, deck, "s21.txt", ["frequency", "v(b2)"])
    return data[:, 0], 2 * (data[:, 1] + 1j * data[:, 2])


def line3_pulse(folder):
    flat = WIDTH - EDGE
    deck = f"""line3 pulse
.include {LINE3}
vsource source 0 pulse(0 {AMPLITUDE} {START} {EDGE} {EDGE} {flat} 1)
{PORTS}
.control
set wr_singlescale
set wr_vecnames
tran {TIME_STEP} {TRAN_STOP} 0 {TIME_STEP}
wrdata pulse.txt v(b2)
.endc
.end
"""
    data = run_ngspice(folder, deck, "pulse.txt", ["time", "v(b2)"])
    return data[:, 0], data[:, 1]


# TESTS

def test_line3_pulse_matches_s21(tmp_path):
    freq, s21 = line3_s21(tmp_path)
    assert abs(freq[1] - FREQ_STEP) < 1e-3 * FREQ_STEP

    # the far-end voltage is S21 / 2 of the source voltage
    time, predicted = pulse_response(freq, s21 / 2, AMPLITUDE, WIDTH, EDGE, START, TIME_STEP)
    tran_time, simulated = line3_pulse(tmp_path)
    simulated = np.interp(time[time <= TRAN_STOP], tran_time, simulated)
    predicted = predicted[time <= TRAN_STOP]
    time = time[time <= TRAN_STOP]

    peak_fft, at_fft = main_cursor(time, predicted)
    peak_tran, at_tran = main_cursor(time, simulated)
    assert peak_tran > 0.1
    assert abs(peak_fft / peak_tran - 1) < 0.05
    assert abs(at_fft - at_tran) < 10e-12
    assert np.max(np.abs(predicted - simulated)) < 0.05 * peak_tran


def ramp_through_rc(time, tau):
    time = np.maximum(time, 0.0)
    return time - tau * (1 - np.exp(-time / tau))


def test_pulse_response_of_rc():
    tau = 100e-12
    freq = np.arange(0, 4001) * 10e6
    transfer = 1 / (1 + 2j * np.pi * freq * tau)
    time, wave = pulse_response(freq, transfer, AMPLITUDE, WIDTH, EDGE, START, TIME_STEP)

    fall = START + WIDTH
    exact = AMPLITUDE / EDGE * (ramp_through_rc(time - START, tau)
                                - ramp_through_rc(time - START - EDGE, tau)
                                - ramp_through_rc(time - fall, tau)
                                + ramp_through_rc(time - fall - EDGE, tau))
    window = time < 5e-9
    peak, at = main_cursor(time[window], wave[window])
    peak_exact, at_exact = main_cursor(time[window], exact[window])
    assert abs(peak / peak_exact - 1) < 0.01
    assert abs(at - at_exact) < 3e-12
    assert np.max(np.abs(wave[window] - exact[window])) < 0.01 * AMPLITUDE


def test_main_cursor_picks_larger_peak_in_either_order():
    time = np.arange(6) * 1e-12
    assert main_cursor(time, np.array([0, 0.3, 0, 0, 0.8, 0])) == (0.8, 4e-12)
    assert main_cursor(time, np.array([0, 0.8, 0, 0, 0.3, 0])) == (0.8, 1e-12)


def test_pulse_response_rejects_bad_grid():
    freq = np.arange(1, 101) * 10e6
    with pytest.raises(ValueError):
        pulse_response(freq, np.ones(100), AMPLITUDE, WIDTH, EDGE, START, TIME_STEP)
    freq = np.arange(0, 100) * 10e6
    with pytest.raises(ValueError):
        pulse_response(freq, np.full(100, np.nan), AMPLITUDE, WIDTH, EDGE, START, TIME_STEP)


@pytest.mark.parametrize("text", [
    "",
    " frequency v(b2) v(b2)\n",
    " frequency v(b2) v(b2)\n 0.0 0.5 nan\n",
    " frequency v(b2) v(b2)\n 0.0 0.5 0.0\n 1e6 0.4x 0.1\n",
    " frequency v(b2) v(b2)\n 0.0 0.5 0.0\n 1e6 0.4\n",
    " time v(b2)\n 0.0 0.5\n",
])
def test_read_table_rejects_garbled_output(tmp_path, text):
    path = tmp_path / "s21.txt"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        read_table(path, ["frequency", "v(b2)"])


def test_missing_ngspice_output_fails(tmp_path):
    with pytest.raises(RuntimeError):
        read_table(tmp_path / "s21.txt", ["frequency", "v(b2)"])
    deck = "broken\n.control\nwrdata none.txt v(nothing)\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        run_ngspice(tmp_path, deck, "none.txt", ["frequency", "v(b2)"])


def test_ngspice_error_beside_good_output_fails(tmp_path):
    deck = """error beside output
r1 a 0 1k
v1 a 0 dc 1
.control
set wr_singlescale
set wr_vecnames
op
let lost = v(nothing) * 2
wrdata good.txt v(a)
.endc
.end
"""
    with pytest.raises(RuntimeError, match="ngspice reported"):
        run_ngspice(tmp_path, deck, "good.txt", ["v(a)"])
