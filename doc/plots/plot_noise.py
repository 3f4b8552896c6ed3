#!/usr/bin/env python3
"""Phase noise by source plot"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {"vco": "oscillator", "ldo": "LDO by pushing", "bias": "varactor bias", "filter": "filter resistor",
          "pump": "pump", "hold": "hold capacitors", "refbuf": "sampling edge", "reference": "reference (assumed)"}


BUDGET = pathlib.Path("spec/model/tt/noise/phase_noise.csv")


def main(run_folder, target, run_name=""):
    # The model bench of a whole run at tt writes the budget there, with the loop fitted at that corner
    source = pathlib.Path(run_folder) / BUDGET
    if not source.is_file():
        sys.exit(f"plot_noise: {source} is missing: give the output folder of a run whose model bench ran at tt")
    if not run_name.strip():
        sys.exit("plot_noise: name the run that made the budget (RUN_NAME)")
    label = f"model bench at tt with the fitted loop, {run_name.strip()}"
    with open(source) as handle:
        handle.readline()
        names = handle.readline().lstrip("# ").strip().split(",")
    data = np.loadtxt(source, delimiter=",", ndmin=2)
    if data.shape[1] != len(names) or names[0] != "f_hz":
        sys.exit(f"plot_noise: {source} has {data.shape[1]} columns against a header of {len(names)}")
    columns = dict(zip(names, data.T))
    f = columns["f_hz"]

    # integrate the total over 10 kHz-100 MHz for the title
    band = (f >= 1e4) & (f <= 1e8)
    phase = np.trapezoid(2 * 10 ** (columns["total_dbc"][band] / 10), f[band])
    jitter = np.sqrt(phase) / (2 * np.pi * 6e9) * 1e12

    # draw each source at the output, then the total and the free-running oscillator
    figure, axis = plt.subplots(figsize=(7, 4.5), dpi=100)
    sources = [name[:-len("_dbc")] for name in names[1:] if name not in ("total_dbc", "vco_free_dbc")]
    for name in sources:
        axis.semilogx(f, columns[f"{name}_dbc"], linewidth=1, label=LABELS.get(name, name))
    axis.semilogx(f, columns["total_dbc"], "k", linewidth=2, label="total")
    axis.semilogx(f, columns["vco_free_dbc"], "k:", linewidth=1, label="oscillator, free-running")
    axis.axvspan(1e4, 1e8, color="tab:green", alpha=0.06)
    axis.set_ylim(-180, -60)
    axis.set_xlabel("offset from 6 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise at the output by source, an estimate from device noise: {jitter:.2f} ps rms", fontsize=10)
    axis.legend(fontsize=7, ncol=2, loc="upper right")
    axis.grid(alpha=0.3, which="both")
    figure.text(0.01, 0.01, f"{label}; made by doc/plots/plot_noise.py", fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(target)
    print(f"plot_noise: wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:])
