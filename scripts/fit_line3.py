#!/usr/bin/env python3
# Writes bench/line3.sp, the coupled RLGC ladder of the 12 mm channel.
from pathlib import Path

import numpy as np
from numpy import pi
from scipy.optimize import nnls

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "bench" / "line3.sp"

# GEOMETRY
WIDTH = 5.4e-6
SPACING = 5.4e-6
HEIGHT = 3.0e-6  # trace to ground plane
THICKNESS = 2.0e-6
EPS_R = 3.5
TAN_DELTA = 0.015
ROUGHNESS = 0.3e-6  # rms
RHO = 1.72e-8  # copper
LENGTH = 12e-3
SECTIONS = 24

# FIT
MAX_SKIN_ERROR_R = 0.05
MAX_SKIN_ERROR_X = 0.10
MAX_DIEL_ERROR = 0.05
FIT_FREQ = np.logspace(7, 10, 61)
SKIN_POLES = 2 * pi * np.logspace(np.log10(3e7), np.log10(3e10), 6)
DIEL_POLES = 2 * pi * np.logspace(6.5, 10.5, 6)
DIEL_REF_FREQ = 1e9  # the dielectric branches add no capacitance here

# CONSTANTS
C_LIGHT = 299792458.0
MU0 = 4e-7 * pi
EPS0 = 1 / (MU0 * C_LIGHT**2)


# SINGLE LINE, HAMMERSTAD AND JENSEN

def hammerstad_jensen(u, eps_r):
    if not (np.isfinite(u) and u > 0 and np.isfinite(eps_r) and eps_r >= 1):
        raise ValueError("microstrip needs a positive width ratio and eps_r of 1 or more")
    a = (1 + np.log((u**4 + (u / 52)**2) / (u**4 + 0.432)) / 49
         + np.log(1 + (u / 18.1)**3) / 18.7)
    b = 0.564 * ((eps_r - 0.9) / (eps_r + 3))**0.053
    eeff = (eps_r + 1) / 2 + (eps_r - 1) / 2 * (1 + 10 / u)**(-a * b)
    f = 6 + (2 * pi - 6) * np.exp(-(30.666 / u)**0.7528)
    z01 = 60 * np.log(f / u + np.sqrt(1 + (2 / u)**2))
    return eeff, z01


def single_line(width, height, thickness, eps_r):
    u = width / height
    tn = thickness / height
    du1 = tn / pi * np.log(1 + 4 * np.e / (tn / np.tanh(np.sqrt(6.517 * u))**2))
    dur = 0.5 * (1 + 1 / np.cosh(np.sqrt(eps_r - 1))) * du1
    eeff_r, z01_r = hammerstad_jensen(u + dur, eps_r)
    _, z01_1 = hammerstad_jensen(u + du1, eps_r)
    eeff = eeff_r * (z01_1 / z01_r)**2
    z0 = z01_r / np.sqrt(eeff_r)
    return z0, eeff, (u + dur) * height


# COUPLED PAIR, GARG AND BAHL

def elliptic_ratio(k):
    """K(k') / K(k)"""
    kp = np.sqrt(1 - k**2)
    if k**2 <= 0.5:
        return np.log(2 * (1 + np.sqrt(kp)) / (1 - np.sqrt(kp))) / pi
    return pi / np.log(2 * (1 + np.sqrt(k)) / (1 - np.sqrt(k)))


def garg_bahl(width, height, spacing, eps_r, z0, eeff):
    u = width / height
    g = spacing / height
    cp = EPS0 * eps_r * u
    cf = np.sqrt(eeff) / (2 * C_LIGHT * z0) - cp / 2
    a = np.exp(-0.1 * np.exp(2.33 - 2.53 * u))
    cf_inner = cf / (1 + a / g * np.tanh(8 * g)) * (eps_r / eeff)**0.25
    c_even = cp + cf + cf_inner

    c_gap_air = EPS0 * elliptic_ratio(g / (g + 2 * u))
    c_gap_diel = (EPS0 * eps_r / pi * np.log(1 / np.tanh(pi * g / 4))
                  + 0.65 * cf * (0.02 * np.sqrt(eps_r) / g + 1 - 1 / eps_r**2))
    c_odd = cp + cf + c_gap_air + c_gap_diel
    return c_even, c_odd


# PER-UNIT-LENGTH PARAMETERS

def line_parameters():
    z0, eeff, weff = single_line(WIDTH, HEIGHT, THICKNESS, EPS_R)
    z0_air, eeff_air, _ = single_line(WIDTH, HEIGHT, THICKNESS, 1.0)

    # Keep the width corrected for EPS_R in the air pair as well. The values in
    # doc/channel.rst were fitted this way.
    c_even, c_odd = garg_bahl(weff, HEIGHT, SPACING, EPS_R, z0, eeff)
    c_even_air, c_odd_air = garg_bahl(weff, HEIGHT, SPACING, 1.0, z0_air, eeff_air)
    l_even = 1 / (C_LIGHT**2 * c_even_air)
    l_odd = 1 / (C_LIGHT**2 * c_odd_air)

    l_self = (l_even + l_odd) / 2
    l_mutual = (l_even - l_odd) / 2
    centre = HEIGHT + THICKNESS / 2
    pitch = WIDTH + SPACING
    l_outer = l_mutual * np.log(1 + (2 * centre / (2 * pitch))**2) / np.log(1 + (2 * centre / pitch)**2)
    c_ground = c_even
    c_mutual = (c_odd - c_even) / 2
    filling = EPS_R * (eeff - 1) / (eeff * (EPS_R - 1))
    return dict(z0=z0, eeff=eeff, L=l_self, Lm=l_mutual, L13=l_outer, Cg=c_ground, Cm=c_mutual,
                tand_eff=TAN_DELTA * filling, Rdc=RHO / (WIDTH * THICKNESS))


def internal_impedance(freq, rdc):
    freq = np.asarray(freq, dtype=float)
    if not (np.all(np.isfinite(freq)) and np.all(freq > 0) and np.isfinite(rdc) and rdc > 0):
        raise ValueError("internal impedance needs positive frequencies and resistance")
    delta = np.sqrt(RHO / (pi * freq * MU0))
    rough = 1 + 2 / pi * np.arctan(1.4 * (ROUGHNESS / delta)**2)
    corner = RHO / (8 * pi * MU0 * THICKNESS**2)
    z = rdc * np.sqrt(1 + 1j * freq / corner)
    return z.real * rough + 1j * z.imag


# BRANCH FITS

def fit_skin(rdc):
    """Z = R0 + sum of Rk parallel with Lk = Rk / wk, in ohm/m."""
    omega = 2 * pi * FIT_FREQ
    target = internal_impedance(FIT_FREQ, rdc)
    basis = np.column_stack([np.ones_like(omega)]
                            + [(omega**2 + 1j * omega * w) / (omega**2 + w**2) for w in SKIN_POLES])
    weight = 1 / np.abs(target)
    rows = np.vstack([basis.real * weight[:, None], basis.imag * weight[:, None]])
    rhs = np.concatenate([target.real * weight, target.imag * weight])
    solution, _ = nnls(rows, rhs)
    fitted = basis @ solution
    error_r = np.max(np.abs(fitted.real / target.real - 1))
    error_x = np.max(np.abs(fitted.imag / target.imag - 1))
    return solution[0], solution[1:], error_r, error_x


def fit_dielectric(tand_eff):
    """Series R-C branches per unit of Cg, with G = omega Cg tand_eff."""
    omega = 2 * pi * FIT_FREQ
    target = omega * tand_eff
    basis = np.column_stack([w * omega**2 / (omega**2 + w**2) for w in DIEL_POLES])
    weights, _ = nnls(basis / target[:, None], np.ones_like(omega))
    error = np.max(np.abs(basis @ weights / target - 1))
    omega_ref = 2 * pi * DIEL_REF_FREQ
    c_inf = 1 - np.sum(weights * DIEL_POLES**2 / (omega_ref**2 + DIEL_POLES**2))
    return c_inf, weights, error


# NETLIST

def value(x):
    if not np.isfinite(x):
        raise ValueError("non-finite element value %r" % x)
    return "%.4g" % x


def check_fit(error_r, error_x, error_g):
    # A poor fit still writes a netlist, so it must stop the script instead.
    for name, error, limit in (("skin R", error_r, MAX_SKIN_ERROR_R), ("skin X", error_x, MAX_SKIN_ERROR_X),
                               ("dielectric G", error_g, MAX_DIEL_ERROR)):
        if not (np.isfinite(error) and error <= limit):
            raise ValueError("%s fit off by %s against %.0f %%" % (name, error, limit * 100))


def netlist(p, r0, skin, c_inf, diel):
    dz = LENGTH / SECTIONS
    flight = np.sqrt(p["L"] * (p["Cg"] + 2 * p["Cm"])) * 1e9
    lines = [
        "* Generated by scripts/fit_line3.py. Do not edit by hand.",
        "* LINE3, %g MM IN %d PI SECTIONS" % (LENGTH * 1e3, SECTIONS),
        "* Line 2 is the victim. The skin branches carry internal inductance as well as",
        "* resistance, so the phase delay at 1 GHz is well above the time of flight of",
        "* %.1f ps/mm." % flight,
        "",
        ".subckt line3 a1 a2 a3 b1 b2 b3 ref",
        "xs0 a1 a2 a3 ref line3_shunt k=0.5",
    ]
    near = "a1 a2 a3"
    for section in range(1, SECTIONS + 1):
        last = section == SECTIONS
        far = "b1 b2 b3" if last else " ".join("n%d_%d" % (section, j) for j in (1, 2, 3))
        lines.append("xz%d %s %s line3_series" % (section, near, far))
        lines.append("xs%d %s ref line3_shunt k=%s" % (section, far, "0.5" if last else "1"))
        near = far
    lines += [".ends line3", ""]

    lines += ["* SERIES ARM, ONE SECTION", ".subckt line3_series a1 a2 a3 b1 b2 b3"]
    for j in (1, 2, 3):
        lines.append("xr%d a%d m%d line3_skin" % (j, j, j))
        lines.append("l%d m%d b%d %s" % (j, j, j, value(p["L"] * dz)))
    lines.append("k12 l1 l2 %s" % value(p["Lm"] / p["L"]))
    lines.append("k23 l2 l3 %s" % value(p["Lm"] / p["L"]))
    lines.append("k13 l1 l3 %s" % value(p["L13"] / p["L"]))
    lines += [".ends line3_series", ""]

    # Drop branches the fit sets to zero. ngspice raises a 0 ohm resistor to
    # 1e-12 ohm, and the branch then no longer acts as a short.
    skin_kept = [(r, w) for r, w in zip(skin, SKIN_POLES) if r > 0]
    lines += ["* SKIN EFFECT, %g MM OF ONE CONDUCTOR" % (dz * 1e3), ".subckt line3_skin a b"]
    lines.append("r0 a n0 %s" % value(r0 * dz))
    for index, (r, w) in enumerate(skin_kept, 1):
        node_in = "n%d" % (index - 1)
        node_out = "b" if index == len(skin_kept) else "n%d" % index
        lines.append("r%d %s %s %s" % (index, node_in, node_out, value(r * dz)))
        lines.append("l%d %s %s %s" % (index, node_in, node_out, value(r * dz / w)))
    lines += [".ends line3_skin", ""]

    lines += ["* SHUNT ARM, k = 0.5 AT THE LINE ENDS", ".subckt line3_shunt a1 a2 a3 ref k=1"]
    for j in (1, 2, 3):
        lines.append("xd%d a%d ref line3_diel k={k}" % (j, j))
    lines.append("c12 a1 a2 {k*%s}" % value(p["Cm"] * dz))
    lines.append("c23 a2 a3 {k*%s}" % value(p["Cm"] * dz))
    lines += [".ends line3_shunt", ""]

    c_ground = p["Cg"] * dz
    diel_kept = [(c, w) for c, w in zip(diel, DIEL_POLES) if c > 0]
    lines += ["* DIELECTRIC LOSS, %g MM TO GROUND" % (dz * 1e3), ".subckt line3_diel p n k=1"]
    lines.append("c0 p n {k*%s}" % value(c_inf * c_ground))
    for index, (c, w) in enumerate(diel_kept, 1):
        lines.append("r%d p x%d {%s/k}" % (index, index, value(1 / (w * c * c_ground))))
        lines.append("c%d x%d n {k*%s}" % (index, index, value(c * c_ground)))
    lines.append(".ends line3_diel")
    return "\n".join(lines) + "\n"


def main():
    p = line_parameters()
    r0, skin, error_r, error_x = fit_skin(p["Rdc"])
    c_inf, diel, error_g = fit_dielectric(p["tand_eff"])
    check_fit(error_r, error_x, error_g)
    OUTPUT.write_text(netlist(p, r0, skin, c_inf, diel))

    c_victim = p["Cg"] + 2 * p["Cm"]
    print("fit_line3: z0 %.2f ohm isolated, %.2f ohm victim, eeff %.3f"
          % (p["z0"], np.sqrt(p["L"] / c_victim), p["eeff"]))
    print("fit_line3: L %.4g nH/mm, Lm/L %.4f, L13/L %.4f, Cg %.4g fF/mm, Cm %.4g fF/mm, Cm/C %.4f"
          % (p["L"] * 1e6, p["Lm"] / p["L"], p["L13"] / p["L"], p["Cg"] * 1e12, p["Cm"] * 1e12,
             p["Cm"] / c_victim))
    print("fit_line3: Rdc %.3f ohm/mm, effective loss tangent %.4f"
          % (p["Rdc"] * 1e-3, p["tand_eff"]))
    print("fit_line3: skin fit within %.1f %% (R) and %.1f %% (X), dielectric within %.1f %%"
          % (error_r * 100, error_x * 100, error_g * 100))
    print("fit_line3: wrote %s" % OUTPUT.relative_to(ROOT))


if __name__ == "__main__":
    main()
