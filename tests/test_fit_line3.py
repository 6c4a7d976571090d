import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("fit_line3", ROOT / "scripts" / "fit_line3.py")
fit_line3 = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fit_line3)

C_LIGHT = 299792458.0


# MICROSTRIP FORMULAS

def test_air_microstrip_at_unit_width():
    # w = h in air: eeff is 1 and Z0 is 60 ln(6 + sqrt(5)) = 126.5 ohm
    eeff, z0 = fit_line3.hammerstad_jensen(1.0, 1.0)
    assert eeff == pytest.approx(1.0, abs=1e-9)
    assert z0 == pytest.approx(126.51, abs=0.05)


def test_alumina_microstrip_at_unit_width():
    # w = h on eps_r 9.8, a textbook point: eeff about 6.6 and Z0 about 49 ohm
    z0, eeff, _ = fit_line3.single_line(1e-6, 1e-6, 1e-12, 9.8)
    assert eeff == pytest.approx(6.58, abs=0.05)
    assert z0 == pytest.approx(49.3, abs=0.5)


def test_wider_strip_has_lower_impedance():
    narrow = fit_line3.single_line(2e-6, 3e-6, 2e-6, 3.5)[0]
    wide = fit_line3.single_line(8e-6, 3e-6, 2e-6, 3.5)[0]
    assert wide < narrow


@pytest.mark.parametrize("u, eps_r", [(0.0, 3.5), (-1.0, 3.5), (1.0, 0.5), (float("nan"), 3.5)])
def test_bad_geometry_fails(u, eps_r):
    with pytest.raises(ValueError):
        fit_line3.hammerstad_jensen(u, eps_r)


# LINE OF THE CHANNEL

def test_line_parameters_are_physical():
    p = fit_line3.line_parameters()
    victim = p["Cg"] + 2 * p["Cm"]
    # victim impedance near 50 ohm, and a velocity between c and c / sqrt(eps_r)
    assert np.sqrt(p["L"] / victim) == pytest.approx(50, abs=5)
    index = C_LIGHT * np.sqrt(p["L"] * victim)
    assert 1 < index < np.sqrt(fit_line3.EPS_R)
    assert 0 < p["L13"] < p["Lm"] < p["L"]
    assert 0 < p["Cm"] < p["Cg"]
    assert p["Rdc"] == pytest.approx(1.72e-8 / (5.4e-6 * 2e-6), rel=1e-9)


# SKIN EFFECT

def test_internal_impedance_at_dc_is_rdc():
    z = fit_line3.internal_impedance(np.array([1.0]), 1000.0)
    assert z.real[0] == pytest.approx(1000.0, rel=1e-6)
    assert abs(z.imag[0]) < 1e-3


def test_skin_resistance_doubles_over_four_times_the_frequency(monkeypatch):
    # far above the corner R follows sqrt(f); roughness is held off
    monkeypatch.setattr(fit_line3, "ROUGHNESS", 0.0)
    z = fit_line3.internal_impedance(np.array([5e10, 2e11]), 1000.0)
    assert z.real[1] / z.real[0] == pytest.approx(2.0, rel=0.01)
    assert z.imag[0] == pytest.approx(z.real[0], rel=0.02)


@pytest.mark.parametrize("freq, rdc", [(0.0, 1000.0), (-1e9, 1000.0), (1e9, 0.0), (float("nan"), 1000.0)])
def test_bad_skin_input_fails(freq, rdc):
    with pytest.raises(ValueError):
        fit_line3.internal_impedance(np.array([freq]), rdc)


def test_skin_fit_meets_its_target():
    p = fit_line3.line_parameters()
    r0, skin, error_r, error_x = fit_line3.fit_skin(p["Rdc"])
    assert r0 == pytest.approx(p["Rdc"], rel=0.02)
    assert np.all(skin >= 0)
    assert error_r < fit_line3.MAX_SKIN_ERROR_R
    assert error_x < fit_line3.MAX_SKIN_ERROR_X
    # the fitted ladder at 1 GHz against the target
    omega = 2 * np.pi * 1e9
    ladder = r0 + np.sum(skin * (omega**2 + 1j * omega * fit_line3.SKIN_POLES)
                         / (omega**2 + fit_line3.SKIN_POLES**2))
    target = fit_line3.internal_impedance(np.array([1e9]), p["Rdc"])[0]
    assert ladder.real == pytest.approx(target.real, rel=0.05)


# DIELECTRIC LOSS

def test_dielectric_fit_gives_the_loss_tangent():
    tand = 0.0126
    c_inf, weights, error = fit_line3.fit_dielectric(tand)
    assert error < fit_line3.MAX_DIEL_ERROR
    omega = 2 * np.pi * 1e9
    poles = fit_line3.DIEL_POLES
    conductance = np.sum(weights * poles * omega**2 / (omega**2 + poles**2))
    assert conductance / omega == pytest.approx(tand, rel=0.05)
    # the branches add no capacitance at the reference frequency
    capacitance = c_inf + np.sum(weights * poles**2 / (omega**2 + poles**2))
    assert capacitance == pytest.approx(1.0, abs=1e-9)


# FIT CHECK AND NETLIST

def test_check_fit_passes_a_good_fit():
    fit_line3.check_fit(0.02, 0.05, 0.02)


@pytest.mark.parametrize("errors", [(0.06, 0.05, 0.02), (0.02, 0.2, 0.02), (0.02, 0.05, 0.1),
                                    (float("nan"), 0.05, 0.02)])
def test_check_fit_rejects_a_poor_fit(errors):
    with pytest.raises(ValueError):
        fit_line3.check_fit(*errors)


def test_value_rejects_non_finite():
    assert fit_line3.value(1.23456e-12) == "1.235e-12"
    for bad in (float("nan"), float("inf")):
        with pytest.raises(ValueError):
            fit_line3.value(bad)


def test_netlist_reproduces_committed_line():
    p = fit_line3.line_parameters()
    r0, skin, _, _ = fit_line3.fit_skin(p["Rdc"])
    c_inf, diel, _ = fit_line3.fit_dielectric(p["tand_eff"])
    text = fit_line3.netlist(p, r0, skin, c_inf, diel)
    assert text == (ROOT / "bench" / "line3.sp").read_text()


def test_netlist_with_garbled_parameter_fails():
    p = dict(fit_line3.line_parameters(), Cm=float("nan"))
    r0, skin, _, _ = fit_line3.fit_skin(p["Rdc"])
    c_inf, diel, _ = fit_line3.fit_dielectric(p["tand_eff"])
    with pytest.raises(ValueError):
        fit_line3.netlist(p, r0, skin, c_inf, diel)
