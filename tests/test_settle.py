"""Tests of the settling bench's held-charge runs on made-up waveforms"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import settle  # noqa: E402

VDD = 1.2
T_REF = settle.T_REF
F_VCO = 6e9


def write_run(folder, name, current, phase=0.0, cycles=6, step=5e-12):
    """A held-charge run: smp high for half of each period, the pump current flowing only then."""
    time = np.arange(0, (cycles + 0.5) * T_REF, step)
    within = (time - 0.3e-9) % T_REF
    smp = np.where((time > 0.3e-9) & (within < T_REF / 2), VDD, 0.0)
    pumping = smp > 0
    columns = {
        "phase": np.full_like(time, phase),
        "vctrl": np.full_like(time, 0.5),
        "smp": smp,
        "hp": 0.8 + np.where(pumping, 0.01, 0.0),
        "hn": np.full_like(time, 0.8),
        "holdp": np.full_like(time, 0.8),
        "holdn": np.full_like(time, 0.8),
        "probe": np.where(pumping, current, 0.0),
    }
    data = np.column_stack([column for vector in columns.values() for column in (time, vector)])
    np.savetxt(folder / f"{name}.dat", data)


def test_charge_per_cycle_keeps_its_sign(tmp_path):
    print("pump current of +/-100 nA for half of each period")
    for current in (100e-9, -100e-9):
        write_run(tmp_path, "charge0", current)
        lead, charges, held = settle.read_charge(tmp_path, VDD, "charge0", 3e-12)
        assert len(charges) == settle.CHARGE_LAST
        assert charges == pytest.approx(np.full(settle.CHARGE_LAST, current * T_REF / 2), rel=0.01)
        assert held == pytest.approx(np.full(settle.CHARGE_LAST, 0.01), abs=1e-4)
        assert lead == pytest.approx(3e-12, abs=1e-15)


def test_lead_adds_the_oscillator_phase(tmp_path):
    print("oscillator phase state of 0.03 cycles")
    write_run(tmp_path, "charge1", 100e-9, phase=0.03)
    lead, _, _ = settle.read_charge(tmp_path, VDD, "charge1", 3e-12)
    assert lead == pytest.approx(3e-12 + 0.03 / F_VCO, abs=1e-15)


def test_short_or_missing_run_fails(tmp_path):
    print("run of two periods and a missing run")
    write_run(tmp_path, "charge2", 100e-9, cycles=2)
    with pytest.raises(measure.MeasureError):
        settle.read_charge(tmp_path, VDD, "charge2", 0.0)
    with pytest.raises(measure.MeasureError):
        settle.read_charge(tmp_path, VDD, "charge3", 0.0)


def runs(gain_fc_per_ps, zero_ps=6.8):
    leads = np.array([-12.0, -4.0, 4.0, 12.0]) * 1e-12
    return [(lead, np.full(3, -gain_fc_per_ps * 1e-15 * (lead * 1e12 - zero_ps)), np.zeros(3)) for lead in leads]


def test_zero_with_a_working_and_a_half_gain_pump():
    print("pumps of 0.6 and 0.3 fC/ps with a positive oscillator gain")
    assert settle.charge_zero(runs(0.6), 400e6) == pytest.approx(6.8e-12, abs=0.05e-12)
    assert settle.charge_zero(runs(0.3), 400e6) == pytest.approx(6.8e-12, abs=0.05e-12)


def test_dead_and_inverted_pumps_fail():
    print("dead pump, inverted pump, and a pump right for the other sign of oscillator gain")
    with pytest.raises(measure.MeasureError, match="dead"):
        settle.charge_zero(runs(0.0), 400e6)
    with pytest.raises(measure.MeasureError, match="inverted"):
        settle.charge_zero(runs(-0.6), 400e6)
    with pytest.raises(measure.MeasureError, match="inverted"):
        settle.charge_zero(runs(0.6), -400e6)
    assert settle.charge_zero(runs(-0.6), -400e6) == pytest.approx(6.8e-12, abs=0.05e-12)
    with pytest.raises(measure.MeasureError):
        settle.charge_zero(runs(0.6), 0.0)


def test_held_deck_probes_vctrl(tmp_path, monkeypatch):
    print("decks with vctrl free and vctrl held")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    views = {"poly": np.array([-1e8, 4e8, 6.01e9]), "tune": 0.4751, "swing": 0.45, "middle": 0.55, "delay": 600e-12,
             "cvar_f": 1.6e-12, "pole_hz": 60e6}
    free = settle.settle_deck(VDD, views, 0.1, 20e-9, 3e-9)
    held = settle.settle_deck(VDD, views, 0.1, 20e-9, 3e-9, name="charge0", hold=True)
    assert ".ic v(vctrl)=0.475100" in free and "vprobe" not in free
    assert "vprobe probe_src 0 0.475100" in held and "rprobe vctrl probe_src 10" in held and ".ic v(vctrl)" not in held
    assert "wrdata charge0.dat" in held and held.split("wrdata charge0.dat")[1].split("\n")[0].split()[-1] == "i(vprobe)"


def test_behavioural_oscillator_carries_the_fitted_varactor_load(tmp_path, monkeypatch):
    print("1.6 pF of varactors behind a 60 MHz pole: 1.658 kohm in front of them, on the oscillator's vctrl port")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    views = {"poly": np.array([-1e8, 4e8, 6.01e9]), "tune": 0.4751, "swing": 0.45, "middle": 0.55, "delay": 600e-12,
             "cvar_f": 1.6e-12, "pole_hz": 60e6}
    text = settle.settle_deck(VDD, views, 0.1, 20e-9, 3e-9)
    load = text.split("xvco vctrl")[1].split("xdiv ")[0]
    assert "cvar=1.600000e-12" in load
    rvar = float(load.split("rvar=")[1].split()[0])
    assert rvar == pytest.approx(1 / (2 * np.pi * 60e6 * 1.6e-12), rel=1e-5)
    model = (settle.decks.ROOT / "model" / "spice" / "vco_behavioural.sp").read_text()
    assert "rvar vctrl tune {rvar}" in model and "cvar tune 0 {cvar}" in model and "v(tune)-vmid" in model
