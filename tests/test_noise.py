"""Tests of the noise budget's arithmetic on spectra with known answers"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import noise  # noqa: E402

F_VCO = 6e9
PARAMS = {"kvco_hz_v": 420e6, "kpd_v_rad": 0.5, "gm_s": 9.5e-6, "r_ohm": 5e3, "c1_f": 32e-12, "c2_f": 2e-12,
          "f_ref_hz": 200e6, "f_vco_hz": F_VCO, "duty": 0.5, "tuning_pole_hz": 58e6, "pushing_hz_v": 150e6,
          "vbn_gain_hz_v": 1.2e9, "pgate_gain_hz_v": -0.4e9}


def type2_loop(params, f, scale=1.0):
    """A continuous type-2 loop crossing near 4 MHz, in the 1 + L convention."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    zero = 2 * np.pi * 1e6
    gain = (2 * np.pi * 1.6e6) ** 2
    return scale * gain * (1 + s / zero) / s ** 2


def flat_spectra(f, value=1.0):
    return {name: np.full_like(f, value) for name in noise.SOURCES}


# integration

def test_flat_phase_noise_gives_its_known_jitter():
    print("flat L(f) of -120 dBc/Hz over 10 kHz-100 MHz")
    f = np.logspace(3, 9, 200)
    psd = np.full_like(f, 2 * 10 ** (-120 / 10))
    expected = math.sqrt(2e-12 * (1e8 - 1e4)) / (2 * math.pi * F_VCO) * 1e12
    assert noise.jitter_ps(f, psd, F_VCO) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(0.3751, rel=1e-3)


def test_twice_the_density_gives_root_two_the_jitter():
    f = np.logspace(3, 9, 200)
    psd = 1e-12 / (1 + f / 1e6)
    assert noise.jitter_ps(f, 2 * psd, F_VCO) / noise.jitter_ps(f, psd, F_VCO) == pytest.approx(math.sqrt(2), rel=1e-6)


def test_one_over_f_squared_integrates_exactly():
    f = np.logspace(3, 9, 61)
    psd = 1e-2 / f ** 2
    assert noise.integrate(f, psd, 1e4, 1e8) == pytest.approx(1e-2 * (1e-4 - 1e-8), rel=1e-3)


def test_band_rms_of_a_flat_density():
    f = np.logspace(3, 9, 61)
    assert noise.band_rms(f, np.full_like(f, 30e-9)) == pytest.approx(30e-9, rel=1e-6)


def test_a_band_outside_the_run_fails():
    f = np.logspace(5, 7, 21)
    with pytest.raises(noise.NoiseError):
        noise.jitter_ps(f, np.ones_like(f), F_VCO)


def test_reference_assumption_at_its_stated_points():
    f = np.array([1e3, 1e4, 1e5, 1e6, 1e8])
    dbc = 10 * np.log10(noise.reference_psd(f) / 2)
    assert dbc == pytest.approx([-130, -130, -140, -150, -150], abs=1e-9)


# transfer functions

def test_reference_is_multiplied_by_n_squared_and_sampled_sources_are_not():
    print("in-band: reference scaled by (f_vco/f_ref)^2, hold and refbuf by one")
    f = np.array([1e4])
    out = noise.contributions(PARAMS, f, type2_loop(PARAMS, f), flat_spectra(f))
    assert out["reference"][0] == pytest.approx(900, rel=1e-3)
    assert out["hold"][0] == pytest.approx(1, rel=1e-3)
    assert out["refbuf"][0] == pytest.approx(1, rel=1e-3)


def test_vco_and_supply_are_high_passed_and_reference_low_passed():
    low, high = np.array([1e4]), np.array([5e7])
    spectra_low, spectra_high = flat_spectra(low), flat_spectra(high)
    in_band = noise.contributions(PARAMS, low, type2_loop(PARAMS, low), spectra_low)
    out_band = noise.contributions(PARAMS, high, type2_loop(PARAMS, high), spectra_high)
    assert in_band["vco"][0] < 1e-6 and out_band["vco"][0] == pytest.approx(1, rel=0.05)
    assert out_band["reference"][0] < 0.1 * in_band["reference"][0]
    direct = PARAMS["pushing_hz_v"] ** 2 / 5e7 ** 2
    assert out_band["ldo"][0] == pytest.approx(direct, rel=0.05)
    assert in_band["ldo"][0] < 1e-4 * PARAMS["pushing_hz_v"] ** 2 / 1e4 ** 2


def test_half_the_pushing_gives_a_quarter_of_the_supply_term():
    f = np.logspace(4, 8, 41)
    spectra = flat_spectra(f, 1e-16)
    full = noise.contributions(PARAMS, f, type2_loop(PARAMS, f), spectra)["ldo"]
    half = noise.contributions(dict(PARAMS, pushing_hz_v=75e6), f, type2_loop(PARAMS, f), spectra)["ldo"]
    assert half == pytest.approx(full / 4, rel=1e-9)


def test_gate_bias_terms_follow_their_gains():
    print("vbn and PMOS gate terms: gain squared over f squared, high-passed like the supply")
    f = np.array([5e7])
    out = noise.contributions(PARAMS, f, type2_loop(PARAMS, f), flat_spectra(f, 1e-16))
    assert out["vbn"][0] == pytest.approx(1.2e9 ** 2 * 1e-16 / 5e7 ** 2, rel=0.05)
    assert out["pgate"][0] == pytest.approx(0.4e9 ** 2 * 1e-16 / 5e7 ** 2, rel=0.05)
    halved = noise.contributions(dict(PARAMS, vbn_gain_hz_v=0.6e9), f, type2_loop(PARAMS, f), flat_spectra(f, 1e-16))
    assert halved["vbn"][0] == pytest.approx(out["vbn"][0] / 4, rel=1e-9)
    assert halved["pgate"][0] == pytest.approx(out["pgate"][0], rel=1e-9)


def test_a_missing_gate_gain_fails():
    f = np.array([1e6])
    params = {key: value for key, value in PARAMS.items() if key != "pgate_gain_hz_v"}
    with pytest.raises(KeyError):
        noise.contributions(params, f, type2_loop(params, f), flat_spectra(f))


def test_half_the_loop_gain_lets_more_vco_noise_through():
    f = np.logspace(4, 8, 41)
    spectra = dict(flat_spectra(f), vco=1e-3 / f ** 2)
    full = noise.contributions(PARAMS, f, type2_loop(PARAMS, f), spectra)["vco"]
    half = noise.contributions(PARAMS, f, type2_loop(PARAMS, f, 0.5), spectra)["vco"]
    assert noise.jitter_ps(f, half, F_VCO) > 1.1 * noise.jitter_ps(f, full, F_VCO)
    assert half[0] == pytest.approx(4 * full[0], rel=1e-3)


def test_dead_and_inverted_loops_fail():
    f = noise.FREQUENCIES
    assert noise.loop_gain(PARAMS, f, type2_loop)[0].real < 0
    with pytest.raises(noise.NoiseError, match="no gain"):
        noise.loop_gain(PARAMS, f, lambda params, f: type2_loop(params, f, 0.0))
    with pytest.raises(noise.NoiseError, match="inverted"):
        noise.loop_gain(PARAMS, f, lambda params, f: type2_loop(params, f, -1.0))
    with pytest.raises(noise.NoiseError):
        noise.loop_gain(PARAMS, f, lambda params, f: type2_loop(params, f) * np.nan)


# oscillator sensitivity

def kicked_edges(isf, kicks=16, spacing=6, charge=1e-15, f=F_VCO):
    """Edges of runs kicked by +charge and -charge with a known phase-per-charge function."""
    period = 1 / f
    times = 10.01 * period + np.arange(kicks) * (spacing + 1 / kicks) * period
    edges = np.arange(10 + kicks * (spacing + 1) + spacing) * period
    plus, minus = edges.copy(), edges.copy()
    for centre in times:
        theta = 2 * np.pi * (centre % period) / period
        shift = isf(theta) * charge / (2 * np.pi * f)
        plus[edges > centre] -= shift
        minus[edges > centre] += shift
    return plus, minus, times


def test_sensitivity_recovers_a_known_isf_with_its_sign():
    print("sensitivity of 1e12 cos(theta) + 1e11 rad/C from synthetic edges")
    isf = lambda theta: 1e12 * np.cos(theta) + 1e11  # noqa: E731
    plus, minus, times = kicked_edges(isf)
    gains, phases = noise.sensitivity(plus, minus, times, 1e-15, F_VCO)
    assert gains == pytest.approx(isf(phases), rel=1e-6, abs=1e3)
    assert phases == pytest.approx(2 * np.pi * (0.01 + np.arange(16) / 16), abs=1e-6)
    swapped, _ = noise.sensitivity(minus, plus, times, 1e-15, F_VCO)
    assert swapped == pytest.approx(-gains)


def test_runs_that_drift_apart_fail():
    plus, minus, times = kicked_edges(lambda theta: 1e12 * np.cos(theta))
    minus = minus + np.arange(len(minus)) * 0.01 / F_VCO
    with pytest.raises(noise.NoiseError):
        noise.sensitivity(plus, minus, times, 1e-15, F_VCO)


def test_fourier_fit_through_samples():
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False) + 0.1
    values = 2 * np.cos(phases) - np.sin(2 * phases) + 0.3
    fitted = noise.fourier_fit(phases, values)(np.array([0.0, 1.0]))
    assert fitted == pytest.approx([2.3, 2 * math.cos(1) - math.sin(2) + 0.3], rel=1e-9)


def test_white_noise_through_a_flat_sensitivity():
    f = np.array([1e6])
    gain, white = np.full(8, 2e12), np.full(8, 1e-22)
    expected = (2e12) ** 2 * 1e-22 / (2 * math.pi * 1e6) ** 2
    assert noise.oscillator_psd(f, gain, white, np.zeros((8, 1)))[0] == pytest.approx(expected, rel=1e-12)


def test_flicker_upconverts_only_through_the_mean_sensitivity():
    f = np.array([1e5])
    theta = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    flicker = np.full((64, 1), 1e-20)
    balanced = noise.oscillator_psd(f, 1e12 * np.cos(theta), np.zeros(64), flicker)[0]
    offset = noise.oscillator_psd(f, 1e12 * np.cos(theta) + 1e11, np.zeros(64), flicker)[0]
    assert balanced == pytest.approx(0, abs=1e-30)
    assert offset == pytest.approx((1e11) ** 2 * 1e-20 / (2 * math.pi * 1e5) ** 2, rel=1e-9)


def test_periodic_interpolation_wraps():
    assert noise.periodic(np.array([0.0, 1.0]), 4) == pytest.approx([0, 0.5, 1, 0.5])


def test_pushing_keeps_its_sign():
    period, step = 1 / F_VCO, 0.01
    edges = np.arange(40) * period
    for pushing in (150e6, -150e6):
        pushed = np.arange(40) / (F_VCO + pushing * step)
        assert noise.pushing_from(edges, pushed, F_VCO, window=(0, 1)) == pytest.approx(pushing, rel=1e-3)


# inputs

def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "ldo.dat")


@pytest.mark.parametrize("text", [
    "",
    "1e3 1e-8\n1e4 nan\n1e5 1e-8\n1e6 1e-8\n1e7 1e-8\n",
    "1e3 1e-8 5\n1e4 1e-8 5\n1e5 1e-8 5\n1e6 1e-8 5\n1e7 1e-8 5\n",
    "1e3 1e-8\n1e5 1e-8\n1e4 1e-8\n1e6 1e-8\n1e7 1e-8\n",
    "1e3 -1e-8\n1e4 1e-8\n1e5 1e-8\n1e6 1e-8\n1e7 1e-8\n",
    "1e3 0\n1e4 0\n1e5 0\n1e6 0\n1e7 0\n",
    "1e3 1e-8\n1e4 1e-8\n",
    "frequency onoise\n1e3 1e-8\n",
])
def test_garbled_noise_output_fails(tmp_path, text):
    path = tmp_path / "garbled.dat"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)


def test_a_good_noise_output_reads(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text("".join(f"{f:.6e} {3e-8:.6e}\n" for f in np.logspace(3, 9, 13)))
    f, density = noise.read_spectrum(path)
    assert len(f) == 13 and density == pytest.approx(3e-8)


def test_missing_parameters_fail(tmp_path):
    params = dict(PARAMS)
    params.pop("kpd_v_rad")
    with pytest.raises(noise.NoiseError):
        noise.budget(dict(params, lock_code=9), tmp_path, open_loop=type2_loop, corner_vdd=1.2)
    with pytest.raises(noise.NoiseError):
        noise.budget(PARAMS, tmp_path, open_loop=type2_loop, corner_vdd=1.2)


def test_a_template_value_left_out_fails():
    with pytest.raises(noise.NoiseError, match="no value"):
        noise.fill("isf.sp", vdd=1.2)


@pytest.mark.parametrize("pushing", ["fast", float("nan")])
def test_a_garbled_fitted_pushing_fails(tmp_path, pushing):
    params = dict(PARAMS, lock_band=9, pushing_hz_v=pushing)
    with pytest.raises(noise.NoiseError):
        noise.budget(params, tmp_path, open_loop=type2_loop, corner_vdd=1.2)


# deck pieces

def test_kick_pulses_carry_their_charge():
    points = np.array(noise.kick_source([1e-9, 2e-9], 10e-15).split(), dtype=float).reshape(-1, 2)
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(20e-15, rel=1e-9)
    assert np.all(np.diff(points[:, 0]) > 0)


def test_varactor_nodes_are_read_from_the_core():
    netlist = """.subckt other a b
xmv1 a b a b sg13_lv_nmos rfmode=1
.ends
.subckt vco_core vddvco vss outp outn lp ln vctrl vvar
xrbp0 gp0 vvar vss rppd w=0.5u l=150u b=0
xmvp0 sdp0 gp0 sdp0 vss sg13_lv_nmos w=5u l=0.3u rfmode=1
xrbn0 gn0 vvar vss rppd w=0.5u l=150u b=0
xmvn0 sdn0 gn0 sdn0 vss sg13_lv_nmos w=5u l=0.3u rfmode=1
xmn1 lp ln tail vss sg13_lv_nmos w=116u l=0.13u
.ends vco_core
"""
    assert noise.varactor_nodes(netlist) == (("gp0", "gn0"), ("sdp0", "sdn0"), 2)
    with pytest.raises(noise.NoiseError):
        noise.varactor_nodes(netlist.replace("xrbn0 gn0 vvar", "xrbn0 gn0 other"))
    with pytest.raises(noise.NoiseError):
        noise.varactor_nodes(".subckt vco_core a b\nxmn1 a b 0 0 sg13_lv_nmos\n.ends\n")
    with pytest.raises(noise.NoiseError):
        noise.varactor_nodes(".subckt vco_core a b\nxmv a b a 0 sg13_lv_nmos rfmode=1\n.ends\n")
    with pytest.raises(noise.NoiseError):
        noise.varactor_nodes(".subckt ldo a b\n.ends\n")


def test_bunched_kicks_show_a_wide_gap():
    even = 2 * np.pi * np.arange(16) / 16
    assert noise.widest_gap(even) == pytest.approx(2 * np.pi / 16)
    bunched = np.radians(np.linspace(-20, 52, 16))
    assert noise.widest_gap(bunched) == pytest.approx(np.radians(360 - 72))
    assert noise.widest_gap(bunched) > noise.WIDEST_GAP


# ngspice's own .noise output

def resistor_deck(ac):
    return ("resistor noise\n"
            f"vdd vdd 0 dc 1 {ac}\n"
            "rtop vdd out 1k noisy=0\n"
            "rload out 0 1k\n"
            ".control\nop\n" + noise.analysis("resistor", "v(out)", "1k", "1meg") + "\n.endc\n.end\n")


def test_a_resistor_gives_its_thermal_noise(tmp_path):
    print("1 kohm to ground behind a noiseless 1 kohm: half of sqrt(4kTR)")
    noise.spice.run(tmp_path, "resistor", resistor_deck("ac 1"))
    _, density = noise.read_spectrum(tmp_path / "resistor.dat")
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3) / 2
    assert density == pytest.approx(expected, rel=1e-3)


def test_a_noise_run_without_its_input_fails(tmp_path):
    with pytest.raises(noise.spice.SpiceError):
        noise.spice.run(tmp_path, "resistor", resistor_deck(""))


def test_pushing_pairs_runs_that_start_a_cycle_apart():
    edges = np.arange(40) / F_VCO
    pushed = np.arange(-1, 40) / (F_VCO + 1.5e6)
    assert noise.pushing_from(edges, pushed, F_VCO, window=(1e-9, 6e-9)) == pytest.approx(150e6, rel=1e-3)


def test_the_pushing_run_raises_the_core_supply(monkeypatch):
    monkeypatch.setattr(noise, "preamble", lambda title: title + "\n")
    deck = noise.isf_deck("push", 9, 1.2, F_VCO, push=0.01)
    source = [line.split() for line in deck.splitlines() if line.startswith("vpush")]
    assert source == [["vpush", "vddcore", "vddvco", "dc", "0.01"]]
    assert "xvco vddcore " in deck


def test_kicks_sit_on_the_free_running_edges():
    edges = np.cumsum(np.full(200, 1 / F_VCO) * (1 + 0.01 * np.sin(np.arange(200) / 30)))
    times = noise.kick_times(edges, kicks=20, spacing=6, start=edges[10] + 1e-13)
    index = np.searchsorted(edges, times) - 1
    phases = (times - edges[index]) / (edges[index + 1] - edges[index])
    assert phases == pytest.approx((np.arange(20) + 0.5) / 20, abs=1e-9)
    assert np.all(np.diff(index) == 6)
    with pytest.raises(noise.NoiseError):
        noise.kick_times(edges[:100], kicks=20, spacing=6, start=edges[10])


def test_a_run_off_its_tuning_level_fails():
    noise.check_tuning("free", {"vctrl": np.full(10, 0.515)}, 0.5)
    with pytest.raises(noise.NoiseError, match="vctrl"):
        noise.check_tuning("push", {"vctrl": np.full(10, 0.196)}, 0.5)


def test_vvar_share_counts_the_slices_on_vvar():
    core = (".subckt vco_core a b vvar other\n"
            "xrb1 g1 vvar 0 rppd\nxm1 s1 g1 s1 0 sg13_lv_nmos rfmode=1\n"
            "xrb2 g2 other 0 rppd\nxm2 s2 g2 s2 0 sg13_lv_nmos rfmode=1\n"
            "xrb3 g3 other 0 rppd\nxm3 s3 g3 s3 0 sg13_lv_nmos rfmode=1\n"
            "xrb4 g4 other 0 rppd\nxm4 s4 g4 s4 0 sg13_lv_nmos rfmode=1\n.ends\n")
    assert noise.vvar_share(core) == pytest.approx(0.25)
    assert noise.vvar_share(core.replace("other", "vvar")) == pytest.approx(1.0)
    with pytest.raises(noise.NoiseError):
        noise.vvar_share(".subckt ldo a\n.ends\n")


def test_project_core_pairs_slices_on_one_bias_net():
    netlist = (pathlib.Path(__file__).resolve().parent.parent / "ip" / "vco_core.sp").read_text()
    gates, channels, count = noise.varactor_nodes(netlist)
    assert count == 8
    assert 0 < noise.vvar_share(netlist) < 1
