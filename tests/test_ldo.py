"""Tests of the regulator bench's measurements on signals with known answers"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ldo  # noqa: E402
import measure  # noqa: E402


def clipped_regulator(supply, level=1.0, drop=0.06):
    """Output of a regulator holding level until the supply is drop above it."""
    return np.minimum(level, supply - drop)


# dropout

def test_dropout_of_a_known_regulator():
    supply = np.linspace(1.32, 0.9, 211)
    at_supply, at_output = ldo.dropout(supply, clipped_regulator(supply))
    assert at_output == pytest.approx(0.99)
    assert at_supply - at_output == pytest.approx(0.060, abs=1e-6)


def test_dropout_does_not_depend_on_sweep_order():
    supply = np.linspace(0.9, 1.32, 211)
    down = ldo.dropout(supply[::-1], clipped_regulator(supply[::-1]))
    up = ldo.dropout(supply, clipped_regulator(supply))
    assert up == pytest.approx(down)


def test_twice_the_drop_reads_twice_the_dropout():
    supply = np.linspace(1.32, 0.9, 211)
    narrow = ldo.dropout(supply, clipped_regulator(supply, drop=0.05))
    wide = ldo.dropout(supply, clipped_regulator(supply, drop=0.10))
    assert (wide[0] - wide[1]) == pytest.approx(2 * (narrow[0] - narrow[1]), abs=1e-6)


def test_dropout_fails_without_a_fall_or_with_a_dead_output():
    supply = np.linspace(1.32, 0.9, 211)
    with pytest.raises(measure.MeasureError):
        ldo.dropout(supply, np.full_like(supply, 1.0))
    with pytest.raises(measure.MeasureError):
        ldo.dropout(supply, np.zeros_like(supply))
    with pytest.raises(measure.MeasureError):
        ldo.dropout(supply, -clipped_regulator(supply))


def test_dropout_fails_on_unequal_or_short_sweeps():
    with pytest.raises(measure.MeasureError):
        ldo.dropout([1.2, 1.1, 1.0], [1.0, 1.0])
    with pytest.raises(measure.MeasureError):
        ldo.dropout([1.2], [1.0])


# supply rejection

def test_rejection_of_a_known_gain():
    frequency = np.logspace(5, 8, 61)
    gain = np.full_like(frequency, 0.01)
    assert ldo.rejection_db(frequency, gain, 0 * gain, 1e6) == pytest.approx(40.0)


def test_rejection_keeps_its_sign():
    frequency = np.logspace(5, 8, 61)
    follows = np.ones_like(frequency)
    assert ldo.rejection_db(frequency, follows, 0 * follows, 1e6) == pytest.approx(0.0)
    assert ldo.rejection_db(frequency, 0 * follows, 10 * follows, 1e6) == pytest.approx(-20.0)


def test_rejection_is_read_on_a_log_scale():
    frequency = np.array([0.5e6, 2e6])
    gain = np.array([0.005, 0.02])
    assert ldo.rejection_db(frequency, gain, 0 * gain, 1e6) == pytest.approx(40.0, abs=1e-9)


def test_rejection_fails_outside_the_analysis_or_without_ripple():
    frequency = np.logspace(5, 8, 61)
    gain = np.full_like(frequency, 0.01)
    with pytest.raises(measure.MeasureError):
        ldo.rejection_db(frequency, gain, 0 * gain, 2e8)
    with pytest.raises(measure.MeasureError):
        ldo.rejection_db(frequency, 0 * gain, 0 * gain, 1e6)


# output noise

def test_flat_noise_averages_to_itself():
    frequency = np.logspace(np.log10(0.5e6), np.log10(40e6), 81)
    density = np.full_like(frequency, 40e-9)
    assert ldo.band_noise(frequency, density, 1e6, 20e6) == pytest.approx(40e-9)


def test_noise_is_averaged_in_power():
    frequency = np.linspace(0.5e6, 40e6, 7901)
    density = np.where(frequency < 10.5e6, 30e-9, 50e-9)
    expected = np.sqrt((30e-9 ** 2 + 50e-9 ** 2) / 2)
    assert ldo.band_noise(frequency, density, 1e6, 20e6) == pytest.approx(expected, rel=1e-3)


def test_noise_falling_as_one_over_root_f():
    frequency = np.logspace(np.log10(0.5e6), np.log10(40e6), 2001)
    density = 100e-9 * np.sqrt(1e6 / frequency)
    expected = 100e-9 * np.sqrt(1e6 * np.log(20) / 19e6)
    assert ldo.band_noise(frequency, density, 1e6, 20e6) == pytest.approx(expected, rel=1e-3)


def test_noise_fails_on_a_short_or_negative_spectrum():
    frequency = np.logspace(6, 7, 21)
    with pytest.raises(measure.MeasureError):
        ldo.band_noise(frequency, np.full_like(frequency, 40e-9), 1e6, 20e6)
    frequency = np.logspace(5, 8, 61)
    with pytest.raises(measure.MeasureError):
        ldo.band_noise(frequency, np.full_like(frequency, -40e-9), 1e6, 20e6)


# settling and ldo_ok

def exponential(start=0.5e-6, tau=100e-9, final=1.0, stop=3e-6):
    time = np.linspace(0, stop, 30001)
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_settling_of_a_known_exponential():
    time, value = exponential()
    assert ldo.settling(time, value, 1.0, 0.5e-6) == pytest.approx(100e-9 * np.log(1000), abs=1e-9)


def test_settling_takes_the_last_excursion():
    time, value = exponential()
    late = (time > 1.5e-6) & (time < 1.6e-6)
    value = np.where(late, value + 0.005, value)
    assert ldo.settling(time, value, 1.0, 0.5e-6) == pytest.approx(1.1e-6, abs=1e-9)


def test_settling_scales_with_the_time_constant():
    short = ldo.settling(*exponential(tau=50e-9), 1.0, 0.5e-6)
    long = ldo.settling(*exponential(tau=100e-9), 1.0, 0.5e-6)
    assert long == pytest.approx(2 * short, rel=1e-3)


def test_settling_fails_when_the_output_never_arrives_or_never_moves():
    time, value = exponential(tau=1e-6)
    with pytest.raises(measure.MeasureError):
        ldo.settling(time, value, 1.0, 0.5e-6)
    with pytest.raises(measure.MeasureError):
        ldo.settling(time, np.full_like(time, 1.0), 1.0, 0.5e-6)
    with pytest.raises(measure.MeasureError):
        ldo.settling(time, value, 1.0, 5e-6)


def test_first_rise_after_the_start():
    time = np.linspace(0, 3e-6, 3001)
    flag = np.where((time > 0.2e-6) & (time < 0.3e-6), 1.2, 0.0) + np.where(time > 1.8e-6, 1.2, 0.0)
    assert ldo.first_rise(time, flag, 0.6, 0.5e-6) == pytest.approx(1.3e-6, abs=2e-9)


def test_first_rise_fails_on_a_falling_or_missing_edge():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(measure.MeasureError):
        ldo.first_rise(time, np.where(time > 1.8e-6, 0.0, 1.2), 0.6, 0.5e-6)
    with pytest.raises(measure.MeasureError):
        ldo.first_rise(time, np.zeros_like(time), 0.6, 0.5e-6)


# simulator output

def test_garbled_or_short_files_fail(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text("1e6 4e-8\n2e6 four\n")
    with pytest.raises(measure.MeasureError):
        ldo.read_columns(path, 1)
    path.write_text("1e6 4e-8 0\n2e6 4e-8 0\n")
    with pytest.raises(measure.MeasureError):
        ldo.read_columns(path, 1)
    path.write_text("1e6 nan\n2e6 4e-8\n")
    with pytest.raises(measure.MeasureError):
        ldo.read_columns(path, 1)
    with pytest.raises(measure.MeasureError):
        ldo.read_columns(tmp_path / "missing.dat", 1)


def test_largest_error_after_ldo_ok():
    time, value = exponential()
    since = 0.5e-6 + 100e-9 * np.log(100)
    assert ldo.largest_error(time, value, 1.0, since, 2.9e-6) == pytest.approx(0.01, rel=1e-3)
    assert ldo.largest_error(time, 2 - value, 1.0, since, 2.9e-6) == pytest.approx(0.01, rel=1e-3)


def test_largest_error_fails_outside_the_run():
    time, value = exponential()
    with pytest.raises(measure.MeasureError):
        ldo.largest_error(time, value, 1.0, 2.0e-6, 4.0e-6)
    with pytest.raises(measure.MeasureError):
        ldo.largest_error(time, value, 1.0, 2.0e-6, 1.0e-6)


# loop gain

def two_pole_loop(gain=1000.0, first=10e3, second=10e6, sign=1.0):
    frequency = np.logspace(4, 9, 201)
    s = 1j * frequency
    loop = sign * gain / ((1 + s / first) * (1 + s / second))
    return frequency, loop.real, loop.imag


def exact_margin(gain=1000.0, first=10e3, second=10e6):
    frequency = np.logspace(4, 9, 2000001)
    magnitude = gain / np.sqrt((1 + (frequency / first) ** 2) * (1 + (frequency / second) ** 2))
    unity = frequency[np.argmin(np.abs(magnitude - 1))]
    return unity, 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))


def test_phase_margin_of_a_two_pole_loop():
    unity, margin = ldo.phase_margin(*two_pole_loop())
    expected_unity, expected_margin = exact_margin()
    assert unity == pytest.approx(expected_unity, rel=0.02)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert 45 < margin < 60


def test_a_closer_second_pole_lowers_the_margin():
    near = ldo.phase_margin(*two_pole_loop(second=3e6))[1]
    far = ldo.phase_margin(*two_pole_loop(second=30e6))[1]
    assert near == pytest.approx(exact_margin(second=3e6)[1], abs=0.5)
    assert far == pytest.approx(exact_margin(second=30e6)[1], abs=0.5)
    assert near < far


def test_an_inverted_or_dead_loop_fails():
    with pytest.raises(measure.MeasureError):
        ldo.phase_margin(*two_pole_loop(sign=-1.0))
    with pytest.raises(measure.MeasureError):
        ldo.phase_margin(*two_pole_loop(gain=0.5))
    frequency = np.logspace(4, 9, 201)
    with pytest.raises(measure.MeasureError):
        ldo.phase_margin(frequency, np.full_like(frequency, 100.0), 0 * frequency)


def test_worst_margin_in_either_order():
    light, full = (15e6, 66.9), (20e6, 73.1)
    assert ldo.worst_margin([light, full]) == light
    assert ldo.worst_margin([full, light]) == light
    with pytest.raises(measure.MeasureError):
        ldo.worst_margin([])


NETLIST = """* blocks
.subckt other a b
xm2 fold_b feedback tail vss sg13_lv_nmos w=1u l=1u ng=1
.ends
.subckt ldo vdd vss vref en vddvco ldo_ok
xm1 fold_a vref_f tail vss sg13_lv_nmos w=20u l=1u ng=2
xm2 fold_b feedback tail vss sg13_lv_nmos w=20u l=1u ng=2 $ matches xm1
.ends
"""


def test_loop_is_opened_at_the_regulator_input_only():
    opened = ldo.broken_loop(NETLIST)
    cell = opened[opened.index(".subckt ldo"):]
    assert "xm2 fold_b loop_in tail vss" in cell
    assert "lbreak feedback loop_in 1e3" in cell
    assert "vbreak loop_drive vss dc 0 ac 1" in cell
    assert cell.rstrip().endswith(".ends")
    other = opened[:opened.index(".subckt ldo")]
    assert "xm2 fold_b feedback tail" in other and "lbreak" not in other


def test_loop_break_fails_without_its_device():
    with pytest.raises(Exception, match="ldo"):
        ldo.broken_loop(NETLIST.replace("xm2 fold_b feedback", "xm9 fold_b feedback"))
    with pytest.raises(Exception, match="ldo"):
        ldo.broken_loop(NETLIST.replace(".subckt ldo", ".subckt regulator"))


# supply dip while the oscillator starts

def started(depths=(0.040,), at=(10e-9,), level=1.0, swing=0.9):
    """A supply that dips by each depth around its instant, and a swing that grows from 2 mV after 1 ns."""
    time = np.linspace(0, 40e-9, 4001)
    supply = np.full_like(time, level)
    for depth, centre in zip(depths, at):
        supply -= depth * np.exp(-((time - centre) / 2e-9) ** 2)
    envelope = np.minimum(swing, 2e-3 * np.exp(np.maximum(time - 1e-9, 0) / 0.6e-9))
    return time, supply, envelope * np.sin(2 * np.pi * 6e9 * time)


def test_start_dip_of_a_known_supply():
    time, supply, swing = started()
    dip, reached = ldo.start_dip(time, supply, swing, 1e-9)
    assert dip == pytest.approx(0.040, abs=1e-4)
    assert reached == pytest.approx(0.9, abs=0.01)


def test_twice_the_fall_reads_twice_the_dip():
    narrow = ldo.start_dip(*started(depths=(0.02,)), 1e-9)[0]
    wide = ldo.start_dip(*started(depths=(0.04,)), 1e-9)[0]
    assert wide == pytest.approx(2 * narrow, rel=1e-3)


def test_a_rise_reads_no_dip():
    dip, _ = ldo.start_dip(*started(depths=(-0.03,)), 1e-9)
    assert abs(dip) < 1e-6


def test_start_dip_takes_the_deeper_of_two_in_either_order():
    first = ldo.start_dip(*started(depths=(0.020, 0.035), at=(8e-9, 20e-9)), 1e-9)[0]
    second = ldo.start_dip(*started(depths=(0.035, 0.020), at=(8e-9, 20e-9)), 1e-9)[0]
    assert first == pytest.approx(0.035, abs=2e-4)
    assert second == pytest.approx(0.035, abs=2e-4)


def test_start_dip_fails_when_the_oscillator_never_starts():
    time, supply, _ = started()
    with pytest.raises(measure.MeasureError, match="never started"):
        ldo.start_dip(time, supply, 2e-3 * np.sin(2 * np.pi * 6e9 * time), 1e-9)


def test_start_dip_fails_when_the_run_ends_in_the_dip():
    with pytest.raises(measure.MeasureError, match="end of the run"):
        ldo.start_dip(*started(at=(40e-9,)), 1e-9)


def test_a_supply_that_overshoots_and_settles_a_little_low_reads_its_small_dip():
    print("a 4 mV rise, then a slow return to 0.4 mV under the start level, as the fast corner gives")
    time, supply, swing = started(depths=(-0.004,), at=(8e-9,))
    supply = supply - 0.4e-3 * np.clip((time - 20e-9) / 20e-9, 0, 1)
    dip, _ = ldo.start_dip(time, supply, swing, 1e-9)
    assert dip == pytest.approx(0.4e-3, abs=2e-5)


def test_start_dip_fails_when_the_run_ends_in_a_dip_past_the_settling_band():
    time, supply, swing = started(depths=(0.005,), at=(40e-9,))
    with pytest.raises(measure.MeasureError, match="end of the run"):
        ldo.start_dip(time, supply, swing, 1e-9)
    assert ldo.start_dip(time, supply, swing, 1e-9, settled=0.006)[0] == pytest.approx(0.005, abs=1e-4)


def test_start_dip_fails_on_garbled_runs():
    time, supply, swing = started()
    with pytest.raises(measure.MeasureError):
        ldo.start_dip(time, supply[:-1], swing, 1e-9)
    with pytest.raises(measure.MeasureError):
        ldo.start_dip(time, supply, swing, 50e-9)
    with pytest.raises(measure.MeasureError):
        ldo.start_dip(time[:2], supply[:2], swing[:2], 0.0)


# fast loop margin

def band_pass_loop(gain_hz=40e6, low_hz=10e3, pole_hz=10e6):
    """K s/((s + wl)(s + wp)) over 1 kHz to 1 GHz, and its upper unity-gain frequency and margin worked out exactly."""
    frequency = np.logspace(3, 9, 241)
    s = 2j * np.pi * frequency
    k, wl, wp = (2 * np.pi * value for value in (gain_hz, low_hz, pole_hz))
    loop = k * s / ((s + wl) * (s + wp))
    # |T| = 1 is a quadratic in w^2; the larger root is where the gain falls
    b = wl ** 2 + wp ** 2 - k ** 2
    w = np.sqrt((-b + np.sqrt(b ** 2 - 4 * wl ** 2 * wp ** 2)) / 2)
    margin = 180 + 90 - np.degrees(np.arctan(w / wl) + np.arctan(w / wp))
    return frequency, loop, w / (2 * np.pi), margin


def test_fast_margin_of_a_known_loop():
    frequency, loop, unity, margin = band_pass_loop()
    found_unity, found_margin = ldo.fast_margin(frequency, loop.real, loop.imag)
    assert found_unity == pytest.approx(unity, rel=0.01)
    assert found_margin == pytest.approx(margin, abs=0.5)


def test_fast_margin_follows_twice_the_gain():
    frequency, loop, _, _ = band_pass_loop()
    single = ldo.fast_margin(frequency, loop.real, loop.imag)[0]
    frequency, loop, unity, margin = band_pass_loop(gain_hz=80e6)
    found_unity, found_margin = ldo.fast_margin(frequency, loop.real, loop.imag)
    assert found_unity == pytest.approx(unity, rel=0.01)
    assert found_margin == pytest.approx(margin, abs=0.5)
    assert found_unity > 1.8 * single


def test_fast_margin_fails_on_an_inverted_or_dead_loop():
    frequency, loop, _, _ = band_pass_loop()
    with pytest.raises(measure.MeasureError, match="not negative feedback"):
        ldo.fast_margin(frequency, -loop.real, -loop.imag)
    with pytest.raises(measure.MeasureError, match="never reaches"):
        ldo.fast_margin(frequency, loop.real / 1e3, loop.imag / 1e3)
    with pytest.raises(measure.MeasureError):
        ldo.fast_margin(frequency[:-1], loop.real, loop.imag)


def test_fast_margin_fails_when_the_sweep_stops_above_0_db():
    frequency, loop, _, _ = band_pass_loop()
    inside = frequency < 20e6
    with pytest.raises(measure.MeasureError, match="does not fall"):
        ldo.fast_margin(frequency[inside], loop.real[inside], loop.imag[inside])


def test_fast_loop_is_opened_at_the_sense_device_source():
    netlist = NETLIST.replace(".ends\n", "xmf fast_sense fast_gate vddvco vddvco sg13_lv_pmos w=192u l=0.5u ng=48\n.ends\n", 2)
    opened = ldo.broken_loop(netlist, "fast")
    cell = opened[opened.index(".subckt ldo"):]
    assert "xmf fast_sense fast_gate loop_in loop_in sg13_lv_pmos" in cell
    assert "lbreak vddvco loop_in 1e3" in cell
    assert "xm2 fold_b feedback tail" in cell
    with pytest.raises(Exception, match="fast"):
        ldo.broken_loop(NETLIST, "fast")


# the core's gate bias at start-up
def bias_start(final=0.66, tau=100e-9, begin=0.0):
    time = np.linspace(0, 3e-6, 30001)
    value = np.where(time < 0.5e-6, begin, final + (begin - final) * np.exp(-(time - 0.5e-6) / tau))
    return time, value


def test_gate_bias_settling_of_a_known_exponential():
    share, band = ldo.gate_bias_settling(*bias_start(), 0.66, 0.5e-6)
    assert share == pytest.approx(100e-9 * np.log(100), abs=1e-9)
    assert band == pytest.approx(100e-9 * np.log(660), abs=1e-9)


def test_gate_bias_settling_doubles_with_the_time_constant():
    short = ldo.gate_bias_settling(*bias_start(tau=50e-9), 0.66, 0.5e-6)
    long = ldo.gate_bias_settling(*bias_start(tau=100e-9), 0.66, 0.5e-6)
    assert long[0] == pytest.approx(2 * short[0], rel=1e-3)
    assert long[1] == pytest.approx(2 * short[1], rel=1e-3)


def test_gate_bias_settling_from_above():
    share, band = ldo.gate_bias_settling(*bias_start(begin=0.68), 0.66, 0.5e-6)
    assert band == pytest.approx(100e-9 * np.log(20), abs=1e-9)
    assert share == pytest.approx(100e-9 * np.log(20 / 6.6), abs=1e-9)


def test_gate_bias_settling_fails_when_off_or_late():
    time, value = bias_start()
    with pytest.raises(measure.MeasureError):
        ldo.gate_bias_settling(time, np.zeros_like(time), 0.0, 0.5e-6)
    with pytest.raises(measure.MeasureError):
        ldo.gate_bias_settling(time, value, 0.70, 0.5e-6)
    with pytest.raises(measure.MeasureError):
        ldo.gate_bias_settling(*bias_start(tau=1e-6), 0.66, 0.5e-6)
