import argparse
import sys
from pathlib import Path

import numpy as np

from . import budget as budgets
from . import drift
from . import tables
from .eye import waveform
from .io import InputError, get_number, read_pairs
from .blocks import eye_against_clock, read_pulses
from .waveform import eye_height


def command_tables(options):
    model = tables.build(options.inputs)
    tables.write(model, options.outdir)


def command_pick(options):
    contract = tables.read(options.tables)
    codes = budgets.pick(contract)
    codes = {"phase_sel": codes.pop("phase_sel"), "detune": codes.pop("detune"),
             "coarse": int(contract["params"]["coarse"]), **codes}
    for name, value in codes.items():
        print(f"{name} {value}")


def command_coarse(options):
    coarse, _ = tables.coarse_pick(tables.read_coarse(options.table))
    print(f"coarse {coarse}")


def command_budget(options):
    model = tables.build(options.inputs)
    codes = budgets.read_codes(options.codes)
    if codes["coarse"] != model["params"]["coarse"]:
        raise InputError(f"{options.codes}: coarse {codes['coarse']}, but the phase sweep ran at "
                         f"coarse {model['params']['coarse']}")
    for name, value in budgets.budget(options.inputs, codes, model):
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def command_drift(options):
    manifest, points = drift.read_points(options.folder)
    for name, value in drift.figures(manifest, points):
        print(f"{name} = {value:.4g}")


def read_bits(path):
    values = read_pairs(path)
    streams = {}
    for name in ("victim", "neighbour_a", "neighbour_b"):
        if name not in values or not set(values[name]) <= {"0", "1"}:
            raise InputError(f"{path}: {name} must be a string of 0 and 1")
        streams[name] = [int(c) for c in values[name]]
    start = get_number(values, "window_start_ps", path)
    stop = get_number(values, "window_stop_ps", path)
    return streams, start, stop


def lane_eye(inputs, bits_path, step=5.0):
    """Pad eye (V) of the lane's own bit streams built from the pad pulse responses,
    measured as the lane bench measures the transistor pad."""
    pulses, baseline, _, ui, manifest = read_pulses(inputs, "v(rx_pad_d)")
    streams, start, stop = read_bits(bits_path)
    vtt = get_number(manifest, "vtt", "pulses.manifest")
    times = np.arange(0.0, stop + step / 2, step)
    bit = {name: get_number(manifest, f"{name}_bit", "pulses.manifest")
           for name in ("victim", "neighbour_a", "neighbour_b")}
    v = baseline + waveform(pulses["victim"], streams["victim"], bit["victim"], ui, times)
    v += waveform(pulses["a"], streams["neighbour_a"], bit["neighbour_a"], ui, times)
    v += waveform(pulses["b"], streams["neighbour_b"], bit["neighbour_b"], ui, times)
    return eye_height(times, v, ui, vtt, start, stop)


def command_lane_eye(options):
    print(f"eye_mv = {lane_eye(options.inputs, options.bits) * 1e3:.1f}")


def pulse_eyes(inputs):
    """Peak-distortion eye heights (V) of the pulse run at the pad and at slicer 0's input."""
    return {name: float(eye_against_clock(inputs, column)[1].max())
            for name, column in (("eye_mv", "v(rx_pad_d)"), ("slicer_eye_mv", "v(in0)"))}


def command_pulse_eye(options):
    for name, value in pulse_eyes(options.inputs).items():
        print(f"{name} = {value * 1e3:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    sub = parser.add_subparsers(dest="command", required=True)
    p = sub.add_parser("tables", help="write the six tables of the logic bench")
    p.add_argument("inputs")
    p.add_argument("outdir")
    p.set_defaults(run=command_tables)
    p = sub.add_parser("pick", help="codes from the tables alone")
    p.add_argument("tables")
    p.set_defaults(run=command_pick)
    p = sub.add_parser("coarse", help="coarse code of the phase sweep from the free-running table")
    p.add_argument("table")
    p.set_defaults(run=command_coarse)
    p = sub.add_parser("budget", help="horizontal opening, tracking and margin at the given codes")
    p.add_argument("inputs")
    p.add_argument("codes")
    p.set_defaults(run=command_budget)
    p = sub.add_parser("drift", help="drift figures and tolerance from bench drift's readings")
    p.add_argument("folder")
    p.set_defaults(run=command_drift)
    p = sub.add_parser("lane_eye", help="model pad eye of the lane's bit streams")
    p.add_argument("inputs")
    p.add_argument("bits")
    p.set_defaults(run=command_lane_eye)
    p = sub.add_parser("pulse_eye", help="peak-distortion eye heights of the pulse run")
    p.add_argument("inputs")
    p.set_defaults(run=command_pulse_eye)
    options = parser.parse_args(argv)
    try:
        options.run(options)
    except InputError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
