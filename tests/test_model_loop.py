"""Loop model against hand-computed loops"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import loop  # noqa: E402

# A continuous second-order loop: no C2, no tuning pole, the reference far above the crossover and
# the pump on for the whole period, so L(s) = a (1 + s tau) / s^2 with a = K_PD Gm 2 pi K_VCO / C1.
R, C1, GM, KPD = 1e3, 1e-9, 1e-3, 1.0
TAU = R * C1
FC = 1e6


def second_order(fc=FC):
    wc = 2 * math.pi * fc
    a = wc ** 2 / math.sqrt(1 + (wc * TAU) ** 2)
    kvco = a * C1 / (KPD * GM * 2 * math.pi)
    return {"kvco_hz_v": kvco, "kpd_v_rad": KPD, "gm_s": GM, "r_ohm": R, "c1_f": C1, "c2_f": 0.0,
            "f_ref_hz": 1e13, "f_vco_hz": 6e9, "duty": 1.0, "tuning_pole_hz": 1e13}


def crossing(a):
    """Unity-gain angular frequency of a (1 + s tau) / s^2: w^4 = a^2 (1 + w^2 tau^2)."""
    return math.sqrt((a ** 2 * TAU ** 2 + math.sqrt(a ** 4 * TAU ** 4 + 4 * a ** 2)) / 2)


def planned():
    """The plan's loop: 4.2 MHz class crossover with the sampling, the pulse and a tuning pole."""
    return {"kvco_hz_v": 420e6, "kpd_v_rad": 0.7, "gm_s": 6.1e-6, "r_ohm": 5e3, "c1_f": 32e-12, "c2_f": 2e-12,
            "f_ref_hz": 200e6, "f_vco_hz": 6e9, "duty": 0.5, "tuning_pole_hz": 58e6}


def test_second_order_crossover_and_margin():
    print("second-order loop: 1 MHz crossover, margin atan(2 pi fc tau)")
    fc, margin = loop.crossover(second_order())
    assert fc == pytest.approx(FC, rel=1e-3)
    assert margin == pytest.approx(math.degrees(math.atan(2 * math.pi * FC * TAU)), abs=0.05)


def test_half_gain_moves_crossover_by_the_exact_factor():
    print("second-order loop at half the pump's gm")
    params = second_order()
    a = (2 * math.pi * FC) ** 2 / math.sqrt(1 + (2 * math.pi * FC * TAU) ** 2)
    fc, _ = loop.crossover(dict(params, gm_s=GM / 2))
    assert fc == pytest.approx(crossing(a / 2) / (2 * math.pi), rel=1e-3)
    assert fc / FC == pytest.approx(0.5167, abs=0.001)


def test_dead_pump_has_no_crossover():
    print("dead pump")
    with pytest.raises(loop.LoopError, match="no unity-gain crossing"):
        loop.crossover(dict(planned(), gm_s=0.0))


def test_inverted_pump_has_negative_margin():
    print("inverted pump")
    _, margin = loop.crossover(dict(planned(), gm_s=-planned()["gm_s"]))
    assert margin < 0
    _, margin = loop.crossover(dict(second_order(), gm_s=-GM))
    assert margin < 0


def test_plan_loop_and_sampling_delay():
    print("the plan's loop with its sampled pump")
    fc, margin = loop.crossover(planned())
    assert 3.5e6 < fc < 5e6
    assert 50 < margin < 62

    # Without sampling and pulse the margin is larger by roughly the pulse centre's delay at crossover.
    continuous = dict(planned(), f_ref_hz=1e13, duty=1.0)
    continuous["gm_s"] = planned()["gm_s"] * planned()["duty"]
    fc_c, margin_c = loop.crossover(continuous)
    assert fc_c == pytest.approx(fc, rel=0.05)
    delay = 360 * fc * planned()["duty"] / planned()["f_ref_hz"] / 2
    assert margin_c - margin == pytest.approx(delay, abs=1.5)


def test_open_loop_matches_the_continuous_path_at_low_frequency():
    print("sampled loop against K_PD Gm duty Z K_VCO/s at 10 kHz")
    params = planned()
    f = 1e4
    s = 2j * math.pi * f
    z = (1 + s * 5e3 * 32e-12) / (s * 34e-12 + s * s * 5e3 * 32e-12 * 2e-12)
    expected = 0.7 * 6.1e-6 * 0.5 * z * 2 * math.pi * 420e6 / s
    assert loop.open_loop(params, f)[0] == pytest.approx(expected, rel=1e-3)


def test_step_response_agrees_with_the_open_loop():
    print("discrete step response against 1/(1+L) from the alias sum")
    params = planned()
    cycles = 40
    response = loop.step_response(params, cycles, step_ps=0.01)
    points = 4096
    f = np.arange(points) * params["f_ref_hz"] / points
    gain = loop.open_loop(params, f[1:])
    z_inverse = np.exp(-2j * np.pi * np.arange(1, points) / points)
    spectrum = np.zeros(points, dtype=complex)
    spectrum[1:] = 1 / (1 - z_inverse) / (1 + gain)
    expected = np.fft.ifft(spectrum).real
    assert np.max(np.abs(response - expected[:cycles + 1])) < 2e-3


def test_step_response_of_a_dead_pump_stays():
    print("step response of a dead pump")
    response = loop.step_response(dict(planned(), gm_s=0.0))
    assert np.allclose(response, 1.0)


def test_step_response_uses_the_measured_pump_curve():
    print("a pump saturating at a quarter of its linear current slows the correction")
    params = planned()
    held = np.linspace(-0.8, 0.8, 33)
    linear = params["gm_s"] * held
    saturating = np.clip(linear, -0.25 * params["gm_s"] * 0.26, 0.25 * params["gm_s"] * 0.26)
    fast = loop.step_response(dict(params, pump_vs_v=held.tolist(), pump_i_a=linear.tolist()))
    slow = loop.step_response(dict(params, pump_vs_v=held.tolist(), pump_i_a=saturating.tolist()))
    assert fast[3] < slow[3]
    assert 1 - slow[3] < 0.5 * (1 - fast[3])


@pytest.mark.parametrize("change", [
    {"gm_s": "fast"},
    {"r_ohm": -5e3},
    {"duty": 1.5},
    {"c1_f": float("nan")},
    {"pump_vs_v": [0.0, 0.1], "pump_i_a": [0.0, 1e-7]},
    {"pump_vs_v": [0.0, 0.1, 0.05, 0.2, 0.3], "pump_i_a": [0.0] * 5},
    {"pd_error_rad": [-1.0, 0.0, 1.0, 2.0, 3.0], "pd_vs_v": [0.0] * 5},
])
def test_garbled_parameters_fail(change):
    print(f"garbled parameters: {change}")
    with pytest.raises(loop.LoopError):
        loop.step_response(dict(planned(), **change))


def test_missing_parameter_fails():
    print("missing K_VCO")
    params = planned()
    del params["kvco_hz_v"]
    with pytest.raises(loop.LoopError, match="kvco_hz_v"):
        loop.crossover(params)
