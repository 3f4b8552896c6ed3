"""Band and tail codes as the sequencer picks them"""

import dataclasses

F_VCO = 6.0e9
TARGET_COUNT = 128
# Every edge of cnt (VCO/120) over 128 clk_ctl cycles of 10 ns
WINDOW_S = 128 * 10e-9
EDGES_PER_CYCLE = 2 / 120
BAND_LIMIT = 4
CHECK_WINDOWS = 4
TOP_TAIL = 7
FIRST_BAND = 8


class CodeError(Exception):
    pass


@dataclasses.dataclass
class Codes:
    band: int
    tail: int
    trials: list
    trim_visits: list
    checks: list

    def describe(self):
        trials = " ".join(f"{band}:{count}" for band, count in self.trials)
        checks = " ".join(f"{band}:{count}" for band, count in self.checks)
        return (f"band {self.band}, tail {self.tail} (search {trials}; trim visited "
                f"{' '.join(str(t) for t in self.trim_visits)}; re-check {checks or 'none'})")


def window_count(frequency):
    """Edges of cnt in one band-search window, the count that the band counter reads most often.

    The counter reads the whole number below the exact count, or one more with a chance equal to the
    fraction, as the two clocks' phase falls, so the nearer whole number is the likelier reading.
    """
    if not frequency > 0:
        return 0
    return min(255, int(frequency * WINDOW_S * EDGES_PER_CYCLE + 0.5))


def band_move(error):
    """Codes to move by a count error, round(error * 46.9 / 60) in the sequencer's fixed point."""
    return (error * 200 + 128) >> 8


def band_search(frequency, tail=TOP_TAIL):
    """Successive approximation over band[3:0] at the preset vctrl, ties going to the later trial.

    `frequency(band, tail)` gives the oscillator's frequency in Hz, 0 for a code that does not oscillate.
    """
    search = 0
    band = FIRST_BAND
    best_band, best_error = 0, 255
    trials = []
    for bit in (3, 2, 1, 0):
        count = window_count(frequency(band, tail))
        trials.append((band, count))
        fast = count > TARGET_COUNT
        error = abs(count - TARGET_COUNT)
        if error <= best_error:
            best_band, best_error = band, error
        search = search if fast else band
        if bit:
            band = search | (1 << (bit - 1))
    if best_error > BAND_LIMIT:
        raise CodeError(f"no band within {BAND_LIMIT} counts of {TARGET_COUNT}: {trials}")
    return best_band, trials


def trim(amp_ok):
    """Descend from the top tail code, stop at the first code without amp_ok and return to the one above.

    `amp_ok(tail)` tells whether the detector's flag is high at that code.
    """
    if not amp_ok(TOP_TAIL):
        raise CodeError("no amp_ok at the top tail code")
    visits = [TOP_TAIL]
    tail = TOP_TAIL
    while tail > 0:
        visits.append(tail - 1)
        if not amp_ok(tail - 1):
            break
        tail -= 1
    return tail, visits


def recheck(frequency, band, tail):
    """Move the band by the count error after trim, then confirm it, within the sequencer's window budget."""
    checks = []
    for window in range(CHECK_WINDOWS):
        count = window_count(frequency(band, tail))
        checks.append((band, count))
        error = abs(count - TARGET_COUNT)
        move = band_move(error)
        if move == 0 or (window and error <= 1) or window == CHECK_WINDOWS - 1:
            return band, checks
        band = max(0, band - move) if count > TARGET_COUNT else min(15, band + move)
    return band, checks


def pick(frequency, amp_ok):
    """Codes that the sequencer settles on: band search at the top tail, trim, then the band re-check.

    `frequency(band, tail)` in Hz at the preset vctrl, `amp_ok(band, tail)` as a bool.
    """
    band, trials = band_search(frequency)
    tail, visits = trim(lambda t: amp_ok(band, t))
    band, checks = recheck(frequency, band, tail)
    return Codes(band, tail, trials, visits, checks)
