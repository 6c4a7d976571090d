from pathlib import Path

import numpy as np

from . import blocks
from .jitter import q_factor
from .io import InputError, get_number, read_pairs, read_rows

UI_PS = 500
NOISE_UV = 600          # assumed, see doc/model.rst
RESOLVE_NS = 0.7        # the specification's resolution time of a decision
BER = 1e-12
TARGET_MHZ = 500.0
COARSE_KEYS = [(c, f) for c in range(4) for f in (32, 96)]


def coarse_pick(free):
    """Coarse code and its zero-detune fine code from the free-running MHz at
    fine codes 32 and 96 (a dict of coarse code and (f32, f96)). The code whose
    zero detune lies in 0 to 127 nearest 64 wins, the lower code on a tie."""
    best = None
    for coarse in range(4):
        if coarse not in free:
            raise InputError(f"no free-running frequencies for coarse code {coarse}")
        f32, f96 = free[coarse]
        if f96 <= f32:
            continue
        zero = 32 + 64 * (TARGET_MHZ - f32) / (f96 - f32)
        if 0 <= zero <= 127 and (best is None or abs(zero - 64) < abs(best[1] - 64)):
            best = (coarse, zero)
    if best is None:
        raise InputError("coarse_range: no coarse code puts zero detune between fine codes 0 and 127")
    return best


def read_coarse(path):
    """coarse fine mhz lines, coarse 0 to 3 each at fine codes 32 then 96, as a
    dict of coarse code and (f32, f96)."""
    rows = read_rows(path, (int, int, float))
    if [tuple(row[:2]) for row in rows] != COARSE_KEYS:
        raise InputError(f"{path}: lines are not coarse 0 to 3 at fine codes 32 and 96 in order")
    for row in rows:
        if row[2] <= 0:
            raise InputError(f"{path}: {row[2]} MHz is not a frequency")
    return {c: (rows[2 * c][2], rows[2 * c + 1][2]) for c in range(4)}


def build(inputs):
    """Every table of one corner from the block simulations in inputs."""
    inputs = Path(inputs)
    corner = read_pairs(inputs / "corner.manifest")
    vdd = get_number(corner, "vdd", "corner.manifest")
    vtt = get_number(corner, "vtt", "corner.manifest")
    if "corner" not in corner:
        raise InputError("corner.manifest: no corner")
    free = read_coarse(inputs / "free_counts.txt")
    coarse, _ = coarse_pick(free)
    if corner.get("coarse") != str(coarse):
        raise InputError(f"corner.manifest: the ring decks ran at coarse code {corner.get('coarse', 'none')}, "
                         f"the free-running table picks {coarse}")

    windows, step, resolve, cut = blocks.slicer_timing(inputs)
    offsets_ps, weights, stack_area = blocks.sampling_function(windows, step)
    t, raw = blocks.eye_against_clock(inputs, "v(in0)")
    t, inner = blocks.eye_against_clock(inputs, "v(in0)", (offsets_ps, weights))
    offsets = blocks.offset_table(inputs)
    trims, buffer_delay = blocks.trim_table(inputs)
    points, relock = blocks.sweep_points(inputs, vdd, vtt)
    phases = blocks.phase_table(points)
    first, last = windows[min(windows)]
    aperture = last - first + step
    regeneration_mv, tau_ns = blocks.sensitivity(resolve, RESOLVE_NS)
    # a decision at 1e-12 also needs Q times the input noise, which no transient run shows
    sensitivity_mv = regeneration_mv + q_factor(BER) * NOISE_UV * 1e-3
    if not relock:
        raise InputError("phase sweep: no code change between two locked codes, so no relock time")
    params = {
        "noise_uv": NOISE_UV,
        "sensitivity_uv": int(round(sensitivity_mv * 1000)),
        "relock_ns": round(max(relock), 1),
        "corner": corner["corner"],
        "aperture_ps": round(aperture, 1),
        "sampling_centroid_ps": round(float((offsets_ps * weights).sum()), 1),
        "sampling_area": round(stack_area, 3),
        "aperture_cut": int(cut),
        "regeneration_ps": round(tau_ns * 1000, 1) if tau_ns == tau_ns else "unmeasured",
        "regeneration_uv": round(regeneration_mv * 1000, 3),
        "clk_buf_mid_ps": round(buffer_delay, 1),
        "coarse": coarse,
    }
    return {"eye": (t, inner), "eye_raw": (t, raw), "offsets": offsets, "trims": trims, "phases": phases,
            "params": params, "points": points, "free": free}


def write(model, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "offset.txt", "w") as out:
        for k in range(4):
            for code in range(64):
                out.write(f"{k} {code} {int(round(model['offsets'][k, code] * 1e6))}\n")
    with open(folder / "phase.txt", "w") as out:
        for sel, code, state, mhz, times in model["phases"]:
            if state == 0:
                # rounded before the wrap, so 1999.96 ps reads 0.0 and not 2000.0
                text = " ".join(f"{round(x, 1) % blocks.PERIOD_PS:.1f}" for x in times)
            else:
                text = "0 0 0 0"
            out.write(f"{sel} {code} {state} {mhz:.2f} {text}\n")
    with open(folder / "trim.txt", "w") as out:
        for code, delay in enumerate(model["trims"]):
            out.write(f"{code} {delay:.2f}\n")
    t, inner = model["eye"]
    with open(folder / "eye.txt", "w") as out:
        for x, value in zip(t, inner):
            out.write(f"{int(x)} {value * 1e3:.2f}\n")
    with open(folder / "params.txt", "w") as out:
        for name, value in model["params"].items():
            out.write(f"{name} {value}\n")
    with open(folder / "coarse.txt", "w") as out:
        for coarse, fine in COARSE_KEYS:
            out.write(f"{coarse} {fine} {model['free'][coarse][fine == 96]:.2f}\n")


def read(folder):
    """The six contract files of one corner, checked for shape."""
    folder = Path(folder)
    offset = read_rows(folder / "offset.txt", (int, int, int))
    phase = read_rows(folder / "phase.txt", (int, int, int, float, float, float, float, float))
    trim = read_rows(folder / "trim.txt", (int, float))
    eye = read_rows(folder / "eye.txt", (int, float))
    params = read_pairs(folder / "params.txt")
    expected = {"offset.txt": (offset, [(k, c) for k in range(4) for c in range(64)]),
                "phase.txt": (phase, [(s, d) for s in range(4) for d in range(128)]),
                "trim.txt": (trim, [(c,) for c in range(256)]),
                "eye.txt": (eye, [(t,) for t in range(UI_PS)])}
    for name, (rows, keys) in expected.items():
        if [tuple(row[:len(keys[0])]) for row in rows] != keys:
            raise InputError(f"{folder / name}: lines are not in the contract's order")
    for name in ("noise_uv", "sensitivity_uv", "relock_ns", "corner", "coarse"):
        if name not in params:
            raise InputError(f"{folder / 'params.txt'}: no {name}")
    free = read_coarse(folder / "coarse.txt")
    if params["coarse"] != str(coarse_pick(free)[0]):
        raise InputError(f"{folder / 'params.txt'}: coarse {params['coarse']} is not the pick of coarse.txt")
    return {
        "offset": np.array([row[2] for row in offset], dtype=float).reshape(4, 64) * 1e-6,
        "phase": phase,
        "trim": np.array([row[1] for row in trim]),
        "eye": np.array([row[1] for row in eye]),
        "params": params,
        "coarse": free,
    }
