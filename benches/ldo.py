#!/usr/bin/env python3
"""Regulator bench"""

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

RIPPLE_TROUGH = 1.12
RIPPLE_AT = 1e6
NOISE_BAND = (1e6, 20e6)
SETTLE_BAND = 1e-3
DROPOUT_RATIO = 0.99
LEAST_LOAD = 3.5e-3
ENABLE_AT, SETTLED_BY = 0.5e-6, 2.9e-6
STEP_ON, STEP_OFF, RUN = 3.0e-6, 3.6e-6, 4.2e-6
STEP = 1e-3
WIRE = 0.2
RUNNING = 3.9e-3
BAND_CODE = 8
KICK_AT, KICK_CURRENT = 1e-9, 100e-6
START_RUN, START_STEPS = 40e-9, 50
LEAST_SWING = 0.3
# A start that leaves the supply within the settling band has no dip to be cut short in
SETTLED_V = SETTLE_BAND
GATE_BIAS_SHARE, GATE_BIAS_BAND = 0.01, 1e-3


def circuit(held=True):
    """Bias, regulator and oscillator on one supply, enable through a logic driver's 1 kohm.

    Held, the tank is clamped and enable rises in the run; free, enable stays high and the tank can start.
    """
    if held:
        enable = f"ven en_src 0 dc {{vdd}} pwl(0 0 {ENABLE_AT * 1e9:.3f}n 0 {ENABLE_AT * 1e9 + 0.05:.3f}n {{vdd}})"
    else:
        enable = "ven en_src 0 dc {vdd}"
    text = f"""
vsup vdd 0 dc {{vdd}} ac 1
{enable}
ren en_src en 1k

* bias, its pump outputs on their receiving diodes
xbias vdd 0 en ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias
xsscp_load ib_sscp ib_sscp 0 0 sg13_lv_nmos w=2u l=1u ng=1
xfll_load ib_fll ib_fll 0 0 sg13_lv_nmos w=2u l=1u ng=1

* regulator, ldo_ok into one logic input
xdut vdd 0 vref en vddvco_out ldo_ok ldo
xok ok_load ldo_ok vdd 0 sg13g2_inv_1

* route to the oscillator, estimated wire load
rroute vddvco_out vddvco {WIRE}
croute vddvco 0 50f

* oscillator at its highest tail code, coil outside
xvco vddvco 0 outp outn lp ln vctrl vvar vbn band0 band1 band2 band3 tail0 tail1 tail2 vco_core
xcoil lp ln 0 coil
vtune tune_src 0 0.5
rtune tune_src vctrl 5k
{decks.bits("band", BAND_CODE, 4, "{vdd}")}
{decks.bits("tail", 7, 3, "{vdd}")}

* The oscillator draws 0.4 to 3.5 mA at its DC point over the corners and about 3.5 mA running,
* so a resistor sized in the control section carries the difference up to 3.9 mA.
rrunning vddvco 0 1e9

* step the load by 1 mA once started
istep vddvco 0 dc 0 pwl(0 0 {STEP_ON * 1e9:.1f}n 0 {STEP_ON * 1e9 + 2:.1f}n {STEP:g} {STEP_OFF * 1e9:.1f}n {STEP:g} {STEP_OFF * 1e9 + 2:.1f}n 0)

* force vddvco for the ldo_ok threshold only, 1 Tohm keeps it out elsewhere
vforce force 0 dc 1.0
rforce vddvco force 1e12

* buffer and detector inputs on the tank outputs
cload_p outp 0 200f
cload_n outn 0 200f
"""
    if held:
        # 50 ohm across the tank stops it oscillating at the regulator's time step. The coil shorts lp to
        # ln at DC already, so the resistor leaves the oscillator's DC point and supply current unchanged.
        text += "rhold lp ln 50\n"
    return text


def deck(vdd):
    """Operating point, supply sweep, rejection at two supplies, output noise and start-up."""
    # The shared preamble turns off gmin stepping and the first Newton pass, and the regulator's
    # operating point then lands with the regulator off, so this deck keeps ngspice's defaults.
    text = "\n".join(["Regulator with its bias and oscillator", spice.header(), spice.netlist(),
                      f".include {decks.ROOT / 'ip' / 'coil.sp'}", f".include {decks.STDCELLS}",
                      ".options method=trap", f".param vdd={vdd}"]) + "\n"
    text += circuit()
    text += f"""
.control
* make the load up to the running current
op
let oscillator = (v(vddvco_out) - v(vddvco))/{WIRE}
echo "op_oscillator = $&oscillator"
if oscillator < {RUNNING}
  let running = v(vddvco)/({RUNNING} - oscillator)
  alter rrunning $&running
end

* regulate at the corner's supply
op
let load = (v(vddvco_out) - v(vddvco))/{WIRE}
let supply_current = -i(vsup)
echo "op_vddvco = $&v(vddvco)"
echo "op_load = $&load"
echo "op_supply_current = $&supply_current"
echo "op_vbn = $&v(vbn)"

* lower the supply until the output falls away
dc vsup 1.32 0.9 -2m
let load = (v(vddvco_out) - v(vddvco))/{WIRE}
wrdata sweep.dat v(vddvco) load

* force the output down until ldo_ok falls
alter rforce 0.01
dc vforce 1.05 0.85 -1m
wrdata threshold.dat v(vddvco_out) v(ldo_ok)
alter rforce 1e12

* reject ripple at the corner's supply and at the trough
ac dec 20 100k 100meg
wrdata psrr_corner.dat v(vddvco)
alter vsup dc={RIPPLE_TROUGH}
ac dec 20 100k 100meg
wrdata psrr_trough.dat v(vddvco)
alter vsup dc={vdd}

* output noise
noise v(vddvco) vsup dec 20 {NOISE_BAND[0] / 2:.3e} {NOISE_BAND[1] * 2:.3e}
setplot previous
wrdata noise.dat onoise_spectrum

* start from enable
alter ven dc=0
tran 1n {RUN:.3e} 0 2n
wrdata startup.dat v(vddvco) v(ldo_ok) v(vbn)
.endc
.end
"""
    return text


def start_deck(vdd):
    """The oscillator started by a small kick on the settled regulator, with nothing holding the tank."""
    text = "\n".join(["Regulator holding the oscillator's start", spice.header(), spice.netlist(),
                      f".include {decks.ROOT / 'ip' / 'coil.sp'}", f".include {decks.STDCELLS}",
                      ".options method=trap", f".param vdd={vdd}"]) + "\n"
    text += circuit(held=False)
    step = decks.steps(START_STEPS)
    text += f"""
* kick the tank by about 2 mV
ikick lp ln dc 0 pulse(0 {KICK_CURRENT:g} {KICK_AT * 1e9:.3f}n 10p 10p 20p 1)

.control
op
tran {step:.4e} {START_RUN:.3e} 0 {step:.4e}
wrdata start.dat v(vddvco) v(vddvco_out) v(lp) v(ln)
.endc
.end
"""
    return text


# Each loop is opened at one device terminal: a 1 kH inductor holds the terminal's DC level and a
# 1 kF capacitor brings in the test signal. The gain is read back at the net the terminal left.
LOOPS = {
    "main": ("xm2 fold_b feedback tail ", "xm2 fold_b loop_in tail ", "feedback"),
    "fast": ("xmf fast_sense fast_gate vddvco vddvco ", "xmf fast_sense fast_gate loop_in loop_in ", "vddvco"),
}


def broken_loop(netlist, loop="main"):
    """The netlist with one of the regulator's loops opened and an AC source on the opened terminal."""
    line, opened, net = LOOPS[loop]
    found = re.search(r"(?ms)^\.subckt ldo .*?^\.ends", netlist)
    if not found:
        raise spice.SpiceError("the netlist has no ldo subcircuit")
    cell = found.group(0)
    if len(re.findall(f"(?m)^{re.escape(line)}", cell)) != 1:
        raise spice.SpiceError(f"the ldo has no single device line '{line.strip()}' to open its {loop} loop at")
    cell = cell.replace(line, opened)
    cell = cell[:-len(".ends")] + f"lbreak {net} loop_in 1e3\ncbreak loop_in loop_drive 1e3\nvbreak loop_drive vss dc 0 ac 1\n.ends"
    return netlist[:found.start()] + cell + netlist[found.end():]


def loop_deck(vdd, loop="main"):
    """Gain of one loop opened, the other closed, at the full and the oscillator's own load."""
    back = "v(vddvco)" if LOOPS[loop][2] == "vddvco" else f"v(xdut.{LOOPS[loop][2]})"
    text = "\n".join(["Regulator loop gain", spice.header(), broken_loop(spice.netlist(), loop),
                      f".include {decks.ROOT / 'ip' / 'coil.sp'}", f".include {decks.STDCELLS}",
                      ".options method=trap", f".param vdd={vdd}"]) + "\n"
    text += circuit()
    text += f"""
.control
* size the load as in the main deck
op
let oscillator = (v(vddvco_out) - v(vddvco))/{WIRE}
let running = 1e9
if oscillator < {RUNNING}
  let running = v(vddvco)/({RUNNING} - oscillator)
end
set running_ohm = "$&running"

* open-loop gain, oscillator alone and full load
alter vsup ac=0
ac dec 40 10k 1g
let gain = -{back}/v(xdut.loop_in)
wrdata {loop}_light.dat gain
alter rrunning $running_ohm
ac dec 40 10k 1g
let gain = -{back}/v(xdut.loop_in)
wrdata {loop}_full.dat gain
.endc
.end
"""
    return text


def phase_margin(frequency, real, imaginary):
    """Unity-gain frequency and phase margin at the first fall of the loop gain through 0 dB."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(real, dtype=float) + 1j * np.asarray(imaginary, dtype=float)
    magnitude = 20 * np.log10(np.maximum(np.abs(gain), 1e-30))
    if magnitude[0] <= 0:
        raise measure.MeasureError("the loop gain is below 0 dB at the lowest frequency")
    if np.real(gain[0]) <= 0:
        raise measure.MeasureError("the loop gain at the lowest frequency is not positive, so the loop is not negative feedback")
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if not len(falls):
        raise measure.MeasureError("the loop gain never falls through 0 dB")
    index = falls[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    phase = np.unwrap(np.angle(gain))
    unity = 10 ** (np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index]))
    at = phase[index] + share * (phase[index + 1] - phase[index])
    return unity, 180 + np.degrees(at)


def fast_margin(frequency, real, imaginary):
    """Unity-gain frequency and phase margin of a loop whose gain rises from below 0 dB, at its last fall through 0 dB."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(real, dtype=float) + 1j * np.asarray(imaginary, dtype=float)
    if frequency.shape != gain.shape or len(frequency) < 3:
        raise measure.MeasureError("the loop gain needs equal sweeps of three points or more")
    magnitude = 20 * np.log10(np.maximum(np.abs(gain), 1e-30))
    peak = np.argmax(magnitude)
    if magnitude[peak] <= 0:
        raise measure.MeasureError("the loop gain never reaches 0 dB, so the loop does nothing")
    if np.real(gain[peak]) <= 0:
        raise measure.MeasureError("the loop gain at its peak is not positive, so the loop is not negative feedback")
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if not len(falls) or falls[-1] < peak:
        raise measure.MeasureError("the loop gain does not fall through 0 dB above its peak")
    index = falls[-1]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    # unwrap from the peak, where the phase of a working loop lies within 90 degrees of zero
    phase = np.angle(gain[peak]) + np.unwrap(np.angle(gain[peak:] / gain[peak]))
    at = phase[index - peak] + share * (phase[index - peak + 1] - phase[index - peak])
    unity = 10 ** (np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index]))
    return unity, 180 + np.degrees(at)


def worst_margin(margins):
    """The (unity-gain frequency, phase margin) pair with the least margin."""
    if not margins:
        raise measure.MeasureError("no loop gain was measured")
    return min(margins, key=lambda pair: pair[1])


def read_columns(path, count, width=2):
    """Columns of an ngspice wrdata file: scale and value for each vector, scale, real and imaginary if complex."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    if data.shape[1] != width * count or data.shape[0] < 2:
        raise measure.MeasureError(f"{path}: expected {width * count} columns, found {data.shape[1]} and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: holds a value that is not a number")
    return data


def dropout(supply, output, ratio=DROPOUT_RATIO):
    """Supply at which the output, swept down from the highest supply, first falls to ratio of its value there."""
    supply, output = np.asarray(supply, dtype=float), np.asarray(output, dtype=float)
    if supply.shape != output.shape or len(supply) < 2:
        raise measure.MeasureError("supply and output must be equal sweeps of two points or more")
    order = np.argsort(-supply)
    supply, output = supply[order], output[order]
    if output[0] <= 0:
        raise measure.MeasureError("the output is not positive at the highest supply")
    level = ratio * output[0]
    below = np.nonzero(output < level)[0]
    if not len(below):
        raise measure.MeasureError("the output never falls out of regulation in the sweep")
    index = below[0]
    share = (output[index - 1] - level) / (output[index - 1] - output[index])
    return supply[index - 1] + share * (supply[index] - supply[index - 1]), level


def rejection_db(frequency, real, imaginary, at):
    """Supply rejection at one frequency: minus the gain from supply to output in dB, read on a log scale."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasureError(f"{at:g} Hz lies outside the analysis")
    gain = np.hypot(real, imaginary)
    if np.any(gain <= 0):
        raise measure.MeasureError("the output has no ripple at some frequency")
    return -np.interp(np.log10(at), np.log10(frequency), 20 * np.log10(gain))


def band_noise(frequency, density, low, high):
    """Root-mean-square average of a noise density over a band, in the density's unit."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency[0] > low or frequency[-1] < high:
        raise measure.MeasureError(f"the spectrum does not cover {low:g} to {high:g} Hz")
    if np.any(density < 0):
        raise measure.MeasureError("a noise density is negative")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(grid, frequency, density ** 2)
    return np.sqrt(np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2) / (high - low))


def settling(time, value, final, start, band=SETTLE_BAND):
    """Time from start until value last stays within band of final; the run must end inside the band."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if start < time[0] or start > time[-1]:
        raise measure.MeasureError("the start lies outside the run")
    outside = np.abs(value - final) > band
    if outside[-1]:
        raise measure.MeasureError(f"the output ends {1e3 * (value[-1] - final):+.2f} mV from its final value")
    if not np.any(outside & (time >= start)):
        raise measure.MeasureError("the output never leaves the band after the start, so it never started")
    last = np.nonzero(outside)[0][-1]
    crossing = measure.crossings(time[last:last + 2], np.abs(value[last:last + 2] - final), band, -1)
    return crossing[0] - start


def largest_error(time, value, final, since, until):
    """Largest distance of value from final between two instants."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if not time[0] <= since < until <= time[-1]:
        raise measure.MeasureError(f"the window {since:g} to {until:g} s lies outside the run")
    inside = (time >= since) & (time <= until)
    edges = measure.sample(time, value, [since, until])
    return np.max(np.abs(np.concatenate((value[inside], edges)) - final))


def start_dip(time, supply, swing, start, least_swing=LEAST_SWING, tail=0.2, settled=SETTLED_V):
    """Fall of the supply below its level at start while the oscillator starts, and the swing it reaches.

    The oscillator must reach least_swing in the last tail of the run, and the supply's lowest point
    must come before that tail, so that a run cut short in the dip fails. A supply that never falls
    more than `settled` below its level at start has no dip to be cut short in, wherever its lowest
    point lies.
    """
    time, supply, swing = (np.asarray(array, dtype=float) for array in (time, supply, swing))
    if not (time.shape == supply.shape == swing.shape) or len(time) < 3:
        raise measure.MeasureError("time, supply and swing must be equal runs of three points or more")
    if not time[0] <= start < time[-1]:
        raise measure.MeasureError("the start lies outside the run")
    late = time >= time[-1] - tail * (time[-1] - start)
    reached = np.max(np.abs(swing[late]))
    if reached < least_swing:
        raise measure.MeasureError(f"the oscillator reaches only {reached:.3f} V of swing, so it never started")
    after = time >= start
    lowest = np.argmin(supply[after])
    dip = measure.sample(time, supply, start)[0] - supply[after][lowest]
    if late[after][lowest] and dip > settled:
        raise measure.MeasureError("the supply is still at its lowest at the end of the run")
    return dip, reached


def gate_bias_settling(time, value, final, start):
    """Times from start until the core's gate bias last enters 1 % and 1 mV of its final value."""
    if final <= 0:
        raise measure.MeasureError(f"the gate bias is {final:.3f} V at the operating point, so the bias block is off")
    return settling(time, value, final, start, GATE_BIAS_SHARE * final), settling(time, value, final, start, GATE_BIAS_BAND)


def first_rise(time, value, level, start):
    """Time from start to the first rising crossing of level after start."""
    edges = measure.crossings(np.asarray(time, dtype=float), np.asarray(value, dtype=float), level, +1)
    edges = edges[edges >= start]
    if not len(edges):
        raise measure.MeasureError("the signal never rises through its level after the start")
    return edges[0] - start


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", decks.ROOT / "build" / "ldo"))
    vdd = decks.corner_vdd()
    print(f"ldo: bias, regulator and oscillator at {vdd} V", flush=True)
    log = spice.run(folder, "ldo", deck(vdd))
    spice.run(folder, "start", start_deck(vdd))
    loop_log = spice.run(folder, "loop", loop_deck(vdd)) + spice.run(folder, "fast", loop_deck(vdd, "fast"))
    # ngspice goes on after an operating point that failed to converge, and its transient rescue
    # can settle with the regulator off, so a failed last resort voids the run
    if re.search(r"[Ss]ource stepping failed", log + loop_log):
        raise spice.SpiceError("an operating point did not converge")
    point = spice.values(log)
    for name in ("op_vddvco", "op_load", "op_supply_current", "op_vbn"):
        if name not in point:
            raise measure.MeasureError(f"the log has no {name}")
    final = point["op_vddvco"]
    if "op_oscillator" not in point:
        raise measure.MeasureError("the log has no op_oscillator")
    if point["op_oscillator"] < 1e-5 or final < 0.5:
        raise measure.MeasureError(f"the operating point has the regulator or the oscillator off (vddvco {final:.3f} V)")
    print(f"  operating point: vddvco {final:.4f} V, oscillator {1e3 * point['op_oscillator']:.2f} mA, "
          f"load {1e3 * point['op_load']:.2f} mA", flush=True)

    # dropout from the supply sweep
    sweep = read_columns(folder / "sweep.dat", 2)
    order = np.argsort(sweep[:, 0])
    supply, output, load = sweep[order, 0], sweep[order, 1], sweep[order, 3]
    at_supply, at_output = dropout(supply, output)
    at_load = np.interp(at_supply, supply, load)
    if at_load < LEAST_LOAD:
        raise measure.MeasureError(f"the load is only {1e3 * at_load:.2f} mA at the dropout point")
    print(f"  output falls out of regulation at {at_supply:.3f} V supply", flush=True)

    # ldo_ok threshold with the output forced, read at the regulator's pin
    data = read_columns(folder / "threshold.dat", 2)
    order = np.argsort(data[:, 1])
    rises = measure.crossings(data[order, 1], data[order, 3], vdd / 2, +1)
    if len(rises) != 1:
        raise measure.MeasureError(f"ldo_ok changes {len(rises)} times as the output is forced down, not once")
    threshold = rises[0]

    # rejection at 1 MHz
    rejection = {}
    for name in ("corner", "trough"):
        data = read_columns(folder / f"psrr_{name}.dat", 1, width=3)
        rejection[name] = rejection_db(data[:, 0], data[:, 1], data[:, 2], RIPPLE_AT)

    # output noise
    data = read_columns(folder / "noise.dat", 1)
    noise = band_noise(data[:, 0], data[:, 1], *NOISE_BAND)

    # phase margin, the worse of the two loads
    margins = []
    for name in ("light", "full"):
        data = read_columns(folder / f"main_{name}.dat", 1, width=3)
        margins.append(phase_margin(data[:, 0], data[:, 1], data[:, 2]))
        print(f"  loop at the {name} load: {margins[-1][0] / 1e6:.1f} MHz, {margins[-1][1]:.1f} degrees", flush=True)
    unity, margin = worst_margin(margins)
    fast = []
    for name in ("light", "full"):
        data = read_columns(folder / f"fast_{name}.dat", 1, width=3)
        fast.append(fast_margin(data[:, 0], data[:, 1], data[:, 2]))
        print(f"  fast loop at the {name} load: {fast[-1][0] / 1e6:.1f} MHz, {fast[-1][1]:.1f} degrees", flush=True)
    fast_unity, fast_phase = worst_margin(fast)

    # start-up, then the load step
    data = read_columns(folder / "startup.dat", 3)
    time, vout, ldo_ok, gate_bias = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    ready = first_rise(time, ldo_ok, vdd / 2, ENABLE_AT)
    if ENABLE_AT + ready >= SETTLED_BY:
        raise measure.MeasureError(f"ldo_ok rises {1e6 * ready:.2f} us after enable, too late for the run")
    ok_error = largest_error(time, vout, final, ENABLE_AT + ready, SETTLED_BY)
    start = time <= SETTLED_BY
    try:
        settle = settling(time[start], vout[start], final, ENABLE_AT)
    except measure.MeasureError as error:
        print(f"  settle_us not measured: {error}", flush=True)
        settle = None

    # the core's gate bias over the same start, against its operating point
    try:
        bias_share, bias_band = gate_bias_settling(time[start], gate_bias[start], point["op_vbn"], ENABLE_AT)
        print(f"  vbn within 1 % {1e6 * bias_share:.3f} us and within 1 mV {1e6 * bias_band:.3f} us after enable", flush=True)
    except measure.MeasureError as error:
        print(f"  vbn_settle_us not measured: {error}", flush=True)
        bias_share = bias_band = None
    step = (time >= STEP_ON) & (time < STEP_OFF)
    stepped = measure.sample(time, vout, STEP_OFF - 10e-9)[0]
    dip = 1e3 * (final - vout[step].min())
    recovery = settling(time[step], vout[step], stepped, STEP_ON)

    # the oscillator's own start
    data = read_columns(folder / "start.dat", 4)
    run, supply = data[:, 0], data[:, 1]
    start_fall, swing = start_dip(run, supply, data[:, 5] - data[:, 7], KICK_AT)
    current = (data[:, 3] - supply) / WIRE
    rise = np.mean(current[run >= run[-1] - 0.2 * (run[-1] - KICK_AT)]) - measure.sample(run, current, KICK_AT)[0]
    print(f"  oscillator started: {swing:.3f} V swing, supply current up {1e3 * rise:.2f} mA, "
          f"vddvco dips {1e3 * start_fall:.1f} mV", flush=True)

    print(f"vddvco_v = {final:.4f}")
    print(f"oscillator_dc_ma = {1e3 * point['op_oscillator']:.3f}")
    print(f"load_ma = {1e3 * point['op_load']:.3f}")
    print(f"supply_ma = {1e3 * point['op_supply_current']:.3f}")
    print(f"dropout_mv = {1e3 * (at_supply - at_output):.1f}")
    print(f"dropout_load_ma = {1e3 * at_load:.3f}")
    print(f"ldo_ok_threshold_v = {threshold:.4f}")
    print(f"psrr_1mhz_db = {rejection['corner']:.1f}")
    print(f"psrr_1mhz_low_db = {rejection['trough']:.1f}")
    print(f"noise_nv_rthz = {1e9 * noise:.1f}")
    if settle is not None:
        print(f"settle_us = {1e6 * settle:.3f}")
    if bias_share is not None:
        print(f"vbn_settle_1pct_us = {1e6 * bias_share:.3f}")
        print(f"vbn_settle_us = {1e6 * bias_band:.3f}")
    print(f"ldo_ok_us = {1e6 * ready:.3f}")
    print(f"ok_error_mv = {1e3 * ok_error:.3f}")
    print(f"loop_ugb_mhz = {unity / 1e6:.1f}")
    print(f"phase_margin_deg = {margin:.1f}")
    print(f"fast_ugb_mhz = {fast_unity / 1e6:.1f}")
    print(f"fast_phase_margin_deg = {fast_phase:.1f}")
    print(f"step_dip_mv = {dip:.2f}")
    print(f"step_recovery_ns = {1e9 * recovery:.0f}")
    print(f"start_dip_mv = {1e3 * start_fall:.2f}")
    print(f"start_swing_v = {swing:.3f}")
    print(f"start_current_step_ma = {1e3 * rise:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SpiceError) as error:
        sys.exit(f"ldo: {error}")
