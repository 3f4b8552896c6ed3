"""Tests of the oscillator bench's measurements on made-up waveforms"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import vco  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def step_edges(start, final, tau, step_time=1.5e-9, stop=16e-9, dt=1e-13):
    """Rising edges of an oscillator whose frequency moves from start to final with one pole after step_time."""
    time = np.arange(0, stop, dt)
    late = np.clip(time - step_time, 0, None)
    f = start + (final - start) * (1 - np.exp(-late / tau)) * (time >= step_time)
    phase = np.cumsum(f) * dt
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, time)


def write_wrdata(path, time, columns):
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, data)


# tuning pole

def test_pole_of_a_known_step():
    print("one pole at 58 MHz")
    tau = 1 / (2 * np.pi * 58e6)
    assert vco.tuning_pole(step_edges(6.0e9, 6.04e9, tau), 1.5e-9) == pytest.approx(58e6, rel=0.03)


def test_pole_tells_a_factor_of_two():
    print("one pole at 116 MHz, and one at 29 MHz over a longer run")
    assert vco.tuning_pole(step_edges(6.0e9, 6.04e9, 1 / (2 * np.pi * 116e6)), 1.5e-9) == pytest.approx(116e6, rel=0.03)
    slow = step_edges(6.0e9, 6.04e9, 1 / (2 * np.pi * 29e6), stop=32e-9)
    assert vco.tuning_pole(slow, 1.5e-9) == pytest.approx(29e6, rel=0.03)


def test_pole_rejects_a_frequency_moving_against_the_step():
    print("inverted response")
    with pytest.raises(measure.MeasureError):
        vco.tuning_pole(step_edges(6.04e9, 6.0e9, 2.7e-9), 1.5e-9)


def test_pole_rejects_a_dead_path():
    print("no response")
    with pytest.raises(measure.MeasureError):
        vco.tuning_pole(step_edges(6.0e9, 6.0e9, 2.7e-9), 1.5e-9)


def test_pole_rejects_a_response_that_does_not_settle():
    print("pole at 4 MHz, far slower than the run")
    with pytest.raises(measure.MeasureError):
        vco.tuning_pole(step_edges(6.0e9, 6.04e9, 1 / (2 * np.pi * 4e6)), 1.5e-9)


def test_pole_rejects_too_few_edges():
    with pytest.raises(measure.MeasureError):
        vco.tuning_pole(np.linspace(0, 2e-9, 8), 1.5e-9)


# device voltage

DEVICES = [("xa", ("d1", "g1", "vss", "vss")), ("xb", ("d2", "g2", "s2", "vss"))]


def waves(a_swing, b_swing):
    t = np.linspace(0, 1e-9, 200)
    wave = np.sin(2 * np.pi * 6e9 * t)
    return {"d1": 0.5 + a_swing * wave, "g1": 0.5 - a_swing * wave, "d2": 0.5 + b_swing * wave,
            "g2": np.full_like(t, 0.9), "s2": np.full_like(t, 0.2), "vss": np.zeros_like(t)}


def test_device_voltage_finds_the_worst_pair():
    print("gate to drain of xa reaches 2 x 0.7 V")
    volts, name, pair = vco.device_voltage(DEVICES, waves(0.7, 0.3))
    assert volts == pytest.approx(1.4, abs=0.01)
    assert (name, pair) == ("xa", "dg")


def test_device_voltage_picks_the_worst_in_either_order():
    print("xb has the larger swing, listed first and last")
    first = vco.device_voltage(DEVICES[::-1], waves(0.2, 0.9))
    last = vco.device_voltage(DEVICES, waves(0.2, 0.9))
    assert first[0] == pytest.approx(last[0]) == pytest.approx(1.4, abs=0.01)
    assert first[1] == last[1] == "xb"


def test_device_voltage_fails_on_a_missing_node():
    broken = waves(0.5, 0.5)
    del broken["s2"]
    with pytest.raises(measure.MeasureError):
        vco.device_voltage(DEVICES, broken)


def test_device_voltage_fails_without_devices():
    with pytest.raises(measure.MeasureError):
        vco.device_voltage([], waves(0.5, 0.5))


# core netlist

SMALL_CORE = """* test core
.subckt vco_core vdd gnd op on p n ctl bias nbias b0 b1 b2 b3 t0 t1 t2
xm1 p n tail gnd sg13_lv_nmos w=1u l=0.13u
xm2 n p tail
+ gnd sg13_lv_nmos w=1u l=0.13u
xr tail gnd gnd rppd w=1u l=1u b=0
xm3 p n vdd vdd sg13_lv_pmos w=1u l=0.13u $ comment
.ends
"""


def test_core_devices_maps_ports_and_inner_nodes():
    print("ports take the bench's net names, inner nodes the instance prefix")
    found = dict(vco.core_devices(SMALL_CORE))
    assert set(found) == {"xm1", "xm2", "xm3"}
    assert found["xm1"] == ("lp", "ln", "xvco.tail", "vss")
    assert found["xm2"] == ("ln", "lp", "xvco.tail", "vss")
    assert found["xm3"] == ("lp", "ln", "vddvco", "vddvco")


def test_core_devices_fails_on_a_wrong_port_count():
    with pytest.raises(measure.MeasureError):
        vco.core_devices(SMALL_CORE.replace(" t2\n", "\n", 1))


def test_core_devices_fails_without_the_core():
    with pytest.raises(measure.MeasureError):
        vco.core_devices(SMALL_CORE.replace("vco_core", "nokit_core"))


def test_core_devices_reads_the_project_core():
    print("every MOS device of ip/vco_core.sp")
    found = vco.core_devices((ROOT / "ip" / "vco_core.sp").read_text())
    names = [name for name, _ in found]
    assert len([name for name in names if name.startswith("xmv")]) == 8
    assert len([name for name in names if name.startswith("xsw")]) == 4
    assert {"xmn1", "xmn2", "xmp1", "xmp2"} <= set(names)


# pushing and gain

def test_pushing_keeps_its_sign():
    print("frequency falling with supply reads negative")
    assert vco.pushing((6.01e9, 0.98), (5.99e9, 1.02)) == pytest.approx(-500e6)
    assert vco.pushing((5.99e9, 0.98), (6.01e9, 1.02)) == pytest.approx(500e6)


def test_pushing_does_not_depend_on_the_order():
    assert vco.pushing((5.99e9, 1.02), (6.01e9, 0.98)) == pytest.approx(vco.pushing((6.01e9, 0.98), (5.99e9, 1.02)))


def test_pushing_fails_when_the_supply_did_not_move():
    with pytest.raises(measure.MeasureError):
        vco.pushing((6.0e9, 1.0), (6.01e9, 1.0002))


def test_gains_keep_their_sign_and_halves():
    row = {0.2: 5.90e9, 0.3: 5.94e9, 0.5: 6.02e9, 0.7: 6.12e9, 0.8: 6.15e9}
    whole, low, high = vco.gains(row)
    assert whole == pytest.approx(450e6)
    assert (low, high) == (pytest.approx(400e6), pytest.approx(500e6))
    inverted = {tune: -f for tune, f in row.items()}
    assert vco.gains(inverted)[0] < 0


# frequency of one point

def test_frequency_of_a_steady_tone(tmp_path):
    time = np.arange(0, vco.STOP, 1e-12)
    wave = 0.45 * np.sin(2 * np.pi * 6.1e9 * time)
    write_wrdata(tmp_path / "point0.dat", time, [wave, -wave, np.full_like(time, 2.5e-3)])
    f, amplitude, current = vco.frequency(tmp_path / "point0.dat")
    assert f == pytest.approx(6.1e9, rel=1e-4)
    assert amplitude == pytest.approx(0.9, rel=0.01)
    assert current == pytest.approx(2.5e-3)


def test_frequency_reads_only_the_window_of_the_run(tmp_path):
    print("a full-length point's run is read over its own later window, a short point's over its own")
    time = np.arange(0, vco.FULL_STOP, 1e-12)
    late = vco.FULL_STOP - vco.FULL_WINDOW
    phase = np.where(time < late, 5.0e9 * time, 5.0e9 * late + 6.1e9 * (time - late))
    wave = 0.45 * np.sin(2 * np.pi * phase)
    write_wrdata(tmp_path / "point0.dat", time, [wave, -wave, np.zeros_like(time)])
    f, _, _ = vco.frequency(tmp_path / "point0.dat", *vco.Point(9, 0, 0.3, full=True).span())
    assert f == pytest.approx(6.1e9, rel=1e-4)
    short = time <= vco.STOP
    write_wrdata(tmp_path / "point1.dat", time[short], [wave[short], -wave[short], np.zeros(short.sum())])
    f, _, _ = vco.frequency(tmp_path / "point1.dat", *vco.Point(9, 0, 0.3).span())
    assert abs(f - 6.1e9) > 0.1e9


def test_frequency_fails_on_a_decaying_swing(tmp_path):
    print("a tone dying over the window is no steady oscillation")
    time = np.arange(0, vco.STOP, 1e-12)
    wave = 0.45 * np.exp(-time / 2e-9) * np.sin(2 * np.pi * 6.1e9 * time)
    write_wrdata(tmp_path / "point0.dat", time, [wave, -wave, np.zeros_like(time)])
    with pytest.raises(measure.MeasureError):
        vco.frequency(tmp_path / "point0.dat")


def test_frequency_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "point0.dat").write_text("1 2 3\n4 5\n")
    with pytest.raises(measure.MeasureError):
        vco.frequency(tmp_path / "point0.dat")


# nodesets

def test_nodesets_from_wrnodev(tmp_path):
    (tmp_path / "start.ic").write_text("* header\n.ic v(a) = 0.5\n.ic v(x1.b) = 1\n")
    target = vco.nodesets(tmp_path / "start.ic", tmp_path / "nodeset.sp")
    assert target.read_text() == ".nodeset v(a) = 0.5\n.nodeset v(x1.b) = 1\n"


def test_nodesets_fail_on_an_empty_file(tmp_path):
    (tmp_path / "start.ic").write_text("* header only\n")
    with pytest.raises(measure.MeasureError):
        vco.nodesets(tmp_path / "start.ic", tmp_path / "nodeset.sp")


# detector threshold

def threshold_file(path, rise_at, fall_at, rises=1):
    time = np.linspace(0, 130e-9, 2001)
    amp = np.interp(time, [0, 10e-9, 70e-9, 130e-9], [0.2, 0.2, 0.8, 0.2])
    ok = np.zeros_like(time)
    up = np.nonzero((amp >= rise_at) & (time < 70e-9))[0][0]
    down = np.nonzero((amp <= fall_at) & (time > 70e-9))[0][0]
    ok[up:down] = 1.2
    if rises > 1:
        ok[up + 20:up + 30] = 0.0
    columns = [time, amp, time, ok, time, np.full_like(time, 1.2)]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_threshold_is_the_mean_of_rise_and_fall(tmp_path):
    print("amp_ok rises at 0.45 V and falls at 0.35 V")
    assert vco.threshold(threshold_file(tmp_path / "t.dat", 0.45, 0.35)) == pytest.approx(0.40, abs=0.005)
    assert vco.threshold(threshold_file(tmp_path / "t.dat", 0.65, 0.55)) == pytest.approx(0.60, abs=0.005)


def test_threshold_fails_on_a_chattering_flag(tmp_path):
    with pytest.raises(measure.MeasureError):
        vco.threshold(threshold_file(tmp_path / "t.dat", 0.45, 0.35, rises=2))


def test_threshold_fails_on_a_flag_that_never_rises(tmp_path):
    path = threshold_file(tmp_path / "t.dat", 0.45, 0.35)
    data = np.loadtxt(path)
    data[:, 3] = 0.0
    np.savetxt(path, data)
    with pytest.raises(measure.MeasureError):
        vco.threshold(path)


# run settings

def test_settings_set_each_code_bit_and_vctrl():
    print("band 9 and tail 6 set their own bits high and leave the others low")
    text = vco.settings(9, 6, 0.3, 1.2)
    assert [line for line in text.split("\n") if line.startswith("alter vband")] == [
        "alter vband0 dc = 1.2", "alter vband1 dc = 0", "alter vband2 dc = 0", "alter vband3 dc = 1.2"]
    assert [line for line in text.split("\n") if line.startswith("alter vtail")] == [
        "alter vtail0 dc = 0", "alter vtail1 dc = 1.2", "alter vtail2 dc = 1.2"]
    assert "alter vtune dc = 0.3" in text and "vpush" not in text
    assert "alter vpush dc = -0.02" in vco.settings(9, 6, 0.5, 1.2, -0.02)
