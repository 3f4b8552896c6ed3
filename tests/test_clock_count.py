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
WINDOW = clock_count.WINDOW_CYCLES
PERIODS = WINDOW // 30


def input_edges(count=WINDOW + 60):
    return np.arange(count) * PERIOD


def output_edges(periods, first=3.5):
    """Output rising edges from a list of periods in input cycles."""
    return (first + np.concatenate([[0], np.cumsum(periods)])) * PERIOD


def test_clean_divider_counts_thirty():
    ratios = clock_count.divide_ratios(input_edges(), output_edges([30] * (PERIODS + 1)), start=2 * PERIOD)
    assert ratios == pytest.approx([30] * PERIODS)
    assert clock_count.worst_ratio(ratios) == pytest.approx(30)


def test_one_miscounted_period_is_reported():
    for late in ([30, 31, 30], [31, 30, 30], [30, 29, 31]):
        periods = [30] * (PERIODS - 3) + late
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
    half = clock_count.worst_ratio(clock_count.divide_ratios(input_edges(), output_edges([15] * (2 * PERIODS + 2)), start=2 * PERIOD))
    double = clock_count.worst_ratio(clock_count.divide_ratios(input_edges(WINDOW + 140), output_edges([60] * (PERIODS // 2 + 1)), start=2 * PERIOD))
    assert clock_count.worst_ratio(clock_count.divide_ratios(input_edges(), output_edges([30] * (PERIODS + 1)), start=2 * PERIOD)) == pytest.approx(30)
    assert half == pytest.approx(15)
    assert double == pytest.approx(60)


def test_dead_output_reports_the_whole_window():
    ratios = clock_count.divide_ratios(input_edges(), np.array([]), start=2 * PERIOD)
    assert clock_count.worst_ratio(ratios) == pytest.approx(WINDOW + 0.5)


def test_open_period_longer_than_nominal_counts():
    # one edge, then nothing for the rest of the window
    ratios = clock_count.divide_ratios(input_edges(), output_edges([], first=10), start=2 * PERIOD)
    assert clock_count.worst_ratio(ratios) == pytest.approx(WINDOW + 0.5)


def test_late_first_edge_counts_the_span_before_it():
    ratios = clock_count.divide_ratios(input_edges(WINDOW + 80), output_edges([30] * PERIODS, first=40), start=2 * PERIOD)
    assert clock_count.worst_ratio(ratios) == pytest.approx(38)


def test_edge_late_in_the_run_reports_the_empty_window():
    ratios = clock_count.divide_ratios(input_edges(WINDOW + 36), np.array([(WINDOW + 20) * PERIOD]), start=2 * PERIOD)
    assert clock_count.worst_ratio(ratios) == pytest.approx(WINDOW + 0.5)


def test_short_run_fails():
    with pytest.raises(measure.MeasureError):
        clock_count.divide_ratios(input_edges(WINDOW - 10), output_edges([30] * PERIODS), start=2 * PERIOD)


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


RUN = clock_count.DIVIDER_START + (WINDOW + 70) * PERIOD


def test_script_prints_the_ratio_once(tmp_path):
    time = np.arange(0, RUN, PERIOD / 50)
    source = 0.45 + 0.45 * np.sin(2 * np.pi * time / PERIOD)
    output = 0.6 + 0.6 * np.tanh(5 * np.sin(2 * np.pi * time / (30 * PERIOD) - 1))
    columns = np.column_stack([time, source, time, np.full_like(time, 1.2), time, output])
    np.savetxt(tmp_path / "divider.txt", columns)
    write_margin(tmp_path)
    write_chain(tmp_path, time, -2e-3)
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 12.5\n")
    done = run_script(tmp_path, "divider")
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert done.stdout.count("div_ratio = ") == 1
    ratio = float(done.stdout.split("div_ratio = ")[1].split()[0])
    assert ratio == pytest.approx(30, abs=0.01)
    assert done.stdout.count("div_mid_level_pct = ") == 1
    assert float(done.stdout.split("div_modulus_slack_pct = ")[1].split()[0]) == pytest.approx(100, abs=2)
    assert float(done.stdout.split("chain_power_mw = ")[1].split()[0]) == pytest.approx(2.4, rel=1e-3)


def write_chain(folder, time, current):
    supply = np.full_like(time, 1.2)
    flat = np.zeros_like(time)
    np.savetxt(folder / "chain.txt", np.column_stack([time, supply, time, np.full_like(time, current), time, flat, time, flat]))


def test_chain_power_keeps_its_sign(tmp_path):
    time = np.linspace(0, 2 * clock_count.DIVIDER_START, 400)
    write_chain(tmp_path, time, 1e-3)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-c", "import clock_count; clock_count.report_power(clock_count.DIVIDER_START)"],
                          cwd=BENCHES, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split("chain_power_mw = ")[1].split()[0]) == pytest.approx(-1.2, rel=1e-3)


def write_margin(folder, drop=None):
    time, data = cell_waves(cycles=90)
    names = ["vdd", "clk1", "mi"] + clock_count.CELL_NODES
    if drop:
        names.remove(drop)
    np.savetxt(folder / "margin.txt", np.column_stack([column for name in names for column in (time, data[name])]))


def test_script_fails_without_the_cell_nodes(tmp_path):
    time = np.arange(0, RUN, PERIOD / 50)
    source = 0.45 + 0.45 * np.sin(2 * np.pi * time / PERIOD)
    output = 0.6 + 0.6 * np.tanh(5 * np.sin(2 * np.pi * time / (30 * PERIOD) - 1))
    np.savetxt(tmp_path / "divider.txt", np.column_stack([time, source, time, np.full_like(time, 1.2), time, output]))
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 12.5\n")
    done = run_script(tmp_path, "divider")
    assert done.returncode != 0
    assert "margin.txt" in done.stderr
    write_margin(tmp_path, drop="m_bar")
    done = run_script(tmp_path, "divider")
    assert done.returncode != 0
    assert "margin.txt" in done.stderr


def test_script_fails_without_data(tmp_path):
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 12.5\n")
    assert run_script(tmp_path, "divider").returncode != 0
    assert run_script(tmp_path, "levels").returncode != 0


def test_script_fails_on_garbled_data(tmp_path):
    (tmp_path / "c2c.txt").write_text("0 1.2 0 0.1\n1e-12 nan 1e-12 0.2\n")
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 12.5\n")
    assert run_script(tmp_path, "levels").returncode != 0


CELL_PERIOD = 2 * PERIOD
SUPPLY = 1.2


def logic_wave(time, changes, edge=0.06 * CELL_PERIOD, first=0.0):
    """A full-swing logic waveform that starts at first and toggles at each instant in changes."""
    value = np.full_like(time, first)
    level = first
    for change in changes:
        target = SUPPLY - level
        step = 0.5 * (1 + np.tanh((time - change) / (edge / 4)))
        value = value + (target - level) * step
        level = target
    return value


def cell_waves(cycles=24, mi_offset=1.0, steps=100):
    """First-cell waveforms: a_bar rises 0.1 period after every other clock edge, and the modulus
    input changes mi_offset periods after such a decision edge, once every six periods."""
    time = np.arange(cycles * steps) * CELL_PERIOD / steps
    clock = logic_wave(time, np.arange(1, 2 * cycles) * CELL_PERIOD / 2, first=SUPPLY)
    toggle = logic_wave(time, np.arange(1, cycles) * CELL_PERIOD + 0.1 * CELL_PERIOD)
    modulus = logic_wave(time, (np.arange(1, cycles, 6) + mi_offset) * CELL_PERIOD)
    data = {"vdd": np.full_like(time, SUPPLY), "clk1": clock, "mi": modulus, "a_bar": toggle}
    for name in clock_count.CELL_NODES[1:]:
        data[name] = SUPPLY - toggle
    return time, data


def test_clean_edges_give_a_short_mid_level():
    time, data = cell_waves()
    stretch, _, _ = clock_count.cell_margin(time, data, SUPPLY, 2 * CELL_PERIOD, CELL_PERIOD)
    assert stretch < 0.05


def test_known_mid_level_stretch():
    time = np.linspace(0, 10e-9, 10001)
    value = np.interp(time, [0, 2e-9, 3e-9, 5e-9, 6e-9, 10e-9], [0, 0, 0.6, 0.6, 1.2, 1.2])
    # 0.3 V to 0.9 V: from 2.5 ns to 5.5 ns
    assert clock_count.longest_mid_level(time, value, SUPPLY, 0) == pytest.approx(3e-9, rel=1e-3)
    assert clock_count.longest_mid_level(time, SUPPLY - value, SUPPLY, 0) == pytest.approx(3e-9, rel=1e-3)


def test_node_parked_at_mid_level_fails():
    time, data = cell_waves()
    parked = (time > 8 * CELL_PERIOD) & (time < 10 * CELL_PERIOD)
    data["a_bar"] = np.where(parked, 0.5, data["a_bar"])
    stretch, node, _ = clock_count.cell_margin(time, data, SUPPLY, 2 * CELL_PERIOD, CELL_PERIOD)
    assert node == "a_bar"
    assert stretch == pytest.approx(2, abs=0.1)


def test_longest_of_two_parked_stretches_in_both_orders():
    time, data = cell_waves()
    for first, second in ((0.5, 1.5), (1.5, 0.5)):
        parked = data["m_latch"].copy()
        parked[(time > 5 * CELL_PERIOD) & (time < (5 + first) * CELL_PERIOD)] = 0.6
        parked[(time > 12 * CELL_PERIOD) & (time < (12 + second) * CELL_PERIOD)] = 0.6
        trial = dict(data, m_latch=parked)
        stretch, node, _ = clock_count.cell_margin(time, trial, SUPPLY, 2 * CELL_PERIOD, CELL_PERIOD)
        assert node == "m_latch"
        assert stretch == pytest.approx(1.5, abs=0.05)


def test_modulus_slack_halfway_between_decisions():
    time, data = cell_waves(mi_offset=1.0)
    _, _, slack = clock_count.cell_margin(time, data, SUPPLY, 2 * CELL_PERIOD, CELL_PERIOD)
    assert slack == pytest.approx(1.0, abs=0.02)


def test_modulus_change_near_a_decision_edge_has_little_slack():
    for offset, expected in ((1.8, 0.2), (0.1, 0.1), (-0.1, 0.1)):
        time, data = cell_waves(mi_offset=offset)
        _, _, slack = clock_count.cell_margin(time, data, SUPPLY, 2 * CELL_PERIOD, CELL_PERIOD)
        assert slack == pytest.approx(expected, abs=0.02), offset


def test_modulus_change_near_an_other_edge_is_harmless():
    # the clock edge one period after a decision edge does not sample the modulus input
    time, data = cell_waves(mi_offset=1.05)
    _, _, slack = clock_count.cell_margin(time, data, SUPPLY, 2 * CELL_PERIOD, CELL_PERIOD)
    assert slack == pytest.approx(0.95, abs=0.02)


def test_modulus_slack_takes_the_worst_change_in_both_orders():
    time, data = cell_waves()
    for early, late in ((0.3, 0.7), (0.7, 0.3)):
        changes = [(5 + early) * CELL_PERIOD, (15 + late) * CELL_PERIOD]
        trial = dict(data, mi=logic_wave(time, changes))
        slack = clock_count.modulus_slack(time, trial["clk1"], trial["mi"], trial["a_bar"], SUPPLY, 2 * CELL_PERIOD, CELL_PERIOD)
        assert slack == pytest.approx(0.3, abs=0.02)


def test_still_modulus_input_or_dead_cell_has_no_slack():
    time, data = cell_waves()
    still = np.full_like(time, SUPPLY)
    assert clock_count.modulus_slack(time, data["clk1"], still, data["a_bar"], SUPPLY, 2 * CELL_PERIOD, CELL_PERIOD) == 0
    dead = np.zeros_like(time)
    assert clock_count.modulus_slack(time, data["clk1"], data["mi"], dead, SUPPLY, 2 * CELL_PERIOD, CELL_PERIOD) == 0


def test_dead_cell_clock_has_no_slack_and_a_parked_level():
    time, data = cell_waves()
    data["clk1"] = np.zeros_like(time)
    data["a_bar"] = np.full_like(time, 0.6)
    stretch, node, slack = clock_count.cell_margin(time, data, SUPPLY, 2 * CELL_PERIOD, CELL_PERIOD)
    assert slack == 0
    assert node == "a_bar"
    assert stretch == pytest.approx(22, abs=0.1)


def test_clock_at_half_its_rate_is_judged_against_the_nominal_period():
    # the same waveforms read against a period half as long give twice the stretch and slack
    time, data = cell_waves(mi_offset=0.3)
    data["a_bar"] = np.where((time > 8 * CELL_PERIOD) & (time < 9 * CELL_PERIOD), 0.6, data["a_bar"])
    stretch, _, slack = clock_count.cell_margin(time, data, SUPPLY, 2 * CELL_PERIOD, CELL_PERIOD)
    half_stretch, _, half_slack = clock_count.cell_margin(time, data, SUPPLY, 2 * CELL_PERIOD, CELL_PERIOD / 2)
    assert half_stretch == pytest.approx(2 * stretch)
    assert slack == pytest.approx(0.3, abs=0.02)
    assert half_slack == pytest.approx(0.6, abs=0.04)


def test_stopped_cell_counts_as_undecided_for_the_whole_window():
    time, data = cell_waves()
    for level in (0.0, SUPPLY):
        trial = dict(data, a_bar=np.full_like(time, level))
        stretch, node, slack = clock_count.cell_margin(time, trial, SUPPLY, 2 * CELL_PERIOD, CELL_PERIOD)
        assert node == "a_bar"
        assert stretch == pytest.approx((time[-1] - 2 * CELL_PERIOD) / CELL_PERIOD)
        assert slack == 0


def test_run_ending_before_the_margin_window_fails():
    time, data = cell_waves()
    with pytest.raises(measure.MeasureError):
        clock_count.cell_margin(time, data, SUPPLY, time[-1] + CELL_PERIOD, CELL_PERIOD)
    with pytest.raises(measure.MeasureError):
        clock_count.cell_margin(time, data, SUPPLY, 2 * CELL_PERIOD, 0)


def test_swallow_dip_on_a_bar_is_not_a_decision_edge():
    # a_bar stays high through the edge at 8 periods, dipping after it as at a swallow
    time, data = cell_waves()
    toggles = [(k + 0.1) * CELL_PERIOD for k in range(1, 24) if k != 8]
    dip = np.exp(-(((time - 8.08 * CELL_PERIOD) / (0.03 * CELL_PERIOD)) ** 2))
    toggle = logic_wave(time, toggles) - 0.7 * dip
    modulus = logic_wave(time, [8.05 * CELL_PERIOD, 15.0 * CELL_PERIOD])
    slack = clock_count.modulus_slack(time, data["clk1"], modulus, toggle, SUPPLY, 2 * CELL_PERIOD, CELL_PERIOD)
    assert slack == pytest.approx(1.0, abs=0.02)


def test_still_edges_counts_each_rising_edge():
    time = np.arange(0, 40e-9, 10e-12)
    clock = logic_wave(time, [5e-9, 10e-9, 15e-9, 20e-9, 25e-9, 30e-9])
    assert clock_count.still_edges(time, clock, SUPPLY, 1e-9) == 3
    assert clock_count.still_edges(time, SUPPLY - clock, SUPPLY, 1e-9) == 3
    assert clock_count.still_edges(time, clock, SUPPLY, 16e-9) == 1


def test_still_clock_has_no_edges_at_either_rail():
    time = np.arange(0, 40e-9, 10e-12)
    for level in (0.0, SUPPLY):
        assert clock_count.still_edges(time, np.full_like(time, level), SUPPLY, 1e-9) == 0
    with pytest.raises(measure.MeasureError):
        clock_count.still_edges(time, np.zeros_like(time), SUPPLY, 50e-9)


def test_still_script_prints_the_edges_and_fails_without_data(tmp_path):
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 12.5\n")
    assert run_script(tmp_path, "still").returncode != 0
    time = np.arange(0, 40e-9, 10e-12)
    toggling = logic_wave(time, [5e-9, 15e-9, 25e-9])
    flat = np.zeros_like(time)
    np.savetxt(tmp_path / "still.txt", np.column_stack([time, np.full_like(time, SUPPLY), time, toggling, time, flat, time, flat]))
    done = run_script(tmp_path, "still")
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split("still_edges = ")[1].split()[0]) == 2
    assert float(done.stdout.split("still_ck_edges = ")[1].split()[0]) == 0
