"""Tests of the div15 reach search"""

import pathlib
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import div15  # noqa: E402
import measure  # noqa: E402


def divider(top, below=15.0, above=14.0):
    """A stand-in run that counts `below` up to top and `above` beyond it, and records each call."""
    calls = []

    def counts_at(folder, fclk, vdd):
        calls.append(fclk)
        return (below if fclk <= top else above), 300e-6

    return counts_at, calls


@pytest.mark.parametrize("top", [3.55e9, 3.9e9, 4.137e9, 4.9e9])
def test_reach_lands_within_one_grid_step_below_the_top(monkeypatch, top):
    counts_at, calls = divider(top)
    monkeypatch.setattr(div15, "counts_at", counts_at)
    found, tried = div15.reach("unused", 1.2, report=lambda line: None)
    print(f"top {top / 1e9:.3f} GHz: reach {found / 1e9:.3f} GHz after {len(calls)} runs")
    assert top - div15.RESOLUTION < found <= top
    assert len(calls) <= 12


def test_reach_is_zero_when_the_floor_miscounts(monkeypatch):
    counts_at, _ = divider(3.0e9)
    monkeypatch.setattr(div15, "counts_at", counts_at)
    assert div15.reach("unused", 1.2, report=lambda line: None)[0] == 0


def test_reach_is_zero_when_the_bottom_of_the_range_miscounts(monkeypatch):
    def counts_at(folder, fclk, vdd):
        return (16.0 if fclk < 3e9 else 15.0), 300e-6

    monkeypatch.setattr(div15, "counts_at", counts_at)
    assert div15.reach("unused", 1.2, report=lambda line: None)[0] == 0


def test_reach_stops_at_the_ceiling(monkeypatch):
    counts_at, _ = divider(9e9)
    monkeypatch.setattr(div15, "counts_at", counts_at)
    assert div15.reach("unused", 1.2, report=lambda line: None)[0] == div15.CEILING


def test_a_count_off_by_a_tenth_fails_and_a_half_or_double_rate_fails():
    assert div15.counts(15.04) and div15.counts(14.96)
    for worst in (15.1, 14.9, 7.5, 30.0, 16.0, 14.0):
        assert not div15.counts(worst), worst


def test_deck_needs_its_parameter_lines(monkeypatch, tmp_path):
    broken = tmp_path / "div15.sp"
    broken.write_text("* title\n.param fclk=1e9\n")
    monkeypatch.setattr(div15, "DECK", broken)
    with pytest.raises(measure.MeasureError):
        div15.deck(3.9e9, 1.2)
