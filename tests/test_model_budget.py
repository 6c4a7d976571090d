import numpy as np
import pytest

from model import budget as budgets
from model.io import InputError


def hand_model():
    """Tables of one corner whose every term is worked out by hand below."""
    t = np.arange(500.0)
    raw = 0.2 - 0.001 * np.abs(t - 250)
    inner = 0.19 - 0.001 * np.abs(t - 250)
    offsets = np.full((4, 64), 0.005)
    for k, (code, volts) in enumerate(zip([30, 31, 32, 33], [0.001, -0.003, 0.002, 0.0005])):
        offsets[k, code] = volts
    trims = np.arange(256) - 128.0

    # slicer 0 every 50 ps round the period, one setting missing, so the largest gap is 100 ps
    phases = []
    for k in range(40):
        if k == 10:
            continue
        first = (250.0 + 50 * k) % 2000
        phases.append((1, 40 + k, 0, 500.0, [first, first + 500, first + 1000, first + 1500]))
    phases[0] = (1, 40, 0, 500.0, [250.0, 755.0, 1253.5, 1748.0])
    phases.append((2, 3, 1, 470.0, [750.0, 0.0, 0.0, 0.0]))
    params = {"sensitivity_uv": 2000, "aperture_ps": 100.0, "sampling_centroid_ps": 80.0, "sampling_area": 0.9}
    return {"eye": (t, inner), "eye_raw": (t, raw), "offsets": offsets, "trims": trims, "phases": phases,
            "params": params}


def hand_codes():
    codes = {"phase_sel": 1, "detune": 40, "coarse": 1}
    codes.update({f"trim{k}": 30 + k for k in range(4)})
    codes.update({f"clk_trim{k}": code for k, code in enumerate([128, 120, 128, 130])})
    return codes


def hand_transfer(delay=3e-9):
    """A ring with one pole at 0.5 a 2 ns period, behind a fixed delay."""
    n = np.arange(60)
    return {"times": delay + 2e-9 * n, "response": 1 - 0.5 ** (n + 1), "tracking_hz": 80e6,
            "delay_s": delay, "group_delay_s": delay + 2e-9, "settled": 1.0, "settle_s": delay + 12e-9,
            "sine_hz": 20e6, "sine_gain": 0.9, "step_gain": 0.94, "sine_error": 0.01, "duty_ps": 5.0}


def test_budget_by_hand():
    figures, terms, width = budgets.horizontal(hand_model(), hand_codes(), hand_transfer())
    figures = dict(figures)

    # decision level 2 (3 mV worst offset + 2 mV), so the raw eye is open 2 (200 - 10) ps
    # and the weighted one 2 (190 - 10) ps
    assert figures["opening_ui"] == pytest.approx(380 / 500)
    assert terms["aperture_ui"] == pytest.approx(20 / 500)
    assert figures["eye_centre_ps"] == pytest.approx(250.0)

    # 2 Q sigma at 1e-12
    assert terms["rj_ui"] == pytest.approx(0.281379, abs=1e-6)

    # H = 0.5 / (1 - 0.5 exp(-j w 2 ns)) = 0.91627 - 0.22093j once the 3 ns are
    # taken out; 0.2 |1 - H exp(-j w 2.5 ns)| at 5 UI, and at the lane's own 3 ns
    # 0.2 |1 - H exp(-j w 3 ns)|; with the 3 ns added instead, 0.2360
    assert terms["correlated_ui"] == pytest.approx(0.106217, abs=1e-5)
    assert figures["correlated_own_ui"] == pytest.approx(0.117841, abs=1e-5)
    assert figures["mismatch_ui"] == pytest.approx(6.0)

    # the 100 ps gap, halved
    assert terms["half_step_ui"] == pytest.approx(0.1)

    # errors 0, -3, 3.5 and 0 ps; the worst moves one edge of the eye by 3.5 ps and, centred, both
    assert figures["skew_ps"] == pytest.approx(3.5)
    assert terms["skew_ui"] == pytest.approx(0.014)

    assert terms["duty_ui"] == pytest.approx(0.01)

    # 0.76 - (0.281379 + 0.106217 + 0.1 + 0.014 + 0.01 + 0.04)
    assert width == pytest.approx(0.208404, abs=1e-5)
    assert figures["width_ui"] == width
    assert figures["width_own_ui"] == pytest.approx(0.196779, abs=1e-5)
    assert figures["width_without_step_ui"] == pytest.approx(0.308404, abs=1e-5)
    assert figures["tracking_mhz"] == pytest.approx(80.0)
    assert figures["sine_check_pct"] == pytest.approx(1.0)


@pytest.mark.parametrize("delay, own", [(3e-9, 0.117841), (1e-9, 0.070894)])
def test_own_delay_moves_only_the_correlated_term(delay, own):
    figures = dict(budgets.horizontal(hand_model(), hand_codes(), hand_transfer(delay))[0])
    assert figures["correlated_ui"] == pytest.approx(0.106217, abs=1e-5)
    assert figures["correlated_own_ui"] == pytest.approx(own, abs=1e-5)
    assert figures["width_ui"] - figures["width_own_ui"] == pytest.approx(own - 0.106217, abs=1e-5)


def test_budget_unlocked_code():
    codes = hand_codes()
    codes["phase_sel"], codes["detune"] = 2, 3
    with pytest.raises(InputError):
        budgets.horizontal(hand_model(), codes, hand_transfer())
