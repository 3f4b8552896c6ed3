#!/usr/bin/env python3
"""Divider ratio, the first div23 cell's timing margin, converter clock levels and a still divider's edges"""

import argparse
import os
import pathlib
import sys

import numpy as np

import measure
import wall_time

NOMINAL_RATIO = 30
WINDOW_CYCLES = 20 * NOMINAL_RATIO
CELL_NODES = ["a_bar", "a_dyn", "m_latch", "m_bar", "mo"]
# The chain is enabled at 0.25 ns. div2cml holds its set state for about 3 ns while its clock
# bias charges, ck settles by about 7 ns at the slow corner, and the first output edge comes at
# 13.8 ns there at 5.5 and 7 GHz. The window opens on the first output edge after 13 ns, so that the
# start-up is not counted as a period, and an edge as late as 31 input cycles after it still opens it.
DIVIDER_START = 13e-9
LEVELS_START = 9e-9
STILL_START = 0.0
MID_LOW = 0.25
MID_HIGH = 0.75


def rising_edges(time, value, level):
    edges = measure.crossings(time, value, level, +1)
    if not len(edges):
        return edges
    return edges[edges > time[0]]


def cycles_between(edges, start, stop):
    """Input cycles between two instants, with the fractions at both ends."""
    if start < edges[0] or stop > edges[-1] or stop < start:
        raise measure.MeasureError(f"the span {start:g} to {stop:g} s is not inside the input clock's run")
    index = np.arange(len(edges))
    return float(np.interp(stop, edges, index) - np.interp(start, edges, index))


def divide_ratios(input_edges, output_edges, start, cycles=WINDOW_CYCLES, nominal=NOMINAL_RATIO):
    """Input cycles of every output period in a window of whole input cycles.

    The window opens on the first output edge after start, or at start when no edge comes
    within one nominal period and a cycle, and closes half an input cycle after its last
    input cycle. A clean divider so shows cycles / nominal whole periods. A span without an
    output edge, before the first edge or at the window's end, counts with the cycles seen so
    far once those exceed the nominal ratio, because only then is it known to be too long. A
    dead output reports the whole window."""
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    after_start = input_edges[input_edges >= start]
    if len(after_start) < nominal + 2:
        raise measure.MeasureError(f"the run holds {len(after_start)} input cycles after {start:g} s")
    later = output_edges[output_edges >= start]
    early = len(later) and later[0] <= after_start[nominal + 1]
    first = later[0] if early else start
    after = input_edges[input_edges >= first]
    if len(after) < cycles + 2:
        raise measure.MeasureError(f"the run holds {len(after)} input cycles after {first:g} s, fewer than the {cycles}-cycle window")
    last = (after[cycles] + after[cycles + 1]) / 2

    # count the complete periods
    inside = later[(later >= first) & (later <= last)]
    ratios = [cycles_between(input_edges, a, b) for a, b in zip(inside[:-1], inside[1:])]

    # bound the spans without an edge at both ends
    spans = [cycles_between(input_edges, start, inside[0] if len(inside) else last)]
    if len(inside):
        spans.append(cycles_between(input_edges, inside[-1], last))
    ratios += [span for span in spans if span > nominal]
    if not ratios:
        raise measure.MeasureError("the window holds no complete output period")
    return ratios


def worst_ratio(ratios, nominal=NOMINAL_RATIO):
    """The ratio farthest from the nominal one."""
    return measure.worst(ratios, lambda values: max(values, key=lambda ratio: abs(ratio - nominal)))


def longest_mid_level(time, value, supply, start):
    """Longest stretch after start that a node spends between a quarter and three quarters of supply."""
    after = time >= start
    time, value = time[after], value[after]
    if len(time) < 4:
        raise measure.MeasureError(f"the run ends before {start:g} s")
    low, high = MID_LOW * supply, MID_HIGH * supply
    inside = (value > low) & (value < high)
    steps = np.diff(inside.astype(int))
    firsts = list(np.nonzero(steps == 1)[0] + 1)
    lasts = list(np.nonzero(steps == -1)[0])
    if inside[0]:
        firsts.insert(0, 0)
    if inside[-1]:
        lasts.append(len(time) - 1)

    # bound each stretch by the interpolated crossing on either side
    def crossing(outer, inner):
        level = low if value[outer] <= low else high
        return time[outer] + (level - value[outer]) / (value[inner] - value[outer]) * (time[inner] - time[outer])

    longest = 0.0
    for first, last in zip(firsts, lasts):
        begin = crossing(first - 1, first) if first > 0 else time[0]
        end = crossing(last + 1, last) if last < len(time) - 1 else time[-1]
        longest = max(longest, end - begin)
    return longest


def decision_edges(clock_edges, toggle, time, supply, period):
    """Clock edges at which the cell samples its modulus input: a_bar is low at the edge and rises within half a period.

    The swallow edge, after which a_bar only dips, is not one of them."""
    rises = measure.crossings(time, toggle, supply / 2, +1)
    low = np.interp(clock_edges, time, toggle) < supply / 2
    picked = [edge for edge, was_low in zip(clock_edges, low) if was_low and np.any((rises > edge) & (rises < edge + period / 2))]
    return np.array(picked)


def modulus_slack(time, clock, modulus, toggle, supply, start, period):
    """Shortest time, in clock periods, between a change of the modulus input and a decision edge.

    A modulus input that never changes after start, or a cell that never decides, has no slack."""
    after = time >= start
    time, clock, modulus, toggle = time[after], clock[after], modulus[after], toggle[after]
    if len(time) < 4:
        raise measure.MeasureError(f"the run ends before {start:g} s")
    clock_edges = rising_edges(time, clock, supply / 2)
    changes = measure.crossings(time, modulus, supply / 2)
    edges = decision_edges(clock_edges, toggle, time, supply, period)
    if not len(changes) or not len(edges):
        return 0.0
    distance = np.abs(changes[:, None] - edges[None, :]).min()
    return float(distance / period)


def cell_margin(time, data, supply, start, period):
    """Worst mid-level stretch of the first div23 cell's nodes and its modulus slack, both in periods of its clock.

    period is the clock's nominal period, two input cycles, so that a dead or slow clock is judged against
    the rate it should have."""
    if period <= 0:
        raise measure.MeasureError("the clock period must be positive")
    stretches = {name: longest_mid_level(time, data[name], supply, start) / period for name in CELL_NODES}

    # A cell whose a_bar stops toggling has decided nothing, so count the whole window against it.
    after = time >= start
    if len(measure.crossings(time[after], data["a_bar"][after], supply / 2, +1)) < 2:
        stretches["a_bar"] = (time[-1] - start) / period
    worst_node = max(stretches, key=stretches.get)
    slack = modulus_slack(time, data["clk1"], data["mi"], data["a_bar"], supply, start, period)
    return stretches[worst_node], worst_node, slack


def clock_levels(time, clock, supply, start):
    """Worst high level, worst low level and worst duty cycle over whole clock cycles from start.

    A clock with fewer than four rising edges after start is dead: its levels are the extremes
    after start and its duty cycle the share of that time above mid-supply."""
    edges = rising_edges(time, clock, supply / 2)
    edges = edges[edges >= start]
    if len(edges) < 4:
        after = time >= start
        if after.sum() < 4:
            raise measure.MeasureError(f"the run ends before {start:g} s")
        return clock[after].max(), clock[after].min(), 100 * float(np.mean(clock[after] > supply / 2))
    highs, lows, duties = [], [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        span = (time > begin) & (time < end)
        if span.sum() < 4:
            raise measure.MeasureError("a clock cycle holds fewer than four time points")
        highs.append(clock[span].max())
        lows.append(clock[span].min())

        # high time from the falling crossing inside the cycle
        falling = measure.crossings(time[span], clock[span], supply / 2, -1)
        if len(falling) != 1:
            raise measure.MeasureError(f"a clock cycle crosses mid-supply falling {len(falling)} times")
        duties.append(100 * (falling[0] - begin) / (end - begin))
    duty = measure.worst(duties, lambda values: max(values, key=lambda value: abs(value - 50)))
    return min(highs), max(lows), duty


def read(name, columns):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    time, data = measure.read_wrdata(folder / name, columns)
    return folder, time, data


def report_divider(start):
    folder, time, data = read("divider.txt", ["source", "vdd", "o"])
    source = data["source"]
    supply = float(np.median(data["vdd"]))
    input_edges = rising_edges(time, source, (source.max() + source.min()) / 2)
    output_edges = rising_edges(time, data["o"], supply / 2)
    ratios = divide_ratios(input_edges, output_edges, start)
    print(f"div_periods = {len(ratios)}")
    print(f"div_ratio = {worst_ratio(ratios):.4f}")

    # the first div23 cell, from the first output edge of the window
    _, time, data = read("margin.txt", ["vdd", "clk1", "mi"] + CELL_NODES)
    later = output_edges[output_edges >= start]
    opening = later[0] if len(later) else start
    clock_period = 2 * float(np.median(np.diff(input_edges)))
    stretch, node, slack = cell_margin(time, data, supply, opening, clock_period)
    print(f"first div23 cell: longest mid level on {node}")
    print(f"div_mid_level_pct = {100 * stretch:.1f}")
    print(f"div_modulus_slack_pct = {100 * slack:.1f}")
    return folder


def still_edges(time, clock, supply, start):
    """Rising crossings of mid-supply after start; a run that ends before start is an error."""
    after = time >= start
    if after.sum() < 4:
        raise measure.MeasureError(f"the run ends before {start:g} s")
    return len(rising_edges(time[after], clock[after], supply / 2))


def report_still(start):
    folder, time, data = read("still.txt", ["vdd", "clk_wd", "ck", "o"])
    supply = float(np.median(data["vdd"]))
    print(f"still_ck_edges = {still_edges(time, data['ck'], supply, start)}")
    print(f"still_o_edges = {still_edges(time, data['o'], supply, start)}")
    print(f"still_edges = {still_edges(time, data['clk_wd'], supply, start)}")
    return folder


def report_power(start):
    _, time, data = read("chain.txt", ["vdd", "current", "clk_wd", "ck"])
    after = time >= start
    if after.sum() < 4:
        raise measure.MeasureError(f"the run ends before {start:g} s")
    power = -float(np.trapezoid(data["vdd"][after] * data["current"][after], time[after]) / (time[after][-1] - time[after][0]))
    print(f"chain_power_mw = {1e3 * power:.3f}")


def report_levels(start):
    folder, time, data = read("c2c.txt", ["vdd", "ck"])
    supply = float(np.median(data["vdd"]))
    high, low, duty = clock_levels(time, data["ck"], supply, start)
    print(f"c2c_high_v = {high:.4f}")
    print(f"c2c_high_pct = {100 * high / supply:.2f}")
    print(f"c2c_low_pct = {100 * low / supply:.2f}")
    print(f"c2c_duty_pct = {duty:.2f}")
    return folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["divider", "levels", "still"])
    parser.add_argument("--start", type=float, help="start of the measured window, s")
    arguments = parser.parse_args()
    try:
        if arguments.kind == "divider":
            start = DIVIDER_START if arguments.start is None else arguments.start
            folder = report_divider(start)
            report_power(start)
        elif arguments.kind == "levels":
            folder = report_levels(LEVELS_START if arguments.start is None else arguments.start)
        else:
            folder = report_still(STILL_START if arguments.start is None else arguments.start)
        print(f"wall_s = {wall_time.wall_seconds((folder / 'run.log').read_text()):.1f}")
    except (OSError, ValueError, measure.MeasureError) as error:
        sys.exit(f"clock_count: {error}")


if __name__ == "__main__":
    main()
