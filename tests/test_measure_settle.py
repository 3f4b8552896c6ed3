"""Tests of the held-charge zero on made-up pumps with known answers"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

PS = 1e-12
OMEGA = 2 * np.pi * 6e9
# a working pump gives about 0.6 fC a cycle per ps of phase near its zero
GAIN = 0.6e-15 / PS / OMEGA
FLOOR = 0.02e-15 / PS
ZERO = 6.8 * PS
PHASES = np.array([-12.0, -4.0, 4.0, 12.0]) * PS


def pump(phases, gain=GAIN, zero=ZERO, leak=0.0):
    """Charge per cycle of a sampling pump whose charge falls as the oscillator leads."""
    return -gain * np.sin(OMEGA * (np.asarray(phases) - zero)) + leak


def offset_pump(phases, offset, zero=ZERO):
    """A pump with an input offset, so its zero lies off the sine's crossing where the charge bends."""
    crossing = zero - np.arcsin(-offset) / OMEGA
    return -GAIN * (np.sin(OMEGA * (np.asarray(phases) - crossing)) + offset)


def test_zero_of_a_known_pump():
    print("zero of a pump at 6.8 ps")
    found = measure.charge_zero(PHASES, pump(PHASES), -1, FLOOR)
    assert found == pytest.approx(ZERO, abs=0.02 * PS)


def test_zero_of_a_bent_pump():
    for offset in (0.5, -0.5):
        print(f"pump with an offset of {offset} of its peak")
        charges = offset_pump(PHASES, offset)
        straight = PHASES[2] - charges[2] * (PHASES[3] - PHASES[2]) / (charges[3] - charges[2])
        assert abs(straight - ZERO) > 0.1 * PS
        assert measure.charge_zero(PHASES, charges, -1, FLOOR) == pytest.approx(ZERO, abs=0.02 * PS)
        assert measure.charge_zero(PHASES[::-1], charges[::-1], -1, FLOOR) == pytest.approx(ZERO, abs=0.02 * PS)


def test_zero_follows_the_pump_either_side():
    for zero in (-9.0 * PS, -1.5 * PS, 10.0 * PS):
        print(f"zero of a pump at {zero / PS:.1f} ps")
        assert measure.charge_zero(PHASES, pump(PHASES, zero=zero), -1, FLOOR) == pytest.approx(zero, abs=0.02 * PS)


def test_half_gain_pump_keeps_its_zero():
    print("half-gain pump")
    found = measure.charge_zero(PHASES, pump(PHASES, gain=GAIN / 2), -1, FLOOR)
    assert found == pytest.approx(ZERO, abs=0.02 * PS)


def test_phases_in_either_order():
    print("runs listed in both orders")
    forward = measure.charge_zero(PHASES, pump(PHASES), -1, FLOOR)
    backward = measure.charge_zero(PHASES[::-1], pump(PHASES)[::-1], -1, FLOOR)
    assert forward == pytest.approx(backward, abs=1e-3 * PS)


def test_rising_pump_needs_a_rising_slope():
    print("pump whose charge rises with the lead")
    rising = -pump(PHASES)
    assert measure.charge_zero(PHASES, rising, +1, FLOOR) == pytest.approx(ZERO, abs=0.02 * PS)
    with pytest.raises(measure.MeasureError, match="inverted"):
        measure.charge_zero(PHASES, rising, -1, FLOOR)


def test_dead_pump_fails():
    print("pump that only leaks")
    with pytest.raises(measure.MeasureError, match="dead"):
        measure.charge_zero(PHASES, pump(PHASES, gain=0.0, leak=-0.2e-15), -1, FLOOR)
    with pytest.raises(measure.MeasureError, match="dead"):
        measure.charge_zero(PHASES, pump(PHASES, gain=GAIN / 100), -1, FLOOR)


def test_inverted_pump_fails():
    print("inverted pump")
    with pytest.raises(measure.MeasureError, match="inverted"):
        measure.charge_zero(PHASES, pump(PHASES, gain=-GAIN), -1, FLOOR)


def test_zero_outside_the_phases_fails():
    print("zero beyond the last run")
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.charge_zero(PHASES, pump(PHASES, zero=20 * PS), -1, FLOOR)


def test_garbled_charges_fail():
    print("charges out of step with the phase")
    garbled = pump(PHASES)[[0, 2, 1, 3]]
    with pytest.raises(measure.MeasureError, match="steadily"):
        measure.charge_zero(PHASES, garbled, -1, FLOOR)
    with pytest.raises(measure.MeasureError):
        measure.charge_zero(PHASES, pump(PHASES)[:3], -1, FLOOR)
    with pytest.raises(measure.MeasureError):
        measure.charge_zero(PHASES, np.where(PHASES > 0, np.nan, 1e-15), -1, FLOOR)
    with pytest.raises(measure.MeasureError):
        measure.charge_zero(PHASES[:1], pump(PHASES)[:1], -1, FLOOR)
    with pytest.raises(measure.MeasureError):
        measure.charge_zero([0.0, 0.0], [1e-15, -1e-15], -1, FLOOR)
    with pytest.raises(measure.MeasureError):
        measure.charge_zero(PHASES, pump(PHASES), 0, FLOOR)
