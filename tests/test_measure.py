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


def test_correction_uses_magnitudes():
    assert measure.correction([10.0, 5.0, -2.5]) == pytest.approx(0.75)
    assert measure.correction([-10.0, 8.0]) == pytest.approx(0.2)
    with pytest.raises(measure.MeasureError):
        measure.correction([0.0, 1.0])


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
