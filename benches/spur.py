#!/usr/bin/env python3
"""Reference spur at the lock point"""

import concurrent.futures
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import decks  # noqa: E402
import lock_point  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import sidebands  # noqa: E402
import spice  # noqa: E402

STEPS = 50
N = round(decks.F_VCO / decks.F_REF)
# The divider chain behind div2cml and the helper loop's pump are left out, their nets held low. div2cml and c2c stay,
# disabled, as cmlbuf C's load, as in the loop bench's oscillator runs.
DROPPED = ("xdiv", "xdiv4", "xpfd", "xfll")
HELD_NETS = ("div_pfd", "clk_wd", "cnt", "up", "dn", "near")
LEFT_OUT = tuple(f"xtop.{name}." for name in DROPPED) + ("xtop.xdiv",)
# The run with the pump off reads the delay from the reference to smp at its first edge and the running frequency over
# its last reference period, after vbn is let go
FIRST_EDGE = 4e-9
PROBE_RUN = 20e-9
# Pumped from the first edge; read over whole reference periods once the pump's first pulses and vbn's release are over
PREFIX = 1
CYCLES = 2
# The second run samples SHIFT later than the first, so that the two lie about the pump's zero of net charge. A slope
# under CHARGE_FLOOR, a tenth of the charge that K_PD and Gm give over half a period, is a dead pump.
SHIFT = 10e-12
CHARGE_FLOOR = 4e-5
PROBES = ["tankp", "tankn", "vctrl", "smp", "xsspd.holdp", "xsspd.holdn", "hp", "hn", "vddvco"]


def spur_level():
    """The top level without the divider chain and the helper loop's pump, their outputs held low, and a 0 V source
    in the pump's output that reads its current into vctrl."""
    text = lock_point.oscillator_level({net: 0.0 for net in HELD_NETS}, DROPPED)
    found = re.search(r"(?m)^(xsscp(?:\s+\S+){6}\s+)vctrl(\s+sscp)\s*$", text)
    if not found:
        raise measure.MeasureError("the top level's pump xsscp does not drive vctrl as its seventh port")
    return text.replace(found.group(0), f"{found.group(1)}pump_out{found.group(2)}\nvpump pump_out vctrl 0")


def spur_deck(vdd, point, state, shunts, kick, source, control, enables=None):
    state = {node: value for node, value in state.items() if not node.startswith(LEFT_OUT)}
    shunts = [node for node in shunts if not node.startswith(LEFT_OUT) and node[len("xtop."):] not in HELD_NETS]
    save = " ".join(f"v(xtop.{name})" for name in PROBES) + " v.xtop.vpump#branch"
    return lock_point.top_deck(vdd, *point, "reference spur", state, kick, shunts, source, control, enables, save, spur_level(),
                               loop.hold_line(state))


def transient(folder, name, vdd, point, state, shunts, kick, source, stop, step, enables=None):
    control = f"tran {step:.4e} {stop:.6e} 0 {step:.4e}\nwrdata {name}.dat " + " ".join(f"v(xtop.{probe})" for probe in PROBES)
    loop.run(folder, name, spur_deck(vdd, point, state, shunts, kick, source, control + " v.xtop.vpump#branch", enables))
    time, wave = measure.read_wrdata(folder / f"{name}.dat", PROBES + ["pump"])
    wave["tank"] = wave["tankp"] - wave["tankn"]
    wave["hold"] = wave["xsspd.holdp"] - wave["xsspd.holdn"]
    return time, wave


def lock_reference(folder, vdd, point, state, shunts, kick, step):
    """Reference period and first edge that put the sampling instants on the hold nodes' falling crossings.

    The period is 30 periods of the oscillator as it runs with the pump off and the reference sampling, over the last
    reference period of that run. The first sampling instant of the read window lands on the hold capacitors'
    falling crossing, because the frequency before vbn's release differs from the later one by about a megahertz.
    """
    edges = int((PROBE_RUN - FIRST_EDGE) / lock_point.T_REF) + 1
    time, wave = transient(folder, "probe", vdd, point, state, shunts, kick, lock_point.reference(vdd, FIRST_EDGE, edges=edges),
                           PROBE_RUN, step, {"en_ss": "0"})
    delay = measure.crossings(time, wave["smp"], vdd / 2, +1)[0] - FIRST_EDGE
    falling = measure.crossings(time, wave["tank"], 0.0, -1)
    running = measure.frequency(falling[falling > PROBE_RUN - lock_point.T_REF])
    period = N / running
    held = measure.crossings(time, wave["hold"], 0.0, -1)
    crossing = held[np.argmin(np.abs(held - FIRST_EDGE - delay - PREFIX * period))]
    print(f"spur: pump off, the oscillator runs at {running / 1e9:.5f} GHz over the last reference period; "
          f"reference to smp {delay * 1e12:.1f} ps", flush=True)
    return period, crossing - delay - PREFIX * period


def pumped(folder, vdd, point, state, shunts, kick, step, period, start, shift, still=False):
    """One run pumped from the first edge, every edge moved by `shift`: its phasors, mean sampling error and net
    charge per period over the read window. The floor run holds the reference low, so nothing samples."""
    stop = start + shift + (PREFIX + CYCLES) * period + 0.2e-9
    source = "0" if still else lock_point.reference(vdd, start + shift, edges=PREFIX + CYCLES + 2, period=period)
    time, wave = transient(folder, "spur", vdd, point, state, shunts, kick, source, stop, step)
    window = start + shift + PREFIX * period
    falling = measure.crossings(time, wave["tank"], 0.0, -1)
    ripple, total = sidebands.run_phasors(falling, time, wave["vctrl"], 1 / period, window, CYCLES)
    inside = (time >= window) & (time <= window + CYCLES * period)
    found = {"ripple": ripple, "total": total, "charge": np.trapezoid(wave["pump"][inside], time[inside]) / CYCLES,
             "vctrl": float(np.mean(wave["vctrl"][inside]))}
    if not still:
        sampling = measure.crossings(time, wave["smp"], vdd / 2, +1)
        sampling = sampling[(sampling >= window - period / 2) & (sampling < window + CYCLES * period - period / 2)]
        errors = measure.checked_errors(measure.sampling_errors(time, wave["hold"], sampling, period, period / N), period / N)
        found["error"] = float(np.mean(errors))
        print(f"spur: reference moved {shift * 1e12:+.1f} ps: sampling errors {', '.join(f'{e * 1e12:+.2f}' for e in errors)} ps, "
              f"net charge {found['charge'] * 1e15:+.3f} fC a period", flush=True)
    return found


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", decks.ROOT / "build" / "spur"))
    vdd = decks.corner_vdd()
    step = decks.steps(decks.steps_asked(STEPS))
    still = "--still" in sys.argv

    # codes as the sequencer picks them, vctrl at 6 GHz and K_VCO there
    picked, tune, gain, _ = lock_point.lock_tuning(folder / "codes", vdd, lambda text: print(text, flush=True), "spur")
    point = (picked.band, picked.tail)

    # start near the running state, then the reference at the running frequency over 30
    state, shunts, _, _, kick, _, _ = loop.slow_state(folder, vdd, point, tune, gain)
    period, start = lock_reference(folder / "probe", vdd, point, state, shunts, kick, step)
    args = (vdd, point, state, shunts, kick, step, period, start)

    # A run with the reference held low reads the solver's own phase tone at the reference frequency, the bench's
    # floor: about -92 dBc at tt, some 27 dB under the figure. It is a hand check, not a CI run.
    if still:
        floor = pumped(folder / "still", *args, 0.0, still=True)
        terms = sidebands.spur_terms(floor["ripple"], floor["total"], gain, 1 / period)
        print(f"floor_dbc = {sidebands.sideband_dbc(terms['phi_total']):.2f}")
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        return

    # Two runs side by side, at the hold crossing and SHIFT later, taken to the phase of zero net charge, where the
    # loop settles in lock. The held difference at hp and hn crosses zero there too, 6 to 10 ps after the hold nodes'
    # own crossing, and the pumped runs are too short to get there by themselves.
    with concurrent.futures.ThreadPoolExecutor(max_workers=lock_point.worker_count(2)) as pool:
        runs = list(pool.map(lambda shift: pumped(folder / f"spur{round(shift * 1e12)}", *args, shift), (0.0, SHIFT)))
    zero, ripple, total = sidebands.zero_charge([run["error"] for run in runs], [run["charge"] for run in runs],
                                                [run["ripple"] for run in runs], [run["total"] for run in runs], CHARGE_FLOOR)
    # The ripple term takes vctrl's ripple at the varactors unfiltered. The tuning path's pole, 50 MHz or more, cuts it
    # at the reference frequency, so the ripple term reads high and the kickback term, the remainder, takes the
    # difference with its phase.
    terms = sidebands.spur_terms(ripple, total, gain, 1 / period)
    for run in runs:
        alone = sidebands.spur_terms(run["ripple"], run["total"], gain, 1 / period)
        print(f"spur: at {run['error'] * 1e12:+.2f} ps the spur reads {alone['spur_dbc']:.2f} dBc "
              f"(ripple {alone['ripple_dbc']:.2f}, kickback {alone['kick_dbc']:.2f})", flush=True)

    print(f"lock_code = {picked.band}")
    print(f"tail_code = {picked.tail}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"f_ref_mhz = {1e-6 / period:.4f}")
    print(f"vctrl_v = {runs[0]['vctrl']:.4f}")
    print(f"lock_error_ps = {zero * 1e12:.2f}")
    print(f"pump_charge_fc = {runs[0]['charge'] * 1e15:.3f}")
    print(f"vctrl_ripple_uv = {terms['ripple_v'] * 1e6:.2f}")
    print(f"spur_ripple_dbc = {terms['ripple_dbc']:.2f}")
    print(f"spur_kick_dbc = {terms['kick_dbc']:.2f}")
    print(f"spur_coherent_dbc = {terms['coherent_dbc']:.2f}")
    print(f"ref_spur_dbc = {terms['spur_dbc']:.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SpiceError, KeyError) as error:
        sys.exit(f"spur: {error}")
