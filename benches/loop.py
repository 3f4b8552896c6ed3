#!/usr/bin/env python3
"""Closed loop on transistors, a reference phase step from lock"""

import concurrent.futures
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import decks  # noqa: E402
import lock_point  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

T_REF, T_VCO = lock_point.T_REF, lock_point.T_VCO
STEPS = 50
OSC_RUN, OSC_KEEP, OSC_STEPS = 30e-9, 1.5e-9, 40
START_RUN, START_WINDOW, START_TRIALS = 2e-9, 1e-9, 3
PROBE_EDGE, PROBE_RUN = 2e-9, 2.3e-9
# The run with the pump off reads the frequency over its last reference period, after the tank has settled, vbn is let
# go and the reference samples; its reference starts after the crossings that place the first edge
LATE_RUN, LATE_EDGE = 18e-9, 5e-9
FIRST_EDGE = 4e-9
PREFIX = 3
CYCLES = 10
STEP_PS = 10.0
# vctrl of the second tuning point, on the side of the preset where 6 GHz lies
GAIN_STEP_V = 0.1
PROBES = lock_point.PROBES
# The divider's, detector's and samplers' nodes, whose dynamic nodes float while their clocks rest, get 100 Mohm to
# ground for the operating point. A shunt on every node, as rshunt puts it, pulls vvar 55 mV low through its 208 kohm
# filter and the regulator's reference filter 0.11 V low, and both then drift during the run.
SHUNTED_BLOCKS = tuple(f"xtop.{name}" for name in ("xdiv", "xc2c.", "xpfd.", "xref.", "xsspd.", "xpump_on."))
SHUNTED_NETS = tuple(f"xtop.{name}" for name in ("ck", "div_pfd", "ref_pfd", "smp", "smpb", "clk_ctl", "up", "dn", "near",
                                                 "clk_wd", "cnt", "pump_on", "hp", "hn"))
STILL_BLOCKS, STILL_NETS = lock_point.STILL_BLOCKS, lock_point.STILL_NETS
# ngspice's note where source stepping failed and the operating point was found without the .ic lines
DROPPED_IC = "Transient op started"
# Inner plates of the kit's capacitors, 55 mohm from their outer plates, which the operating point sets
CAP_PLATE = re.compile(r"\.xc[^.]*\.1$")
# Nodes whose running averages start the whole deck: blocks that run in the oscillator run, and the nets among them.
# The divider, detector and reference buffer stand still there, so the whole deck takes them from its operating point.
RUNNING_BLOCKS = tuple(f"xtop.{name}." for name in ("xbias", "xldo", "xvco", "xpeak", "xbufa", "xbufb", "xbufc", "xgate", "xsspd", "xsscp",
                                                     "xlpf", "xd2", "xc2c", "xfll"))
RUNNING_NETS = tuple(f"xtop.{name}" for name in ("vddvco", "vddvco_core", "vref", "vvar", "vbn", "ib_cml", "ib_sscp", "ib_fll", "bufp", "bufn",
                                                 "bufcp", "bufcn", "halfp", "halfn", "outa_p", "outa_n", "vctrl", "hp", "hn",
                                                 "tankp", "tankn", "lp", "ln"))
TANK_NETS = ("xtop.tankp", "xtop.tankn", "xtop.lp", "xtop.ln")
# vbn's filter carries the charge that the core's coupled gates give up at the kick away only over microseconds, so
# every run holds vbn at its source's level through 100 ohm until the tank's common mode has settled, and lets it go
# over a few nanoseconds, well before the step.
HOLD_FULL, HOLD_END, HOLD_SIEMENS = 10e-9, 14e-9, 0.01
# The tank's common-mode loop slews its PMOS gate line at a few mV/ns, so each start also reads vbp's slope, and the
# oscillator run starts vbp where a secant through the first two starts' slopes says it stands still
CM_LINE = "xtop.xvco.vbp"
SLEW_TIME = 10e-9
# The core's bias lines, by the net name inside vco_core, that its resistors tie AC-coupled nodes to
BIAS_LINES = {"xtop.xlpf.mid": "vctrl", "xtop.vvar": "vvar", "xtop.xvco.vpush": "vpush", "xtop.vbn": "vbn", "xtop.xvco.vbp": "vbp"}
# Filtered bias lines and the low-impedance node that drives each filter
LINE_SOURCES = {"xtop.xbias.vbn_raw": ("xtop.xbias.vbn_mid", "xtop.vbn"), "xtop.xbias.gain_out": ("xtop.vvar",)}


def run(folder, name, deck):
    """Run a deck of the top level with initial conditions, and refuse a run whose operating point dropped them.

    With most nodes held by .ic lines, gmin stepping finds the operating point in less than half the time that source
    stepping takes (25 s against 60 s for the whole deck at tt), and ngspice goes on to source stepping where it fails.
    Where both fail, ngspice finds the operating point by a pseudo-transient that ignores every .ic line.
    """
    log = spice.run(folder, name, deck.replace(" gminsteps=0 ", " "))
    if DROPPED_IC in log:
        raise measure.MeasureError(f"{name}: the operating point was found without its initial conditions")
    return log


def resistor_nodes(netlist, net):
    """Inner nodes of vco_core that reach `net` through a resistor, so that their average settles on it."""
    body = re.search(r"(?ims)^\.subckt\s+vco_core\b(.*?)^\.ends", netlist)
    if not body:
        raise measure.MeasureError("the netlist has no vco_core")
    ports = {word.lower() for word in body.group(1).split("\n")[0].split()}
    nodes = set()
    for line in body.group(1).split("\n"):
        words = line.split("$")[0].split()
        if len(words) > 4 and words[0].lower().startswith("x") and words[4].lower() in ("rppd", "rsil", "rhigh"):
            ends = [word.lower() for word in words[1:3]]
            if net in ends and ends[1 - ends.index(net)] not in ports:
                nodes.add(ends[1 - ends.index(net)])
    if not nodes:
        raise measure.MeasureError(f"no resistor of vco_core reaches {net}")
    return [f"xtop.xvco.{node}" for node in sorted(nodes)]


def tuning_nodes(netlist):
    """Varactor channel nodes, tied to vctrl through their resistors."""
    return resistor_nodes(netlist, "vctrl")


def set_vctrl(state, value):
    """Move the filter's capacitor node to `value`, and vctrl and the varactors' channel nodes by as much."""
    shift = value - state["xtop.xlpf.mid"]
    for node in tuning_nodes(spice.netlist()) + ["xtop.vctrl", "xtop.xlpf.mid"]:
        state[node] += shift


def window_average(time, value, start, stop):
    """Time average of a node over [start, stop]."""
    keep = (time >= start) & (time <= stop)
    return np.trapezoid(value[keep], time[keep]) / np.ptp(time[keep])


def node_values(wave):
    """Node voltages of a rawfile under their .ic names, without the devices' internal nodes."""
    return {name[2:-1]: value for name, value in wave.items() if name.startswith("v(") and "#" not in name}


def shunted_nodes(folder, vdd, point, tune):
    """Nodes of the divider, detector, reference buffer and samplers, the resting levels of the nets among them, and
    vbn's source level.

    From an operating point of the whole top level with a shunt on every node, the reference low and the divider off.
    """
    control = "op\nset filetype=ascii\nwrite op.raw"
    state = {"xtop.vctrl": tune, "xtop.xlpf.mid": tune}
    spice.run(folder, "nodes", lock_point.top_deck(vdd, *point, "operating point", state, 0.0, None, "0", control, {"en_div": "0", "en_ss": "0"}, "all"))
    nodes = node_values(spice.read_raw(folder / "op.raw"))
    shunts = sorted(node for node in nodes if node.startswith(SHUNTED_BLOCKS) or node in SHUNTED_NETS)
    if not any(node.startswith("xtop.xdiv.") for node in shunts):
        raise measure.MeasureError("the operating point named no divider node")
    # Ports of the top level keep their own names, and the other nets are inside xtop
    rest = {net: float((nodes[f"xtop.{net}"] if f"xtop.{net}" in nodes else nodes[net])[0]) for net in STILL_NETS}
    return shunts, rest, float(nodes["xtop.xbias.vbn_raw"][0])


def slow_state(folder, vdd, point, tune, gain):
    """Node voltages that start the whole deck in its running state, with vctrl trimmed to 6 GHz.

    A run with uic would start every device's internal nodes at zero, which no .ic line can reach, so the whole deck
    takes these as initial conditions of its operating point instead, and the tank starts from a current kick. The
    running blocks take their averages over whole periods at the end of a long oscillator run, because the varactor,
    core gate and buffer nodes are AC-coupled to the tank.

    The kick puts the tank at full swing within one cycle. The tank's common mode falls to its running level, the
    coupled gates follow it, and the varactors rectify the swing, so every node that a resistor ties to a bias line
    jumps by tens of millivolts and drains back over tens of nanoseconds. Charge that reaches vbn, vvar or vpush
    leaves through their filters only over microseconds, and the frequency moves about 1.3 GHz for each volt of vbn.
    Short runs from the same kick measure how far those nodes land from where they settle, and each start moves them
    back by that much. The tank starts at its running average, and the bias lines at the levels that their sources
    set, because no current flows in their filters once the oscillator runs. Also gives the tank's swing and common
    mode.
    """
    shunts, rest, vbn_source = shunted_nodes(folder / "nodes", vdd, point, tune)
    kick = lock_point.kick_charge()
    step = decks.steps(OSC_STEPS)
    netlist = spice.netlist()
    route = lock_point.route_resistance()

    # each resistor-biased node of the core and the line it settles on
    anchors = {node: line for line, net in BIAS_LINES.items() for node in resistor_nodes(netlist, net)}
    anchors["xtop.vctrl"] = "xtop.xlpf.mid"

    def started(name, state, preload):
        """A short run from the kick: each anchored node's distance from its line, vbp's slope, and the extra current
        that the running oscillator draws over that at the operating point."""
        control = f"tran {step:.4e} {START_RUN:.6e} 0 {step:.4e}\nset filetype=ascii\nwrite start.raw"
        run(folder / name, "start", lock_point.oscillator_deck(vdd, *point, state, kick, shunts, rest, control, preload, hold_line(state)))
        wave = spice.read_raw(folder / name / "start.raw")
        nodes = node_values(wave)
        early = {node: window_average(wave["time"], value, START_RUN - START_WINDOW, START_RUN) for node, value in nodes.items()}
        misses = {node: early[node] - early[line] for node, line in anchors.items()}
        current = (wave["v(xtop.vddvco)"] - wave["v(xtop.vddvco_core)"]) / route
        extra = window_average(wave["time"], current, START_RUN - START_WINDOW, START_RUN) - current[0] + preload
        slope = window_slope(wave["time"], nodes[CM_LINE], START_RUN - START_WINDOW, START_RUN)
        report = {"channel nodes and vctrl": [node for node, line in anchors.items() if line == "xtop.xlpf.mid"],
                  "core gates": [node for node, line in anchors.items() if line in ("xtop.vbn", CM_LINE)],
                  "varactor gates": [node for node, line in anchors.items() if line in ("xtop.vvar", "xtop.xvco.vpush")]}
        print(f"loop: {name}: " + ", ".join(f"{label} land {np.mean([misses[node] for node in group]) * 1e3:+.2f} mV"
                                          for label, group in report.items()) +
              f" away, vbp at {nodes[CM_LINE][0]:.4f} V moves {slope * 1e-6:+.2f} mV/ns, "
              f"the oscillator draws {extra * 1e3:+.3f} mA over its operating point", flush=True)
        return misses, extra, {node: value[0] for node, value in nodes.items()}, (float(nodes[CM_LINE][0]), slope)

    # From the operating point: the landing of the resistor-biased nodes, the running load, and vbp's slope twice
    tuned = {"xtop.vctrl": tune, "xtop.xlpf.mid": tune, "xtop.xbias.vbn_raw": vbn_source}
    misses, preload, levels, first = started("start_op", dict(tuned), 0.0)
    slewing = [first]
    push_share = levels["xtop.xvco.vpush"] / levels["xtop.vddvco_core"]
    lines = {line: levels[line] for line in BIAS_LINES}
    lines[CM_LINE] = next_level(slewing)

    def landed(lines):
        state = dict(tuned)
        state.update({node: lines[line] - misses[node] for node, line in anchors.items() if node != "xtop.vctrl"})
        state[CM_LINE] = lines[CM_LINE]
        return state

    _, _, _, second = started("start_vbp", landed(lines), preload)
    slewing.append(second)
    lines[CM_LINE] = next_level(slewing)

    # the oscillator run, its averages over whole periods at the end
    control = f"tran {step:.4e} {OSC_RUN:.6e} {OSC_RUN - OSC_KEEP:.6e} {step:.4e}\nset filetype=ascii\nwrite oscillator.raw"
    state = landed(lines)
    run(folder / "oscillator", "oscillator", lock_point.oscillator_deck(vdd, *point, state, kick, shunts, rest, control, preload,
                                                                        hold_line(state, OSC_RUN, 2 * OSC_RUN)))
    wave = spice.read_raw(folder / "oscillator" / "oscillator.raw")
    time, tank = wave["time"], wave["v(xtop.tankp)"] - wave["v(xtop.tankn)"]
    falling = measure.crossings(time, tank, 0.0, -1)
    f_run = measure.frequency(falling)
    state = {node: window_average(time, value, falling[0], falling[-1]) for node, value in node_values(wave).items()
             if (node.startswith(RUNNING_BLOCKS) or node in RUNNING_NETS) and not CAP_PLATE.search(node)}
    if not any(node.startswith("xtop.xldo.") for node in state):
        raise measure.MeasureError("the oscillator run saved no regulator node")
    amplitude = np.ptp(tank[(time >= falling[0]) & (time <= falling[-1])]) / 2
    middle = window_average(time, (wave["v(xtop.tankp)"] + wave["v(xtop.tankn)"]) / 2, falling[0], falling[-1])
    print(f"loop: oscillator alone at {f_run / 1e9:.5f} GHz, {amplitude:.3f} V differential peak, "
          f"vddvco {state['xtop.vddvco']:.4f} V, vctrl {state['xtop.vctrl']:.4f} V, vbn {state['xtop.vbn']:.4f} V, "
          f"vbp {state[CM_LINE]:.4f} V", flush=True)

    # bias lines at their sources' levels
    for source, driven in LINE_SOURCES.items():
        for line in driven:
            state[line] = state[source]
    state["xtop.xvco.vpush"] = push_share * state["xtop.vddvco_core"]
    running = {node: state[node] for node in TANK_NETS}

    # From those averages, as the whole deck starts: move the core's nodes back by as far as they land away
    offsets = {}
    for trial in range(START_TRIALS):
        place(state, anchors, running, offsets)
        misses, _, _, _ = started(f"start{trial}", state, 0.0)
        offsets = {node: offsets.get(node, 0.0) - miss for node, miss in misses.items()}
    place(state, anchors, running, offsets)

    # move vctrl, the filter and the channel nodes together to the lock point
    tune_lock = state["xtop.xlpf.mid"] + (decks.F_VCO - f_run) / gain
    set_vctrl(state, tune_lock)

    return state, shunts, tune_lock, f_run, kick, amplitude, middle


def window_slope(time, value, start, stop):
    """Slope of a node over [start, stop], from the averages of its two halves, so that the tank's ripple cancels."""
    middle = (start + stop) / 2
    return float((window_average(time, value, middle, stop) - window_average(time, value, start, middle)) / (middle - start))


def next_level(points):
    """The level of a slewing line where its slope vanishes: the secant through the last two (level, slope) points,
    or from one point a step of SLEW_TIME at its slope."""
    level, slope = points[-1]
    if len(points) < 2 or points[-2][1] == slope:
        return level + slope * SLEW_TIME
    before, slope_before = points[-2]
    return level - slope * (level - before) / (slope - slope_before)


def hold_line(state, full=HOLD_FULL, end=HOLD_END):
    """A conductance that holds vbn at its source's level until `full` and fades out by `end`."""
    fade = f"min(1,max(0,({end:.4e}-time)/{end - full:.4e}))"
    level = state["xtop.xbias.vbn_raw"]
    return f"bhold_vbn xtop.vbn 0 i=(v(xtop.vbn)-{level:.6f})*{HOLD_SIEMENS}*{fade}"


def place(state, anchors, running, offsets):
    """Put each anchored node at its line, moved by its offset, and each tank node at its running level."""
    for node, line in anchors.items():
        state[node] = state[line] + offsets.get(node, 0.0)
    state.update(running)


def waves(path):
    time, wave = measure.read_wrdata(path, PROBES + ["supply"])
    wave["tank"] = wave["tankp"] - wave["tankn"]
    wave["hold"] = wave["xsspd.holdp"] - wave["xsspd.holdn"]
    return time, wave


def first_edge(folder, vdd, point, state, shunts, kick, step, gain):
    """Reference edge that puts the first sampling instant on a falling crossing of the hold capacitors.

    A short run of the whole deck with one early reference edge gives the delay from the reference to smp and the
    frequency that the sampler tracks after the kick, and trims vctrl to 6 GHz there. The whole deck's loads differ
    from the oscillator run's, and the frequency still moves by megahertz while the tank settles and vbn is let go,
    and again once the reference samples, so a longer run with the pump off and the reference running from
    LATE_EDGE gives the frequency at the step's time over a whole reference period, and a last trim sets that to
    6 GHz. The first sampling edge goes on that run's crossing of the hold capacitors nearest FIRST_EDGE, carried
    forward at its early period. state is trimmed in place.
    """
    probes = " ".join(f"v(xtop.{name})" for name in PROBES) + " i(vdd)"

    def probe(name, run_time, source, enables=None):
        control = f"tran {step:.4e} {run_time:.6e} 0 {step:.4e}\nwrdata {name}.dat {probes}"
        run(folder, name, lock_point.top_deck(vdd, *point, "start", state, kick, shunts, source, control, enables, extra=hold_line(state)))
        return waves(folder / f"{name}.dat")

    def tracked(signal, time, start, stop):
        falling = measure.crossings(time, signal, 0.0, -1)
        return measure.frequency(falling[(falling > start) & (falling < stop)]), falling

    time, wave = probe("probe0", PROBE_RUN, lock_point.reference(vdd, PROBE_EDGE, edges=1))
    delay = measure.crossings(time, wave["smp"], vdd / 2, +1)[0] - PROBE_EDGE
    early, _ = tracked(wave["hold"], time, PROBE_EDGE - 1e-9, PROBE_EDGE)
    print(f"loop: whole deck at vctrl {state['xtop.xlpf.mid']:.4f} V tracks {early / 1e9:.5f} GHz after the kick", flush=True)
    set_vctrl(state, state["xtop.xlpf.mid"] + (decks.F_VCO - early) / gain)

    edges = int((LATE_RUN - LATE_EDGE) / T_REF) + 1
    time, wave = probe("probe1", LATE_RUN, lock_point.reference(vdd, LATE_EDGE, edges=edges), {"en_ss": "0"})
    early, falling = tracked(wave["hold"], time, PROBE_EDGE - 1e-9, PROBE_EDGE)
    late, _ = tracked(wave["tank"], time, LATE_RUN - T_REF, LATE_RUN)
    print(f"loop: whole deck at vctrl {state['xtop.xlpf.mid']:.4f} V tracks {early / 1e9:.5f} GHz after the kick and runs at "
          f"{late / 1e9:.5f} GHz over the reference period before {LATE_RUN * 1e9:.0f} ns, pump off", flush=True)
    set_vctrl(state, state["xtop.xlpf.mid"] + (decks.F_VCO - late) / gain)
    period = 1 / early
    near = falling[falling < FIRST_EDGE + delay + period]
    crossing = near[-1] + round((FIRST_EDGE + delay - near[-1]) / period) * period
    print(f"loop: reference to smp {delay * 1e12:.1f} ps", flush=True)
    return crossing - delay


def stepped_run(folder, name, vdd, point, state, shunts, kick, start, step, shift):
    """Loop closed from the first edge; after PREFIX periods every later reference edge moves by `shift`."""
    stop = start + (PREFIX + CYCLES + 0.5) * T_REF
    probes = " ".join(f"v(xtop.{name})" for name in PROBES) + " i(vdd)"
    control = f"tran {step:.4e} {stop:.6e} 0 {step:.4e}\nwrdata {name}.dat {probes}"
    source = lock_point.reference(vdd, start, shift, PREFIX, PREFIX + CYCLES + 2)
    run(folder, name, lock_point.top_deck(vdd, *point, f"step {shift * 1e12:+.0f} ps", state, kick, shunts, source, control,
                                          extra=hold_line(state)))
    return waves(folder / f"{name}.dat")


def model_module(name):
    """A module of model/, loaded under its own name, because the model's loop.py shares this bench's name."""
    return decks.module(decks.ROOT / "model" / f"{name}.py", f"model_{name}")


def model_response(folder, vdd, point, vctrl, gain, amplitude, common):
    """The loop model's step response on this corner's fits of the sampler, pump, filter and varactors."""
    fits, model = model_module("fits"), model_module("loop")
    pump_text, f_source = fits.pump_deck(vdd, amplitude, common, vctrl)
    spice.run(folder / "pump", "pump", pump_text)
    spice.run(folder / "blocks", "blocks", lock_point.vctrl_load_deck(vdd, vctrl, *point))
    params = {"f_ref_hz": decks.F_REF, "f_vco_hz": decks.F_VCO, "kvco_hz_v": gain}
    params.update(fits.pump_fit(folder / "pump" / "pump.dat", vdd, f_source))
    frequency, admittance = fits.read_ac(folder / "blocks" / "impedance.dat", ["filter", "vco"])
    params.update(fits.filter_fit(frequency, -admittance["filter"], -admittance["vco"]))
    params["c2_f"] = params["c2_filter_f"] + params["c_var_f"] + fits.VCTRL_WIRE_F
    return model.step_response(params, CYCLES, STEP_PS)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", decks.ROOT / "build" / "loop"))
    vdd = decks.corner_vdd()
    step = decks.steps(decks.steps_asked(STEPS))

    # codes as the sequencer picks them, and vctrl at lock
    picked, tune, gain, _ = lock_point.lock_tuning(folder / "codes", vdd, lambda text: print(text, flush=True), "loop")
    point = (picked.band, picked.tail)

    # start near the running state, the first sampling edge on a falling crossing
    state, shunts, tune_lock, f_run, kick, swing, middle = slow_state(folder, vdd, point, tune, gain)
    start = first_edge(folder, vdd, point, state, shunts, kick, step, gain)
    tune_lock = state["xtop.xlpf.mid"]
    print(f"loop: vctrl {tune_lock:.4f} V, first sampling edge at {start * 1e9:.4f} ns", flush=True)

    # two runs, identical up to the step, side by side with the model's fits
    names = {+1: "plus", -1: "minus"}
    with concurrent.futures.ThreadPoolExecutor(max_workers=lock_point.worker_count(3)) as pool:
        futures = {sign: pool.submit(stepped_run, folder / name, name, vdd, point, state, shunts, kick, start, step, sign * STEP_PS * 1e-12)
                   for sign, name in names.items()}
        modelled = pool.submit(model_response, folder / "model", vdd, point, tune_lock, gain, swing, middle)
        results = {sign: future.result() for sign, future in futures.items()}
        # A fit that fails leaves model_agreement without a figure, and the transistor figures still stand.
        try:
            response = modelled.result()
        except Exception as error:  # noqa: BLE001
            response = None
            print(f"loop: no model response: {type(error).__name__}: {error}", flush=True)

    # errors by timing, then their half difference and mean
    errors, edges = {}, {}
    for sign, (time, wave) in results.items():
        sampling = measure.crossings(time, wave["smp"], vdd / 2, +1)[PREFIX:PREFIX + CYCLES + 1]
        if len(sampling) != CYCLES + 1:
            raise measure.MeasureError(f"{names[sign]}: {len(sampling)} sampling edges after the step, not {CYCLES + 1}")
        errors[sign] = measure.sampling_errors(time, wave["hold"], sampling, T_REF, T_VCO) * 1e12
        edges[sign] = sampling
    half = (errors[+1] - errors[-1]) / 2
    mean = (errors[+1] + errors[-1]) / 2
    for index in range(CYCLES + 1):
        print(f"  edge {index:2d}: {errors[+1][index]:8.3f} ps and {errors[-1][index]:8.3f} ps, half difference {half[index]:7.3f} ps", flush=True)
    np.savetxt(folder / "errors.csv", np.column_stack([np.arange(CYCLES + 1), errors[+1], errors[-1], half]),
               delimiter=",", header="cycle,plus_ps,minus_ps,half_ps", fmt="%.6g")

    # counts, supply and power from the run with the later reference
    time, wave = results[+1]
    sampling = edges[+1]
    vco_edges = measure.crossings(time, wave["tank"], 0.0, -1)
    ratio = measure.cycles_between(vco_edges, sampling[0], sampling[-1]) / CYCLES
    window = time >= sampling[0]
    power = -np.trapezoid(wave["supply"][window], time[window]) / np.ptp(time[window]) * vdd
    vddvco = np.trapezoid(wave["vddvco"][window], time[window]) / np.ptp(time[window])
    print(f"lock_code = {picked.band}")
    print(f"tail_code = {picked.tail}")
    print(f"vctrl_v = {tune_lock:.4f}")
    print(f"free_run_ghz = {f_run / 1e9:.5f}")
    print(f"vddvco_v = {vddvco:.4f}")
    print(f"ratio = {ratio:.4f}")
    print(f"power_mw = {power * 1e3:.3f}")

    # Count VCO cycles over the whole divider periods within the ten cycles, after the divider's own start-up, and
    # let a divider that does not count leave its row without a figure while the loop's own figures stand.
    try:
        divider = measure.crossings(time, wave["div_pfd"], vdd / 2, +1)
        divider = divider[(divider >= sampling[0]) & (divider <= sampling[-1])]
        if len(divider) < 3:
            raise measure.MeasureError(f"the divider gave {len(divider)} output edges in the ten cycles")
        print(f"div_ratio = {measure.cycles_between(vco_edges, divider[0], divider[-1]) / (len(divider) - 1):.4f}")
    except measure.MeasureError as error:
        print(f"loop: no divider ratio: {error}", flush=True)

    # An error past a quarter period means a slip or the other crossing: the lock rows then get no figure.
    try:
        for sign in names:
            measure.checked_errors(errors[sign] * 1e-12, T_VCO)
        print(f"start_error_ps = {half[0]:.3f}")
        print(f"end_error_ps = {half[-1]:.3f}")
        print(f"correction = {measure.step_correction(half, STEP_PS):.4f}")
        print(f"drift_ps = {measure.largest_excursion(mean):.3f}")
        if response is not None:
            print(f"agreement_pct = {measure.response_agreement(response, half):.2f}")
    except measure.MeasureError as error:
        print(f"loop: no correction, drift or agreement: {error}", flush=True)
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SpiceError, KeyError) as error:
        sys.exit(f"loop: {error}")
