#!/usr/bin/env python3
"""Sampler and pump transfer from cmlbuf B"""

import concurrent.futures
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

F_VCO, T_REF = 6.0e9, 5e-9
EDGE = 25e-12
FIRST_EDGE = 1e-9
STEP = 2e-12
# 25 steps a VCO cycle (6.7 ps). Against 50 they moved Gm by 0.001 uS and the linear range by 1 mV,
# and 50 against 1.5 ps moved no held difference by more than 0.3 mV (hand runs at tt). An earlier
# deck stalled at a sampling edge with 2 ps.
STEPS = 25
MAX_STEP = decks.steps(STEPS)

# Reference period in the ramp run: 4 degrees of VCO phase later at every sample.
RAMP_DEG = 4.0
# The drawn sampler holds about 0.39 V of difference at its peak at slow, so the sweep reaches +/-0.3 V only beyond 50 degrees.
RAMP_SPAN_DEG = 60.0
# The sweep can be split into parts run side by side, each with its own lead periods. The first point of
# a part that starts near the zero read its held difference 8 mV off the whole sweep's after two lead
# periods and 1 mV off after three (hand runs at tt), so each part leads by four. One part costs the
# least CPU time.
RAMP_LEAD = 4
RAMP_PARTS = 1

# Pump transconductance: positive when a positive hp - hn drives current into vctrl, which
# raises the VCO frequency and so corrects a late VCO.
GM_MIN_US, GM_MAX_US = 5.1, 7.7
FIT_SPAN_V = 0.1
LINEAR_TOLERANCE = 0.1
LINEAR_START_V = 0.05


def per_cycle(time, hp, hn, current, smp, vdd):
    """Held difference and charge into vctrl for each whole reference period of a run."""
    time = np.asarray(time, dtype=float)
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time must increase over at least three points")
    edges = measure.crossings(time, np.asarray(smp, dtype=float), vdd / 2, +1)
    if len(edges) < 2:
        raise measure.MeasureError(f"{len(edges)} sampling edges are too few for one period")
    difference = np.asarray(hp, dtype=float) - np.asarray(hn, dtype=float)
    current = np.asarray(current, dtype=float)
    held, charge = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        period = stop - start
        window = (time >= start + 0.2 * period) & (time <= start + 0.45 * period)
        if window.sum() < 3:
            raise measure.MeasureError(f"too few points in the hold window after {start:g} s")
        held.append(difference[window].mean())
        inside = (time >= start) & (time <= stop)
        points_t = np.concatenate(([start], time[inside], [stop]))
        points_i = np.interp(points_t, time, current)
        charge.append(np.trapezoid(points_i, points_t))
    return np.array(held), np.array(charge), np.diff(edges)


def transfer(held, charge, half_period, span=FIT_SPAN_V):
    """Gm (S) and the offset charge (C) from a straight line through the points within span of zero."""
    held, charge = np.asarray(held, dtype=float), np.asarray(charge, dtype=float)
    near = np.abs(held) <= span
    if np.sum(near & (held > 0)) < 1 or np.sum(near & (held < 0)) < 1 or near.sum() < 3:
        raise measure.MeasureError(f"the sweep needs points of both signs within {span} V of zero")
    slope, offset = np.polyfit(held[near], charge[near], 1)
    return slope / half_period, offset


def linear_range(held, charge, gm, offset, half_period, gm_min, gm_max,
                 tolerance=LINEAR_TOLERANCE, start=LINEAR_START_V):
    """Held difference up to which the charge stays within tolerance of the straight line, on both sides.

    A pump whose Gm is outside gm_min to gm_max, wrong in sign or dead, has no linear range."""
    if not (gm_min > 0 and gm_min <= gm <= gm_max):
        return 0.0
    held, charge = np.asarray(held, dtype=float), np.asarray(charge, dtype=float)
    line = gm * half_period * held
    sides = []
    for sign in (+1, -1):
        side = (sign * held >= start)
        if not side.any():
            raise measure.MeasureError(f"no point at {sign * start:+g} V or beyond")
        order = np.argsort(sign * held[side])
        magnitude = (sign * held[side])[order]
        error = (np.abs(charge[side][order] - offset - line[side][order]) / np.abs(line[side][order]))
        reach = 0.0
        for index, (size, miss) in enumerate(zip(magnitude, error)):
            if miss > tolerance:
                if index:
                    last, last_miss = magnitude[index - 1], error[index - 1]
                    reach = last + (tolerance - last_miss) / (miss - last_miss) * (size - last)
                break
            reach = size
        sides.append(reach)
    return min(sides)


def error_at(held, charge, gm, offset, half_period, level):
    """Larger of the two relative errors from the straight line at +level and -level, interpolated."""
    held, charge = np.asarray(held, dtype=float), np.asarray(charge, dtype=float)
    if held.max() < level or held.min() > -level:
        raise measure.MeasureError(f"the sweep does not reach +/-{level} V")
    order = np.argsort(held)
    order = order[held[order] != 0]
    error = np.abs(charge[order] - offset - gm * half_period * held[order]) / np.abs(gm * half_period * held[order])
    return max(np.interp(level, held[order], error), np.interp(-level, held[order], error))


def falling_zero(held0, held90):
    """Phase in degrees at which a held difference 2 A sin(phi - lag), read at 0 and 90 degrees, falls through zero."""
    if held0 == 0 and held90 == 0:
        raise measure.MeasureError("both held values are zero: the sampler sees no signal")
    return float(180 + np.degrees(np.arctan2(-held0, held90))) % 360


def deck(vdd, control):
    header = spice.header()
    return f"""Sampler and pump driven by cmlbuf B
{header}
{spice.netlist()}
.param vdd={vdd} phi=0 enon=1 vc=0.5 tref={T_REF} phase0=0
.options method=trap

* supplies and bias
vdd vdd 0 {{vdd}}
vss vss 0 0
xbias vdd vss vdd ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias
xrfll ib_fll vss vss rppd w=0.5u l=40u b=0

* tank stand-in: 0.45 V peak about 0.45 V behind the tank's resistance
vtp tanksp vss sin(0.45 0.45 {F_VCO} 0 0 {{phase0}})
vtn tanksn vss sin(0.45 -0.45 {F_VCO} 0 0 {{phase0}})
rtp tanksp tankp 50
rtn tanksn tankn 50

* reference clocks with 25 ps edges; the pump enable lags smp by one gate
vsmp smpsrc vss pulse(0 {{vdd}} {FIRST_EDGE} {EDGE} {EDGE} {{tref/2-{EDGE}}} {{tref}})
vsmpb smpbsrc vss pulse({{vdd}} 0 {FIRST_EDGE} {EDGE} {EDGE} {{tref/2-{EDGE}}} {{tref}})
ven ensrc vss pulse(0 {{vdd*enon}} {FIRST_EDGE + 50e-12} {EDGE} {EDGE} {{tref/2-{EDGE}}} {{tref}})
rsmp smpsrc smp 100
rsmpb smpbsrc smpb 100
ren ensrc en 100

* buffer B and its load, the sampler with its dummy
xbuf vdd vss tankp tankn bufp bufn ib_cml cmlbuf
xsspd vdd vss bufp bufn smp smpb hp hn sspd

* estimated wire loads
cwbufp bufp vss 10f
cwbufn bufn vss 10f

* pump into vctrl held at the lock level
xsscp vdd vss hp hn en ib_sscp vc sscp
vctrl vcsrc vss {{vc}}
* The solver stalls at the sampling edge with a source straight on the pump's drains.
rvctrl vc vcsrc 10

.control
{control}
.endc
.end
"""


def phase_of(phi):
    """Source phase that puts phi degrees of tank phase at the first sampling edge."""
    cycles = F_VCO * (FIRST_EDGE + EDGE / 2)
    return phi - 360 * (cycles - np.floor(cycles))


def quadrature_control():
    lines = []
    for name, phi in (("held0", 0.0), ("held90", 90.0)):
        lines += [f"alterparam phase0 = {phase_of(phi):.6f}", "reset", f"tran {STEP:.3e} 8.6n 0 {MAX_STEP:.3e}",
                  "let hdiff = v(hp) - v(hn)", f"meas tran {name} avg hdiff from=6.2n to=8.5n"]
    return "\n".join(lines)


def leak_control():
    lines = ["alterparam enon = 0"]
    for vc in (0.3, 0.7):
        tag = int(vc * 10)
        lines += [f"alterparam vc = {vc}", "reset", f"tran {STEP:.3e} 8.6n 0 {MAX_STEP:.3e}",
                  f"meas tran leak{tag} avg i(vctrl) from=3.5n to=8.5n"]
    return "\n".join(lines)


def ramp_control(lock_deg, first, count, name):
    """Sampling phase stepped RAMP_DEG a period over count points from the first-th point of the whole sweep."""
    stop = FIRST_EDGE + (RAMP_LEAD + count + 0.3) * (T_REF + RAMP_DEG / 360 / F_VCO)
    start_deg = lock_deg - RAMP_SPAN_DEG + (first - RAMP_LEAD) * RAMP_DEG
    return "\n".join([
        f"alterparam tref = {T_REF + RAMP_DEG / 360 / F_VCO:.6e}",
        f"alterparam phase0 = {phase_of(start_deg):.6f}",
        "reset",
        f"tran {STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}",
        f"wrdata {name}.dat v(hp) v(hn) i(vctrl) v(smp)",
    ])


def sweep_parts(points, parts=RAMP_PARTS):
    """(first, count) of each part of a sweep of points, in order and without a gap."""
    size = -(-points // parts)
    return [(first, min(size, points - first)) for first in range(0, points, size)]


def ramp_part(folder, vdd, lock_deg, first, count, index):
    """Held difference and charge of one part of the sweep, its lead periods dropped."""
    name = f"ramp{index}"
    spice.run(folder, name, deck(vdd, ramp_control(lock_deg, first, count, name)))
    time, wave = measure.read_wrdata(folder / f"{name}.dat", ["hp", "hn", "i", "smp"])
    held, charge, _ = per_cycle(time, wave["hp"], wave["hn"], wave["i"], wave["smp"], vdd)
    if len(held) != RAMP_LEAD + count:
        raise measure.MeasureError(f"{name}: {len(held)} whole periods, not {RAMP_LEAD + count}")
    return held[RAMP_LEAD:], charge[RAMP_LEAD:]


def main():
    global MAX_STEP
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", pathlib.Path(__file__).resolve().parent.parent / "build" / "pdcp"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    MAX_STEP = decks.steps(decks.steps_asked(STEPS))

    print("pdcp: held difference at two phases, and leakage while disabled beside the sweep", flush=True)
    points = int(round(2 * RAMP_SPAN_DEG / RAMP_DEG)) + 1
    with concurrent.futures.ThreadPoolExecutor(max_workers=RAMP_PARTS + 1) as pool:
        leak = pool.submit(spice.run, folder, "leak", deck(vdd, leak_control()))
        figures = spice.values(spice.run(folder, "quadrature", deck(vdd, quadrature_control())))
        for name in ("held0", "held90"):
            if name not in figures:
                raise measure.MeasureError(f"the quadrature run printed no {name}")
        held0, held90 = figures["held0"], figures["held90"]
        lock_deg = falling_zero(held0, held90)
        print(f"  held {held0:.4f} V at 0 deg, {held90:.4f} V at 90 deg; falling zero at {lock_deg:.1f} deg", flush=True)

        print(f"pdcp: sweep of the sampling phase through the falling zero, {points} points in {RAMP_PARTS} runs", flush=True)
        parts = [pool.submit(ramp_part, folder, vdd, lock_deg, first, count, index)
                 for index, (first, count) in enumerate(sweep_parts(points))]
        held = np.concatenate([part.result()[0] for part in parts])
        charge = np.concatenate([part.result()[1] for part in parts])
        figures.update(spice.values(leak.result()))
    for name in ("leak3", "leak7"):
        if name not in figures:
            raise measure.MeasureError(f"the leakage run printed no {name}")
    half = T_REF / 2
    for h, q in zip(held, charge):
        print(f"  held {h * 1e3:8.1f} mV  charge {q * 1e15:9.3f} fC", flush=True)

    gm, offset = transfer(held, charge, half)
    reach = linear_range(held, charge, gm, offset, half, GM_MIN_US * 1e-6, GM_MAX_US * 1e-6)
    print(f"gm_us = {gm * 1e6:.3f}")
    print(f"offset_mv = {-offset / (gm * half) * 1e3:.2f}")
    print(f"linear_range_v = {reach:.3f}")
    print(f"lin_err_0p3_pct = {100 * error_at(held, charge, gm, offset, half, 0.3):.2f}")
    print(f"off_leak_pa = {1e12 * max(abs(figures['leak3']), abs(figures['leak7'])):.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SpiceError) as error:
        sys.exit(f"pdcp: {error}")
