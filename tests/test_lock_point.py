"""Code choice from short oscillator runs, on made-up tank waveforms"""

import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import lock_point  # noqa: E402
import measure  # noqa: E402

VDD = 1.2
PRESET = 0.51


def write_trial(path, frequency, swing, vctrl=PRESET, amp_ok=True, decay=0.0, extra=1e-3):
    """A trial run's wrdata: tank pair, vctrl, vddvco, the core's side of the route, amp_ok and the supply current."""
    time = np.arange(0, lock_point.TRIAL_RUN, 1e-12)
    envelope = swing * np.exp(-decay * time)
    diff = envelope * np.sin(2 * np.pi * frequency * time)
    route = lock_point.route_resistance()
    load = np.where(time > 0.1e-9, 2e-3 + extra, 2e-3)
    columns = [0.5 + diff / 2, 0.5 - diff / 2, np.full_like(time, vctrl), np.full_like(time, 1.0),
               1.0 - load * route, np.full_like(time, VDD if amp_ok else 0.0), np.full_like(time, -0.02)]
    np.savetxt(path, np.column_stack([column for vector in columns for column in (time, vector)]))


def test_a_running_tank_reads_its_frequency_swing_and_amp_ok(tmp_path):
    print("6.0 GHz at 0.9 V differential peak with amp_ok high, and 5.95 GHz with amp_ok low")
    write_trial(tmp_path / "a.dat", 6.0e9, 0.9)
    found = lock_point.read_trial(tmp_path / "a.dat", VDD)
    assert found["f_hz"] == pytest.approx(6.0e9, rel=1e-4)
    assert found["swing_v"] == pytest.approx(0.9, rel=1e-3)
    assert found["common_v"] == pytest.approx(0.5, abs=1e-3)
    assert found["amp_ok"] is True
    assert found["extra_a"] == pytest.approx(1e-3, rel=1e-3)
    write_trial(tmp_path / "b.dat", 5.95e9, 0.5, amp_ok=False)
    found = lock_point.read_trial(tmp_path / "b.dat", VDD)
    assert found["f_hz"] == pytest.approx(5.95e9, rel=1e-4) and found["amp_ok"] is False


def test_a_still_or_dying_tank_counts_zero(tmp_path):
    print("a tank at 10 mV and a tank that halves every 0.5 ns both read 0 Hz, as the band counter would")
    write_trial(tmp_path / "still.dat", 6.0e9, 0.01)
    assert lock_point.read_trial(tmp_path / "still.dat", VDD)["f_hz"] == 0.0
    write_trial(tmp_path / "dying.dat", 6.0e9, 0.9, decay=np.log(2) / 0.5e-9)
    assert lock_point.read_trial(tmp_path / "dying.dat", VDD)["f_hz"] == 0.0


def test_a_garbled_or_missing_trial_fails(tmp_path):
    (tmp_path / "bad.dat").write_text("0 1 2\n1 nan 3\n")
    with pytest.raises(measure.MeasureError):
        lock_point.read_trial(tmp_path / "bad.dat", VDD)
    with pytest.raises(measure.MeasureError):
        lock_point.read_trial(tmp_path / "missing.dat", VDD)


def oscillator(band, tail, tune):
    """Made-up tank: 60 MHz a band, 25 MHz a tail code, 420 MHz/V; amp_ok down to tail 3."""
    return 5.55e9 + 60e6 * band - 25e6 * (7 - tail) + 420e6 * (tune - 0.5), tail >= 3


def fake_runs(monkeypatch, model=oscillator, extra=1e-3):
    """Replace ngspice by the made-up tank, reading the code and vctrl from each deck's title."""
    decks = []

    def run(folder, name, deck):
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if "wrnodev op.ic" in deck:
            (folder / "op.ic").write_text("* operating point\n.ic v(xtop.vctrl) = 0.51\n")
            decks.append((str(folder), None, None, False))
            return ""
        if f"wrnodev {lock_point.TRIAL_OP}" in deck:
            (folder / lock_point.TRIAL_OP).write_text("* operating point of the first run\n.ic v(xtop.vctrl) = 0.49\n")
        title = deck.split("\n")[0]
        band, tail = (int(value) for value in re.search(r"band (\d+), tail (\d+)", title).groups())
        held = re.search(r"vctrl ([0-9.]+) V", title)
        tune = float(held.group(1)) if held else PRESET
        frequency, good = model(band, tail, tune)
        assert ".include" in deck and "nodeset.sp" in deck
        write_trial(folder / "trial.dat", frequency, 0.9, tune, good, extra=extra)
        decks.append((str(folder), band, tail, held is not None))
        return ""

    monkeypatch.setattr(lock_point.spice, "run", run)
    monkeypatch.setattr(lock_point.spice, "header", lambda: "* corner header\n")
    return decks


def test_codes_come_from_the_sequencer_rules_on_the_visited_codes_only(tmp_path, monkeypatch):
    print("band search, trim and re-check on a made-up tank; each visited code runs once, the first twice")
    decks = fake_runs(monkeypatch)
    picked, trials = lock_point.choose_codes(tmp_path, VDD, log=lambda text: None)
    expected = lock_point.codes.pick(lambda b, t: oscillator(b, t, PRESET)[0], lambda b, t: oscillator(b, t, PRESET)[1])
    assert (picked.band, picked.tail) == (expected.band, expected.tail)
    assert picked.tail == 3
    visited = {(band, tail) for band, tail, _ in trials.found}
    wanted = {(band, 7) for band, _ in expected.trials} | {(expected.trials[-1][0], 7)}
    assert wanted <= visited
    assert len(decks) == len(trials.found) + 2
    assert decks[0][0].endswith("op") and decks[1][0].endswith("_load") and (decks[1][1], decks[1][2]) == (8, 7)
    assert (tmp_path / "op" / "nodeset.sp").read_text() == ".nodeset v(xtop.vctrl) = 0.51\n"
    assert (tmp_path / "op" / "trial_nodeset.sp").read_text() == ".nodeset v(xtop.vctrl) = 0.49\n"
    assert len({folder for folder, *_ in decks}) == len(decks)


def test_a_first_code_without_extra_load_runs_once(tmp_path, monkeypatch):
    print("a tank that draws 0.3 mA less once it runs: no preload, so the first code's run is read, not repeated")
    decks = fake_runs(monkeypatch, extra=-0.3e-3)
    picked, trials = lock_point.choose_codes(tmp_path, VDD, log=lambda text: None)
    expected = lock_point.codes.pick(lambda b, t: oscillator(b, t, PRESET)[0], lambda b, t: oscillator(b, t, PRESET)[1])
    assert (picked.band, picked.tail) == (expected.band, expected.tail)
    assert len(decks) == len(trials.found) + 1
    assert decks[1][0].endswith("b8t7_load") and not (tmp_path / "b8t7").exists()
    assert trials.preload == 0.0 and trials.found[(8, 7, None)]["f_hz"] == pytest.approx(oscillator(8, 7, PRESET)[0], rel=1e-4)


def test_lock_tuning_gives_the_gain_and_the_lock_vctrl(tmp_path, monkeypatch):
    print("420 MHz/V from the preset run and one 0.1 V away; a falling tuning curve fails")
    fake_runs(monkeypatch)
    picked, tune, gain, _ = lock_point.lock_tuning(tmp_path, VDD, log=lambda text: None)
    frequency = oscillator(picked.band, picked.tail, PRESET)[0]
    assert gain == pytest.approx(420e6, rel=1e-3)
    assert tune == pytest.approx(PRESET + (6e9 - frequency) / 420e6, abs=1e-4)

    def falling(band, tail, tune):
        frequency, good = oscillator(band, tail, PRESET)
        return frequency - 420e6 * (tune - PRESET), good

    fake_runs(monkeypatch, falling)
    with pytest.raises(measure.MeasureError, match="does not rise"):
        lock_point.lock_tuning(tmp_path / "falling", VDD, log=lambda text: None)


def test_no_band_within_reach_fails(tmp_path, monkeypatch):
    print("a tank 1 GHz too fast at every code finds no band")
    fake_runs(monkeypatch, lambda band, tail, tune: (oscillator(band, tail, tune)[0] + 1e9, True))
    with pytest.raises(measure.MeasureError, match="no codes"):
        lock_point.choose_codes(tmp_path, VDD, log=lambda text: None)


def test_workers_follow_the_cores_and_the_limit(monkeypatch):
    monkeypatch.delenv("MIMLOCK_WORKERS", raising=False)
    monkeypatch.setattr(lock_point.os, "cpu_count", lambda: 2)
    assert lock_point.worker_count(4) == 2
    monkeypatch.setenv("MIMLOCK_WORKERS", "1")
    assert lock_point.worker_count(4) == 1


def test_top_lines_take_the_instances_and_only_their_wire_loads():
    print("the divider chain's lines from the top level: its instances, its wire loads, none of the sampler's")
    text = lock_point.top_lines(("xbufc", "xd2", "xc2c", "xdiv"))
    words = [line.split()[0] for line in text.split("\n") if line.split()]
    assert {"xbufc", "xd2", "xc2c", "xdiv"} <= set(words)
    assert "cw_ck" in words and "cw_halfp" in words
    assert "cw_smp" not in words and "cw_vctrl" not in words and "rw_vddvco" not in words
    with pytest.raises(measure.MeasureError, match="no instance xnothing"):
        lock_point.top_lines(("xbufc", "xnothing"))


def test_nodesets_need_node_voltages(tmp_path):
    (tmp_path / "empty.ic").write_text("* nothing\n")
    with pytest.raises(measure.MeasureError, match="no node voltage"):
        lock_point.nodesets(tmp_path / "empty.ic", tmp_path / "out.sp")
    with pytest.raises(measure.MeasureError, match="cannot read"):
        lock_point.nodesets(tmp_path / "missing.ic", tmp_path / "out.sp")
