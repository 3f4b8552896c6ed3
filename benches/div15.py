#!/usr/bin/env python3
"""Reach of div15: the highest clock at which it counts 15"""

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import clock_count  # noqa: E402
import decks  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

DECK = decks.ROOT / "benches" / "div15.sp"
NOMINAL = 15
WINDOW_CYCLES = 90
START_CYCLES = 30
TOLERANCE = 0.05
LOWEST, FLOOR, CEILING = 2.75e9, 3.5e9, 5.0e9
RESOLUTION = 25e6


def deck(fclk, vdd):
    """The div15 testbench at one clock frequency, with the corner's header and cells in place of its own."""
    body = DECK.read_text().split("\n", 1)[1]
    body, found = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", body)
    body, clocks = re.subn(r"(?m)^\.param fclk=.*$", f".param fclk={fclk:.6e}", body)
    if found != 1 or clocks != 1:
        raise measure.MeasureError(f"{DECK} must hold one vdd and one fclk parameter line")
    return decks.preamble(f"div15 at {fclk / 1e9:.3f} GHz", levels=("div15",)) + body


def counts_at(folder, fclk, vdd):
    """Worst divide ratio over the window and the divider's supply current at one clock frequency."""
    name = f"div15_{fclk / 1e6:.0f}"
    run_folder = pathlib.Path(folder) / name
    spice.run(run_folder, name, deck(fclk, vdd))
    time, data = measure.read_wrdata(run_folder / "div15.txt", ["source", "vdd", "o", "idd"])
    supply = float(np.median(data["vdd"]))
    source = data["source"]
    input_edges = clock_count.rising_edges(time, source, (source.max() + source.min()) / 2)
    output_edges = clock_count.rising_edges(time, data["o"], supply / 2)
    start = START_CYCLES / fclk
    ratios = clock_count.divide_ratios(input_edges, output_edges, start, cycles=WINDOW_CYCLES, nominal=NOMINAL)
    worst = clock_count.worst_ratio(ratios, nominal=NOMINAL)
    current = -float(np.mean(data["idd"][time >= start]))
    return worst, current


def counts(worst):
    return abs(worst - NOMINAL) <= TOLERANCE


def reach(folder, vdd, report=print):
    """Bisect between a frequency that counts and one that does not, on a grid of RESOLUTION.

    The bottom of c2c's range and FLOOR must both count, else the reach is 0, and CEILING must
    fail, else the reach is CEILING."""
    tried = {}

    def trial(fclk):
        worst, current = counts_at(folder, fclk, vdd)
        tried[fclk] = worst
        report(f"div15 at {fclk / 1e9:.3f} GHz: worst period {worst:.3f} clocks, {1e6 * current:.0f} uA")
        return counts(worst)

    if not (trial(LOWEST) and trial(FLOOR)):
        return 0.0, tried
    if trial(CEILING):
        return CEILING, tried
    low, high = FLOOR, CEILING
    while high - low > RESOLUTION * 1.01:
        middle = low + round((high - low) / 2 / RESOLUTION) * RESOLUTION
        if trial(middle):
            low = middle
        else:
            high = middle
    return low, tried


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/div15"))
    vdd = decks.corner_vdd()
    try:
        found, _ = reach(folder, vdd)
    except (OSError, ValueError, spice.SpiceError, measure.MeasureError) as error:
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        sys.exit(f"div15: {error}")
    print(f"reach_ghz = {found / 1e9:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
