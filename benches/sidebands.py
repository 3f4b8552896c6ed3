"""Reference sidebands from a tank's crossings and vctrl"""

import numpy as np

from measure import MeasureError

# Points a reference period on the even grid that vctrl is read on
GRID = 400
LEAST_PERIODS = 2


def _window(time, periods_of, frequency, least=LEAST_PERIODS - 0.05):
    time = np.asarray(time, dtype=float)
    if not frequency > 0:
        raise MeasureError(f"the tone's frequency must be positive, not {frequency}")
    if time.ndim != 1 or len(time) < 4 or not np.all(np.isfinite(time)):
        raise MeasureError(f"{periods_of}: needs at least four finite instants")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{periods_of}: time does not increase")
    periods = np.ptp(time) * frequency
    if periods < least * (1 - 1e-6):
        raise MeasureError(f"{periods_of}: {periods:.2f} periods of {frequency / 1e6:.1f} MHz, fewer than {least}")
    return time


def _fit(time, value, frequency, order):
    """Least-squares fit of a polynomial of `order` in time and one tone; returns the tone's phasor A, so that the
    tone is Re(A exp(j 2 pi f t)) on the run's own time base."""
    middle, half = (time[0] + time[-1]) / 2, np.ptp(time) / 2
    scaled = (time - middle) / half
    angle = 2 * np.pi * frequency * time
    columns = [scaled ** power for power in range(order + 1)] + [np.cos(angle), np.sin(angle)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), value, rcond=None)
    return complex(solution[-2], -solution[-1])


def ripple_phasor(time, value, frequency, start, periods, order=2):
    """Phasor of a waveform's fundamental at `frequency` over whole `periods` from `start`, a polynomial trend of
    `order` removed.

    The waveform is read on an even grid, so that the solver's uneven steps weigh nothing.
    """
    time = _window(time, "the ripple", frequency)
    value = np.asarray(value, dtype=float)
    if value.shape != time.shape or not np.all(np.isfinite(value)):
        raise MeasureError("the ripple's values do not match its instants, or one is not a number")
    if int(periods) != periods or periods < LEAST_PERIODS:
        raise MeasureError(f"the ripple is read over {periods} periods, not a whole number of {LEAST_PERIODS} or more")
    grid = start + np.arange(int(periods) * GRID + 1) / (GRID * frequency)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError(f"the run ends before {periods} periods from {start * 1e9:.3f} ns")
    return _fit(grid, np.interp(grid, time, value), frequency, order)


def crossing_phasor(edges, frequency, order=3):
    """Phasor of an oscillator's phase deviation at `frequency`, in radians, from its same-direction crossings.

    The free-running phase is a polynomial of `order` in time, fitted with the tone. A crossing that comes early
    counts as phase ahead, so a higher frequency reads as a rising phase.
    """
    edges = _window(edges, "the crossings", frequency)
    # Fit the cycle count against time, so that the tone comes out in cycles
    return 2 * np.pi * _fit(edges, np.arange(len(edges), dtype=float), frequency, order)


def ripple_phase(ripple, gain, frequency):
    """Phase deviation phasor that a vctrl ripple phasor gives through gain (Hz/V): 2 pi K times its integral."""
    if not gain > 0:
        raise MeasureError(f"the oscillator's gain must be positive, not {gain}")
    return gain * ripple / (1j * frequency)


def sideband_dbc(deviation):
    """Each sideband of a small phase modulation of peak `deviation` (rad), in dBc."""
    if not deviation > 0:
        raise MeasureError(f"a phase deviation of {deviation} rad has no sideband in dBc")
    return 20 * np.log10(deviation / 2)


def run_phasors(edges, time, vctrl, frequency, start, periods):
    """vctrl's ripple phasor and the tank's phase phasor over whole `periods` of one run from `start`."""
    stop = start + periods / frequency
    edges = np.asarray(edges, dtype=float)
    ripple = ripple_phasor(time, vctrl, frequency, start, periods)
    total = crossing_phasor(edges[(edges >= start) & (edges <= stop)], frequency)
    return ripple, total


def zero_charge(errors, charges, ripples, totals, floor):
    """Phasors at the phase where the pump's net charge per period is zero, from two runs at different phases.

    errors are the runs' mean sampling errors (s), charges their net charges per period into vctrl (C). A later
    sampling edge must give less charge, which pulls the oscillator back: a slope under `floor` (C/s) is a dead
    pump, one of the other sign an inverted pump. The zero may lie outside the two runs by at most their spacing.
    """
    if len(errors) != 2 or len(charges) != 2 or len(ripples) != 2 or len(totals) != 2:
        raise MeasureError("needs exactly two runs, each with an error, a charge and two phasors")
    values = [*errors, *charges, *ripples, *totals]
    if not all(np.isfinite(value) for value in values):
        raise MeasureError("an error, a charge or a phasor is not a number")
    spacing = errors[1] - errors[0]
    if spacing == 0:
        raise MeasureError("the two runs sample at the same phase")
    slope = (charges[1] - charges[0]) / spacing
    if abs(slope) < floor:
        raise MeasureError(f"the charge barely moves with the phase ({slope:.3g} C/s against {floor:.3g}): a dead pump")
    if slope > 0:
        raise MeasureError(f"a later sampling edge gives more charge ({slope:.3g} C/s): an inverted pump")
    zero = errors[0] - charges[0] / slope
    if not min(errors) - abs(spacing) <= zero <= max(errors) + abs(spacing):
        raise MeasureError(f"the charge's zero at {zero * 1e12:.2f} ps lies too far outside the runs at "
                           f"{errors[0] * 1e12:.2f} and {errors[1] * 1e12:.2f} ps")
    share = (zero - errors[0]) / spacing
    return zero, ripples[0] + share * (ripples[1] - ripples[0]), totals[0] + share * (totals[1] - totals[0])


def spur_terms(ripple, total, gain, frequency):
    """The reference spur's two terms and their sum from vctrl's ripple phasor and the tank's phase phasor.

    The ripple term is vctrl's fundamental through the oscillator's gain. The kickback term is what is left of the
    tank's own phase deviation once the ripple's share is taken off. The two sidebands add as magnitudes.
    """
    explained = ripple_phase(ripple, gain, frequency)
    kick = total - explained
    phi_ripple, phi_kick = abs(explained), abs(kick)
    return {"ripple_v": abs(ripple), "phi_ripple": phi_ripple, "phi_kick": phi_kick, "phi_total": abs(total),
            "ripple_dbc": sideband_dbc(phi_ripple), "kick_dbc": sideband_dbc(phi_kick),
            "spur_dbc": sideband_dbc(phi_ripple + phi_kick), "coherent_dbc": sideband_dbc(abs(total))}
