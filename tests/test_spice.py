"""Tests of the ngspice runner's retry of a failed operating point"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402

DECK = "title\n.options method=trap gminsteps=0 noopiter\n.end\n"


def fake_runs(monkeypatch, failures):
    """ngspice replaced by a list of outcomes, one a run: an error text or None for a clean log."""
    decks = []

    def run_once(folder, name, deck):
        decks.append(deck)
        outcome = failures[len(decks) - 1]
        if outcome:
            raise spice.SpiceError(f"{name}: {outcome}")
        return "log"

    monkeypatch.setattr(spice, "run_once", run_once)
    return decks


def test_a_failed_operating_point_runs_again_with_gmin_stepping(tmp_path, monkeypatch):
    print("the second run drops gminsteps=0 and its log is returned")
    decks = fake_runs(monkeypatch, ["Error: Transient op failed, timestep too small", None])
    assert spice.run(tmp_path, "vco", DECK) == "log"
    assert len(decks) == 2
    assert "gminsteps=0" in decks[0] and "gminsteps=0" not in decks[1]


def test_other_errors_are_not_run_again(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, ["Error: no such vector v(tankp)", None])
    with pytest.raises(spice.SpiceError, match="no such vector"):
        spice.run(tmp_path, "vco", DECK)
    assert len(decks) == 1


def test_a_deck_with_gmin_stepping_is_not_run_again(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, ["Error: Transient op failed, timestep too small", None])
    with pytest.raises(spice.SpiceError, match="op failed"):
        spice.run(tmp_path, "vco", DECK.replace(" gminsteps=0 ", " "))
    assert len(decks) == 1


def test_a_second_failure_is_raised(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, ["Error: Transient op failed", "Error: Transient op failed again"])
    with pytest.raises(spice.SpiceError, match="again"):
        spice.run(tmp_path, "vco", DECK)
    assert len(decks) == 2
