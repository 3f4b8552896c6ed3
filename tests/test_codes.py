"""Sequencer's code choice in Python"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import codes  # noqa: E402


def table(start, step):
    return [start + step * code for code in range(16)]


def test_window_count_reads_128_at_six_gigahertz():
    print("window counts at 6.0, 3.0 and 0 GHz")
    assert codes.window_count(6.0e9) == 128
    assert codes.window_count(3.0e9) == 64
    assert codes.window_count(0.0) == 0
    assert codes.window_count(20e9) == 255


def test_band_move_rounds_the_count_error():
    print("count errors 0 to 6 into band codes")
    assert [codes.band_move(error) for error in range(7)] == [0, 1, 2, 2, 3, 4, 5]


def test_band_search_finds_the_nearest_band():
    print("63.3 MHz a code from 5.55 GHz: 6 GHz lies between codes 7 and 8")
    bands = table(5.55e9, 63.3e6)
    band, trials = codes.band_search(lambda band, tail: bands[band])
    assert band == 7
    assert [trial[0] for trial in trials] == [8, 4, 6, 7]


def test_band_search_follows_the_table_not_the_code_order():
    print("the same table shifted down two codes picks a band two codes higher")
    bands = table(5.55e9 - 2 * 63.3e6, 63.3e6)
    band, _ = codes.band_search(lambda band, tail: bands[band])
    assert band == 9


def test_band_search_fails_out_of_range():
    print("every band above 6.3 GHz")
    bands = table(6.3e9, 60e6)
    with pytest.raises(codes.CodeError):
        codes.band_search(lambda band, tail: bands[band])


def test_trim_stops_at_the_first_code_without_amp_ok():
    print("amp_ok from code 3 up: trim visits 7 down to 2 and keeps 3")
    tail, visits = codes.trim(lambda tail: tail >= 3)
    assert tail == 3
    assert visits == [7, 6, 5, 4, 3, 2]


def test_trim_visits_only_the_code_below_its_pick():
    print("a dead code 1 below live codes 2 to 7, and a live code 0 below it that must not be reached")
    tail, visits = codes.trim(lambda tail: tail != 1)
    assert tail == 2
    assert min(visits) == 1


def test_trim_ends_at_zero_when_every_code_runs():
    print("amp_ok at every code")
    tail, visits = codes.trim(lambda tail: True)
    assert tail == 0
    assert visits == [7, 6, 5, 4, 3, 2, 1, 0]


def test_trim_fails_without_amp_ok_at_the_top():
    print("no amp_ok at code 7")
    with pytest.raises(codes.CodeError):
        codes.trim(lambda tail: tail < 7)


def test_recheck_moves_by_the_count_error_and_confirms():
    print("tail 3 raises the band by 200 MHz: the re-check moves down 3 codes, then confirms")
    bands = table(5.55e9, 63.3e6)

    def frequency(band, tail):
        return bands[band] + 50e6 * (7 - tail)

    band, checks = codes.recheck(frequency, 7, 3)
    assert checks[0][0] == 7
    assert band < 7
    assert abs(codes.window_count(frequency(band, 3)) - 128) <= 1


def test_recheck_moves_up_for_a_slow_band():
    print("tail 3 lowers the band by 200 MHz: the re-check moves up")
    bands = table(5.55e9, 63.3e6)
    band, _ = codes.recheck(lambda band, tail: bands[band] - 50e6 * (7 - tail), 7, 3)
    assert band > 7


def test_pick_runs_search_trim_and_recheck_in_order():
    print("a whole pick with the threshold between codes 2 and 3")
    bands = table(5.55e9, 63.3e6)
    picked = codes.pick(lambda band, tail: bands[band] + 20e6 * (7 - tail), lambda band, tail: tail >= 3)
    assert picked.tail == 3
    assert picked.trim_visits[-1] == 2
    assert picked.trials[0][0] == 8
    assert "tail 3" in picked.describe()
