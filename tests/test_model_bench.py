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
        "band_hz": [5.6e9 + 60e6 * code for code in range(16)],
        "tail_shift_hz": [None] + [-70e6 + 10e6 * code for code in range(1, 8)],
        "tail_amplitude_v": [0.01] + [0.3 + 0.05 * code for code in range(1, 8)], "kvco_hz_v": 4.1e8, "preset_v": 0.5,
        "pushing_hz_v": -1.1e9, "peakdet_threshold_v": 0.42, "ldo_ok_us": 1.3, "vddvco_v": 1.0, "near_window_ns": 0.35,
        "fll_up_a": 280e-6, "fll_dn_a": -270e-6, "kpd_v_rad": 0.7, "gm_s": 6e-6, "pump_linear_v": 0.32,
        "r_ohm": 5e3, "c1_f": 32e-12, "c2_f": 2e-12, "f_ref_hz": 200e6, "vco_start_ns": 4.5, "pfd_reset_ns": 0.25,
        "pump_leak_a": -70e-12,
    }


def test_cold_start_inputs_convert_units_and_codes():
    print("fits at the search tail handed over as they are, amplitudes peak to peak, a dead code at zero")
    found = bench().cold_start_inputs(fitted())
    assert found["band_hz"][0] == pytest.approx(5.6e9)
    assert found["tail_hz"] == pytest.approx(10e6)
    assert found["amp_tail0_v"] == 0.0
    assert found["amp_tail1_v"] == pytest.approx(0.7)
    assert found["amp_tail7_v"] == pytest.approx(1.3)
    assert found["amp_ok_v"] == pytest.approx(0.84)
    assert found["ldo_ready_s"] == pytest.approx(1.3e-6)
    assert found["near_window_s"] == pytest.approx(0.35e-9)
    assert found["vco_start_s"] == pytest.approx(4.5e-9)
    assert found["pfd_reset_s"] == pytest.approx(0.25e-9)
    assert found["sscp_leak_a"] == pytest.approx(-70e-12)
    assert found["fllcp_a"] == pytest.approx(275e-6)
    assert found["fllcp_mismatch"] == pytest.approx(10 / 275)


def test_parameter_file_reads_back(tmp_path):
    print("a written parameter file parses as the logic bench's plusargs")
    import importlib.util
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    logic = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(logic)
    inputs = bench().cold_start_inputs(fitted())
    bench().write_params(inputs, tmp_path / "tt.params", "test run")
    text = (tmp_path / "tt.params").read_text()
    assert text.startswith("# test run\n")
    arguments = logic.read_params(text)
    assert "+band15_hz=6.500000e+09" in arguments
    assert "+amp_tail0_v=0.000000e+00" in arguments


def test_cold_start_inputs_need_every_fit():
    print("a fit left out")
    params = fitted()
    del params["peakdet_threshold_v"]
    with pytest.raises(KeyError):
        bench().cold_start_inputs(params)
