"""Tests of the deck run-time reader"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import wall_time  # noqa: E402


def test_reads_and_adds_every_run():
    text = "x\nTotal elapsed time (seconds) = 12.5 \ny\nTotal elapsed time (seconds) = 7.5\n"
    assert wall_time.wall_seconds(text) == pytest.approx(20.0)


def test_other_times_are_not_taken():
    text = "Total analysis time (seconds) = 3.0\nTotal elapsed time (seconds) = 4.0\n"
    assert wall_time.wall_seconds(text) == pytest.approx(4.0)


def test_missing_line_fails():
    with pytest.raises(ValueError):
        wall_time.wall_seconds("Total analysis time (seconds) = 3.0\n")
    with pytest.raises(ValueError):
        wall_time.wall_seconds("Total elapsed time (seconds) = fast\n")
