#!/usr/bin/env python3
"""Settling run: behavioural oscillator and divider, every other loop block on transistors"""

import concurrent.futures
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import decks  # noqa: E402
import lock_point  # noqa: E402
import measure  # noqa: E402
import pdcp  # noqa: E402
import spice  # noqa: E402

# The model's fits by their path, because the model's loop.py shares the loop bench's name
model_fits = decks.module(decks.ROOT / "model" / "fits.py", "model_fits")
T_REF = lock_point.T_REF

# 12 steps a VCO cycle. Against 25 they moved the settling figures by at most 0.02 ps and 0.17 ppm at
# tt, and 10 steps moved the wander by 0.11 ps (hand runs; see the convergence record).
STEPS = 12
START_PS = 12.0
FIRST_EDGE = 0.5e-9
# With the varactors on vctrl the error overshoots to about -2 ps near cycle 20-28 and creeps back
# with a time constant of about 20 cycles, which the wander and frequency figures read. At slow the
# last 20 of 50 cycles gave 1.014 ps and 11.0 ppm (hand run, 18:20 UTC on 2026-12-21), and that
# decay puts the last 20 of 60 near 0.8 ps and 7 ppm.
CYCLES = 60
# The timed zero only centres the held-charge runs, so one edge after the first will do
OPEN_CYCLES = 2
LAST = 20
# Oscillator phases of the held-charge runs, about the timed zero
PROBE_PS = (-12.0, -4.0, 4.0, 12.0)
# Read the third cycle with the pump on. The fourth one moved the zero by 0.02 ps at tt (hand run).
CHARGE_CYCLES = 4
CHARGE_LAST = 1
# The four held-charge runs side by side
WORKERS = 4
# A pump whose charge moves less than this per ps of phase counts as dead (a working one gives 0.45-0.6 fC/ps).
CHARGE_FLOOR = 0.02e-15 / 1e-12
NODES = ("phase", "vctrl", "smp", "hp", "hn", "xsspd.holdp", "xsspd.holdn")
VECTORS = ("phase", "vctrl", "smp", "hp", "hn", "holdp", "holdn")
# The divider's delay only times the PFD, whose helper pump is off in these runs. Against 50 steps
# the delay moved from 862 to 863 ps at tt.
DIVIDER_STEPS = 25
# vctrl of the oscillator runs for the fitted tuning curve, besides the preset and lock-gain runs
FIT_TUNES = (0.35, 0.65)
# The top level's loop blocks around the behavioural views: no cmlbuf A, output gate or divider chain
LOOP_INSTANCES = ("xbias", "xbufb", "xref", "xsspd", "xpump_on", "xsscp", "xlpf", "xpfd", "xfll")
# The divider chain of the top level with its loads, and each stage's output from div2cml's to the divider's
DIVIDER_INSTANCES = ("xbias", "xbufc", "xd2", "xc2c", "xdiv", "xdiv4", "xpfd")
DIVIDER_NODES = ("halfp", "halfn", "ck", "xdiv.clk1", "xdiv.clk2", "div_pfd")


def fit_oscillator(folder, vdd):
    """Codes as the sequencer picks them, then f(vctrl) and the tank's swing at those codes on transistors."""
    picked, tune, _, trials = lock_point.lock_tuning(folder / "codes", vdd, lambda text: print(text, flush=True), "settle")
    workers = lock_point.worker_count(len(FIT_TUNES))
    lock_point.tuning_points(trials, picked.band, picked.tail, FIT_TUNES, workers)
    runs = [result for (band, tail, _), result in trials.found.items() if (band, tail) == (picked.band, picked.tail)]
    tunes = np.array([run["vctrl_v"] for run in runs])
    frequencies = np.array([run["f_hz"] for run in runs])
    if len(runs) < 3 or not np.all(frequencies > 0):
        raise measure.MeasureError(f"{len(runs)} oscillator runs at band {picked.band}, tail {picked.tail} for a quadratic fit")
    poly = np.polyfit(tunes - 0.5, frequencies, 2)
    roots = [r.real for r in np.roots(poly - np.array([0, 0, decks.F_VCO])) if abs(r.imag) < 1e-9 and abs(r.real) < 0.4]
    if not roots:
        raise measure.MeasureError("the fitted oscillator does not reach 6 GHz near 0.5 V")
    preset = trials.run(picked.band, picked.tail)
    # the behavioural tank's single-ended swing, half the differential peak
    return picked, poly, 0.5 + min(roots, key=abs), preset["swing_v"] / 2, preset["common_v"]


def fit_vctrl_load(folder, vdd, picked, tune):
    """Varactor capacitance on vctrl and the tuning pole behind it, by the model's own filter fit."""
    spice.run(folder, "load", lock_point.vctrl_load_deck(vdd, tune, picked.band, picked.tail))
    frequency, admittance = model_fits.read_ac(folder / "impedance.dat", ["filter", "vco"])
    found = model_fits.filter_fit(frequency, -admittance["filter"], -admittance["vco"])
    return found["c_var_f"], found["tuning_pole_hz"]


def fit_divider(folder, vdd, swing, middle):
    """Delay from the oscillator's rising crossing through cmlbuf C, div2cml, c2c and div15 to the divider's output.

    The chain, its loads and its wire loads come from the top level, driven from a tank stand-in at the fitted
    swing and common mode.
    """
    stop = 20e-9
    step = decks.steps(DIVIDER_STEPS)
    text = decks.preamble("Divider delay", levels=("div15",)) + ".options rshunt=1e8\n"
    text += f"""
.param vdd={vdd}
vdd vdd 0 {{vdd}}
vvss vss 0 0
ven en 0 {vdd}
ven_div en_div 0 pwl(0 0 0.2n 0 0.25n {vdd})
vp tankp_src 0 sin({middle:.4f} {swing:.4f} {decks.F_VCO} 0 0 180)
vn tankn_src 0 sin({middle:.4f} {swing:.4f} {decks.F_VCO} 0 0 0)
rp tankp_src tankp 50
rn tankn_src tankn 50
vref_pfd ref_pfd 0 0
{lock_point.top_lines(DIVIDER_INSTANCES)}
rload_ib1 ib_sscp 0 50k
rload_ib2 ib_fll 0 50k
.save v(tankp) v(tankn) {" ".join(f"v({node})" for node in DIVIDER_NODES)}
.control
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata divider.dat v(tankp) v(tankn) {" ".join(f"v({node})" for node in DIVIDER_NODES)}
.endc
.end
"""
    spice.run(folder, "divider", text)
    time, wave = measure.read_wrdata(folder / "divider.dat", ["p", "n"] + list(DIVIDER_NODES))
    # div2cml's outputs are a differential pair, and either of their crossings can clock c2c
    stages = [measure.crossings(time, wave["halfp"] - wave["halfn"], 0.0, 0)]
    stages += [measure.crossings(time, wave[node], vdd / 2, +1) for node in DIVIDER_NODES[2:]]
    if len(stages[-1]) < 2:
        raise measure.MeasureError("the divider chain gave fewer than two output edges, so there is no divider to fit")
    return measure.chain_delay(measure.crossings(time, wave["p"] - wave["n"], 0.0, +1), stages)


def settle_deck(vdd, views, x0, stop, enable_at, name="settle", hold=False):
    """The loop around the behavioural views; with hold, vctrl sits at the lock value behind a probe source.

    views holds the fitted tuning polynomial, the lock vctrl, the tank's swing and common mode, the divider's
    delay, and the varactor capacitance and tuning pole on vctrl.
    """
    tune = views["tune"]
    rvar = 1 / (2 * np.pi * views["pole_hz"] * views["cvar_f"])
    text = decks.preamble("mimlock settling with a behavioural oscillator", levels=()) + ".options rshunt=1e8\n"
    text += f".include {decks.ROOT / 'model/spice/vco_behavioural.sp'}\n.include {decks.ROOT / 'model/spice/div30_behavioural.sp'}\n"
    kv2, kv1, fa = views["poly"]
    kv3 = 0.0
    saved = " ".join(f"v({node})" for node in NODES)
    if hold:
        # Hold vctrl through 10 ohm, because the solver stalls at a sampling edge with a source straight on the pump's drains.
        held = f"vprobe probe_src 0 {tune:.6f}\nrprobe vctrl probe_src 10"
        saved += " i(vprobe)"
    else:
        held = f".ic v(vctrl)={tune:.6f}"
    text += f"""
.param vdd={vdd}
vdd vdd 0 {{vdd}}
vref_in ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE - 40e-12:.6e} 80p 80p {T_REF / 2 - 80e-12:.6e} {T_REF:.6e})
rref_in ref_src ref_in 100
ven en 0 {vdd}
vpreset preset 0 0
ven_fll en_fll 0 0
ven_ss en_ss 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + 50e-12:.6e} {vdd})

* behavioural oscillator and divider fitted at this corner
xvco vctrl tankp tankn phase vco_behavioural f0={decks.F_VCO} fa={fa:.6e} vmid=0.5 kv1={kv1:.6e} kv2={kv2:.6e} kv3={kv3:.6e} amp={views["swing"]:.4f} vcm={views["middle"]:.4f} x0={x0:.8f} rs=20
+ cvar={views["cvar_f"]:.6e} rvar={rvar:.6e}
xdiv phase div_pfd div30_behavioural f0={decks.F_VCO} x0={x0:.8f} delay={views["delay"]:.4e} swing={vdd}

* loop blocks on transistors, with their wire loads, as the top level has them
vvss vss 0 0
{lock_point.top_lines(LOOP_INSTANCES)}
{held}
.save {saved}
.control
tran {decks.steps(STEPS):.4e} {stop:.6e} 0 {decks.steps(STEPS):.4e}
wrdata {name}.dat {saved}
.endc
.end
"""
    return text


def phases(folder, vdd, name="settle", hold=False):
    time, wave = measure.read_wrdata(folder / f"{name}.dat", list(VECTORS) + (["probe"] if hold else []))
    edges = measure.crossings(time, wave["smp"], vdd / 2, +1)
    return time, wave, edges, measure.sample(time, wave["phase"], edges)


def held_charge(folder, vdd, views, index, lead):
    """Pump charge per reference cycle into vctrl held at the lock value, the oscillator lead seconds ahead.

    Pump current into vctrl leaves through the probe source's positive node, so it counts positive.
    """
    name = f"charge{index}"
    stop = FIRST_EDGE + CHARGE_CYCLES * T_REF + 0.2e-9
    spice.run(folder, name, settle_deck(vdd, views, lead * decks.F_VCO, stop, FIRST_EDGE + T_REF / 2, name=name, hold=True))
    return read_charge(folder, vdd, name, lead)


def read_charge(folder, vdd, name, lead):
    """Oscillator lead, and the charge and held difference of the last cycles, from one held-charge run."""
    time, wave, edges, phase = phases(folder, vdd, name, hold=True)
    held, charge, _ = pdcp.per_cycle(time, wave["hp"], wave["hn"], wave["probe"], wave["smp"], vdd)
    if len(charge) < CHARGE_LAST + 2:
        raise measure.MeasureError(f"{name}: only {len(charge)} whole reference cycles with the pump on")
    lead_s = lead + float(np.mean(phase[-CHARGE_LAST:])) / decks.F_VCO
    return lead_s, charge[-CHARGE_LAST:], held[-CHARGE_LAST:]


def charge_zero(runs, gain):
    """Oscillator lead at which the held charge per cycle is zero, from (lead, charges, held) runs and the gain in Hz/V."""
    # Correct a lead by moving vctrl against the oscillator's gain: with a positive gain the charge must fall as the lead grows.
    if not gain or not np.isfinite(gain):
        raise measure.MeasureError(f"the fitted oscillator gain at the lock value is {gain} Hz/V")
    return measure.charge_zero([run[0] for run in runs], [np.mean(run[1]) for run in runs], -int(np.sign(gain)), CHARGE_FLOOR)


def main():
    global STEPS
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", decks.ROOT / "build" / "settle"))
    vdd = decks.corner_vdd()
    STEPS = decks.steps_asked(STEPS)

    # fit the behavioural views
    picked, poly, tune, swing, middle = fit_oscillator(folder, vdd)
    cvar, pole = fit_vctrl_load(folder / "load", vdd, picked, tune)
    delay = fit_divider(folder, vdd, swing, middle)
    views = {"poly": poly, "tune": tune, "swing": swing, "middle": middle, "delay": delay, "cvar_f": cvar, "pole_hz": pole}
    print(f"settle: band {picked.band}, tail {picked.tail}, 6 GHz at vctrl {tune:.4f} V, tank swing {swing:.3f} V about {middle:.3f} V, "
          f"varactors {cvar * 1e12:.3f} pF behind a {pole / 1e6:.1f} MHz pole, divider delay {delay * 1e12:.0f} ps", flush=True)

    # time the sampler's zero with the pump off
    spice.run(folder, "open", settle_deck(vdd, views, 0.0, OPEN_CYCLES * T_REF, 1.0))
    time, wave, edges, phase = phases(folder, vdd)
    hold = wave["holdp"] - wave["holdn"]
    timed = -float(np.mean(measure.sampling_errors(time, hold, edges[1:], T_REF, 1 / decks.F_VCO) - phase[1:] / decks.F_VCO))
    print(f"settle: the hold capacitors' crossing puts the zero at an oscillator lead of {timed * 1e12:.2f} ps", flush=True)

    # find where the held charge per cycle is zero, the runs side by side
    leads = [timed + offset * 1e-12 for offset in PROBE_PS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=lock_point.worker_count(WORKERS)) as pool:
        runs = list(pool.map(lambda pair: held_charge(folder, vdd, views, *pair), enumerate(leads)))
    for lead, charges, held in runs:
        print(f"settle: lead {lead * 1e12:7.2f} ps, held {np.mean(held) * 1e3:7.2f} mV, charge per cycle "
              + ", ".join(f"{q * 1e15:.4f}" for q in charges) + " fC", flush=True)
    zero = charge_zero(runs, np.polyval(np.polyder(poly), tune - 0.5))
    print(f"settle: the held charge is zero at a lead of {zero * 1e12:.2f} ps, {(zero - timed) * 1e12:+.2f} ps from the timed zero", flush=True)

    # settle with the pump on, starting START_PS from the charge's zero
    x0 = (zero + START_PS * 1e-12) * decks.F_VCO
    stop = FIRST_EDGE + CYCLES * T_REF + 0.2e-9
    spice.run(folder, "settle", settle_deck(vdd, views, x0, stop, FIRST_EDGE + T_REF / 2))
    time, wave, edges, phase = phases(folder, vdd)
    if len(edges) < CYCLES - 1:
        raise measure.MeasureError(f"only {len(edges)} reference edges in the settling run")
    error_ps = ((phase + x0) / decks.F_VCO - zero) * 1e12
    np.savetxt(folder / "settle.csv", np.column_stack([np.arange(len(error_ps)), error_ps, error_ps + (zero - timed) * 1e12]),
               delimiter=",", header="cycle,error_ps,error_from_timed_zero_ps", fmt="%.6g")
    figures = measure.settling(error_ps[1:], LAST)
    slope = np.polyfit(edges[-LAST:], phase[-LAST:], 1)[0]

    print(f"lock_code = {picked.band}")
    print(f"tail_code = {picked.tail}")
    print(f"cvar_pf = {cvar * 1e12:.4f}")
    print(f"tuning_pole_mhz = {pole / 1e6:.2f}")
    print(f"timed_zero_ps = {timed * 1e12:.3f}")
    print(f"charge_zero_ps = {zero * 1e12:.3f}")
    print(f"start_error_ps = {figures['start']:.3f}")
    print(f"final_error_ps = {figures['final']:.3f}")
    print(f"wander_ps = {figures['wander']:.4f}")
    print(f"freq_error_ppm = {abs(slope) / decks.F_VCO * 1e6:.4f}")
    print(f"vctrl_v = {wave['vctrl'][-1]:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SpiceError) as error:
        sys.exit(f"settle: {error}")
