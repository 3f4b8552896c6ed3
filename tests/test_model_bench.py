"""Model bench's hand-over to the cold-start model"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fitted():
    return {
        "band_hz": [5.6e9 + 60e6 * code for code in range(16)], "tail_shift_hz": [-40e6 + 10e6 * code for code in range(8)],
        "tail_amplitude_v": [0.3 + 0.05 * code for code in range(8)], "kvco_hz_v": 4.1e8, "preset_v": 0.5,
        "pushing_hz_v": -1.1e9, "peakdet_threshold_v": 0.42, "ldo_ok_us": 1.3, "vddvco_v": 1.0, "near_window_ns": 0.35,
        "fll_up_a": 280e-6, "fll_dn_a": -270e-6, "kpd_v_rad": 0.7, "gm_s": 6e-6, "pump_linear_v": 0.32,
        "r_ohm": 5e3, "c1_f": 32e-12, "c2_f": 2e-12, "f_ref_hz": 200e6,
    }


def test_cold_start_inputs_convert_units_and_codes():
    print("fits at tail code 4 handed over at tail code 7, amplitudes peak to peak")
    found = bench().cold_start_inputs(fitted())
    assert found["band_hz"][0] == pytest.approx(5.6e9 + 30e6)
    assert found["tail_hz"] == pytest.approx(10e6)
    assert found["amp_code0_v"] == pytest.approx(0.6)
    assert found["amp_per_code_v"] == pytest.approx(0.1)
    assert found["amp_ok_v"] == pytest.approx(0.84)
    assert found["ldo_ready_s"] == pytest.approx(1.3e-6)
    assert found["near_window_s"] == pytest.approx(0.35e-9)
    assert found["fllcp_a"] == pytest.approx(275e-6)
    assert found["fllcp_mismatch"] == pytest.approx(10 / 275)


def test_cold_start_inputs_need_every_fit():
    print("a fit left out")
    params = fitted()
    del params["peakdet_threshold_v"]
    with pytest.raises(KeyError):
        bench().cold_start_inputs(params)
