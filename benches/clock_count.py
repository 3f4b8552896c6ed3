#!/usr/bin/env python3
"""Divider ratio and converter clock levels"""

import argparse
import os
import pathlib
import sys

import numpy as np

import measure
import wall_time

NOMINAL_RATIO = 30
WINDOW_CYCLES = 60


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
    return folder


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
    parser.add_argument("kind", choices=["divider", "levels"])
    parser.add_argument("--start", type=float, default=2e-9, help="start of the measured window, s")
    arguments = parser.parse_args()
    try:
        if arguments.kind == "divider":
            folder = report_divider(arguments.start)
        else:
            folder = report_levels(arguments.start)
        print(f"wall_s = {wall_time.wall_seconds((folder / 'run.log').read_text()):.1f}")
    except (OSError, ValueError, measure.MeasureError) as error:
        sys.exit(f"clock_count: {error}")


if __name__ == "__main__":
    main()
