"""Waveform measurements for the PLL benches"""

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with one vector a column pair."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected {2 * len(names)} columns of data, found {data.shape[1]} and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, direction=0):
    """Times at which value crosses level, interpolated linearly: direction +1 rising, -1 falling, 0 both."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def frequency(times):
    """Frequency from a run of same-direction crossing times, by a straight-line fit of edge number against time."""
    times = np.asarray(times, dtype=float)
    if len(times) < 3:
        raise MeasureError(f"{len(times)} edges are too few to measure a frequency")
    period = np.polyfit(np.arange(len(times)), times, 1)[0]
    if period <= 0:
        raise MeasureError("edges do not advance in time")
    return 1.0 / period


def cycles_between(edges, start, stop):
    """Whole cycles of a clock, as rising edges, between two instants, with the fractions at both ends."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two edges between {start:g} and {stop:g} s")
    before = edges[edges < start]
    after = edges[edges > stop]
    if not len(before) or not len(after):
        raise MeasureError("the clock does not run on both sides of the window")
    head = (inside[0] - start) / (inside[0] - before[-1])
    tail = (stop - inside[-1]) / (after[0] - inside[-1])
    return len(inside) - 1 + head + tail


def sample(time, value, at):
    """Value at given instants, interpolated linearly."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("a sampling instant lies outside the run")
    return np.interp(at, time, value)


def held_phase_error(held, amplitude, frequency_hz):
    """Timing error at a sampler that holds -2 A sin(2 pi f e) about a falling zero crossing."""
    held = np.asarray(held, dtype=float)
    if amplitude <= 0:
        raise MeasureError("amplitude must be positive")
    ratio = -held / (2 * amplitude)
    if np.any(np.abs(ratio) > 1):
        raise MeasureError("a held value exceeds the sampled swing")
    return np.arcsin(ratio) / (2 * np.pi * frequency_hz)


def worst(values, pick=max):
    values = list(values)
    if not values:
        raise MeasureError("nothing to take the worst of")
    return pick(values)


def checked_errors(errors, period):
    """Timing errors, refused where one exceeds a quarter period: the loop has slipped or locked on the other crossing."""
    errors = np.asarray(errors, dtype=float)
    if not len(errors) or not np.all(np.isfinite(errors)):
        raise MeasureError("no timing errors, or one that is not a number")
    if np.any(np.abs(errors) > period / 4):
        worst = errors[np.argmax(np.abs(errors))]
        raise MeasureError(f"an error of {worst * 1e12:.2f} ps exceeds a quarter of the {period * 1e12:.1f} ps period")
    return errors


def step_correction(half, step):
    """Share of a phase step removed by the last cycle, signed: 0 for a dead loop, negative for a growing error.

    The first half difference must match the step in sign and within a quarter in size, and the last one may not
    have swung past zero by more than half the step, which a ringing or unstable loop does.
    """
    half = np.asarray(half, dtype=float)
    if len(half) < 2 or not np.all(np.isfinite(half)):
        raise MeasureError("needs a starting error and a later one")
    if not 0.75 * step <= half[0] <= 1.25 * step:
        raise MeasureError(f"the starting half difference {half[0]:.3f} does not match the {step:.3f} step")
    remaining = half[-1] / half[0]
    if remaining < -0.5:
        raise MeasureError(f"the error swung from {half[0]:.3f} to {half[-1]:.3f}: the loop rings")
    return 1 - remaining


def largest_excursion(values):
    """Signed largest departure from the first value."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("needs at least two values")
    moves = values - values[0]
    return moves[np.argmax(np.abs(moves))]


def chain_delay(source_edges, stage_edges):
    """Delay from a source edge through a chain of stages, each output edge traced back to the last edge before it.

    stage_edges lists the edge times of each stage's output, first stage first; the last stage's last edge is traced.
    """
    moment = None
    for edges in reversed([np.asarray(source_edges, dtype=float)] + [np.asarray(e, dtype=float) for e in stage_edges]):
        if moment is None:
            if len(edges) < 1:
                raise MeasureError("the chain's output has no edge")
            moment = last = edges[-1]
            continue
        earlier = edges[edges < moment]
        if not len(earlier):
            raise MeasureError("a stage has no edge before the one it drives")
        moment = earlier[-1]
    return last - moment


def sampling_errors(time, hold, edges, ref_period, vco_period):
    """Each sampling edge less the hold capacitors' last falling zero crossing while they track, folded into one VCO period.

    The hold nodes lag the buffer by their track bandwidth, so their own crossing is where the sampler sees zero.
    """
    falling = crossings(time, hold, 0.0, -1)
    errors = []
    for edge in edges:
        tracked = falling[(falling > edge - ref_period / 2) & (falling < edge - 0.02e-9)]
        if not len(tracked):
            raise MeasureError(f"the hold capacitors did not track before the edge at {edge * 1e9:.3f} ns")
        errors.append((edge - tracked[-1] + vco_period / 2) % vco_period - vco_period / 2)
    return np.array(errors)


def settling(errors, last):
    """Start, final and peak-to-peak of a settling trajectory; refused if the first cycles move away from zero."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < last + 4 or not np.all(np.isfinite(errors)):
        raise MeasureError(f"needs at least {last + 4} finite errors, found {len(errors)}")
    if np.any(np.abs(errors[1:4]) >= abs(errors[0])):
        raise MeasureError(f"the error grows from {errors[0]:.3f} in the first cycles: the loop does not correct")
    tail = errors[-last:]
    return {"start": errors[0], "final": float(np.mean(tail)), "wander": float(np.ptp(tail))}


def response_agreement(model, half):
    """Largest difference between a model's normalised step response and a measured one, in % of the first error."""
    model = np.asarray(model, dtype=float)
    half = np.asarray(half, dtype=float)
    if len(model) != len(half) or len(half) < 2:
        raise MeasureError(f"the model gives {len(model)} cycles and the run {len(half)}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(half))) or half[0] == 0:
        raise MeasureError("a response holds a value that is not a number, or starts at zero")
    return 100 * float(np.max(np.abs(model - half / half[0])))


def charge_zero(phases, charges, sign, floor):
    """Phase at which a pump's charge per cycle crosses zero, between the two phases around it.

    sign is the slope the loop needs (+1 or -1, charge against phase). A slope under floor is a dead pump,
    one of the other sign an inverted pump, and neither is interpolated.
    """
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if sign not in (-1, 1):
        raise MeasureError(f"the slope the loop needs must be +1 or -1, not {sign}")
    if len(phases) != len(charges) or len(phases) < 2:
        raise MeasureError(f"{len(phases)} phases and {len(charges)} charges: needs two or more of each")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(charges))):
        raise MeasureError("a phase or a charge is not a number")
    order = np.argsort(phases)
    phases, charges = phases[order], charges[order]
    if np.any(np.diff(phases) <= 0):
        raise MeasureError("two runs share a phase")
    listed = ", ".join(f"{q:.4g} C at {p:.4g} s" for p, q in zip(phases, charges))

    # check the pump before interpolating
    slope = (charges[-1] - charges[0]) / (phases[-1] - phases[0])
    if abs(slope) < floor:
        raise MeasureError(f"the charge barely moves with the phase ({slope:.3g} C/s against a floor of {floor:.3g}): a dead pump ({listed})")
    if slope * sign < 0:
        raise MeasureError(f"the charge moves the wrong way with the phase ({slope:.3g} C/s): an inverted pump ({listed})")
    if np.any(np.diff(charges) * sign <= 0):
        raise MeasureError(f"the charge does not move steadily with the phase ({listed})")
    inside = np.nonzero(charges[:-1] * charges[1:] <= 0)[0]
    if not len(inside):
        raise MeasureError(f"the charge keeps its sign over every phase, so its zero lies outside them ({listed})")

    # interpolate across the sign change
    k = inside[0]
    straight = phases[k] - charges[k] * (phases[k + 1] - phases[k]) / (charges[k + 1] - charges[k])
    # Pass a cubic through up to four runs about the sign change, because a pump's charge
    # bends enough over 8 ps that a straight line misses its zero by about 0.3 ps.
    first = int(np.clip(k - 1, 0, max(0, len(phases) - 4)))
    near = slice(first, first + 4)
    curve = np.polynomial.Polynomial.fit(phases[near], charges[near], len(phases[near]) - 1)
    roots = [r.real for r in curve.roots() if abs(r.imag) < 1e-9 * np.ptp(phases) and phases[k] <= r.real <= phases[k + 1]]
    if not roots:
        raise MeasureError(f"no zero of the interpolated charge between {phases[k]:.4g} and {phases[k + 1]:.4g} s ({listed})")
    return float(min(roots, key=lambda root: abs(root - straight)))
