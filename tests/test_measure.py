"""Tests of the bench measurements on signals with known answers"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def sine(frequency, delay=0.0, stop=5e-9, steps=50):
    time = np.arange(0, stop, 1 / (frequency * steps))
    return time, np.sin(2 * np.pi * frequency * (time - delay))


def test_frequency_of_a_known_sine():
    time, value = sine(6.0e9)
    edges = measure.crossings(time, value, 0.0, +1)
    assert measure.frequency(edges) == pytest.approx(6.0e9, rel=1e-6)


def test_crossing_directions_are_not_swapped():
    time, value = sine(1e9, delay=0.1e-9)
    rising = measure.crossings(time, value, 0.0, +1)
    falling = measure.crossings(time, value, 0.0, -1)
    assert rising[0] == pytest.approx(0.1e-9, abs=1e-13)
    assert falling[0] == pytest.approx(0.6e-9, abs=1e-13)
    assert len(measure.crossings(time, value, 0.0)) == len(rising) + len(falling)


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9, 2e-9])


def test_cycles_between_counts_fractions():
    edges = np.arange(0, 100) * 1e-9
    assert measure.cycles_between(edges, 10.25e-9, 40.75e-9) == pytest.approx(30.5)
    assert measure.cycles_between(edges, 10e-9, 40e-9) == pytest.approx(30.0)
    with pytest.raises(measure.MeasureError):
        measure.cycles_between(edges, -5e-9, 40e-9)


def test_held_phase_error_sign_and_scale():
    frequency, amplitude = 6e9, 0.35
    for error in (5e-12, -12e-12):
        held = -2 * amplitude * np.sin(2 * np.pi * frequency * error)
        assert measure.held_phase_error([held], amplitude, frequency)[0] == pytest.approx(error, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.held_phase_error([0.8], amplitude, frequency)


def test_step_correction_keeps_its_sign():
    assert measure.step_correction([10.0, 5.0, 2.5], 10.0) == pytest.approx(0.75)
    assert measure.step_correction([10.0, 10.0], 10.0) == pytest.approx(0.0)
    assert measure.step_correction([10.0, 14.0], 10.0) == pytest.approx(-0.4)
    assert measure.step_correction([10.0, 5.0], 10.0) == pytest.approx(2 * measure.step_correction([10.0, 7.5], 10.0))


def test_step_correction_refuses_a_flipped_or_ringing_error():
    with pytest.raises(measure.MeasureError):
        measure.step_correction([-10.0, -5.0], 10.0)
    with pytest.raises(measure.MeasureError):
        measure.step_correction([10.0, -8.0], 10.0)
    with pytest.raises(measure.MeasureError):
        measure.step_correction([5.0, 2.0], 10.0)
    with pytest.raises(measure.MeasureError):
        measure.step_correction([10.0, float("nan")], 10.0)


def test_checked_errors_refuse_a_folded_error():
    period = 1 / 6e9
    assert list(measure.checked_errors([1e-12, -30e-12], period)) == [1e-12, -30e-12]
    with pytest.raises(measure.MeasureError):
        measure.checked_errors([1e-12, 45e-12], period)
    with pytest.raises(measure.MeasureError):
        measure.checked_errors([-45e-12, 1e-12], period)
    with pytest.raises(measure.MeasureError):
        measure.checked_errors([], period)


def test_largest_excursion_in_both_orders():
    assert measure.largest_excursion([1.0, 3.0, -4.0]) == pytest.approx(-5.0)
    assert measure.largest_excursion([1.0, -4.0, 3.0]) == pytest.approx(-5.0)
    assert measure.largest_excursion([0.0, 2.0, 1.0]) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.largest_excursion([1.0])


def test_sampling_errors_time_a_late_edge():
    frequency = 6e9
    period = 1 / frequency
    time = np.arange(0, 12e-9, period / 200)
    hold = np.sin(2 * np.pi * frequency * (time - 0.2e-9))
    # falling crossings at 0.2 ns + (k + 0.5) T; an edge 7 ps after one of them reads +7 ps
    edges = 0.2e-9 + (np.array([30, 60]) + 0.5) * period + np.array([7e-12, -4e-12])
    errors = measure.sampling_errors(time, hold, edges, 5e-9, period)
    assert errors == pytest.approx([7e-12, -4e-12], abs=0.1e-12)
    with pytest.raises(measure.MeasureError):
        measure.sampling_errors(time, np.ones_like(time), edges, 5e-9, period)


def test_chain_delay_traces_each_stage():
    source = np.arange(0, 100) * 10.0
    first = source + 3.0
    second = first[::2] + 4.0
    assert measure.chain_delay(source, [first, second]) == pytest.approx(7.0)
    with pytest.raises(measure.MeasureError):
        measure.chain_delay(source, [first, []])


def test_settling_refuses_an_inverted_loop():
    good = 12.0 * 0.8 ** np.arange(40)
    figures = measure.settling(good, 20)
    assert figures["start"] == pytest.approx(12.0)
    assert abs(figures["final"]) < 0.1
    inverted = 12.0 * 1.2 ** np.arange(40)
    with pytest.raises(measure.MeasureError):
        measure.settling(inverted, 20)
    with pytest.raises(measure.MeasureError):
        measure.settling(good[:10], 20)


def test_worst_in_both_orders():
    assert measure.worst([3.0, 1.0], min) == 1.0
    assert measure.worst([1.0, 3.0], min) == 1.0
    assert measure.worst([3.0, 1.0], max) == 3.0
    assert measure.worst([1.0, 3.0], max) == 3.0
    with pytest.raises(measure.MeasureError):
        measure.worst([], min)


def test_sample_interpolates_and_refuses_outside():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 0.0])
    assert measure.sample(time, value, 0.5)[0] == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.sample(time, value, 3.0)


def test_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat", ["a"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1\n1e-9 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, ["a"])
    short = tmp_path / "short.dat"
    short.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(short, ["a", "b", "c"])
    words = tmp_path / "words.dat"
    words.write_text("time value\n0 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(words, ["a"])


def test_wrdata_reads_columns(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("0 1 0 5\n1e-9 2 1e-9 6\n2e-9 3 2e-9 7\n")
    time, wave = measure.read_wrdata(good, ["a", "b"])
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(wave["b"]) == [5, 6, 7]


def test_response_agreement_in_both_orders():
    model = 0.8 ** np.arange(11)
    assert measure.response_agreement(model, 10 * model) == pytest.approx(0.0)
    assert measure.response_agreement(model, -4 * model) == pytest.approx(0.0)
    dead = 10 * np.ones(11)
    assert measure.response_agreement(model, dead) == pytest.approx(100 * (1 - 0.8 ** 10))
    half_gain = 10 * 0.9 ** np.arange(11)
    assert measure.response_agreement(model, half_gain) == pytest.approx(measure.response_agreement(half_gain / 10, 10 * model))
    with pytest.raises(measure.MeasureError):
        measure.response_agreement(model[:5], 10 * model)
    with pytest.raises(measure.MeasureError):
        measure.response_agreement(model, np.zeros(11))
