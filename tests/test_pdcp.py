"""Tests of the sampler and pump measurements on made-up pumps with known answers"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import pdcp  # noqa: E402

HALF = pdcp.T_REF / 2
GM = 7e-6
GM_MIN, GM_MAX = pdcp.GM_MIN_US * 1e-6, pdcp.GM_MAX_US * 1e-6


def pump(held, gm=GM, offset=0.0, knee=None):
    """Charge per cycle of a pump that is linear, or that saturates as tanh beyond knee volts."""
    held = np.asarray(held, dtype=float)
    drive = held if knee is None else knee * np.tanh(held / knee)
    return gm * HALF * drive + offset


def waveform(levels, gm=GM, vdd=1.2, step=5e-12):
    """A run of reference periods: held difference on hp/hn while smp is high, pump current while enabled."""
    time = np.arange(0, (len(levels) + 0.5) * pdcp.T_REF, step)
    phase = (time - 0.3e-9) % pdcp.T_REF
    index = np.clip(((time - 0.3e-9) // pdcp.T_REF).astype(int), 0, len(levels) - 1)
    smp = np.where(phase < pdcp.T_REF / 2, vdd, 0.0)
    held = np.asarray(levels)[index]
    current = np.where(phase < pdcp.T_REF / 2, gm * held, 0.0)
    return time, 0.8 + held / 2, 0.8 - held / 2, current, smp


def test_per_cycle_finds_held_values_and_charges():
    print("per_cycle on four made-up periods")
    levels = [0.1, -0.2, 0.3, -0.05, 0.0]
    held, charge, periods = pdcp.per_cycle(*waveform(levels), vdd=1.2)
    assert held[:4] == pytest.approx(levels[:4], abs=1e-9)
    assert charge[:4] == pytest.approx(GM * HALF * np.array(levels[:4]), rel=0.01)
    assert periods == pytest.approx(pdcp.T_REF, abs=10e-12)


def test_per_cycle_keeps_the_sign_of_the_current():
    time, hp, hn, current, smp = waveform([0.2, 0.2, 0.2])
    _, positive, _ = pdcp.per_cycle(time, hp, hn, current, smp, 1.2)
    _, negative, _ = pdcp.per_cycle(time, hp, hn, -current, smp, 1.2)
    assert positive[0] > 0 > negative[0]


def test_per_cycle_fails_on_garbled_input():
    time, hp, hn, current, smp = waveform([0.1, 0.2])
    with pytest.raises(measure.MeasureError):
        pdcp.per_cycle(time[::-1], hp, hn, current, smp, 1.2)
    with pytest.raises(measure.MeasureError):
        pdcp.per_cycle(time, hp, hn, current, np.zeros_like(smp), 1.2)
    with pytest.raises(measure.MeasureError):
        pdcp.per_cycle(time[:2], hp[:2], hn[:2], current[:2], smp[:2], 1.2)


def test_transfer_finds_gm_and_offset():
    held = np.linspace(-0.45, 0.45, 19)
    gm, offset = pdcp.transfer(held, pump(held, offset=2e-16), HALF)
    assert gm == pytest.approx(GM, rel=1e-6)
    assert offset == pytest.approx(2e-16, rel=1e-6)


def test_transfer_needs_points_either_side_of_zero():
    held = np.linspace(0.02, 0.45, 10)
    with pytest.raises(measure.MeasureError):
        pdcp.transfer(held, pump(held), HALF)


def test_linear_pump_reaches_the_end_of_the_sweep():
    print("linear_range of a linear pump, a saturating one and a one-sided one")
    held = np.linspace(-0.45, 0.45, 19)
    charge = pump(held)
    gm, offset = pdcp.transfer(held, charge, HALF)
    assert pdcp.linear_range(held, charge, gm, offset, HALF, GM_MIN, GM_MAX) == pytest.approx(0.45)


def test_saturating_pump_has_the_known_range():
    # tanh(x)/x falls to 0.9 at x = 0.584, so a knee of 0.5 V gives 0.292 V
    held = np.linspace(-0.45, 0.45, 91)
    charge = pump(held, knee=0.5)
    gm, offset = pdcp.transfer(held, charge, HALF, span=0.02)
    reach = pdcp.linear_range(held, charge, gm, offset, HALF, GM_MIN, GM_MAX)
    assert reach == pytest.approx(0.292, abs=0.005)


def test_worse_side_sets_the_range_in_either_order():
    held = np.linspace(-0.45, 0.45, 91)
    for knee_side in (+1, -1):
        charge = np.where(knee_side * held > 0, pump(held, knee=0.5), pump(held))
        gm, offset = pdcp.transfer(held, charge, HALF, span=0.02)
        reach = pdcp.linear_range(held, charge, gm, offset, HALF, GM_MIN, GM_MAX)
        assert reach == pytest.approx(0.292, abs=0.005)


def test_dead_inverted_and_half_gain_pumps_have_no_range():
    held = np.linspace(-0.45, 0.45, 19)
    for charge in (np.zeros_like(held) + 1e-22 * held, pump(held, gm=-GM), pump(held, gm=GM / 2), pump(held, gm=2 * GM)):
        gm, offset = pdcp.transfer(held, charge, HALF)
        assert pdcp.linear_range(held, charge, gm, offset, HALF, GM_MIN, GM_MAX) == 0.0


def test_error_at_a_level_picks_the_worse_side():
    held = np.linspace(-0.45, 0.45, 91)
    for knee_side in (+1, -1):
        charge = np.where(knee_side * held > 0, pump(held, knee=0.5), pump(held))
        gm, offset = pdcp.transfer(held, charge, HALF, span=0.02)
        expected = 1 - 0.5 * np.tanh(0.6) / 0.3
        assert pdcp.error_at(held, charge, gm, offset, HALF, 0.3) == pytest.approx(expected, abs=0.005)


def test_error_at_fails_outside_the_sweep():
    held = np.linspace(-0.2, 0.2, 9)
    with pytest.raises(measure.MeasureError):
        pdcp.error_at(held, pump(held), GM, 0.0, HALF, 0.3)


def test_falling_zero_of_a_known_lag():
    print("falling_zero for lags in all four quadrants")
    for lag in (10.0, 100.0, 200.0, 300.0):
        held0, held90 = 0.7 * np.sin(np.radians(-lag)), 0.7 * np.sin(np.radians(90 - lag))
        zero = pdcp.falling_zero(held0, held90)
        assert zero == pytest.approx((180 + lag) % 360, abs=1e-9)
        slope = np.cos(np.radians(zero - lag))
        assert slope < 0


def test_falling_zero_fails_without_signal():
    with pytest.raises(measure.MeasureError):
        pdcp.falling_zero(0.0, 0.0)


def test_sweep_parts_cover_every_point_once_in_order():
    print("the phase sweep's parts cover every point once, in order")
    for points, parts in ((24, 2), (25, 2), (24, 3), (5, 2), (3, 4)):
        covered = [first + k for first, count in pdcp.sweep_parts(points, parts) for k in range(count)]
        assert covered == list(range(points))


def test_each_part_starts_its_lead_periods_before_its_first_point():
    print("a part of the sweep starts RAMP_LEAD steps before its first point")
    lock = 250.0
    for first in (0, 12):
        text = pdcp.ramp_control(lock, first, 12, "ramp")
        start = lock - pdcp.RAMP_SPAN_DEG + (first - pdcp.RAMP_LEAD) * pdcp.RAMP_DEG
        assert f"alterparam phase0 = {pdcp.phase_of(start):.6f}" in text
        stop = pdcp.FIRST_EDGE + (pdcp.RAMP_LEAD + 12 + 0.3) * (pdcp.T_REF + pdcp.RAMP_DEG / 360 / pdcp.F_VCO)
        assert f"{stop:.4e}" in text and "wrdata ramp.dat" in text


def test_a_steps_argument_sets_the_steps_a_cycle_else_the_default(monkeypatch):
    print("--steps N, given by hand for a convergence check, sets the steps a VCO cycle")
    monkeypatch.setattr(sys, "argv", ["pdcp.py", "--steps", "111"])
    assert pdcp.decks.steps_asked(50) == 111
    monkeypatch.setattr(sys, "argv", ["pdcp.py"])
    assert pdcp.decks.steps_asked(50) == 50
    assert pdcp.MAX_STEP == pytest.approx(1 / (6.0e9 * pdcp.STEPS))
