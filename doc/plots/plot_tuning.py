#!/usr/bin/env python3
"""Tuning curves plot"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target, label="vco bench, typical corner, schematic transistors"):
    data = np.loadtxt(source, delimiter=",", ndmin=2)
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for code in np.unique(data[:, 0]):
        rows = data[data[:, 0] == code]
        axis.plot(rows[:, 1], rows[:, 2], "o-", markersize=3, label=f"{int(code)}")
    axis.axhspan(5.85, 6.15, color="tab:green", alpha=0.12)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Oscillator tuning by band code (shaded: 5.85-6.15 GHz)", fontsize=10)
    axis.legend(ncol=4, fontsize=6, title="band", title_fontsize=7)
    axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"{label}; made by doc/plots/plot_tuning.py", fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(target)
    print(f"plot_tuning: wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:])
