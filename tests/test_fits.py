"""Block fits on signals with known answers"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fits  # noqa: E402

VDD = 1.2


def write_columns(path, time, columns):
    """A wrdata file: time and value for each vector."""
    data = np.column_stack([item for column in columns for item in (time, column)])
    np.savetxt(path, data)


def pump_run(path, kpd, gm, duty, crossing=0.3, step=2e-12):
    """Sampler and pump waveforms of the beat run with a sine detector and a linear pump."""
    f_source = fits.F_VCO + fits.F_REF / fits.BEAT
    periods = fits.BEAT + fits.SETTLE_PERIODS + 1
    time = np.arange(0, fits.FIRST_EDGE + periods * fits.T_REF, step)
    since = (time - fits.FIRST_EDGE) % fits.T_REF
    index = np.floor((time - fits.FIRST_EDGE) / fits.T_REF)
    clock = np.where((time >= fits.FIRST_EDGE) & (since < fits.T_REF / 2), VDD, 0.0)
    enable = np.where((time >= fits.FIRST_EDGE) & (since >= 20e-12) & (since < duty * fits.T_REF + 20e-12), VDD, 0.0)
    edge = fits.FIRST_EDGE + np.maximum(index, 0) * fits.T_REF + 10e-12
    held = kpd * np.sin(2 * np.pi * (crossing - f_source * edge))
    current = np.where(enable > 0, gm * held, 0.0)
    write_columns(path, time, [0.6 + held / 2, 0.6 - held / 2, clock, enable, current,
                               0.5 + 0.45 * np.sin(2 * np.pi * f_source * time), 0.5 - 0.45 * np.sin(2 * np.pi * f_source * time)])
    return f_source


@pytest.mark.parametrize("gm", [6e-6, 3e-6, -6e-6, 0.0])
def test_pump_fit_recovers_gain_sign_and_duty(tmp_path, gm):
    print(f"sampler and pump with K_PD 0.7 V/rad and gm {gm * 1e6} uS")
    f_source = pump_run(tmp_path / "pump.dat", 0.7, gm, 0.52)
    found = fits.pump_fit(tmp_path / "pump.dat", VDD, f_source)
    assert found["kpd_v_rad"] == pytest.approx(0.7, rel=0.01)
    assert found["gm_s"] == pytest.approx(gm, rel=0.01, abs=1e-9)
    assert found["duty"] == pytest.approx(0.52, abs=0.002)
    if gm <= 0:
        assert found["pump_linear_v"] == 0.0
    index = np.argmin(np.abs(np.array(found["pd_error_rad"]) - 0.5))
    assert found["pd_vs_v"][index] == pytest.approx(0.7 * math.sin(found["pd_error_rad"][index]), abs=0.01)


def test_pump_fit_of_a_detector_at_half_swing(tmp_path):
    print("sampler at half the swing")
    f_source = pump_run(tmp_path / "pump.dat", 0.35, 6e-6, 0.5)
    assert fits.pump_fit(tmp_path / "pump.dat", VDD, f_source)["kpd_v_rad"] == pytest.approx(0.35, rel=0.01)


def test_pump_fit_fails_on_a_short_or_garbled_run(tmp_path):
    print("pump run cut short, then garbled")
    f_source = pump_run(tmp_path / "pump.dat", 0.7, 6e-6, 0.5)
    data = np.loadtxt(tmp_path / "pump.dat")
    np.savetxt(tmp_path / "short.dat", data[: len(data) // 2])
    with pytest.raises(fits.FitError):
        fits.pump_fit(tmp_path / "short.dat", VDD, f_source)
    (tmp_path / "bad.dat").write_text("0 0.6 0 0.6\nnot numbers\n")
    with pytest.raises(fits.measure.MeasureError):
        fits.pump_fit(tmp_path / "bad.dat", VDD, f_source)


def test_linear_range_of_a_saturating_pump_takes_the_shorter_side():
    print("tanh pump, softer on one side, in both orders")
    held = np.linspace(-0.6, 0.6, 121)
    gm = 6e-6

    def solve(v0):
        x = 0.563
        return x * v0

    for soft, hard in ((0.5, 0.8), (0.8, 0.5)):
        v0 = np.where(held > 0, soft, hard)
        current = gm * v0 * np.tanh(held / v0)
        found = fits.linear_range(held, current, gm, 0.0)
        assert found == pytest.approx(solve(min(soft, hard)), abs=0.011)


def test_filter_fit_recovers_the_network():
    print("filter and varactor admittances with known parts")
    f = np.logspace(4, 9, 201)
    s = 2j * np.pi * f
    r, c1, c2, c_var, r_var = 5e3, 32e-12, 2e-12, 0.4e-12, 8e3
    filter_admittance = 1 / (r + 1 / (s * c1)) + s * c2
    varactor = s * c_var / (1 + s * r_var * c_var)
    found = fits.filter_fit(f, filter_admittance, varactor)
    assert found["r_ohm"] == pytest.approx(r, rel=0.01)
    assert found["c1_f"] == pytest.approx(c1, rel=0.01)
    assert found["c2_filter_f"] == pytest.approx(c2, rel=0.01)
    assert found["c_var_f"] == pytest.approx(c_var, rel=0.01)
    assert found["tuning_pole_hz"] == pytest.approx(1 / (2 * np.pi * r_var * c_var), rel=0.01)
    with pytest.raises(fits.FitError):
        fits.filter_fit(f, filter_admittance, -varactor)


def test_lock_band_is_the_nearest_to_the_target():
    print("band table with 6 GHz between two codes, nearer the upper one")
    table = [5.7e9 + 60e6 * code for code in range(16)]
    assert fits.lock_band(table) == 5
    table[5] = 6.031e9
    table[4] = 5.975e9
    assert fits.lock_band(table) == 4


def vco_points(freqs, amplitude=0.9):
    return [{"f_hz": f, "amplitude_v": amplitude, "common_v": 0.5, "current_a": 2.6e-3} for f in freqs]


def trim_points(top_hz, dead=()):
    """Search-band points by tail code, 10 MHz and 0.05 V a code, with dead codes at 0 Hz."""
    points = {}
    for tail in fits.TAILS:
        alive = tail not in dead
        points[tail] = {"f_hz": top_hz + 10e6 * (7 - tail) if alive else 0.0, "amplitude_v": 0.45 + 0.05 * tail if alive else 0.01,
                        "common_v": 0.5, "current_a": 2.6e-3}
    return points


def test_vco_fit_gains_and_pushing():
    print("oscillator table with a gain that rises with vctrl")
    def tuning(v):
        return 6.0e9 + 400e6 * (v - 0.5) + 100e6 * (v - 0.5) ** 2

    table = 5.8e9 + 60e6 * np.arange(16)
    band = int(np.argmin(np.abs(table - 6e9)))
    freqs = [tuning(v) for v in fits.TUNES]
    push = vco_points([tuning(fits.TAIL_TUNE) + 0.15e9 * fits.PUSH_V])[0]
    preset = vco_points([tuning(0.5)])[0]
    found = fits.vco_fit(table, band, 3, preset, vco_points(freqs), trim_points(table[band], dead=(0,)), push)
    assert found["vctrl_lock_v"] == pytest.approx(0.5, abs=0.005)
    assert found["kvco_low_hz_v"] == pytest.approx((tuning(0.4) - tuning(0.3)) / 0.1, rel=1e-6)
    assert found["kvco_high_hz_v"] == pytest.approx((tuning(0.7) - tuning(0.6)) / 0.1, rel=1e-6)
    assert found["kvco_low_hz_v"] < found["kvco_hz_v"] < found["kvco_high_hz_v"]
    assert found["pushing_hz_v"] == pytest.approx(0.15e9, rel=1e-6)
    assert found["tail_shift_hz"][1] - found["tail_shift_hz"][7] == pytest.approx(0.06e9, rel=1e-6)
    assert found["tail_shift_hz"][0] is None
    assert found["tail_amplitude_v"][7] > found["tail_amplitude_v"][1]
    assert (found["lock_band"], found["lock_tail"], found["search_tail"]) == (band, 3, 7)


def test_vco_fit_fails_on_a_falling_or_short_tuning_curve():
    print("oscillator that falls with vctrl, then one that misses the target")
    table = np.full(16, 6.0e9)
    falling = vco_points(6.0e9 - 400e6 * (np.array(fits.TUNES) - 0.5))
    with pytest.raises(fits.FitError):
        fits.vco_fit(table, 8, 4, vco_points([6e9])[0], falling, trim_points(6e9), falling[0])
    short = vco_points(6.3e9 + 400e6 * (np.array(fits.TUNES) - 0.5))
    with pytest.raises(fits.FitError):
        fits.vco_fit(table, 8, 4, vco_points([6.3e9])[0], short, trim_points(6.3e9), short[0])


def test_vco_point_tells_a_dead_code(tmp_path):
    print("a swing that decays to 20 mV is dead, an error unless dead codes are allowed")
    time = np.linspace(0, fits.VCO_STOP, 4001)
    swing = 0.02 * np.sin(2 * np.pi * 6e9 * time)
    write_columns(tmp_path / "point0.dat", time, [0.5 + swing / 2, 0.5 - swing / 2, np.full_like(time, -2e-3)])
    with pytest.raises(fits.FitError):
        fits.vco_point(tmp_path / "point0.dat")
    found = fits.vco_point(tmp_path / "point0.dat", allow_dead=True)
    assert found["f_hz"] == 0.0
    assert found["amplitude_v"] == pytest.approx(0.02, rel=0.05)


def test_start_fit_reads_the_envelope(tmp_path):
    print("a swing growing from 3 mV with a 1 ns time constant to 0.8 V: half way at about 5.6 ns")
    time = np.arange(0, fits.START_STOP, 1 / (6e9 * 20))
    envelope = 0.8 / (1 + (0.8 / 0.003 - 1) * np.exp(-time / 1e-9))
    swing = envelope * np.sin(2 * np.pi * 6e9 * time)
    write_columns(tmp_path / "start.dat", time, [0.5 + swing / 2, 0.5 - swing / 2])
    expected = 1e-9 * math.log(0.8 / 0.003 - 1)
    assert fits.start_fit(tmp_path / "start.dat")["vco_start_ns"] == pytest.approx(expected * 1e9, abs=0.2)
    write_columns(tmp_path / "dead.dat", time, [0.5 + 0.001 * np.sin(2 * np.pi * 6e9 * time), np.full_like(time, 0.5)])
    with pytest.raises(fits.FitError):
        fits.start_fit(tmp_path / "dead.dat")


def test_reset_fit_reads_the_pulse_width(tmp_path):
    print("UP and DN high for 210 ps at the second zero-skew edge")
    edges = [1e-9, 6e-9]
    time = np.arange(0, 10e-9, 1e-12)
    pulse = np.zeros_like(time)
    for edge in edges:
        pulse[(time >= edge + 50e-12) & (time < edge + 260e-12)] = VDD
    write_columns(tmp_path / "pulses.dat", time, [pulse, pulse])
    assert fits.reset_fit(tmp_path / "pulses.dat", VDD, edges)["pfd_reset_ns"] == pytest.approx(0.21, abs=0.003)
    write_columns(tmp_path / "stuck.dat", time, [np.where(time > 6e-9, VDD, 0.0), pulse])
    with pytest.raises(fits.FitError):
        fits.reset_fit(tmp_path / "stuck.dat", VDD, edges)


def test_near_window_from_flags():
    print("near set within 0.25 ns late and 0.35 ns early, in both orders")
    skews = [0.0, -0.2, 0.2, -0.3, 0.3, -0.4, 0.4]
    flags = [True, True, True, True, False, False, False]
    assert fits.window_edge(skews, flags, +1) == pytest.approx(0.25)
    assert fits.window_edge(skews, flags, -1) == pytest.approx(0.35)
    mirrored = [True, True, True, False, True, False, False]
    assert fits.window_edge(skews, mirrored, -1) == pytest.approx(0.25)
    with pytest.raises(fits.FitError):
        fits.window_edge(skews, [True, False, True, True, False, False, False], -1)
    with pytest.raises(fits.FitError):
        fits.window_edge(skews, [False] * 7, +1)


def test_ldo_fit_reads_ready_and_settling(tmp_path):
    print("regulator rising with a 0.3 us time constant, ldo_ok at 1.5 us")
    time = np.linspace(0, fits.LDO_RUN, 2501)
    after = np.maximum(time - fits.LDO_ENABLE, 0)
    out = 1.0 * (1 - np.exp(-after / 0.3e-6))
    ok = np.where(time > fits.LDO_ENABLE + 1.5e-6, VDD, 0.0)
    write_columns(tmp_path / "ldo.dat", time, [out, ok])
    found = fits.ldo_fit(tmp_path / "ldo.dat", VDD)
    assert found["ldo_ok_us"] == pytest.approx(1.5, abs=0.01)
    assert found["ldo_settle_us"] == pytest.approx(0.3 * math.log(1000), abs=0.01)
    write_columns(tmp_path / "never.dat", time, [out, np.zeros_like(time)])
    with pytest.raises(fits.FitError):
        fits.ldo_fit(tmp_path / "never.dat", VDD)


def test_peak_fit_reads_the_ramp(tmp_path):
    print("amp_ok rising where the ramp passes 0.4 V")
    rate = math.log(fits.PEAK_RANGE[1] / fits.PEAK_RANGE[0]) / fits.PEAK_RAMP
    time = np.linspace(0, fits.PEAK_RAMP, 4001)
    level = fits.PEAK_RANGE[0] * np.exp(rate * time)
    write_columns(tmp_path / "rise.dat", time, [np.where(level > 0.4, VDD, 0.0)])
    assert fits.peak_fit(tmp_path / "rise.dat", VDD, rate)["peakdet_threshold_v"] == pytest.approx(0.4, rel=0.01)
    write_columns(tmp_path / "dead.dat", time, [np.zeros_like(time)])
    with pytest.raises(fits.FitError):
        fits.peak_fit(tmp_path / "dead.dat", VDD, rate)


def test_saved_fits_must_be_readable(tmp_path):
    print("missing and garbled fit files")
    with pytest.raises(fits.FitError):
        fits.load(tmp_path / "params.json")
    (tmp_path / "params.json").write_text('{"kvco_hz_v": 4.2e8,')
    with pytest.raises(fits.FitError):
        fits.load(tmp_path / "params.json")
    fits.save({"kvco_hz_v": 4.2e8}, tmp_path / "params.json")
    assert fits.load(tmp_path / "params.json") == {"kvco_hz_v": 4.2e8}


def test_duty_fit_reads_each_period(tmp_path):
    print("pump enable high for 50 %, 45 % and then 55 % of a period, 30 ps late")
    time = np.arange(0, fits.FIRST_EDGE + (len(fits.DUTIES) + 1) * fits.T_REF + 0.5e-9, 1e-12)
    enable = np.zeros_like(time)
    for index, duty in enumerate((0.5,) + fits.DUTIES):
        start = fits.FIRST_EDGE + index * fits.T_REF + 30e-12
        enable[(time >= start) & (time < start + duty * fits.T_REF)] = VDD
    write_columns(tmp_path / "duty.dat", time, [enable])
    found = fits.duty_fit(tmp_path / "duty.dat", VDD)
    assert found["duty_low_shift"] == pytest.approx(-0.05, abs=0.002)
    assert found["duty_high_shift"] == pytest.approx(0.05, abs=0.002)
    write_columns(tmp_path / "stuck.dat", time, [np.full_like(time, VDD)])
    with pytest.raises(fits.FitError):
        fits.duty_fit(tmp_path / "stuck.dat", VDD)


def test_nodesets_come_from_the_written_operating_point(tmp_path):
    print("two .ic lines become .nodeset lines; an empty or missing file fails")
    (tmp_path / "op.ic").write_text("* written by wrnodev\n.ic v(vctrl) = 0.5\n.ic v(xvco.tail) = 0.21\n")
    target = fits.nodesets(tmp_path / "op.ic", tmp_path / "nodeset.sp")
    assert target.read_text() == ".nodeset v(vctrl) = 0.5\n.nodeset v(xvco.tail) = 0.21\n"
    (tmp_path / "empty.ic").write_text("* nothing\n")
    with pytest.raises(fits.FitError):
        fits.nodesets(tmp_path / "empty.ic", tmp_path / "other.sp")
    with pytest.raises(fits.FitError):
        fits.nodesets(tmp_path / "missing.ic", tmp_path / "other.sp")


def test_a_session_from_nodesets_drops_only_the_stepping_options(monkeypatch):
    print("the session with nodesets includes them and lets ngspice search from them; without, source stepping stays")
    monkeypatch.setattr(fits.spice, "header", lambda: "* corner header\n")
    monkeypatch.setattr(fits.spice, "netlist", lambda: "* cells\n")
    points = [(8, 7, 0.5, 0.0), (9, 7, 0.5, 0.0)]
    plain = fits.vco_deck(points, VDD)
    started = fits.vco_deck(points, VDD, "op/nodeset.sp")
    assert "gminsteps=0 noopiter" in plain and ".include op/nodeset.sp" not in plain
    assert "gminsteps=0" not in started and "noopiter" not in started and ".include op/nodeset.sp" in started
    assert started.count("tran ") == plain.count("tran ") == 2
