"""Tests of the start-up figures on made-up runs"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import vco_start  # noqa: E402

F = 6e9
STEP = 1 / (F * 25)
TIME = np.arange(0, vco_start.RUN, STEP)


def run(growth=2e9, final=0.8, start=0.004, dip=0.02, dip_at=4e-9, flag_at=5e-9, vdd=1.2):
    """A tone growing from start to final at growth per second, a supply dip and an amp_ok edge."""
    envelope = final / (1 + (final / start - 1) * np.exp(-growth * TIME))
    diff = envelope * np.sin(2 * np.pi * F * TIME)
    supply = 1.0 - dip * np.exp(-((TIME - dip_at) / 1e-9) ** 2) + 0.003 * np.sin(4 * np.pi * F * TIME)
    flag = np.where(TIME > flag_at, vdd, 0.0)
    return TIME, diff, supply, flag, vdd


def test_a_steady_start():
    print("a tone that grows from 4 mV to 0.8 V and a 20 mV dip")
    started, amplitude, rise, dip = vco_start.start_figures(*run())
    assert started
    assert amplitude == pytest.approx(0.8, rel=0.01)
    expected = np.log((0.8 / 0.004 - 1) / (1 / 0.9 - 1)) / 2e9
    assert rise == pytest.approx(expected, abs=0.15e-9)
    assert dip == pytest.approx(0.02, abs=1.5e-3)


def test_time_to_start_tells_a_factor_of_two():
    fast = vco_start.start_figures(*run(growth=4e9))[2]
    slow = vco_start.start_figures(*run(growth=2e9))[2]
    assert slow == pytest.approx(2 * fast, rel=0.1)


def test_dip_keeps_its_sign():
    print("a supply that rises as the core starts is no dip")
    assert vco_start.start_figures(*run(dip=-0.02))[3] < 1e-3
    assert vco_start.start_figures(*run(dip=0.04))[3] == pytest.approx(0.04, abs=1.5e-3)


def test_a_dead_core_counts_as_a_failure():
    print("the kick decays and the tank stays still")
    time, diff, supply, flag, vdd = run()
    still = 0.004 * np.exp(-3e9 * time) * np.sin(2 * np.pi * F * time)
    started, amplitude, _, _ = vco_start.start_figures(time, still, supply, np.zeros_like(time), vdd)
    assert not started
    assert amplitude < 0.01


def test_a_core_still_growing_counts_as_a_failure():
    print("a start too slow to settle within the run")
    assert not vco_start.start_figures(*run(growth=0.2e9))[0]


def test_no_amp_ok_counts_as_a_failure():
    assert not vco_start.start_figures(*run(flag_at=vco_start.RUN + 1e-9))[0]


def test_a_garbled_run_fails():
    time, diff, supply, flag, vdd = run()
    broken = diff.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasureError):
        vco_start.start_figures(time, broken, supply, flag, vdd)
    with pytest.raises(measure.MeasureError):
        vco_start.start_figures(time[:50], diff[:50], supply[:50], flag[:50], vdd)
    with pytest.raises(measure.MeasureError):
        vco_start.start_figures(time, diff[:-1], supply, flag, vdd)


def test_a_garbled_file_fails(tmp_path):
    (tmp_path / "start0.dat").write_text("0 1 2\n3 4\n")
    with pytest.raises(measure.MeasureError):
        vco_start.read_start(tmp_path / "start0.dat")


# runs that ngspice gave up on

def test_a_start_run_is_finished_only_when_it_reaches_the_end(tmp_path):
    print("a file that ends at the run's end is finished; one cut short, empty, missing or garbled is not")
    time = np.linspace(0, vco_start.RUN, 200)
    whole = np.column_stack([time, np.sin(time * 1e10)])
    np.savetxt(tmp_path / "whole.dat", whole)
    np.savetxt(tmp_path / "short.dat", whole[:30])
    (tmp_path / "empty.dat").write_text("")
    (tmp_path / "garbled.dat").write_text("1 2\n3\n")
    assert vco_start.finished(tmp_path / "whole.dat")
    assert not vco_start.finished(tmp_path / "short.dat")
    assert not vco_start.finished(tmp_path / "empty.dat")
    assert not vco_start.finished(tmp_path / "missing.dat")
    assert not vco_start.finished(tmp_path / "garbled.dat")


def fake_sessions(monkeypatch, short):
    """Stand in for ngspice: a session writes every run whole except the runs in short, and fails if any is short or an error is asked for."""
    calls = []

    def run(folder, name, deck):
        calls.append(name)
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        runs = deck.count("\ntran ")
        time = np.linspace(0, vco_start.RUN, 50)
        for local in range(runs):
            keep = time if "retry" in name or local not in short else time[:10]
            np.savetxt(folder / f"start{local}.dat", np.column_stack([keep, keep]))
        if ("retry" not in name and short) or "error" in short:
            raise vco_start.spice.SpiceError(f"{name}: Timestep too small")
        return ""

    monkeypatch.setattr(vco_start.spice, "run", run)
    monkeypatch.setattr(vco_start, "start_deck", lambda points, vdd, nodeset, steps=vco_start.STEPS: "x\ntran a\n" * len(points))
    return calls


def test_only_the_run_cut_short_runs_again(tmp_path, monkeypatch):
    print("a session with its third run cut short reruns that run alone")
    calls = fake_sessions(monkeypatch, {2})
    points = [(band, 0, 0.2) for band in range(4)]
    places = vco_start.run_shares(tmp_path, points, [[0, 1, 2, 3]], 1.2, None)
    assert calls == ["kick0", "kick0_retry2"]
    assert places == [[(tmp_path / "kick0", 0), (tmp_path / "kick0", 1), (tmp_path / "kick0_retry2", 0), (tmp_path / "kick0", 3)]]


def test_a_session_error_with_every_run_whole_stands(tmp_path, monkeypatch):
    fake_sessions(monkeypatch, {"error"})
    with pytest.raises(vco_start.spice.SpiceError):
        vco_start.run_shares(tmp_path, [(0, 0, 0.2), (1, 0, 0.2)], [[0, 1]], 1.2, None)
