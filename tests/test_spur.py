"""Tests of the reference-spur measurements on signals with known sidebands"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import sidebands  # noqa: E402

F_VCO, F_REF, GAIN = 6.0e9, 200e6, 420e6
RUN = 6 / F_REF


def crossings(phase, stop=RUN):
    """Rising crossings of an oscillator whose phase in cycles is f t + phase(t) / 2 pi, by Newton's method."""
    count = np.arange(int(F_VCO * stop) - 2)
    times = count / F_VCO
    for _ in range(30):
        cycles = F_VCO * times + phase(times) / (2 * np.pi) - count
        rate = F_VCO * (1 + 1e-6)
        times = times - cycles / rate
    return times


def tone(deviation, angle=0.0):
    return lambda t: deviation * np.cos(2 * np.pi * F_REF * t + angle)


def test_phase_deviation_and_sideband_of_a_known_tone():
    print("phase tone of 10 mrad read from the crossings")
    for angle in (0.0, 1.0, -2.5):
        phasor = sidebands.crossing_phasor(crossings(tone(0.01, angle)), F_REF)
        assert abs(phasor) == pytest.approx(0.01, rel=1e-3)
        assert np.angle(phasor) == pytest.approx(angle, abs=1e-2)
    # 10 mrad peak gives two sidebands 5 mrad each, -46.02 dBc, not -40 or -92
    assert sidebands.sideband_dbc(0.01) == pytest.approx(-46.02, abs=0.01)


def test_early_crossings_read_as_phase_ahead():
    print("a faster oscillator reads as rising phase")
    phase = sidebands.crossing_phasor(crossings(lambda t: 0.02 * np.sin(2 * np.pi * F_REF * t)), F_REF)
    # 0.02 sin(w t) is Re(-0.02 j exp(j w t))
    assert phase.imag == pytest.approx(-0.02, rel=1e-3)
    assert abs(phase.real) < 1e-4


def test_free_running_trend_is_removed():
    print("a frequency offset and a drift under a 3 mrad tone")
    drifting = lambda t: 2 * np.pi * (3e6 * t + 2e13 * t ** 2 - 4e20 * t ** 3) + tone(0.003, 0.4)(t)
    phasor = sidebands.crossing_phasor(crossings(drifting), F_REF)
    assert abs(phasor) == pytest.approx(0.003, rel=1e-2)
    trend_only = lambda t: 2 * np.pi * (3e6 * t + 2e13 * t ** 2)
    assert abs(sidebands.crossing_phasor(crossings(trend_only), F_REF)) < 1e-6


def uneven_time(stop=RUN, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, 40000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time / time[-1] * stop


def test_ripple_amplitude_with_a_ramp_on_uneven_steps():
    print("2 mV ripple on a 5 mV/ns ramp, uneven steps")
    time = uneven_time()
    value = 0.5 + 5e6 * time + 0.002 * np.cos(2 * np.pi * F_REF * time + 0.7) + 0.0005 * np.cos(4 * np.pi * F_REF * time)
    phasor = sidebands.ripple_phasor(time, value, F_REF, 0.0, 6)
    assert abs(phasor) == pytest.approx(0.002, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-3)


def test_ripple_explains_the_phase_it_causes():
    print("an oscillator driven by vctrl's ripple alone leaves no kickback")
    ripple = 0.001
    time = uneven_time()
    vctrl = 0.5 + ripple * np.cos(2 * np.pi * F_REF * time)
    # phase is 2 pi K times the integral of the ripple
    phase = lambda t: GAIN * ripple / F_REF * np.sin(2 * np.pi * F_REF * t)
    terms = sidebands.spur_terms(*sidebands.run_phasors(crossings(phase), time, vctrl, F_REF, 0.0, 6), GAIN, F_REF)
    assert terms["phi_ripple"] == pytest.approx(GAIN * ripple / F_REF, rel=1e-3)
    assert terms["ripple_dbc"] == pytest.approx(20 * np.log10(GAIN * ripple / F_REF / 2), abs=0.01)
    assert terms["phi_kick"] < 1e-3 * terms["phi_ripple"]
    # a ripple read with the wrong sign would double the residual instead
    wrong = sidebands.crossing_phasor(crossings(phase), F_REF) + sidebands.ripple_phase(
        sidebands.ripple_phasor(time, vctrl, F_REF, 0.0, 6), GAIN, F_REF)
    assert abs(wrong) == pytest.approx(2 * terms["phi_ripple"], rel=1e-3)


def test_two_sidebands_add_as_magnitudes():
    print("ripple and kickback in quadrature add as magnitudes, not as the larger")
    ripple = 0.0005
    time = uneven_time()
    vctrl = 0.5 + ripple * np.cos(2 * np.pi * F_REF * time)
    phi_r = GAIN * ripple / F_REF
    phase = lambda t: phi_r * np.sin(2 * np.pi * F_REF * t) + 0.002 * np.cos(2 * np.pi * F_REF * t)
    terms = sidebands.spur_terms(*sidebands.run_phasors(crossings(phase), time, vctrl, F_REF, 0.0, 6), GAIN, F_REF)
    assert terms["phi_kick"] == pytest.approx(0.002, rel=2e-3)
    assert terms["spur_dbc"] == pytest.approx(20 * np.log10((phi_r + 0.002) / 2), abs=0.02)
    assert terms["spur_dbc"] > max(terms["ripple_dbc"], terms["kick_dbc"]) + 1
    assert terms["coherent_dbc"] == pytest.approx(20 * np.log10(np.hypot(phi_r, 0.002) / 2), abs=0.02)


def test_short_or_garbled_input_fails():
    print("too short, empty, garbled and unphysical inputs are refused")
    edges = crossings(tone(0.01), stop=1.5 / F_REF)
    with pytest.raises(measure.MeasureError):
        sidebands.crossing_phasor(edges, F_REF)
    with pytest.raises(measure.MeasureError):
        sidebands.crossing_phasor([], F_REF)
    time = uneven_time()
    with pytest.raises(measure.MeasureError):
        sidebands.ripple_phasor(time[::-1], np.zeros_like(time), F_REF, 0.0, 6)
    with pytest.raises(measure.MeasureError):
        sidebands.ripple_phasor(time, np.zeros_like(time), F_REF, 1e-9, 6)
    with pytest.raises(measure.MeasureError):
        sidebands.ripple_phasor(time, np.zeros_like(time), F_REF, 0.0, 2.5)
    garbled = np.zeros_like(time)
    garbled[100] = np.nan
    with pytest.raises(measure.MeasureError):
        sidebands.ripple_phasor(time, garbled, F_REF, 0.0, 6)
    with pytest.raises(measure.MeasureError):
        sidebands.ripple_phasor(time, np.zeros(10), F_REF, 0.0, 6)
    with pytest.raises(measure.MeasureError):
        sidebands.ripple_phase(0.001, -GAIN, F_REF)
    with pytest.raises(measure.MeasureError):
        sidebands.sideband_dbc(0.0)


def test_phasors_at_the_charge_zero():
    print("two runs either side of the charge's zero, and beyond it")
    floor = 1e-5
    errors, charges = [0.0, 10e-12], [4e-15, -6e-15]
    ripples, totals = [1e-3 + 0j, 3e-3 + 1e-3j], [2e-3j, -2e-3j]
    zero, ripple, total = sidebands.zero_charge(errors, charges, ripples, totals, floor)
    assert zero == pytest.approx(4e-12, rel=1e-9)
    assert ripple == pytest.approx(1.8e-3 + 0.4e-3j, rel=1e-9)
    assert total == pytest.approx(0.4e-3j, rel=1e-9)
    # both charges on one side: a zero within one spacing beyond the runs is extrapolated
    zero, _, _ = sidebands.zero_charge([0.0, 10e-12], [12e-15, 2e-15], ripples, totals, floor)
    assert zero == pytest.approx(12e-12, rel=1e-9)
    # the same runs in the other order give the same zero
    assert sidebands.zero_charge([10e-12, 0.0], [2e-15, 12e-15], ripples[::-1], totals[::-1], floor)[0] == pytest.approx(12e-12)


def test_dead_inverted_or_far_pumps_fail():
    print("a dead pump, an inverted pump and a zero far outside the runs are refused")
    ripples, totals = [1e-3, 2e-3], [1e-3j, 2e-3j]
    with pytest.raises(measure.MeasureError):
        sidebands.zero_charge([0.0, 10e-12], [1e-15, 1e-15 - 1e-20], ripples, totals, 1e-5)
    with pytest.raises(measure.MeasureError):
        sidebands.zero_charge([0.0, 10e-12], [-4e-15, 6e-15], ripples, totals, 1e-5)
    with pytest.raises(measure.MeasureError):
        sidebands.zero_charge([0.0, 10e-12], [40e-15, 30e-15], ripples, totals, 1e-5)
    with pytest.raises(measure.MeasureError):
        sidebands.zero_charge([0.0, 0.0], [4e-15, -6e-15], ripples, totals, 1e-5)
    with pytest.raises(measure.MeasureError):
        sidebands.zero_charge([0.0], [4e-15], ripples[:1], totals[:1], 1e-5)
