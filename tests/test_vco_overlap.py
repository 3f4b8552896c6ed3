"""Tests of the band overlap and fine range figures on made-up tuning tables"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import vco  # noqa: E402


def table(step, fine=0.3e9, start=5.5e9, squeeze=None):
    """Linear bands: code c spans start + c*step over the fine range; squeeze narrows one gap."""
    rows = {}
    for code in vco.CODES:
        low = start + code * step + (squeeze[1] if squeeze and code >= squeeze[0] else 0)
        rows[code] = {tune: low + fine * (tune - 0.2) / 0.6 for tune in vco.TUNES}
    return rows


def test_uniform_overlap():
    assert vco.overlap(table(0.06e9)) == pytest.approx(80.0)


def test_least_gap_wins_wherever_it_is():
    assert vco.overlap(table(0.06e9, squeeze=(9, 0.12e9))) == pytest.approx(40.0)
    assert vco.overlap(table(0.06e9, squeeze=(5, 0.12e9))) == pytest.approx(40.0)


def test_gap_outside_the_band_is_ignored():
    assert vco.overlap(table(0.06e9, squeeze=(15, 0.2e9))) == pytest.approx(80.0)


def test_missing_bands_fail():
    with pytest.raises(measure.MeasureError):
        vco.overlap(table(0.06e9, start=7e9))


def test_fine_range_counts_only_codes_in_the_band():
    print("a narrow code far below the band is left out")
    rows = table(0.06e9)
    rows[0] = {tune: 5.0e9 + 0.1e9 * (tune - 0.2) for tune in vco.TUNES}
    assert vco.fine_range(rows) == pytest.approx(0.3e9)


def test_fine_range_finds_the_narrowest_code_in_the_band():
    rows = table(0.06e9)
    code = 8
    rows[code] = {tune: rows[code][0.2] + 0.2e9 * (tune - 0.2) / 0.6 for tune in vco.TUNES}
    assert vco.fine_range(rows) == pytest.approx(0.2e9)


def test_fine_range_fails_without_codes_in_the_band():
    with pytest.raises(measure.MeasureError):
        vco.fine_range(table(0.06e9, start=7e9))
