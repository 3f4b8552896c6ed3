"""Plots from run folders: a missing input fails, a made-up one draws"""

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / "plots" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_noise_plot_reads_the_model_bench_at_tt_and_names_the_run(tmp_path):
    print("a made-up budget of two sources in a run folder; no folder, or no run name, fails")
    plot = load("plot_noise")
    with pytest.raises(SystemExit, match="missing"):
        plot.main(tmp_path, tmp_path / "noise.png", "CI run of commit 0000000")
    source = tmp_path / plot.BUDGET
    source.parent.mkdir(parents=True)
    f = np.logspace(3, 8, 50)
    columns = [f, -100 - 20 * np.log10(f / 1e3), np.full_like(f, -130.0), np.full_like(f, -99.0), np.full_like(f, -90.0)]
    np.savetxt(source, np.column_stack(columns), delimiter=",", header="estimate\nf_hz,vco_dbc,vbn_dbc,total_dbc,vco_free_dbc")
    with pytest.raises(SystemExit, match="name the run"):
        plot.main(tmp_path, tmp_path / "noise.png", " ")
    plot.main(tmp_path, tmp_path / "noise.png", "CI run of commit 0000000")
    assert (tmp_path / "noise.png").stat().st_size > 1000
