import numpy as np
import pytest

from jitter_runs import write_jitter_run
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
    return {"times": delay + 2e-9 * n, "response": 1 - 0.5 ** (n + 1), "k": 0.5, "first_share": 1.0,
            "fit_rms": 0.0, "follows": False, "tracking_hz": 55.2e6,
            "delay_s": delay, "group_delay_s": delay + 2e-9, "settled": 1.0, "settle_s": delay + 12e-9,
            "sine_hz": 100e6, "sine_gain": 0.6, "fit_gain": 0.62, "sine_error": 0.01, "sine_step_error": 0.02,
            "duty_ps": 5.0}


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
    assert figures["tracking_mhz"] == pytest.approx(55.2)
    assert figures["follows_each_pulse"] == 0
    assert figures["sine_check_pct"] == pytest.approx(1.0)
    # the own-delay row's clock-to-data delay is the group delay, 5 ns
    assert figures["own_delay_ui"] == pytest.approx(10.0)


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


def test_budget_margin_by_hand(tmp_path):
    # the jitter run of a ring with k = 0.7 (pole 0.3 a 2 ns period) whose odd
    # clock edges sit 3 ps late
    write_jitter_run(tmp_path, alternate=3.0)
    figures = dict(budgets.budget(tmp_path, hand_codes(), hand_model()))

    # decision level 2 (3 + 2) mV, so the raw eye 0.2 - 0.001 |t - 250| V is open 2 x 190 ps
    assert figures["opening_ui"] == pytest.approx(0.76)
    # 2 x 7.0345 x 0.02 UI
    assert figures["rj_ui"] == pytest.approx(0.281379, abs=1e-6)
    # H = 0.7 / (1 - 0.3 exp(-j w 2 ns)) = 0.97592 - 0.10263j at 20 MHz, and
    # 1 - H exp(-j w 2.5 ns) = 0.10356 + 0.39919j, so 0.2 x 0.41240; the
    # edges' own 14 to 20 ps moves shift the samples' times by 1e-4 of that
    assert figures["correlated_ui"] == pytest.approx(0.082480, abs=1e-4)
    # periods of 2003 and 1997 ps move the sampling instant by 3 ps
    assert figures["duty_ps"] == pytest.approx(3.0, abs=0.01)
    assert figures["duty_ui"] == pytest.approx(0.006, abs=2e-5)
    # 2 x 3.5 ps of skew, half of the 100 ps gap, and 10 ps of aperture at each edge
    assert figures["skew_ui"] == pytest.approx(0.014)
    assert figures["half_step_ui"] == pytest.approx(0.1)
    assert figures["aperture_ui"] == pytest.approx(0.04)

    # 0.76 - (0.281379 + 0.082480 + 0.1 + 0.014 + 0.006 + 0.04)
    assert figures["width_ui"] == pytest.approx(0.236141, abs=1e-4)
    # half of the opening without the step, (0.236141 + 0.1) x 500 ps / 2
    assert figures["margin_ps"] == pytest.approx(84.035, abs=0.03)
    # (450 - 250) ps over codes 40 to 44
    assert figures["locked_ps_per_code"] == pytest.approx(50.0)
    assert figures["pulse_k"] == pytest.approx(0.7, abs=1e-4)
    assert figures["tracking_mhz"] == pytest.approx(95.81, abs=0.01)
