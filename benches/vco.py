#!/usr/bin/env python3
"""Oscillator tuning bench"""

import concurrent.futures
import dataclasses
import os
import pathlib
import re
import sys

import numpy as np
from scipy import optimize

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

codes = decks.module(decks.ROOT / "model" / "codes.py", "codes")

CODES = range(16)
TAILS = range(8)
TUNES = (0.2, 0.3, 0.5, 0.7, 0.8)
PRESET = 0.5
# After the kick the frequency still drifts by tenths of a MHz as the varactor coupling settles, with a
# sign that follows vctrl. A 1.2 ns run is close enough for the codes, the bank and the supply step. The
# gain points keep their 2.2 ns runs, because the drift moves the gain of one half of vctrl by 1 MHz/V,
# and so do the reach points, whose shorter window read the largest device voltage 6 to 9 mV lower.
STOP, WINDOW = 1.2e-9, 0.8e-9
FULL_STOP, FULL_WINDOW = 2.2e-9, 1.7e-9
KICK_A = 0.03
BAND = (5.85e9, 6.15e9)
PUSH_STEP = 0.02
POLE_TUNES = (0.45, 0.55)
# The fit needs 10 ns after the step to read a pole as low as 50 MHz.
POLE_EDGE, POLE_STOP = 2e-9, 12e-9
THRESHOLD_AMPLITUDES = (0.2, 0.8)
THRESHOLD_RAMP = 60e-9
# 6 steps a cycle moved the threshold by 2 mV against 20 (hand runs at tt).
THRESHOLD_STEPS = 6
WORKERS = int(os.environ.get("VCO_WORKERS", "3"))
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CORE_PORTS = "vddvco vss tankp tankn lp ln vctrl vvar vbn band0 band1 band2 band3 tail0 tail1 tail2".split()


@dataclasses.dataclass(frozen=True)
class Point:
    band: int
    tail: int
    tune: float
    offset: float = 0.0
    full: bool = False

    def span(self):
        """Length of the run and of the window read at its end."""
        return (FULL_STOP, FULL_WINDOW) if self.full else (STOP, WINDOW)

    def label(self):
        extra = f", vddvco {self.offset * 1e3:+.0f} mV" if self.offset else ""
        extra += f", {FULL_STOP * 1e9:.1f} ns run" if self.full else ""
        return f"band {self.band:2d} tail {self.tail} vctrl {self.tune:.2f}{extra}"


def preamble(title):
    """Title, the corner's models and the cells, with ngspice's own operating-point search, which converges in a few steps from nodesets."""
    lines = [title, spice.header(), spice.netlist(), f".include {decks.ROOT / 'ip' / 'coil.sp'}", ".options method=trap"]
    return "\n".join(lines) + "\n"


def code_sources(prefix, width):
    """Sources for a binary code taken from a parameter of the same name, through 1 kohm as a logic driver would."""
    return "".join(f"v{prefix}{bit} {prefix}{bit}_src 0 {{vdd*(floor({prefix}/{2 ** bit}) - 2*floor({prefix}/{2 ** (bit + 1)}))}}\n"
                   f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 1k\n" for bit in range(width))


def circuit(vdd, tune_source, hold=True, kick=KICK_A):
    """Core on the LDO and the bias block, with the three buffers and the peak detector as loads.

    With hold, 10 nF holds the core's supply at the regulator's DC output; without it the regulator feeds the core alone.
    """
    if hold:
        supply = """* The run lasts nanoseconds and the regulator settles in microseconds, so 10 nF holds the core's supply
* at the regulator's DC output, as the settled loop would. The series sources step the supply and vbn.
vpush hold ldo_out {offset}
chold hold vss 10n
vcore hold vddvco_route 0"""
    else:
        supply = "vcore ldo_out vddvco_route 0"
    return f"""
.param band=8 tail=7 vtune={PRESET} offset=0 vdd={vdd}
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}

* bias block and regulator on VDD
xbias vdd vss en ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias
xmsscp ib_sscp ib_sscp vss vss sg13_lv_nmos w=2u l=2u
xmfll ib_fll ib_fll vss vss sg13_lv_nmos w=2u l=2u
xldo vdd vss vref en ldo_out ldo_ok ldo
cok ldo_ok vss 5f

{supply}
rroute vddvco_route vddvco 0.5
croute vddvco vss 50f

* control voltage and codes
{tune_source}
{code_sources("band", 4)}{code_sources("tail", 3)}
* oscillator with its three buffers and the peak detector
xvco {" ".join(CORE_PORTS)} vco_core
xcoil lp ln vss coil
xpeak vddvco vss vdd tankp tankn vref amp_ok peakdet
xbufa vdd vss tankp tankn outa_p outa_n ib_cml cmlbuf
xbufb vdd vss tankp tankn bufp bufn ib_cml cmlbuf
xbufc vdd vss tankp tankn outc_p outc_n ib_cml cmlbuf
camp amp_ok vss 5f

* buffer loads, estimated: output gate inputs on A, samplers on B, the divide-by-2 on C
cla_p outa_p vss 70f
cla_n outa_n vss 70f
clb_p bufp vss 120f
clb_n bufn vss 120f
clc_p outc_p vss 40f
clc_n outc_n vss 40f

* Kick the tank from its balanced DC point. Starting from the balanced point leaves no offset on the
* AC-coupled varactor and plate nodes, which would settle through the tuning path.
ikick ln lp pwl(0 0 5p {kick} 20p {kick} 25p 0)
"""


def core_devices(netlist):
    """MOS devices of vco_core as (name, (drain, gate, source, bulk)), with nodes named as the deck saves them."""
    match = re.search(r"(?ims)^\.subckt\s+vco_core\s+(.*?)$(.*?)^\.ends", netlist)
    if not match:
        raise measure.MeasureError("the netlist holds no vco_core")
    ports = match.group(1).split()
    if len(ports) != len(CORE_PORTS):
        raise measure.MeasureError(f"vco_core has {len(ports)} ports, the bench wires {len(CORE_PORTS)}")
    outside = dict(zip(ports, CORE_PORTS))
    body = re.sub(r"\n\+", " ", match.group(2))
    found = []
    for line in body.split("\n"):
        words = line.split("$")[0].split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() not in MOS_MODELS:
            continue
        found.append((words[0], tuple(outside.get(node, f"xvco.{node}") for node in words[1:5])))
    if not found:
        raise measure.MeasureError("vco_core holds no MOS device")
    return found


def device_voltage(devices, waves):
    """Largest voltage between any two terminals of any device: (volts, device, terminal pair).

    Its row holds it to the tighter sg13_lv rating: VGS at most 1.65 V (SG13G2 Process Specification,
    sections 2.1 NMOS and 2.2 PMOS) and 1.5 V drain to source (header of the kit's lv MOS model library).
    """
    if not devices:
        raise measure.MeasureError("no devices to check")
    worst = (-1.0, "", "")
    labels = "dgsb"
    for name, nodes in devices:
        for first in range(4):
            for second in range(first + 1, 4):
                try:
                    a = waves[nodes[first]]
                    b = waves[nodes[second]]
                except KeyError as missing:
                    raise measure.MeasureError(f"{name}: no waveform for node {missing}") from None
                value = float(np.max(np.abs(np.asarray(a) - np.asarray(b))))
                if value > worst[0]:
                    worst = (value, name, labels[first] + labels[second])
    return worst


def saved_nodes(devices):
    return sorted({node for _, nodes in devices for node in nodes if node != "vss"} | {"vddvco"})


def settings(band, tail, tune, vdd, offset=None):
    """Lines that set the code, vctrl and supply step sources of the next run.

    Altering the sources takes a third of a second less a run than alterparam and reset, and gave the
    same frequencies to 1e-6 kHz (hand runs at tt).
    """
    lines = [f"alter vband{bit} dc = {vdd if (band >> bit) & 1 else 0}" for bit in range(4)]
    lines += [f"alter vtail{bit} dc = {vdd if (tail >> bit) & 1 else 0}" for bit in range(3)]
    lines.append(f"alter vtune dc = {tune}")
    if offset is not None:
        lines.append(f"alter vpush dc = {offset}")
    return "\n".join(lines) + "\n"


def deck(points, vdd, nodeset=None):
    """One ngspice session that runs every point in turn, from nodesets if given."""
    devices = core_devices(spice.netlist())
    nodes = " ".join(f"v({node})" for node in saved_nodes(devices))
    text = preamble("Oscillator tuning sweep")
    text += circuit(vdd, "vtune vctrl_src 0 {vtune}\nrtune vctrl_src vctrl 100\n")
    if nodeset:
        text += f".include {nodeset}\n"
    text += ".control\n"
    step = decks.steps(50)
    for index, point in enumerate(points):
        text += settings(point.band, point.tail, point.tune, vdd, point.offset)
        text += f"tran {step:.4e} {point.span()[0]:.4e} 0 {step:.4e}\n"
        text += f"wrdata point{index}.dat v(tankp) v(tankn) i(vcore)\n"
        text += f"set wr_singlescale\nwrdata nodes{index}.dat {nodes}\nunset wr_singlescale\ndestroy all\n"
    return text + ".endc\n.end\n"


def pole_deck(point, vdd, nodeset=None, step=True):
    """One run at a point's codes with a small vctrl step, for the tuning path's time constant; without step, the same run held."""
    low, high = POLE_TUNES if step else (POLE_TUNES[0], POLE_TUNES[0])
    text = preamble("Oscillator tuning path step")
    source = f"vtune vctrl_src 0 pwl(0 {low} {POLE_EDGE:.4e} {low} {POLE_EDGE + 20e-12:.4e} {high})\nrtune vctrl_src vctrl 100\n"
    text += circuit(vdd, source).replace(".param band=8 tail=7", f".param band={point.band} tail={point.tail}")
    if nodeset:
        text += f".include {nodeset}\n"
    step = decks.steps(50)
    text += f".control\ntran {step:.4e} {POLE_STOP:.4e} 0 {step:.4e}\nwrdata pole.dat v(tankp) v(tankn) v(vctrl)\n.endc\n.end\n"
    return text


def start_deck(vdd):
    """DC point at the first band-search code, written out for the nodesets of the other runs."""
    text = preamble("Oscillator operating point")
    text += circuit(vdd, f"vtune vctrl_src 0 {PRESET}\nrtune vctrl_src vctrl 100\n")
    return text + ".control\nop\nwrnodev start.ic\n.endc\n.end\n"


def threshold_deck(vdd):
    """Peak detector on the regulator and bias block, its inputs ramped up and down through the buffers' source impedance."""
    low, high = THRESHOLD_AMPLITUDES
    step = 1.0 / (decks.F_VCO * THRESHOLD_STEPS)
    ramp = THRESHOLD_RAMP
    return preamble("Peak detector threshold") + f"""
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
xbias vdd vss en ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias
xmsscp ib_sscp ib_sscp vss vss sg13_lv_nmos w=2u l=2u
xmfll ib_fll ib_fll vss vss sg13_lv_nmos w=2u l=2u
xmcml ib_cml ib_cml vss vss sg13_lv_nmos w=2u l=0.5u
xldo vdd vss vref en ldo_out ldo_ok ldo
chold ldo_out vss 10n
cok ldo_ok vss 5f

* differential peak amplitude ramps up, then down, about the tank's common mode
vamp amp 0 pwl(0 {low} 10n {low} {10e-9 + ramp:.4e} {high} {10e-9 + 2 * ramp:.4e} {low})
bsrcp srcp 0 v = 0.5 + v(amp) / 2 * sin(2 * pi * {decks.F_VCO} * time)
bsrcn srcn 0 v = 0.5 - v(amp) / 2 * sin(2 * pi * {decks.F_VCO} * time)
rsrcp srcp tankp 20
rsrcn srcn tankn 20
xpeak ldo_out vss vdd tankp tankn vref amp_ok peakdet
camp amp_ok vss 5f
.control
tran {step:.4e} {10e-9 + 2 * ramp:.4e} 0 {step:.4e}
wrdata threshold.dat v(amp) v(amp_ok) v(vdd)
.endc
.end
"""


def threshold(path):
    """Detector threshold in differential peak volts: the mean of the amplitudes at which amp_ok rises and falls through VDD/2."""
    time, wave = measure.read_wrdata(path, ["amp", "ok", "vdd"])
    half = wave["vdd"].mean() / 2
    rises = measure.crossings(time, wave["ok"], half, +1)
    falls = measure.crossings(time, wave["ok"], half, -1)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise measure.MeasureError(f"amp_ok should rise once and then fall once as the swing ramps, it rose {len(rises)} and fell {len(falls)} times")
    at_rise, at_fall = measure.sample(time, wave["amp"], [rises[0], falls[0]])
    return (at_rise + at_fall) / 2


def nodesets(source, target):
    """Turn the .ic lines that wrnodev writes into .nodeset lines."""
    return spice.nodesets(source, target, measure.MeasureError)


def frequency(path, stop=STOP, window=WINDOW):
    """Frequency, differential amplitude and core supply current over the window of one point."""
    path = pathlib.Path(path)
    time, wave = measure.read_wrdata(path, ["p", "n", "i"])
    keep = time >= stop - window
    diff = wave["p"][keep] - wave["n"][keep]
    edges = measure.crossings(time[keep], diff, 0.0, +1)
    amplitude = (diff.max() - diff.min()) / 2
    if amplitude < 0.1:
        raise measure.MeasureError(f"{path.name}: the oscillator did not start (swing {amplitude:.3f} V)")
    third = len(diff) // 3
    first, last = np.ptp(diff[:third]) / 2, np.ptp(diff[-third:]) / 2
    if last < 0.95 * first:
        raise measure.MeasureError(f"{path.name}: the swing decays from {first:.3f} to {last:.3f} V over the window")
    return measure.frequency(edges), amplitude, wave["i"][keep].mean()


def node_waves(path, devices, stop=STOP, window=WINDOW):
    """Saved node voltages over the window, keyed as core_devices names them, with vss at zero."""
    names = saved_nodes(devices)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    if data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: expected {len(names) + 1} columns of numbers, found {data.shape[1]}")
    keep = data[:, 0] >= stop - window
    waves = {name: data[keep, index + 1] for index, name in enumerate(names)}
    waves["vss"] = np.zeros(keep.sum())
    return waves


def overlap(table):
    """Least overlap of adjacent codes that reach into the band, as a share of the lower code's fine range."""
    shares = []
    for code in CODES[:-1]:
        low, high = table[code], table[code + 1]
        if high[TUNES[-1]] < BAND[0] or low[TUNES[0]] > BAND[1]:
            continue
        fine = low[TUNES[-1]] - low[TUNES[0]]
        shares.append(100 * (low[TUNES[-1]] - high[TUNES[0]]) / fine)
    return measure.worst(shares, min)


def fine_range(table):
    """Least fine range over vctrl 0.2-0.8 V among the codes that reach into the band."""
    fines = [row[TUNES[-1]] - row[TUNES[0]] for row in table.values() if row[TUNES[-1]] >= BAND[0] and row[TUNES[0]] <= BAND[1]]
    return measure.worst(fines, min)


def gains(row):
    """Gain over 0.3-0.7 V and over its two halves, in Hz/V, signed."""
    whole = (row[0.7] - row[0.3]) / 0.4
    halves = [(row[b] - row[a]) / (b - a) for a, b in ((0.3, 0.5), (0.5, 0.7))]
    return whole, min(halves), max(halves)


def pushing(low, high):
    """Signed frequency change per volt of core supply from two (frequency, supply) points."""
    (f_low, v_low), (f_high, v_high) = low, high
    if abs(v_high - v_low) < 1e-3:
        raise measure.MeasureError(f"the supply moved only {abs(v_high - v_low) * 1e3:.2f} mV between the pushing runs")
    return (f_high - f_low) / (v_high - v_low)


def tuning_pole(edges, step_time, held=None):
    """Pole of the tuning path in Hz from rising edges around a vctrl step, by a one-pole fit of the cycle frequency.

    With the edges of the same run held, their cycle frequency is taken off first, so that the core's
    own settling after the kick does not enter the fit.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 20:
        raise measure.MeasureError(f"{len(edges)} edges are too few for the step response")
    middle = (edges[1:] + edges[:-1]) / 2
    cycle = 1 / np.diff(edges)
    if held is not None:
        held = np.asarray(held, dtype=float)
        if len(held) < 20:
            raise measure.MeasureError(f"{len(held)} edges of the held run are too few")
        held_middle = (held[1:] + held[:-1]) / 2
        inside = (middle >= held_middle[0]) & (middle <= held_middle[-1])
        if inside.sum() < len(middle) - 2:
            raise measure.MeasureError("the held run does not cover the stepped run's edges")
        middle, cycle = middle[inside], cycle[inside]
        drift = np.interp(middle, held_middle, 1 / np.diff(held))
        cycle = cycle - drift + drift[middle < step_time][-10:].mean()
    before = cycle[middle < step_time]
    after = middle >= step_time
    if len(before) < 5 or after.sum() < 15:
        raise measure.MeasureError("the run does not hold enough cycles on both sides of the step")
    start = np.median(before[-10:])
    span = middle[after][-1] - step_time

    # fit in ns and MHz from the start, which keeps the fit well scaled
    late = (middle[after] - step_time) * 1e9
    moved = (cycle[after] - start) / 1e6

    def response(t, final, tau):
        return final * (1 - np.exp(-t / tau))

    try:
        (final, tau), _ = optimize.curve_fit(response, late, moved, p0=(moved[-5:].mean(), late[-1] / 5),
                                             bounds=((-np.inf, 1e-3), (np.inf, 10 * late[-1])))
    except (RuntimeError, ValueError) as error:
        raise measure.MeasureError(f"no one-pole fit to the step response: {error}") from None
    if final < 1e-3 * start / 1e6:
        raise measure.MeasureError(f"the frequency moved {final:.2f} MHz after the vctrl step")
    tau *= 1e-9
    if tau > span / 3:
        raise measure.MeasureError(f"the response does not settle within the run (tau {tau * 1e9:.2f} ns)")
    return 1 / (2 * np.pi * tau)


def run_workers(folder, jobs):
    """Run each (name, deck) in its own folder, a few at a time."""
    def one(job):
        name, text = job
        spice.run(folder / name, name, text)
        return folder / name

    with concurrent.futures.ThreadPoolExecutor(max(1, WORKERS)) as pool:
        return list(pool.map(one, jobs))


class Runner:
    """Runs points in ngspice sessions on a few workers and keeps every result, so the sequencer's rules can ask for any code."""

    def __init__(self, folder, vdd, nodeset, devices):
        self.folder, self.vdd, self.nodeset, self.devices = folder, vdd, nodeset, devices
        self.results = {}
        self.sessions = 0
        self.worst = (-1.0, "", "", None)

    def jobs(self, points):
        """Deck jobs for the points not yet run, split over the workers, with the points of each job."""
        todo = [point for point in dict.fromkeys(points) if point not in self.results]
        shares = [share for share in np.array_split(np.arange(len(todo)), max(1, min(WORKERS, len(todo)))) if len(share)]
        jobs, groups = [], []
        for share in shares:
            group = [todo[index] for index in share]
            jobs.append((f"run{self.sessions}", deck(group, self.vdd, self.nodeset)))
            groups.append(group)
            self.sessions += 1
        return jobs, groups

    def read(self, place, group):
        for local, point in enumerate(group):
            try:
                result = frequency(place / f"point{local}.dat", *point.span())
            except measure.MeasureError as error:
                self.results[point] = error
                print(f"  {point.label()}: {error}", flush=True)
                continue
            waves = node_waves(place / f"nodes{local}.dat", self.devices, *point.span())
            volts, name, pair = device_voltage(self.devices, waves)
            supply = waves["vddvco"].mean()
            self.results[point] = result + (supply,)
            if volts > self.worst[0]:
                self.worst = (volts, name, pair, point)
            f, amplitude, current = result
            print(f"  {point.label()}: {f / 1e9:.4f} GHz, {amplitude:.3f} V, {current * 1e3:.2f} mA, {volts:.3f} V at {name} {pair}", flush=True)

    def run(self, points, extra=()):
        """Run the points and any extra (name, deck) jobs side by side; return the extra jobs' folders."""
        jobs, groups = self.jobs(points)
        places = run_workers(self.folder, list(extra) + jobs)
        for place, group in zip(places[len(extra):], groups):
            self.read(place, group)
        return places[:len(extra)]

    def get(self, point):
        result = self.results[point]
        if isinstance(result, measure.MeasureError):
            raise result
        return result

    def frequency_of(self, band, tail):
        """Frequency at the preset vctrl as the band counter sees it, 0 where the core does not oscillate."""
        point = Point(band, tail, PRESET)
        self.run([point])
        result = self.results[point]
        return 0.0 if isinstance(result, measure.MeasureError) else result[0]

    def amplitude_of(self, band, tail):
        """Steady differential amplitude at the preset vctrl, every tail code of the band run at once; 0 where the core does not oscillate."""
        self.run([Point(band, code, PRESET) for code in TAILS])
        result = self.results[Point(band, tail, PRESET)]
        return 0.0 if isinstance(result, measure.MeasureError) else result[1]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", decks.ROOT / "build" / "vco"))
    vdd = decks.corner_vdd()
    devices = core_devices(spice.netlist())
    spice.run(folder / "start", "start", start_deck(vdd))
    start = nodesets(folder / "start" / "start.ic", folder / "start" / "nodeset.sp")
    runner = Runner(folder, vdd, start, devices)

    # detector threshold beside the first band-search trial
    print("vco: detector threshold and band search at the top tail code", flush=True)
    (place,) = runner.run([Point(codes.FIRST_BAND, codes.TOP_TAIL, PRESET)], [("threshold", threshold_deck(vdd))])
    limit = threshold(place / "threshold.dat")
    print(f"vco: amp_ok threshold {limit:.3f} V differential peak", flush=True)

    # codes as the sequencer picks them from this corner's own runs
    try:
        chosen = codes.pick(runner.frequency_of, lambda band, tail: runner.amplitude_of(band, tail) >= limit)
    except codes.CodeError as error:
        raise measure.MeasureError(f"the sequencer's rules find no codes: {error}") from None
    band, tail = chosen.band, chosen.tail
    print(f"vco: codes {chosen.describe()}", flush=True)
    amplitudes = {code: runner.amplitude_of(band, code) for code in TAILS}
    print(f"vco: amplitude by tail code at band {band}, vctrl {PRESET} V: "
          + ", ".join(f"{code}: {amplitudes[code]:.3f}" for code in TAILS) + f" V against {limit:.3f} V", flush=True)

    # sweep at the chosen codes, with the tuning step beside it
    print(f"vco: sweep at tail {tail}, lock band {band}", flush=True)
    sweep = [Point(code, tail, tune) for code in CODES for tune in (TUNES[0], TUNES[-1])]
    sweep += [Point(band, tail, tune, full=True) for tune in TUNES[1:-1]]
    pushes = [Point(band, tail, PRESET, offset=step) for step in (-PUSH_STEP, PUSH_STEP)]
    # The varactors see the most voltage at the ends of vctrl's reach and at the largest swing.
    reach = [Point(code, codes.TOP_TAIL, tune, full=True) for code in (CODES[0], CODES[-1]) for tune in (0.0, vdd)]
    pole_point = Point(band, tail, PRESET)
    pole_place, held_place = runner.run(sweep + pushes + reach, [("pole", pole_deck(pole_point, vdd, start)),
                                                                 ("held", pole_deck(pole_point, vdd, start, step=False))])
    failed = [point.label() for point in sweep + pushes + reach if isinstance(runner.results[point], measure.MeasureError)]
    if failed:
        raise measure.MeasureError(f"{len(failed)} points did not oscillate steadily: {'; '.join(failed)}")

    table = {}
    for point in sweep:
        table.setdefault(point.band, {})[point.tune] = runner.get(point)[0]
    rows = [(point.band, point.tail, point.tune, result[0] / 1e9, result[1], result[2] * 1e3)
            for point, result in runner.results.items() if not isinstance(result, measure.MeasureError)]
    np.savetxt(folder / "tuning.csv", sorted(rows), delimiter=",", header="band,tail,vctrl,f_ghz,amplitude_v,current_ma", fmt="%.6g")
    volts, name, pair, where = runner.worst
    print(f"vco: largest terminal voltage {volts:.3f} V at {name} ({pair}), {where.label()}")

    supplies = [(runner.get(point)[0], runner.get(point)[3]) for point in pushes]
    for f, supply in supplies:
        print(f"  vddvco {supply:.4f} V: {f / 1e9:.4f} GHz", flush=True)
    runs = []
    for place in (pole_place, held_place):
        time, wave = measure.read_wrdata(place / "pole.dat", ["p", "n", "c"])
        edges = measure.crossings(time, wave["p"] - wave["n"], 0.0, +1)
        runs.append(edges[edges > 0.5e-9])
    pole = tuning_pole(runs[0], POLE_EDGE, held=runs[1])

    whole, low_gain, high_gain = gains(table[band])
    print(f"lock_code = {band}")
    print(f"tail_code = {tail}")
    print(f"amp_ok_threshold_v = {limit:.4f}")
    print(f"f_low_ghz = {min(row[TUNES[0]] for row in table.values()) / 1e9:.4f}")
    print(f"f_high_ghz = {max(row[TUNES[-1]] for row in table.values()) / 1e9:.4f}")
    print(f"overlap_pct = {overlap(table):.1f}")
    print(f"fine_min_mhz = {fine_range(table) / 1e6:.1f}")
    print(f"kvco_mhz_v = {whole / 1e6:.1f}")
    print(f"kvco_low_mhz_v = {low_gain / 1e6:.1f}")
    print(f"kvco_high_mhz_v = {high_gain / 1e6:.1f}")
    print(f"pushing_mhz_v = {pushing(*supplies) / 1e6:.1f}")
    print(f"tuning_pole_mhz = {pole / 1e6:.1f}")
    print(f"device_v_max = {volts:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SpiceError) as error:
        sys.exit(f"vco: {error}")
