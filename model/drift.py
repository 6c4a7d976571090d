import math
from pathlib import Path

from .io import InputError, get_number, read_pairs, read_rows
from .waveform import wrap

PERIOD_PS = 2000.0
UI_PS = 500.0
# A lane that just meets the eye_width row (0.25 UI at 1e-12) can lose half of
# that opening on either side, so bench drift judges its slopes against 62.5 ps.
ROW_WIDTH_UI = 0.25
MARGIN_PS = ROW_WIDTH_UI * UI_PS / 2
MANIFEST_NAMES = ("temp", "vdd", "trained_code", "zero_code", "trained_ps_per_code", "zero_ps_per_code",
                  "trained_mhz_per_code", "zero_mhz_per_code")
POINT_KINDS = (int, str, float, float, float, float, float, float, int)


def clock_slope(locked_ps_per_mhz, ring_mhz_per_unit, inject_ps_per_unit, lock_ps_per_unit, buf_ps_per_unit):
    """Shift of slicer 0's clock at phase_sel 0 against the pad, in ps a C or a V.
    The injection pulse moves by the injection path's own drift, the locked ring
    moves against the pulse as its free-running frequency drifts and by its own
    delay from pulse to ph0 at a fixed detune, and clk_buf adds its delay drift."""
    return locked_ps_per_mhz * ring_mhz_per_unit + inject_ps_per_unit + lock_ps_per_unit + buf_ps_per_unit


def lock_slope(path_ps_per_unit, path_ps_per_mhz, ring_mhz_per_unit):
    """Drift of the locked ring's ph0 behind its pulse at a fixed detune: the path
    ring's measured drift less the share of its own free-running drift."""
    return path_ps_per_unit - path_ps_per_mhz * ring_mhz_per_unit


def tolerated(margin_ps, clock_ps_per_unit):
    """Step of temperature or supply that uses the margin, or inf for a flat clock."""
    return margin_ps / abs(clock_ps_per_unit) if clock_ps_per_unit else float("inf")


# BENCH DRIFT'S READINGS
def read_points(folder):
    """drift.manifest (name value) and drift_points.txt (code, label, temperature C,
    supply V, clock, ring and injection phase in ps, free-running MHz, locked 0 or 1)
    written by bench drift. Every label needs its point at both codes, and the
    training point at each code must be there."""
    folder = Path(folder)
    pairs = read_pairs(folder / "drift.manifest")
    manifest = {name: get_number(pairs, name, "drift.manifest") for name in MANIFEST_NAMES}
    codes = (int(manifest["trained_code"]), int(manifest["zero_code"]))
    points = {}
    for code, label, temperature, supply, clock, ring, inject, mhz, locked in read_rows(
            folder / "drift_points.txt", POINT_KINDS):
        if code not in codes:
            raise InputError(f"drift_points.txt: code {code} is neither the trained nor the zero-detune code")
        if locked not in (0, 1):
            raise InputError(f"drift_points.txt: locked is {locked}, not 0 or 1")
        if (code, label) in points:
            raise InputError(f"drift_points.txt: point {label} at code {code} twice")
        points[(code, label)] = {"temperature": temperature, "supply": supply, "clock": clock, "ring": ring,
                                 "inject": inject, "mhz": mhz, "locked": bool(locked)}
    labels = {label for _, label in points}
    for code in codes:
        for label in labels | {"train"}:
            if (code, label) not in points:
                raise InputError(f"drift_points.txt: no point {label} at code {code}")
        train = points[(code, "train")]
        if train["temperature"] != manifest["temp"] or train["supply"] != manifest["vdd"]:
            raise InputError(f"drift_points.txt: the training point at code {code} is not at the corner's "
                             "temperature and supply")
    for code in codes:
        if not points[(code, "train")]["locked"]:
            raise InputError(f"drift: the ring does not hold lock at the training point of code {code}")
    return manifest, points


def axis(points, code, name, manifest):
    """Points of one code along temperature (c, at the corner's supply) or supply
    (v, at the corner's temperature), as (x, point) sorted by x."""
    if name == "c":
        chosen = [(p["temperature"], p) for (c, _), p in points.items() if c == code and p["supply"] == manifest["vdd"]]
    else:
        chosen = [(p["supply"], p) for (c, _), p in points.items() if c == code and p["temperature"] == manifest["temp"]]
    return sorted(chosen, key=lambda item: item[0])


def chord(pairs):
    """Slope from the lowest to the highest x of (x, y) pairs, or None under two."""
    if len(pairs) < 2:
        return None
    (x_low, y_low), (x_high, y_high) = pairs[0], pairs[-1]
    if x_high <= x_low:
        raise InputError("drift: the points of an axis do not span a range")
    return (y_high - y_low) / (x_high - x_low)


def lock_limit(line, middle):
    """Distance from the training value to the nearest point that does not hold
    lock, or inf where every point holds."""
    return min((abs(x - middle) for x, point in line if not point["locked"]), default=math.inf)


def figures(manifest, points, margin_ps=MARGIN_PS):
    """Model figures of bench drift as (name, value) pairs: the locked ring's ps a
    MHz at the trained code, and for each axis the free-running ring's MHz, the
    locked ring's own drift behind its pulse from the zero-detune code, the
    model's clock slope and its ratio to the measured one, and the drift that
    uses the margin. A point that does not hold lock is left out of every slope
    and limits the drift to its own step."""
    trained, zero = int(manifest["trained_code"]), int(manifest["zero_code"])
    ps_per_mhz = manifest["trained_ps_per_code"] / manifest["trained_mhz_per_code"]
    zero_ps_per_mhz = manifest["zero_ps_per_code"] / manifest["zero_mhz_per_code"]
    result = [("dac_mhz_per_code", manifest["trained_mhz_per_code"]), ("locked_ps_per_mhz", ps_per_mhz),
              ("margin_ps", margin_ps)]
    for name, middle, scale, unit in (("c", manifest["temp"], 1.0, "c"), ("v", manifest["vdd"], 1000.0, "mv")):
        line = axis(points, trained, name, manifest)
        zero_line = axis(points, zero, name, manifest)
        train = points[(trained, "train")]
        zero_train = points[(zero, "train")]
        ring_mhz = chord([(x, p["mhz"]) for x, p in line])
        zero_mhz = chord([(x, p["mhz"]) for x, p in zero_line])
        if ring_mhz is None or zero_mhz is None:
            raise InputError(f"drift: no free-running point beside the training point on axis {name}")
        result.append((f"ring_mhz_per_{name}", ring_mhz))

        held = [(x, p) for x, p in line if p["locked"]]
        zero_held = [(x, p) for x, p in zero_line if p["locked"]]
        inject = chord([(x, p["inject"] - train["inject"]) for x, p in held])
        buffer = chord([(x, float(wrap(p["clock"] - train["clock"] - p["ring"] + train["ring"], PERIOD_PS)))
                        for x, p in held])
        measured = chord([(x, float(wrap(p["clock"] - train["clock"], PERIOD_PS))) for x, p in held])
        path = chord([(x, float(wrap(p["ring"] - zero_train["ring"], PERIOD_PS)) - (p["inject"] - zero_train["inject"]))
                      for x, p in zero_held])
        limit = lock_limit(line, middle)
        if limit < math.inf:
            result.append((f"lock_limit_{unit}", limit * scale))
        if None in (inject, buffer, measured, path):
            if limit == math.inf:
                raise InputError(f"drift: too few locked points on axis {name} for a slope")
            result.append((f"drift_{unit}", limit * scale))
            continue
        lock = lock_slope(path, zero_ps_per_mhz, zero_mhz)
        clock = clock_slope(ps_per_mhz, ring_mhz, inject, lock, buffer)
        result += [(f"lock_ps_per_{name}", lock), (f"clock_ps_per_{name}", clock),
                   (f"model_ratio_{name}", clock / measured if measured else math.inf)]
        result.append((f"drift_{unit}", min(tolerated(margin_ps, clock), limit) * scale))
    return result
