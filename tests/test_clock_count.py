"""Tests of the divider ratio and clock level measurements"""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import clock_count  # noqa: E402
import measure  # noqa: E402

PERIOD = 1 / 7e9


def input_edges(count=120):
    return np.arange(count) * PERIOD


def output_edges(periods, first=3.5):
    """Output rising edges from a list of periods in input cycles."""
    return (first + np.concatenate([[0], np.cumsum(periods)])) * PERIOD


def test_clean_divider_counts_thirty():
    ratios = clock_count.divide_ratios(input_edges(), output_edges([30] * 3), start=2 * PERIOD)
    assert ratios == pytest.approx([30, 30])
    assert clock_count.worst_ratio(ratios) == pytest.approx(30)


def test_one_miscounted_period_is_reported():
    for periods in ([30, 31, 30], [31, 30, 30], [30, 29, 31]):
        ratios = clock_count.divide_ratios(input_edges(), output_edges(periods), start=2 * PERIOD)
        worst = clock_count.worst_ratio(ratios)
        assert abs(worst - 30) == pytest.approx(1), periods


def test_worst_ratio_in_both_orders():
    assert clock_count.worst_ratio([29.5, 30.2]) == 29.5
    assert clock_count.worst_ratio([30.2, 29.5]) == 29.5
    assert clock_count.worst_ratio([31.0, 28.5]) == 28.5
    assert clock_count.worst_ratio([28.5, 31.0]) == 28.5
    with pytest.raises(measure.MeasureError):
        clock_count.worst_ratio([])


def test_half_and_double_ratio_fail():
    half = clock_count.worst_ratio(clock_count.divide_ratios(input_edges(), output_edges([15] * 6), start=2 * PERIOD))
    double = clock_count.worst_ratio(clock_count.divide_ratios(input_edges(200), output_edges([60] * 2), start=2 * PERIOD))
    assert clock_count.worst_ratio(clock_count.divide_ratios(input_edges(), output_edges([30] * 3), start=2 * PERIOD)) == pytest.approx(30)
    assert half == pytest.approx(15)
    assert double == pytest.approx(60)


def test_dead_output_reports_the_whole_window():
    ratios = clock_count.divide_ratios(input_edges(), np.array([]), start=2 * PERIOD)
    assert clock_count.worst_ratio(ratios) == pytest.approx(60.5)


def test_open_period_longer_than_nominal_counts():
    # one edge, then nothing for the rest of the window
    ratios = clock_count.divide_ratios(input_edges(), output_edges([], first=10), start=2 * PERIOD)
    assert clock_count.worst_ratio(ratios) == pytest.approx(60.5)


def test_late_first_edge_counts_the_span_before_it():
    ratios = clock_count.divide_ratios(input_edges(140), output_edges([30] * 2, first=40), start=2 * PERIOD)
    assert clock_count.worst_ratio(ratios) == pytest.approx(38)


def test_edge_late_in_the_run_reports_the_empty_window():
    ratios = clock_count.divide_ratios(input_edges(96), np.array([80 * PERIOD]), start=2 * PERIOD)
    assert clock_count.worst_ratio(ratios) == pytest.approx(60.5)


def test_short_run_fails():
    with pytest.raises(measure.MeasureError):
        clock_count.divide_ratios(input_edges(50), output_edges([30]), start=2 * PERIOD)


def square(high_share, high=1.1, low=0.05, cycles=20, steps=200, invert=False):
    time = np.arange(cycles * steps) * PERIOD / steps
    phase = (time / PERIOD) % 1
    value = np.where(phase < high_share, high, low)
    if invert:
        value = high + low - value
    return time, value


def test_levels_and_duty_of_a_known_clock():
    time, clock = square(0.4)
    high, low, duty = clock_count.clock_levels(time, clock, 1.2, 2 * PERIOD)
    assert high == pytest.approx(1.1)
    assert low == pytest.approx(0.05)
    assert duty == pytest.approx(40, abs=1)


def test_inverted_clock_gives_the_other_duty():
    time, clock = square(0.4, invert=True)
    assert clock_count.clock_levels(time, clock, 1.2, 2 * PERIOD)[2] == pytest.approx(60, abs=1)


def test_worst_cycle_sets_the_levels():
    time, clock = square(0.5)
    late = time > 10 * PERIOD
    clock = np.where(late & (clock > 1), 0.9, clock)
    high, _, _ = clock_count.clock_levels(time, clock, 1.2, 2 * PERIOD)
    assert high == pytest.approx(0.9)


def test_dead_clock_reports_its_level():
    time = np.arange(1000) * PERIOD / 100
    high, low, duty = clock_count.clock_levels(time, np.full(1000, 0.3), 1.2, 0)
    assert (high, low, duty) == (pytest.approx(0.3), pytest.approx(0.3), 0)
    high, low, duty = clock_count.clock_levels(time, np.full(1000, 1.1), 1.2, 0)
    assert duty == 100


def test_run_ending_before_the_window_fails():
    time = np.arange(100) * PERIOD / 100
    with pytest.raises(measure.MeasureError):
        clock_count.clock_levels(time, np.full(100, 0.3), 1.2, 2 * PERIOD)


def run_script(folder, kind):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCHES / "clock_count.py"), kind], env=environment, capture_output=True, text=True)


def test_script_prints_the_ratio_once(tmp_path):
    time = np.arange(0, 14e-9, PERIOD / 50)
    source = 0.45 + 0.45 * np.sin(2 * np.pi * time / PERIOD)
    output = 0.6 + 0.6 * np.tanh(5 * np.sin(2 * np.pi * time / (30 * PERIOD) - 1))
    columns = np.column_stack([time, source, time, np.full_like(time, 1.2), time, output])
    np.savetxt(tmp_path / "divider.txt", columns)
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 12.5\n")
    done = run_script(tmp_path, "divider")
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert done.stdout.count("div_ratio = ") == 1
    ratio = float(done.stdout.split("div_ratio = ")[1].split()[0])
    assert ratio == pytest.approx(30, abs=0.01)


def test_script_fails_without_data(tmp_path):
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 12.5\n")
    assert run_script(tmp_path, "divider").returncode != 0
    assert run_script(tmp_path, "levels").returncode != 0


def test_script_fails_on_garbled_data(tmp_path):
    (tmp_path / "c2c.txt").write_text("0 1.2 0 0.1\n1e-12 nan 1e-12 0.2\n")
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 12.5\n")
    assert run_script(tmp_path, "levels").returncode != 0
