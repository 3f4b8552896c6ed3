#!/usr/bin/env python3
"""Oscillator tuning bench"""

import concurrent.futures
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

CODES = range(16)
TUNES = (0.2, 0.3, 0.5, 0.7, 0.8)
TAIL_CODE = 4
STOP, WINDOW = 2.2e-9, 1.7e-9
KICK_A = 0.03
BAND = (5.85e9, 6.15e9)
PUSH_STEP = 0.02
POLE_TUNES = (0.45, 0.55)
POLE_EDGE, POLE_STOP = 2e-9, 13e-9
WORKERS = int(os.environ.get("VCO_WORKERS", "4"))
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CORE_PORTS = "vddvco vss tankp tankn lp ln vctrl vvar vbn band0 band1 band2 band3 tail0 tail1 tail2".split()


def preamble(title):
    """Title, the corner's models and the cells, with ngspice's own operating-point search, which converges in a few steps from nodesets."""
    lines = [title, spice.header(), spice.netlist(), f".include {decks.ROOT / 'ip' / 'coil.sp'}", ".options method=trap"]
    return "\n".join(lines) + "\n"


def circuit(vdd, tune_source):
    """Core on the LDO and the bias block, with both buffers and the peak detector as loads."""
    bits = "".join(f"vband{bit} band{bit}_src 0 {{vdd*(floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))}}\n"
                   f"rband{bit} band{bit}_src band{bit} 1k\n" for bit in range(4))
    return f"""
.param code=0 vtune=0.5 offset=0 vdd={vdd}
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}

* bias block and regulator on VDD
xbias vdd vss en ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias
xmsscp ib_sscp ib_sscp vss vss sg13_lv_nmos w=2u l=2u
xmfll ib_fll ib_fll vss vss sg13_lv_nmos w=2u l=2u
xldo vdd vss vref en ldo_out ldo_ok ldo
cok ldo_ok vss 5f

* The run lasts nanoseconds and the regulator settles in microseconds, so 10 nF holds the core's supply
* at the regulator's DC output, as the settled loop would. The series source steps it for the pushing.
vpush hold ldo_out {{offset}}
chold hold vss 10n
vcore hold vddvco_route 0
rroute vddvco_route vddvco 0.5
croute vddvco vss 50f

* control voltage and codes
{tune_source}
{bits}{decks.bits("tail", TAIL_CODE, 3, vdd)}

* oscillator with both buffers and the peak detector
xvco {" ".join(CORE_PORTS)} vco_core
xcoil lp ln vss coil
xpeak vddvco vss vdd tankp tankn vref amp_ok peakdet
xbufa vdd vss tankp tankn outa_p outa_n ib_cml cmlbuf
xbufb vdd vss tankp tankn bufp bufn ib_cml cmlbuf
camp amp_ok vss 5f

* buffer loads, estimated: output gate inputs on A, samplers and converter on B
cla_p outa_p vss 70f
cla_n outa_n vss 70f
clb_p bufp vss 120f
clb_n bufn vss 120f

* Kick the tank from its balanced DC point to near full swing. Starting from the balanced point leaves
* no offset on the AC-coupled varactor and plate nodes, which would settle through the tuning path.
ikick ln lp pwl(0 0 5p {KICK_A} 20p {KICK_A} 25p 0)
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


def deck(points, vdd, nodeset=None):
    """One ngspice session that runs every (code, vctrl, supply offset) point in turn, from nodesets if given."""
    devices = core_devices(spice.netlist())
    nodes = " ".join(f"v({node})" for node in saved_nodes(devices))
    text = preamble("Oscillator tuning sweep")
    text += circuit(vdd, "vtune vctrl_src 0 {vtune}\nrtune vctrl_src vctrl 100\n")
    if nodeset:
        text += f".include {nodeset}\n"
    text += ".control\n"
    step = decks.steps(50)
    for index, (code, tune, offset) in enumerate(points):
        text += f"alterparam code={code}\nalterparam vtune={tune}\nalterparam offset={offset}\nreset\n"
        text += f"tran {step:.4e} {STOP:.4e} 0 {step:.4e}\n"
        text += f"wrdata point{index}.dat v(tankp) v(tankn) i(vcore)\n"
        text += f"set wr_singlescale\nwrdata nodes{index}.dat {nodes}\nunset wr_singlescale\ndestroy all\n"
    return text + ".endc\n.end\n"


def pole_deck(code, vdd, nodeset=None):
    """One run at a code with a small vctrl step, for the tuning path's time constant."""
    low, high = POLE_TUNES
    text = preamble("Oscillator tuning path step")
    source = f"vtune vctrl_src 0 pwl(0 {low} {POLE_EDGE:.4e} {low} {POLE_EDGE + 20e-12:.4e} {high})\nrtune vctrl_src vctrl 100\n"
    text += circuit(vdd, source).replace(".param code=0", f".param code={code}")
    if nodeset:
        text += f".include {nodeset}\n"
    step = decks.steps(50)
    text += f".control\ntran {step:.4e} {POLE_STOP:.4e} 0 {step:.4e}\nwrdata pole.dat v(tankp) v(tankn) v(vctrl)\n.endc\n.end\n"
    return text


def start_deck(vdd):
    """DC point at a middle code, written out for the nodesets of the other runs."""
    text = preamble("Oscillator operating point")
    text += circuit(vdd, "vtune vctrl_src 0 0.5\nrtune vctrl_src vctrl 100\n").replace(".param code=0", f".param code={len(CODES) // 2}")
    return text + ".control\nop\nwrnodev start.ic\n.endc\n.end\n"


def nodesets(source, target):
    """Turn the .ic lines that wrnodev writes into .nodeset lines."""
    lines = [line.replace(".ic ", ".nodeset ", 1) for line in pathlib.Path(source).read_text().split("\n") if line.startswith(".ic ")]
    if not lines:
        raise measure.MeasureError(f"{source} holds no node voltages")
    pathlib.Path(target).write_text("\n".join(lines) + "\n")
    return pathlib.Path(target)


def frequency(path):
    """Frequency, differential amplitude and core supply current over the window of one point."""
    path = pathlib.Path(path)
    time, wave = measure.read_wrdata(path, ["p", "n", "i"])
    keep = time >= STOP - WINDOW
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


def node_waves(path, devices):
    """Saved node voltages over the window, keyed as core_devices names them, with vss at zero."""
    names = saved_nodes(devices)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    if data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: expected {len(names) + 1} columns of numbers, found {data.shape[1]}")
    keep = data[:, 0] >= STOP - WINDOW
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


def tuning_pole(edges, step_time):
    """Pole of the tuning path in Hz from rising edges around a vctrl step, by a one-pole fit of the cycle frequency."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 20:
        raise measure.MeasureError(f"{len(edges)} edges are too few for the step response")
    middle = (edges[1:] + edges[:-1]) / 2
    cycle = 1 / np.diff(edges)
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


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", decks.ROOT / "build" / "vco"))
    vdd = decks.corner_vdd()
    devices = core_devices(spice.netlist())
    spice.run(folder / "start", "start", start_deck(vdd))
    start = nodesets(folder / "start" / "start.ic", folder / "start" / "nodeset.sp")
    points = [(code, tune, 0.0) for code in CODES for tune in TUNES]
    shares = np.array_split(np.arange(len(points)), max(1, WORKERS))
    print(f"vco: {len(points)} points of code and vctrl in {len(shares)} workers", flush=True)
    places = run_workers(folder, [(f"sweep{k}", deck([points[i] for i in share], vdd, start)) for k, share in enumerate(shares)])

    # tuning table and device voltage
    table, rows, worst, failed = {}, [], (-1.0, "", "", None), []
    for place, share in zip(places, shares):
        for local, index in enumerate(share):
            code, tune, _ = points[index]
            try:
                f, amplitude, current = frequency(place / f"point{local}.dat")
            except measure.MeasureError as error:
                failed.append(f"code {code} vctrl {tune}")
                print(f"  code {code:2d} vctrl {tune:.1f}: {error}", flush=True)
                continue
            table.setdefault(code, {})[tune] = f
            rows.append((code, tune, f / 1e9, amplitude, current * 1e3))
            volts, name, pair = device_voltage(devices, node_waves(place / f"nodes{local}.dat", devices))
            if volts > worst[0]:
                worst = (volts, name, pair, (code, tune))
            print(f"  code {code:2d} vctrl {tune:.1f}: {f / 1e9:.4f} GHz, {amplitude:.3f} V, {current * 1e3:.2f} mA, "
                  f"{volts:.3f} V at {name} {pair}", flush=True)
    if failed:
        raise measure.MeasureError(f"{len(failed)} of {len(points)} points failed, from {failed[0]} to {failed[-1]}")
    np.savetxt(folder / "tuning.csv", rows, delimiter=",", header="code,vctrl,f_ghz,amplitude_v,current_ma", fmt="%.6g")
    print(f"vco: largest terminal voltage {worst[0]:.3f} V at {worst[1]} ({worst[2]}), code {worst[3][0]}, vctrl {worst[3][1]}")

    # lock code, then pushing and the tuning pole there
    lock = min(CODES, key=lambda code: abs(table[code][0.5] - decks.F_VCO))
    print(f"vco: pushing and tuning step at code {lock}", flush=True)
    push_points = [(lock, 0.5, -PUSH_STEP), (lock, 0.5, PUSH_STEP)]
    push_place, pole_place = run_workers(folder, [("push", deck(push_points, vdd, start)), ("pole", pole_deck(lock, vdd, start))])
    supplies = []
    for index in range(2):
        f = frequency(push_place / f"point{index}.dat")[0]
        supply = node_waves(push_place / f"nodes{index}.dat", devices)["vddvco"].mean()
        supplies.append((f, supply))
        print(f"  vddvco {supply:.4f} V: {f / 1e9:.4f} GHz", flush=True)
    time, wave = measure.read_wrdata(pole_place / "pole.dat", ["p", "n", "c"])
    edges = measure.crossings(time, wave["p"] - wave["n"], 0.0, +1)
    pole = tuning_pole(edges[edges > 0.5e-9], POLE_EDGE)

    whole, low_gain, high_gain = gains(table[lock])
    print(f"lock_code = {lock}")
    print(f"f_low_ghz = {min(min(row.values()) for row in table.values()) / 1e9:.4f}")
    print(f"f_high_ghz = {max(max(row.values()) for row in table.values()) / 1e9:.4f}")
    print(f"overlap_pct = {overlap(table):.1f}")
    print(f"fine_min_mhz = {fine_range(table) / 1e6:.1f}")
    print(f"kvco_mhz_v = {whole / 1e6:.1f}")
    print(f"kvco_low_mhz_v = {low_gain / 1e6:.1f}")
    print(f"kvco_high_mhz_v = {high_gain / 1e6:.1f}")
    print(f"pushing_mhz_v = {pushing(*supplies) / 1e6:.1f}")
    print(f"tuning_pole_mhz = {pole / 1e6:.1f}")
    print(f"device_v_max = {worst[0]:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SpiceError) as error:
        sys.exit(f"vco: {error}")
