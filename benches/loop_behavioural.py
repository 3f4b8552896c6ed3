#!/usr/bin/env python3
"""Behavioural loop from lock"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

F0, TEDGE, TREF, START_PS = 6e9, 0.5e-9, 5e-9, 10.0


def main():
    root = pathlib.Path(__file__).resolve().parent.parent
    folder = root / "build" / "loop_behavioural"
    folder.mkdir(parents=True, exist_ok=True)
    deck = (root / "benches" / "loop_behavioural.sp").read_text().replace("../model", str(root / "model"))

    # run the deck
    print("loop_behavioural: running ngspice", flush=True)
    spice.run(folder, "deck", deck)

    # read the phase state at each reference edge
    time, wave = measure.read_wrdata(folder / "loop_behavioural.dat", ["phase", "vctrl"])
    x0 = 0.5 + START_PS * 1e-12 * F0 - F0 * TEDGE
    edges = TEDGE + TREF * np.arange(11)
    errors = (measure.sample(time, wave["phase"], edges) + x0 + F0 * TEDGE - 0.5) / F0 * 1e12
    for index, error in enumerate(errors):
        print(f"edge {index:2d}: {error:7.3f} ps")
    print(f"correction = {measure.step_correction(errors, START_PS):.4f}")
    print(f"start_error_ps = {errors[0]:.3f}")
    print(f"end_error_ps = {errors[-1]:.3f}")


if __name__ == "__main__":
    main()
