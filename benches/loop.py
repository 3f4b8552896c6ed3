#!/usr/bin/env python3
"""Closed loop on transistors, a reference phase step from lock"""

import concurrent.futures
import importlib.util
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

T_REF = 1 / decks.F_REF
T_VCO = 1 / decks.F_VCO
STEPS = 100
OSC_RUN, OSC_KEEP, OSC_STEPS = 40e-9, 1.5e-9, 40
PROBE_EDGE, PROBE_RUN = 2e-9, 2.3e-9
FIRST_EDGE = 4e-9
PREFIX = 3
CYCLES = 10
STEP_PS = 10.0
EDGE = 80e-12
EXPECTED_CODE = 8
TAIL_CODE = 4
COIL_H = 1.0e-9
KICK_TIME = 20e-12
PROBES = ["tankp", "tankn", "xsspd.holdp", "xsspd.holdn", "smp", "div_pfd", "vctrl", "vddvco"]
# Nodes whose running averages start the whole deck: the oscillator's blocks and the nets among them, not the tank
RUNNING_BLOCKS = ("xbias.", "xldo.", "xvco.", "xpeak.", "xbufa.", "xbufb.")
RUNNING_NETS = ("vddvco", "vddvco_core", "vref", "vvar", "ib_cml", "bufp", "bufn", "outa_p", "outa_n", "vctrl")


def pick_band(folder, vdd):
    """Band whose 6 GHz point lies nearest vctrl 0.5 V, from short runs around the expected code, and its gain."""
    code = EXPECTED_CODE
    for _ in range(3):
        candidates = [c for c in (code - 1, code, code + 1) if 0 <= c <= 15]
        points = [(c, v, 0.0) for c in candidates for v in (0.4, 0.6)]
        spice.run(folder, "band", vco.deck(points, vdd))
        fits = {c: [vco.frequency(folder / f"point{2 * i + k}.dat")[0] for k in (0, 1)] for i, c in enumerate(candidates)}
        for c, (low, high) in fits.items():
            print(f"loop: band {c:2d} runs at {low / 1e9:.4f} GHz at 0.4 V and {high / 1e9:.4f} GHz at 0.6 V", flush=True)
        tunes = {c: 0.4 + (decks.F_VCO - low) / ((high - low) / 0.2) for c, (low, high) in fits.items()}
        best = min(tunes, key=lambda c: abs(tunes[c] - 0.5))
        if 0.3 <= tunes[best] <= 0.7:
            low, high = fits[best]
            return best, tunes[best], (high - low) / 0.2
        # Jump to the code that the candidates' step per code puts nearest 6 GHz at 0.5 V.
        middles = {c: (low + high) / 2 for c, (low, high) in fits.items()}
        per_code = np.polyfit(list(middles), list(middles.values()), 1)[0]
        code = int(np.clip(round(best + (decks.F_VCO - middles[best]) / per_code), 1, 14))
    raise measure.MeasureError("no band within three searches puts 6 GHz inside vctrl 0.3-0.7 V")


def oscillator_deck(vdd, code, tune):
    """Bias, LDO, oscillator and both buffers alone, with the instance names of the top level."""
    text = decks.preamble("mimlock oscillator start", levels=("coil",))
    text += f"""
.param vdd={vdd}
vdd vdd 0 {{vdd}}
{decks.bits("band", code, 4, vdd)}
{decks.bits("tail", TAIL_CODE, 3, vdd)}
ven en 0 {vdd}
vtune vctrl_src 0 {tune:.6f}
rtune vctrl_src vctrl 5k
ctune vctrl 0 2p
xbias vdd 0 en ib_sscp ib_fll ib_cml vref vvar cgm_bias
xldo vdd 0 vref en vddvco ldo_ok ldo
xvco vddvco_core 0 tankp tankn lp ln vctrl vvar band0 band1 band2 band3 tail0 tail1 tail2 vco_core
xcoil lp ln 0 coil
xpeak vddvco_core 0 vdd tankp tankn vref amp_ok peakdet
xbufa vdd 0 tankp tankn outa_p outa_n ib_cml cmlbuf
xbufb vdd 0 tankp tankn bufp bufn ib_cml cmlbuf

* route and loads as in the top level, estimated: output gate on A, samplers and converter on B
rw_vddvco vddvco vddvco_core 0.2
cw_vddvco vddvco_core 0 40f
cw_vvar vvar 0 10f
cla_p outa_p 0 70f
cla_n outa_n 0 70f
clb_p bufp 0 120f
clb_n bufn 0 120f
rib_sscp ib_sscp 0 50k
rib_fll ib_fll 0 50k
.ic v(tankp)=0.6 v(tankn)=0.4
.control
tran {decks.steps(OSC_STEPS):.4e} {OSC_RUN:.6e} {OSC_RUN - OSC_KEEP:.6e} {decks.steps(OSC_STEPS):.4e}
set filetype=ascii
write oscillator.raw
.endc
.end
"""
    return text


def reference(vdd, start, shift=0.0, after=0, edges=PREFIX + CYCLES + 2):
    """Reference with 80 ps edges, the first rising edge centred on `start`; from edge `after` on, every edge moved by `shift`.

    A piecewise-linear source, so that two runs with different steps are the same deck up to the step.
    """
    points = [(0.0, 0.0)]
    for index in range(edges):
        moved = shift if index >= after else 0.0
        rise = start + index * T_REF + moved
        fall = rise + T_REF / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {level:.4g}" for time, level in points) + ")"


def top_deck(vdd, code, title, state, kick, reference_source, control):
    """The whole top level started from `state`; the reference stays low until `start`, so every run is alike up to it."""
    text = decks.preamble(f"mimlock loop on transistors, {title}")
    text += f"""
.param vdd={vdd}
vdd vdd 0 {{vdd}}
vref_in ref_src 0 {reference_source}
rref_in ref_src ref_in 100
{decks.bits("band", code, 4, vdd)}
{decks.bits("tail", TAIL_CODE, 3, vdd)}
ven en 0 {vdd}
ven_div en_div 0 pwl(0 0 20p 0 70p {vdd})
vpreset preset 0 0
ven_fll en_fll 0 0
ven_ss en_ss 0 {vdd}
ven_out en_out 0 {vdd}
xtop vdd 0 ref_in clk_out_p clk_out_n band0 band1 band2 band3 tail0 tail1 tail2
+ en en_div preset en_fll en_ss en_out ldo_ok amp_ok near clk_ctl clk_wd cnt mimlock
cload_p clk_out_p 0 100f
cload_n clk_out_n 0 100f

* A 20 ps current pulse across the tank puts it at its running swing, so the regulator sees the running load at once.
ikick xtop.tankn xtop.tankp pulse(0 {kick / KICK_TIME:.6e} 1p 1p 1p {KICK_TIME:.3e} 1)
{"".join(f".ic v({node})={value:.9g}{chr(10)}" for node, value in sorted(state.items()))}
.options rshunt=1e8
.save {" ".join(f"v(xtop.{name})" for name in PROBES)} i(vdd)
.control
{control}
.endc
.end
"""
    return text


def tuning_nodes(netlist):
    """Nodes of vco_core that reach vctrl through a resistor, so that their average follows vctrl."""
    body = re.search(r"(?ims)^\.subckt\s+vco_core\b(.*?)^\.ends", netlist)
    if not body:
        raise measure.MeasureError("the netlist has no vco_core")
    nodes = set()
    for line in body.group(1).split("\n"):
        words = line.split("$")[0].split()
        if len(words) > 4 and words[0].lower().startswith("x") and words[4].lower() in ("rppd", "rsil", "rhigh"):
            ends = [word.lower() for word in words[1:3]]
            if "vctrl" in ends:
                nodes.add(ends[1 - ends.index("vctrl")])
    if not nodes:
        raise measure.MeasureError("no resistor of vco_core reaches vctrl")
    return [f"xtop.xvco.{node}" for node in sorted(nodes)]


def set_vctrl(state, value):
    """Move vctrl, the filter's capacitor node and the varactors' channel nodes together."""
    shift = value - state["xtop.vctrl"]
    for node in tuning_nodes(spice.netlist()):
        state[node] += shift
    state["xtop.vctrl"] = state["xtop.xlpf.mid"] = value


def slow_state(folder, vdd, code, tune, gain):
    """Average node voltages of the running oscillator, LDO and bias over whole periods, with vctrl trimmed to 6 GHz.

    A run with uic would start every device's internal nodes at zero, which no .ic line can reach, so the whole
    deck takes these averages as initial conditions of its operating point instead, and the tank starts from a
    current kick. Averages, not the last values, because the varactor and buffer nodes are AC-coupled to the tank.
    Also gives the tank's differential swing and common mode.
    """
    spice.run(folder, "oscillator", oscillator_deck(vdd, code, tune))
    wave = spice.read_raw(folder / "oscillator.raw")
    time, tank = wave["time"], wave["v(tankp)"] - wave["v(tankn)"]
    falling = measure.crossings(time, tank, 0.0, -1)
    f_run = measure.frequency(falling)
    window = (time >= falling[0]) & (time <= falling[-1])
    print(f"loop: oscillator alone at {f_run / 1e9:.5f} GHz, {np.ptp(tank[window]) / 2:.3f} V differential peak, "
          f"vddvco {wave['v(vddvco)'][-1]:.4f} V", flush=True)
    tune_lock = tune + (decks.F_VCO - f_run) / gain
    state = {}
    for name, value in wave.items():
        node = name[2:-1] if name.startswith("v(") else ""
        if "#" not in node and (node.startswith(RUNNING_BLOCKS) or node in RUNNING_NETS):
            state[f"xtop.{node}"] = np.trapezoid(value[window], time[window]) / np.ptp(time[window])
    if not any(node.startswith("xtop.xldo.") for node in state):
        raise measure.MeasureError("the oscillator run saved no regulator node")
    set_vctrl(state, tune_lock)

    # charge that brings the tank to its running swing, for the kick at the start of every run
    amplitude = np.ptp(tank[window]) / 2
    kick = amplitude / ((2 * np.pi * f_run) ** 2 * COIL_H)
    middle = np.trapezoid((wave["v(tankp)"] + wave["v(tankn)"])[window], time[window]) / np.ptp(time[window]) / 2
    return state, tune_lock, f_run, kick, amplitude, middle


def waves(path):
    time, wave = measure.read_wrdata(path, PROBES + ["supply"])
    wave["tank"] = wave["tankp"] - wave["tankn"]
    wave["hold"] = wave["xsspd.holdp"] - wave["xsspd.holdn"]
    return time, wave


def first_edge(folder, vdd, code, state, kick, step, gain):
    """Reference edge that puts the first sampling instant on a falling crossing of the hold capacitors.

    Short runs of the whole deck, with one early reference edge, give the tracked frequency, the crossings while the
    sampler tracks and the delay from the reference to smp. The first run trims vctrl to 6 GHz in the whole deck,
    whose loads differ from the oscillator run's; the second gives the crossing nearest FIRST_EDGE, carried forward
    at the measured period. state is trimmed in place.
    """
    probes = " ".join(f"v(xtop.{name})" for name in PROBES) + " i(vdd)"
    for trial in range(2):
        name = f"probe{trial}"
        control = f"tran {step:.4e} {PROBE_RUN:.6e} 0 {step:.4e}\nwrdata {name}.dat {probes}"
        spice.run(folder, name, top_deck(vdd, code, "start", state, kick, reference(vdd, PROBE_EDGE, edges=1), control))
        time, wave = waves(folder / f"{name}.dat")
        falling = measure.crossings(time, wave["hold"], 0.0, -1)
        falling = falling[(falling > PROBE_EDGE - 1e-9) & (falling < PROBE_EDGE)]
        period = 1 / measure.frequency(falling)
        print(f"loop: whole deck at vctrl {state['xtop.vctrl']:.4f} V tracks {1e-9 / period:.5f} GHz", flush=True)
        if not trial:
            set_vctrl(state, state["xtop.vctrl"] + (decks.F_VCO - 1 / period) / gain)
    delay = measure.crossings(time, wave["smp"], vdd / 2, +1)[0] - PROBE_EDGE
    crossing = falling[-1] + round((FIRST_EDGE + delay - falling[-1]) / period) * period
    print(f"loop: reference to smp {delay * 1e12:.1f} ps", flush=True)
    return crossing - delay


def stepped_run(folder, name, vdd, code, state, kick, start, step, shift):
    """Loop closed from the first edge; after PREFIX periods every later reference edge moves by `shift`."""
    stop = start + (PREFIX + CYCLES + 0.5) * T_REF
    probes = " ".join(f"v(xtop.{name})" for name in PROBES) + " i(vdd)"
    control = f"tran {step:.4e} {stop:.6e} 0 {step:.4e}\nwrdata {name}.dat {probes}"
    source = reference(vdd, start, shift, PREFIX)
    spice.run(folder, name, top_deck(vdd, code, f"step {shift * 1e12:+.0f} ps", state, kick, source, control))
    return waves(folder / f"{name}.dat")


def model_module(name):
    """A module of model/, loaded under its own name, because the model's loop.py shares this bench's name."""
    spec = importlib.util.spec_from_file_location(f"model_{name}", decks.ROOT / "model" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_response(folder, vdd, code, vctrl, gain, amplitude, common):
    """The loop model's step response on this corner's fits of the sampler, pump, filter and varactors."""
    fits, model = model_module("fits"), model_module("loop")
    pump_text, f_source = fits.pump_deck(vdd, amplitude, common, vctrl)
    spice.run(folder / "pump", "pump", pump_text)
    spice.run(folder / "blocks", "blocks", fits.blocks_deck(vdd, vctrl, code))
    params = {"f_ref_hz": decks.F_REF, "f_vco_hz": decks.F_VCO, "kvco_hz_v": gain}
    params.update(fits.pump_fit(folder / "pump" / "pump.dat", vdd, f_source))
    frequency, admittance = fits.read_ac(folder / "blocks" / "impedance.dat", ["filter", "vco"])
    params.update(fits.filter_fit(frequency, -admittance["filter"], -admittance["vco"]))
    params["c2_f"] = params["c2_filter_f"] + params["c_var_f"] + fits.VCTRL_WIRE_F
    return model.step_response(params, CYCLES, STEP_PS)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", decks.ROOT / "build" / "loop"))
    vdd = decks.corner_vdd()
    # The convergence check runs this bench by hand with --steps 200.
    steps = int(sys.argv[sys.argv.index("--steps") + 1]) if "--steps" in sys.argv else STEPS
    step = decks.steps(steps)

    # band and vctrl at lock
    code, tune, gain = pick_band(folder, vdd)
    print(f"loop: band {code}, vctrl {tune:.4f} V, K_VCO {gain / 1e6:.0f} MHz/V", flush=True)

    # start near the running state, the first sampling edge on a falling crossing
    state, tune_lock, f_run, kick, swing, middle = slow_state(folder, vdd, code, tune, gain)
    start = first_edge(folder, vdd, code, state, kick, step, gain)
    tune_lock = state["xtop.vctrl"]
    print(f"loop: vctrl {tune_lock:.4f} V, first sampling edge at {start * 1e9:.4f} ns", flush=True)

    # two runs, identical up to the step, side by side with the model's fits
    names = {+1: "plus", -1: "minus"}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        futures = {sign: pool.submit(stepped_run, folder / name, name, vdd, code, state, kick, start, step, sign * STEP_PS * 1e-12)
                   for sign, name in names.items()}
        modelled = pool.submit(model_response, folder / "model", vdd, code, tune_lock, gain, swing, middle)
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
    print(f"lock_code = {code}")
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
            raise measure.MeasureError(f"div30 gave {len(divider)} output edges in the ten cycles")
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
