#!/usr/bin/env python3
"""Lock transient plot"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target, label="loop bench, typical corner, schematic transistors"):
    data = np.loadtxt(source, delimiter=",", ndmin=2)
    if data.shape[1] != 4:
        sys.exit(f"plot_lock: {source} must hold cycle, plus, minus and half-difference columns")

    # draw both stepped runs and their half difference
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.plot(data[:, 0], data[:, 1], ".-", color="tab:orange", label="reference +10 ps")
    axis.plot(data[:, 0], data[:, 2], ".-", color="tab:green", label="reference -10 ps")
    axis.plot(data[:, 0], data[:, 3], "o-", color="tab:blue", label="half difference")
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.set_xlabel("reference cycles after the step")
    axis.set_ylabel("phase error (ps)")
    axis.set_title("Response to a reference phase step of 10 ps", fontsize=10)
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, f"{label}; made by doc/plots/plot_lock.py", fontsize=7, color="grey")
    axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(target)
    print(f"plot_lock: wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:])
