from pathlib import Path

import numpy as np
import pytest

from model import blocks, tables
from model import budget as budgets
from model.__main__ import main
from model.io import InputError


def write_offsets(path, values):
    codes = [0, 8, 16, 24, 31, 32, 40, 48, 56, 63]
    with open(path / "offsets.txt", "w") as out:
        for k in range(4):
            for code, value in zip(codes, values):
                out.write(f"{k} {code} {value}\n")


def test_offset_table_through_the_measured_codes(tmp_path):
    values = [-0.05 + 0.0016 * c for c in [0, 8, 16, 24, 31, 32, 40, 48, 56, 63]]
    write_offsets(tmp_path, values)
    table = blocks.offset_table(tmp_path)
    assert table.shape == (4, 64)
    assert table[2, 40] == pytest.approx(values[6])
    assert table[1, 4] == pytest.approx(-0.05 + 0.0016 * 4)
    assert np.all(np.diff(table, axis=1) > 0)


def test_offset_table_falling_or_short(tmp_path):
    write_offsets(tmp_path, [0.05 - 0.0016 * c for c in [0, 8, 16, 24, 31, 32, 40, 48, 56, 63]])
    with pytest.raises(InputError):
        blocks.offset_table(tmp_path)
    (tmp_path / "offsets.txt").write_text("0 0 0.1\n0 63 0.2\n")
    with pytest.raises(InputError):
        blocks.offset_table(tmp_path)


def edges(start, period, count):
    return start + period * np.arange(count)


def test_classify_locked():
    references = edges(300.0, 4000.0, 10)
    clocks = [edges(300.0 + 700 + 500 * k, 2000.0, 20) for k in range(4)]
    state, mhz, times = blocks.classify(clocks, 10000, 18000, references)
    assert state == 0 and mhz == 500.0
    assert times == pytest.approx([700, 1200, 1700, 200])


def test_classify_free_ratio_and_stopped():
    references = edges(0.0, 4000.0, 10)
    free = [edges(0.0, 1900.0, 20)] * 4
    assert blocks.classify(free, 10000, 18000, references)[:2] == (1, pytest.approx(1e6 / 1900))
    half = [edges(0.0, 4000.0, 10)] * 4
    assert blocks.classify(half, 8000, 24000, references)[:2] == (2, pytest.approx(250.0))
    none = [np.array([])] * 4
    assert blocks.classify(none, 0, 8000, references)[0] == 3


def sweep(value):
    points = {}
    for sel in range(4):
        for code in [0, 8, 16, 24, 32, 40, 48, 56, 64, 72, 80, 88, 96, 104, 112, 120, 127]:
            points[(sel, code)] = value(sel, code)
    return points


def test_phase_table_interpolates_across_the_wrap():
    def value(sel, code):
        if code == 8:
            return (0, 500.0, [1990.0, 490.0, 990.0, 1490.0])
        if code == 16:
            return (0, 500.0, [30.0, 530.0, 1030.0, 1530.0])
        return (1, 450.0 + code, [0.0] * 4)
    rows = blocks.phase_table(sweep(value))
    assert len(rows) == 512
    sel, code, state, mhz, times = rows[12]
    assert (state, times[0]) == (0, pytest.approx(10.0))
    # nearer the unlocked sample at 0 than the locked one at 8
    assert rows[3][2] == 1 and rows[3][3] == pytest.approx(450.0)
    assert rows[5][2] == 0
    assert rows[4][2] == 1


def test_phase_table_needs_both_ends():
    points = sweep(lambda sel, code: (1, 400.0, [0.0] * 4))
    del points[(2, 127)]
    with pytest.raises(InputError):
        blocks.phase_table(points)


@pytest.mark.parametrize("times", [((0.60, 0.62), (0.40, 0.41)), ((0.62, 0.60), (0.41, 0.40))])
def test_sensitivity_takes_the_slowest_slicer(times):
    resolve = {2.0: list(times[0]), 20.0: list(times[1])}
    mv, tau = blocks.sensitivity(resolve, 0.7)
    assert tau == pytest.approx(0.21 / np.log(10))
    assert mv == pytest.approx(2.0 * np.exp(-(0.7 - 0.62) / tau))


def synthetic_model():
    t = np.arange(500)
    phases = []
    for sel in range(4):
        for code in range(128):
            if 20 <= code < 100:
                phases.append((sel, code, 0, 500.0, [(sel * 500 + code * 4 + 500 * k) % 2000 for k in range(4)]))
            else:
                phases.append((sel, code, 1, 400.0 + code, [0.0] * 4))
    return {"eye": (t, (0.1 - 0.0005 * np.abs(t - 240.0))),
            "offsets": np.tile(np.linspace(-0.05, 0.05, 64), (4, 1)),
            "trims": np.arange(256) * 3.0 - 384.0,
            "phases": phases,
            "params": {"noise_uv": 600, "sensitivity_uv": 1200, "relock_ns": 6.0, "corner": "made_up", "coarse": 1},
            "free": TYP_FREE}


# free-running MHz at fine codes 32 and 96, bench ring_coarse at typ
TYP_FREE = {0: (339.98, 459.99), 1: (419.4, 558.02), 2: (538.91, 692.82), 3: (570.0, 720.0)}


def test_coarse_pick_of_the_typical_ring():
    coarse, zero = tables.coarse_pick(TYP_FREE)
    assert coarse == 1
    assert zero == pytest.approx(32 + 64 * 80.6 / 138.62, abs=0.01)


def test_coarse_pick_takes_the_nearest_and_the_lower_on_a_tie():
    # zero detune at 60 and 68 (a tie), 100 and out of range
    tie = {0: (500 - 28 * 2.0, 500 + 36 * 2.0), 1: (500 - 36 * 2.0, 500 + 28 * 2.0),
           2: (500 - 68 * 2.0, 500 - 4 * 2.0), 3: (600.0, 700.0)}
    assert tables.coarse_pick(tie)[0] == 0
    swapped = {0: tie[1], 1: tie[0], 2: tie[2], 3: tie[3]}
    assert tables.coarse_pick(swapped)[0] == 0
    later = {0: tie[2], 1: tie[3], 2: tie[1], 3: tie[0]}
    assert tables.coarse_pick(later)[0] == 2
    # 70 beats 50 in either order
    near = {0: (500 - 18 * 2.0, 500 + 46 * 2.0), 1: (500 - 38 * 2.0, 500 + 26 * 2.0), 2: (600.0, 700.0), 3: (600.0, 700.0)}
    assert tables.coarse_pick(near)[0] == 1
    assert tables.coarse_pick({0: near[1], 1: near[0], 2: near[2], 3: near[3]})[0] == 0


def test_coarse_pick_ends_of_the_range_and_none():
    # zero detune exactly at 127 counts, a falling pair never does
    edge = {0: (500 - 95 * 1.0, 500 - 31 * 1.0), 1: (700.0, 600.0), 2: (600.0, 700.0), 3: (600.0, 700.0)}
    assert tables.coarse_pick(edge) == (0, pytest.approx(127.0))
    with pytest.raises(InputError, match="coarse_range"):
        tables.coarse_pick({0: (300.0, 400.0), 1: (700.0, 600.0), 2: (540.0, 560.0), 3: (650.0, 900.0)})
    with pytest.raises(InputError):
        tables.coarse_pick({0: TYP_FREE[0], 1: TYP_FREE[1], 2: TYP_FREE[2]})


def test_coarse_table_shape_and_order(tmp_path):
    path = tmp_path / "coarse.txt"
    lines = [f"{c} {f} {TYP_FREE[c][f == 96]:.2f}" for c in range(4) for f in (32, 96)]
    path.write_text("\n".join(lines) + "\n")
    assert tables.read_coarse(path)[1] == (419.4, 558.02)
    for garbled in (lines[1:] + lines[:1], lines[:-1], [line.replace("558.02", "fast") for line in lines],
                    [line.replace(" 96 ", " 95 ") for line in lines], [lines[0] + " 1"] + lines[1:]):
        path.write_text("\n".join(garbled) + "\n")
        with pytest.raises(InputError):
            tables.read_coarse(path)
    path.write_text("")
    with pytest.raises(InputError):
        tables.read_coarse(path)


def test_command_line_coarse(tmp_path, capsys):
    path = tmp_path / "free_counts.txt"
    path.write_text("".join(f"{c} {f} {TYP_FREE[c][f == 96]:.2f}\n" for c in range(4) for f in (32, 96)))
    assert main(["coarse", str(path)]) == 0
    assert capsys.readouterr().out == "coarse 1\n"
    path.write_text("".join(f"{c} {f} {300 + f:.2f}\n" for c in range(4) for f in (32, 96)))
    assert main(["coarse", str(path)]) == 1
    assert "coarse_range" in capsys.readouterr().err


def test_contract_round_trip_and_pick(tmp_path):
    tables.write(synthetic_model(), tmp_path)
    lines = (tmp_path / "phase.txt").read_text().splitlines()
    assert len(lines) == 512 and lines[0].startswith("0 0 1 400.00 0 0 0 0")
    assert (tmp_path / "trim.txt").read_text().splitlines()[128] == "128 0.00"
    assert len((tmp_path / "eye.txt").read_text().splitlines()) == 500
    assert (tmp_path / "coarse.txt").read_text().splitlines()[3] == "1 96 558.02"
    contract = tables.read(tmp_path)
    assert contract["params"]["coarse"] == "1"
    codes = budgets.pick(contract)
    assert codes["status"] == "DONE"
    sel, detune = codes["phase_sel"], codes["detune"]
    t0 = (sel * 500 + detune * 4) % 500
    assert abs(t0 - 240) <= 2
    trim0 = contract["trim"][codes["clk_trim0"]]
    assert abs((t0 + trim0 - 240 + 250) % 500 - 250) <= 1.5


def test_phase_times_wrap_after_rounding(tmp_path):
    model = synthetic_model()
    sel, code, state, mhz, times = model["phases"][150]
    model["phases"][150] = (sel, code, state, mhz, [1999.96, 1999.94, 0.04, 1000.0])
    tables.write(model, tmp_path)
    line = (tmp_path / "phase.txt").read_text().splitlines()[150]
    assert line.split()[4:] == ["0.0", "1999.9", "0.0", "1000.0"]


def test_contract_read_rejects_bad_files(tmp_path):
    tables.write(synthetic_model(), tmp_path)
    lines = (tmp_path / "eye.txt").read_text().splitlines()
    (tmp_path / "eye.txt").write_text("\n".join(lines[1:] + lines[:1]) + "\n")
    with pytest.raises(InputError):
        tables.read(tmp_path)
    tables.write(synthetic_model(), tmp_path)
    (tmp_path / "params.txt").write_text("noise_uv 600\n")
    with pytest.raises(InputError):
        tables.read(tmp_path)
    model = synthetic_model()
    model["params"]["coarse"] = 2
    tables.write(model, tmp_path)
    with pytest.raises(InputError, match="not the pick"):
        tables.read(tmp_path)
    tables.write(synthetic_model(), tmp_path)
    (tmp_path / "coarse.txt").unlink()
    with pytest.raises(InputError):
        tables.read(tmp_path)


def test_codes_file(tmp_path):
    path = tmp_path / "codes.txt"
    good = "phase_sel 1\ndetune 40\ncoarse 2\n" + "".join(f"trim{k} 30\nclk_trim{k} 128\n" for k in range(4))
    path.write_text(good + "status DONE\nflags none\n")
    assert budgets.read_codes(path)["detune"] == 40
    path.write_text(good + "status FAIL\nflags no_eye\n")
    with pytest.raises(InputError):
        budgets.read_codes(path)
    path.write_text(good.replace("detune 40", "detune 200"))
    with pytest.raises(InputError):
        budgets.read_codes(path)
    path.write_text(good.replace("trim2 30\n", ""))
    with pytest.raises(InputError):
        budgets.read_codes(path)
    for bad in ("coarse 4", "coarse x"):
        path.write_text(good.replace("coarse 2", bad))
        with pytest.raises(InputError):
            budgets.read_codes(path)
    path.write_text(good.replace("coarse 2\n", ""))
    with pytest.raises(InputError):
        budgets.read_codes(path)


def test_command_line_fails_on_missing_inputs(tmp_path, capsys):
    assert main(["tables", str(tmp_path / "none"), str(tmp_path / "out")]) == 1
    assert "model:" in capsys.readouterr().err
    assert main(["pick", str(tmp_path)]) == 1


def write_pulse_run(folder, height=0.4, xtalk=0.0, slicer_gain=1.0):
    """A bench run with a square one-UI victim bit and square neighbour bits;
    the slicer input is the pad's swing times slicer_gain."""
    ui, launch = 500.0, 3000.0
    times = np.arange(0.0, 38001.0, 5.0)
    victim_start = launch + 16 * ui + 1200.0

    def square(start, level):
        return np.where((times >= start) & (times < start + ui), level, 0.0)

    data = 0.35 + square(victim_start, height) + square(launch + 40 * ui + 100.0, xtalk) + square(launch + 56 * ui + 100.0, -xtalk)
    clock = 0.6 + 0.3 * np.sign(np.sin(2 * np.pi * (times - 140.0) / 4000.0))
    with open(folder / "pulses.txt", "w") as out:
        out.write(" time v(rx_pad_d) v(in0) v(rx_pad_c)\n")
        for row in zip(times * 1e-12, data, 0.35 + slicer_gain * (data - 0.35), clock):
            out.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    (folder / "pulses.manifest").write_text(
        f"ui_ps {ui}\nvtt 0.6\nvictim_ps {launch + 16 * ui}\nvictim_bit 16\n"
        f"neighbour_a_ps {launch + 40 * ui}\nneighbour_a_bit 40\n"
        f"neighbour_b_ps {launch + 56 * ui}\nneighbour_b_bit 56\nstop_ps {launch + 70 * ui}\n")


def test_lane_eye_of_square_pulses(tmp_path):
    from model.__main__ import lane_eye
    write_pulse_run(tmp_path)
    rng = np.random.default_rng(3)
    streams = {name: "".join(str(b) for b in rng.integers(0, 2, 360)) for name in ("victim", "neighbour_a", "neighbour_b")}
    bits = tmp_path / "bits.txt"
    bits.write_text("".join(f"{name} {value}\n" for name, value in streams.items())
                    + "window_start_ps 100000\nwindow_stop_ps 182000\n")
    assert lane_eye(tmp_path, bits) == pytest.approx(0.4)
    write_pulse_run(tmp_path, xtalk=0.05)
    # each neighbour can move either level by 50 mV
    assert lane_eye(tmp_path, bits) == pytest.approx(0.3)


def test_peak_eye_of_square_pulses(tmp_path):
    write_pulse_run(tmp_path, xtalk=0.05)
    t, inner = blocks.eye_against_clock(tmp_path)
    assert inner.max() == pytest.approx(0.4 - 0.1)


def test_command_line_pulse_eye(tmp_path, capsys):
    write_pulse_run(tmp_path, xtalk=0.05, slicer_gain=0.5)
    assert main(["pulse_eye", str(tmp_path)]) == 0
    assert capsys.readouterr().out.split("\n") == ["eye_mv = 300.0", "slicer_eye_mv = 150.0", ""]


def test_command_line_pulse_eye_garbled(tmp_path, capsys):
    write_pulse_run(tmp_path)
    text = (tmp_path / "pulses.txt").read_text().replace("v(rx_pad_d)", "v(pad)")
    (tmp_path / "pulses.txt").write_text(text)
    assert main(["pulse_eye", str(tmp_path)]) == 1
    assert "no column v(rx_pad_d)" in capsys.readouterr().err
    write_pulse_run(tmp_path)
    (tmp_path / "pulses.manifest").unlink()
    assert main(["pulse_eye", str(tmp_path)]) == 1


def test_lane_eye_garbled_bits(tmp_path):
    from model.__main__ import lane_eye
    write_pulse_run(tmp_path)
    bits = tmp_path / "bits.txt"
    bits.write_text("victim 0120\nneighbour_a 0\nneighbour_b 1\nwindow_start_ps 0\nwindow_stop_ps 1000\n")
    with pytest.raises(InputError):
        lane_eye(tmp_path, bits)
    bits.write_text("victim 010\nneighbour_a 0\nwindow_start_ps 0\nwindow_stop_ps 1000\n")
    with pytest.raises(InputError):
        lane_eye(tmp_path, bits)


def test_sampling_function_stack():
    grid, weights, area = blocks.sampling_function({2.0: (0.0, 100.0), 4.0: (35.0, 65.0), 8.0: None}, 10.0)
    assert weights.sum() == pytest.approx(1.0)
    assert area == pytest.approx((2 * 110 + 2 * 40) / 1000)
    assert (grid * weights).sum() == pytest.approx(49.5)
    assert weights[grid == 40.0][0] == pytest.approx(2 * weights[grid == 10.0][0])


def square_columns(times, period, delay, high):
    return np.where(np.mod(times - delay, period) < period / 2, high, 0.0)


def test_settling_time_of_a_decaying_phase():
    references = edges(0.0, 4000.0, 20)
    # slicer 0 starts 40 ps late and halves its error every edge after a code change at 10 ns
    error = 40.0 * 0.5 ** np.arange(20)
    clock = 10000.0 + 700.0 + 2000.0 * np.arange(20) + error
    # pairs within 2 ps from the pair starting at edge 5 (errors 1.25 and 0.6)
    assert blocks.settling_time(clock, references, 10000.0, 50000.0, 700.0) == pytest.approx((clock[5] - 10000.0) / 1000)


def write_trim_run(folder, delay_of):
    codes = [0, 32, 64, 96, 127, 128, 160, 192, 224, 255]
    times = np.arange(0.0, 12000.0, 2.0)
    columns = {"v(in)": square_columns(times, 2000.0, 1000.0, 1.2)}
    for code in codes:
        columns[f"v(out{code})"] = square_columns(times, 2000.0, 1000.0 + delay_of(code), 1.2)
    names = list(columns)
    with open(folder / "trims.txt", "w") as out:
        out.write(" time " + " ".join(names) + "\n")
        for index, t in enumerate(times):
            out.write(f"{t * 1e-12:.9e} " + " ".join(f"{columns[n][index]:.3f}" for n in names) + "\n")
    (folder / "trims.manifest").write_text("codes " + ",".join(str(c) for c in codes) + "\nvdd 1.2\n")


def test_trim_table_past_one_period(tmp_path):
    # 1.4 ns at code 0 and 4 ps a code, so the top codes delay by more than 2 ns
    write_trim_run(tmp_path, lambda code: 1400.0 + 4.0 * code)
    trims, middle = blocks.trim_table(tmp_path)
    assert middle == pytest.approx(1912.0, abs=1.0)
    assert trims[255] == pytest.approx(4.0 * 127, abs=1.0)
    assert trims[0] == pytest.approx(-4.0 * 128, abs=1.0)
    assert trims[128] == 0.0


def test_trim_table_falling(tmp_path):
    write_trim_run(tmp_path, lambda code: 1400.0 - 1.0 * code)
    with pytest.raises(InputError):
        blocks.trim_table(tmp_path)


def test_committed_tables_keep_the_contract():
    folders = sorted((Path(__file__).parent / "cases").glob("model_*"))
    assert folders
    for folder in folders:
        contract = tables.read(folder)
        assert contract["params"]["corner"] == folder.name.split("_", 1)[1]
        assert any(row[2] == 0 for row in contract["phase"])
        assert contract["trim"][128] == 0.0


# BUFFERED EDGES
def test_buffered_edges_take_slicer_0_delay():
    ring = [np.arange(10) * 2000.0 + 500.0 * k for k in range(4)]
    clock0 = ring[0] + 1040.0
    edges = blocks.buffered_edges(ring, clock0)
    assert np.allclose(edges[0], clock0)
    for k in (1, 2, 3):
        assert np.allclose(edges[k], ring[k] + 1040.0)


def test_buffered_edges_follow_a_changing_delay():
    ring = [np.arange(10) * 2000.0 + 500.0 * k for k in range(4)]
    delay = 1000.0 + 2.0 * np.arange(10)
    clock0 = ring[0] + delay
    edges = blocks.buffered_edges(ring, clock0)
    # ph90 lies a quarter period after ph0, so it takes the delay a quarter period on
    index = np.arange(1, 9)
    expected = ring[1][index] + 1000.0 + 2.0 * (ring[1][index] - 1000.0) / 2002.0
    assert np.allclose(edges[1][index], expected)
    assert np.all(edges[1][index] > ring[1][index] + delay[index - 1])
    assert np.all(edges[1][index] < ring[1][index] + delay[index])


def test_buffered_edges_without_clock_fail():
    ring = [np.arange(10) * 2000.0 + 500.0 * k for k in range(4)]
    with pytest.raises(blocks.InputError):
        blocks.buffered_edges(ring, np.array([]))


# SLOW RELOCK
def test_still_phase_takes_the_last_pair_of_a_slow_settling():
    references = np.arange(12) * 4000.0
    # 20 ps a period, steps not shrinking: still within the 30 ps limit
    clock = 700.0 + np.arange(20) * 2000.0 - 20.0 * np.arange(20)
    assert blocks.still_phase(clock, references) == pytest.approx(700.0 - 20.0 * 18.5)
    assert blocks.still_phase(clock, references, limit=15.0) is None


def test_still_phase_rejects_a_slipping_ring():
    references = np.arange(12) * 4000.0
    clock = 700.0 + np.arange(20) * 1960.0
    assert blocks.still_phase(clock, references) is None
    assert blocks.classify([clock] * 4, 0, 40000, references)[0] == 1


# SENSITIVITY
def test_sensitivity_bounded_by_the_larger_overdrive_when_the_smaller_misses():
    value, tau = blocks.sensitivity({5.0: [None, 0.3], 20.0: [0.25, 0.2]}, 0.7)
    assert value == 20.0 and tau != tau
    with pytest.raises(InputError):
        blocks.sensitivity({5.0: [0.3], 20.0: [None]}, 0.7)


def test_sensitivity_extrapolates_regeneration():
    # t = 0.2 + 0.1 ln(20 / v): 5 mV at 0.3386 ns; 0.7 ns needs 20 exp(-5) mV
    value, tau = blocks.sensitivity({20.0: [0.2], 5.0: [0.2 + 0.1 * np.log(4.0)]}, 0.7)
    assert tau == pytest.approx(0.1)
    assert value == pytest.approx(20.0 * np.exp(-5.0))
