"""Top-level decks and the sequencer's codes at a corner"""

import concurrent.futures
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

# The model's codes.py under its own name, because the model's loop.py shares the loop bench's name
codes = decks.module(decks.ROOT / "model" / "codes.py", "model_codes")

T_REF = 1 / decks.F_REF
T_VCO = 1 / decks.F_VCO
EDGE = 80e-12
COIL_H = 1.0e-9
KICK_TIME = 20e-12
START_SWING = 0.9
PRELOAD_V = 1.0

# Short oscillator runs that stand in for the sequencer's count windows and amp_ok samples. The tank starts
# from a kick at its running swing and the regulator from its running load, so the last nanosecond and a half
# is read at the level that a 1.28 us count window would see.
TRIAL_RUN, TRIAL_WINDOW, TRIAL_STEPS = 3.0e-9, 1.2e-9, 32
RETRY_STEPS = 40
TRIAL_OP = "trial_op.ic"
TUNE_OHM = 100
AMP_OK_SHARE = 0.5

# Instances that the oscillator runs leave out, and the nets they drive, held at resting levels
STILL_INSTANCES = ("xref", "xdiv", "xdiv4", "xpfd", "xpump_on")
STILL_BLOCKS = tuple(f"xtop.{name}." for name in STILL_INSTANCES)
STILL_NETS = ("smp", "smpb", "pump_on", "up", "dn", "near", "clk_ctl", "clk_wd", "cnt", "div_pfd", "ref_pfd")
# Resting levels for the code choice, where no operating point of the whole deck has been found: the
# reference low (the samplers track), every clock and pump pulse low.
RESTING = {net: 0.0 for net in STILL_NETS}
RESTING_HIGH = ("smpb",)
PROBES = ["tankp", "tankn", "xsspd.holdp", "xsspd.holdn", "smp", "div_pfd", "vctrl", "vddvco"]


def resting_levels(vdd):
    return {net: (vdd if net in RESTING_HIGH else level) for net, level in RESTING.items()}


def oscillator_level(rest, dropped=STILL_INSTANCES):
    """The top level without the reference buffer, divider, detectors and pump gate, their nets held at `rest`.

    Made from ip/mimlock.sp, so that every block that runs keeps its instance name, loads and wire loads.
    """
    lines = (decks.ROOT / "ip" / "mimlock.sp").read_text().split("\n")
    kept = []
    skipping = False
    for line in lines:
        words = line.split()
        if words and words[0] == "+" and skipping:
            continue
        skipping = False
        if words and words[0].lower() == ".subckt":
            line = line.replace(words[1], "mimlock_oscillator", 1)
        elif words and words[0].lower() in dropped:
            skipping = True
            continue
        elif words and words[0].lower() == ".ends":
            kept += [f"vrest_{net} {net} vss {level:.6f}" for net, level in sorted(rest.items())]
            line = ".ends mimlock_oscillator"
        kept.append(line)
    return "\n".join(kept) + "\n"


def top_lines(instances):
    """The top level's lines for some of its instances, and the wire loads among their nets, as they stand in ip/mimlock.sp."""
    lines = (decks.ROOT / "ip" / "mimlock.sp").read_text().split("\n")
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    chosen = [line for line in joined if line.split() and line.split()[0].lower() in instances]
    missing = set(instances) - {line.split()[0].lower() for line in chosen}
    if missing:
        raise measure.MeasureError(f"the top level has no instance {', '.join(sorted(missing))}")
    nets = {word for line in chosen for word in line.split()[1:-1] if "=" not in word} | {"vss"}
    loads = [line for line in joined if line.split() and line.split()[0].lower()[:1] in "cr" and len(line.split()) >= 4
             and set(line.split()[1:3]) <= nets]
    return "\n".join(chosen + loads) + "\n"


def reference(vdd, start, shift=0.0, after=0, edges=15, period=T_REF):
    """Reference with 80 ps edges and `period`, the first rising edge centred on `start`; from edge `after` on, every
    edge moved by `shift`.

    A piecewise-linear source, so that two runs with different steps are the same deck up to the step.
    """
    points = [(0.0, 0.0)]
    for index in range(edges):
        moved = shift if index >= after else 0.0
        rise = start + index * period + moved
        fall = rise + period / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {level:.4g}" for time, level in points) + ")"


def top_deck(vdd, band, tail, title, state, kick, shunts, reference_source, control, enables=None, save=None, level=None, extra=""):
    """The whole top level started from `state`; the reference stays low until its first edge, so every run is alike up to it.

    shunts names the nodes that get 100 Mohm to ground; None puts it on every node, for the run that finds them.
    """
    sources = {"en_div": f"pwl(0 0 20p 0 70p {vdd})", "preset": "0", "en_fll": "0", "en_ss": f"{vdd}", "en_out": f"{vdd}"}
    sources.update(enables or {})
    text = decks.preamble(f"mimlock loop on transistors, {title}", levels=("coil",) if level else ("coil", "div15", "mimlock"))
    text += level or ""
    text += f"""
.param vdd={vdd}
vdd vdd 0 {{vdd}}
vref_in ref_src 0 {reference_source}
rref_in ref_src ref_in 100
{decks.bits("band", band, 4, vdd)}
{decks.bits("tail", tail, 3, vdd)}
ven en 0 {vdd}
ven_div en_div 0 {sources["en_div"]}
vpreset preset 0 {sources["preset"]}
ven_fll en_fll 0 {sources["en_fll"]}
ven_ss en_ss 0 {sources["en_ss"]}
ven_out en_out 0 {sources["en_out"]}
xtop vdd 0 ref_in clk_out_p clk_out_n band0 band1 band2 band3 tail0 tail1 tail2
+ en en_div preset en_fll en_ss en_out ldo_ok amp_ok near clk_ctl clk_wd cnt {"mimlock_oscillator" if level else "mimlock"}
cload_p clk_out_p 0 100f
cload_n clk_out_n 0 100f
{extra}
* A 20 ps current pulse across the tank puts it at its running swing, so the regulator sees the running load at once.
ikick xtop.tankn xtop.tankp pulse(0 {kick / KICK_TIME:.6e} 1p 1p 1p {KICK_TIME:.3e} 1)
{"".join(f".ic v({node})={value:.9g}{chr(10)}" for node, value in sorted(state.items()))}
{".options rshunt=1e8" if shunts is None else chr(10).join(f"rshunt{index} {node} 0 100meg" for index, node in enumerate(shunts))}
.save {save or " ".join(f"v(xtop.{name})" for name in PROBES) + " i(vdd)"}
.control
{control}
.endc
.end
"""
    return text


def preload_line(preload):
    """Until the kick, a conductance that draws the running oscillator's extra current puts the regulator at its
    running load, so that the run skips the regulator's recovery from the load step, which takes some 60 ns. A
    conductance, because a current source breaks the source stepping of the operating point."""
    conductance = preload / PRELOAD_V
    return f"bpreload xtop.vddvco_core 0 i=v(xtop.vddvco_core)*{conductance:.6e}*max(0,1-time/{KICK_TIME:.3e})"


def kick_charge(swing=START_SWING):
    """Charge of the kick that leaves the tank at `swing`, differential peak."""
    return swing / ((2 * np.pi * decks.F_VCO) ** 2 * COIL_H)


def route_resistance():
    """The estimated resistance of the route from the regulator to the oscillator, from the top level."""
    found = re.search(r"(?im)^rw_vddvco\s+vddvco\s+vddvco_core\s+(\S+)", (decks.ROOT / "ip" / "mimlock.sp").read_text())
    if not found:
        raise measure.MeasureError("the top level has no route resistor rw_vddvco")
    return float(found.group(1))


def trial_deck(vdd, band, tail, tune=None, preload=0.0, steps=TRIAL_STEPS, nodeset=None):
    """Oscillator run of the top level at one code, vctrl at the filter's preset or held at `tune`, from `nodeset` if given."""
    enables = {"en_div": "0", "en_ss": "0", "en_fll": "0", "preset": "0" if tune is not None else f"{vdd}"}
    extra = preload_line(preload)
    if tune is not None:
        extra += f"\nvtune tune_src 0 {tune:.6f}\nrtune tune_src xtop.vctrl {TUNE_OHM}"
    step = decks.steps(steps)
    save = "v(xtop.tankp) v(xtop.tankn) v(xtop.vctrl) v(xtop.vddvco) v(xtop.vddvco_core) v(amp_ok) i(vdd)"
    control = f"tran {step:.4e} {TRIAL_RUN:.6e} 0 {step:.4e}\nwrdata trial.dat {save}"
    title = f"oscillator at band {band}, tail {tail}, " + (f"vctrl {tune:.3f} V" if tune is not None else "vctrl preset")
    if nodeset:
        extra += f"\n.include {nodeset}"
    # ngspice's whole operating-point search from the nodesets: source stepping alone fails on this level at slow
    text = top_deck(vdd, band, tail, title, {}, kick_charge(), [], "0", control, enables, save,
                    oscillator_level(resting_levels(vdd)), extra)
    return text.replace(" gminsteps=0 noopiter", "")


def nodeset_deck(vdd, band, tail):
    """Operating point of the oscillator level with 100 Mohm on every node, written out for the trial runs' nodesets.

    The shunts pull vvar and the regulator's reference low, so the trials start their own search from here
    without them.
    """
    enables = {"en_div": "0", "en_ss": "0", "en_fll": "0", "preset": f"{vdd}"}
    text = top_deck(vdd, band, tail, "operating point for the oscillator runs", {}, 0.0, None, "0", "op\nwrnodev op.ic", enables,
                    "all", oscillator_level(resting_levels(vdd)))
    return text.replace(" gminsteps=0 noopiter", "")


def nodesets(source, target):
    """The .ic lines that wrnodev wrote, as .nodeset lines."""
    return spice.nodesets(source, target, measure.MeasureError)


def read_trial(path, vdd):
    """Frequency, differential swing, common mode, vctrl, vddvco, amp_ok and supply current of one trial run.

    A tank that does not oscillate reads 0 Hz, as the band counter would see it.
    """
    time, wave = measure.read_wrdata(path, ["p", "n", "vctrl", "vddvco", "core", "amp_ok", "supply"])
    # the regulator's current into the oscillator, then the window that is read
    load = (wave["vddvco"] - wave["core"]) / route_resistance()
    keep = time >= time[-1] - TRIAL_WINDOW
    extra = float(np.mean(load[keep]) - load[0])
    time, wave = time[keep], {name: value[keep] for name, value in wave.items()}
    diff = wave["p"] - wave["n"]
    swing = np.ptp(diff) / 2
    found = {"swing_v": float(swing), "common_v": float(np.mean((wave["p"] + wave["n"]) / 2)),
             "vctrl_v": float(np.mean(wave["vctrl"])), "vddvco_v": float(np.mean(wave["vddvco"])),
             "amp_ok": bool(np.mean(wave["amp_ok"][-len(time) // 10:]) > AMP_OK_SHARE * vdd),
             "current_a": float(-np.mean(wave["supply"])), "extra_a": extra}
    edges = measure.crossings(time, diff, 0.0, +1)
    third = len(diff) // 3
    decaying = np.ptp(diff[-third:]) < 0.8 * np.ptp(diff[:third])
    found["f_hz"] = 0.0 if swing < 0.05 or len(edges) < 3 or decaying else float(measure.frequency(edges))
    return found


class Trials:
    """Oscillator runs at the codes the sequencer visits, each run once, in the order it visits them."""

    def __init__(self, folder, vdd, log=print, name="codes"):
        self.folder = pathlib.Path(folder)
        self.vdd = vdd
        self.log = log
        self.name = name
        self.found = {}
        self.preload = None
        self.nodeset = None

    def run(self, band, tail, tune=None):
        key = (band, tail, None if tune is None else round(tune, 4))
        if key in self.found:
            return self.found[key]
        label = f"b{band}t{tail}" + ("" if tune is None else f"v{tune:.3f}")
        if self.nodeset is None:
            spice.run(self.folder / "op", "op", nodeset_deck(self.vdd, band, tail))
            self.nodeset = nodesets(self.folder / "op" / "op.ic", self.folder / "op" / "nodeset.sp")
        place = self.folder / label
        run_here = True
        if self.preload is None:
            # The first code runs twice: once to find the running oscillator's extra load on the regulator
            loaded = self.folder / f"{label}_load"
            # Write that run's own operating point for the later runs' nodesets. From the shunted one,
            # each run at slow and fast fell back to gmin stepping, about 1600 iterations and 4 s.
            deck = trial_deck(self.vdd, band, tail, tune, 0.0, nodeset=self.nodeset)
            spice.run(loaded, "trial", deck.replace("\ntran ", f"\nop\nwrnodev {TRIAL_OP}\ntran ", 1))
            self.nodeset = nodesets(loaded / TRIAL_OP, self.folder / "op" / "trial_nodeset.sp")
            self.preload = max(0.0, read_trial(loaded / "trial.dat", self.vdd)["extra_a"])
            self.log(f"{self.name}: the running oscillator draws {self.preload * 1e3:.3f} mA over its operating point")
            # With no preload the second run would be the same circuit and transient, so the first one is read instead
            if self.preload == 0.0:
                place, run_here = loaded, False
        if run_here:
            try:
                spice.run(place, "trial", trial_deck(self.vdd, band, tail, tune, self.preload, nodeset=self.nodeset))
            except spice.SpiceError as error:
                # A run that stops on a vanishing step goes again once at a finer fixed step
                self.log(f"{self.name}: band {band}, tail {tail} again at {RETRY_STEPS} steps a cycle: {error}")
                spice.run(place, "trial", trial_deck(self.vdd, band, tail, tune, self.preload, RETRY_STEPS, self.nodeset))
        result = read_trial(place / "trial.dat", self.vdd)
        result["extra_a"] += self.preload
        # A conductance cannot stand for a load that falls when the tank starts, so the preload stays at zero or above
        self.preload = max(0.0, result["extra_a"])
        self.found[key] = result
        self.log(f"{self.name}: band {band:2d}, tail {tail}, vctrl {result['vctrl_v']:.3f} V: "
                 f"{result['f_hz'] / 1e9:.4f} GHz, count {codes.window_count(result['f_hz'])}, swing {result['swing_v']:.3f} V, "
                 f"amp_ok {int(result['amp_ok'])}, vddvco {result['vddvco_v']:.4f} V")
        return result

    def frequency(self, band, tail):
        return self.run(band, tail)["f_hz"]

    def amp_ok(self, band, tail):
        return self.run(band, tail)["amp_ok"]


def choose_codes(folder, vdd, log=print, name="codes"):
    """Band and tail codes as the sequencer picks them from this corner's own oscillator runs.

    Band search at the preset vctrl and the top tail code, the descending trim against the detector's amp_ok,
    then the band re-check, by model/codes.py. Only the codes that the rules visit are run.
    """
    trials = Trials(folder, vdd, log, name)
    try:
        picked = codes.pick(trials.frequency, trials.amp_ok)
    except codes.CodeError as error:
        raise measure.MeasureError(f"the sequencer's rules find no codes: {error}") from None
    log(f"{name}: {picked.describe()}, from {len(trials.found)} oscillator runs")
    return picked, trials


def tuning_points(trials, band, tail, tunes, workers):
    """Oscillator runs at one code with vctrl held at each of `tunes`, side by side."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda tune: trials.run(band, tail, tune), tunes))


def worker_count(wanted):
    """Runs side by side: as many as wanted, but no more than the machine's cores or MIMLOCK_WORKERS where it is set."""
    limit = int(os.environ.get("MIMLOCK_WORKERS", "0")) or os.cpu_count() or 1
    return max(1, min(wanted, limit))


def vctrl_load_deck(vdd, vctrl, band, tail):
    """Filter and the oscillator's vctrl port at their operating points, each driven from an AC source at vctrl."""
    text = decks.preamble("Filter and varactor load on vctrl", levels=("coil",))
    text += f""".param vdd={vdd}
vdd vdd 0 {{vdd}}
ven en_src 0 {vdd}
ren en_src en 1k
xbias vdd 0 en ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias
xload_sscp ib_sscp ib_sscp 0 0 sg13_lv_nmos w=2u l=4u ng=2
xload_fll ib_fll ib_fll 0 0 sg13_lv_nmos w=2u l=4u ng=2

* filter alone, preset open
vfilter vfilter 0 dc {vctrl:.4f} ac 1
xlpf vdd 0 vfilter vref 0 lpf

* oscillator's vctrl port at its operating point
xldo vdd 0 vref en vddvco ldo_ok ldo
xvco vddvco 0 tankp tankn lp ln vvco vvar vbn band0 band1 band2 band3 tail0 tail1 tail2 vco_core
xcoil lp ln 0 coil
vvco vvco 0 dc {vctrl:.4f} ac 1
{decks.bits("band", band, 4, vdd)}
{decks.bits("tail", tail, 3, vdd)}
.control
ac dec 40 10k 1g
wrdata impedance.dat i(vfilter) i(vvco)
rusage totalcputime
.endc
.end
"""
    return text


def oscillator_deck(vdd, band, tail, state, kick, shunts, rest, control, preload=0.0, extra=""):
    """The top level with the divider, detector and reference buffer left out and both pumps off, started from `state`.

    Every running block loads vref, vvar, the bias lines and vddvco as it does in the loop, and the tank starts from
    the same kick as the loop's runs.
    """
    enables = {"en_div": "0", "en_ss": "0", "en_fll": "0"}
    shunts = [node for node in shunts if not node.startswith(STILL_BLOCKS) and node[len("xtop."):] not in rest]
    return top_deck(vdd, band, tail, "oscillator alone", state, kick, shunts, "0", control, enables, "all", oscillator_level(rest),
                    preload_line(preload) + "\n" + extra)


def lock_tuning(folder, vdd, log=print, name="codes", step_v=0.1):
    """Codes as the sequencer picks them, then vctrl at 6 GHz and the gain there, from the preset run and one more.

    Returns (picked codes, vctrl at 6 GHz, gain in Hz/V, trials).
    """
    picked, trials = choose_codes(folder, vdd, log, name)
    preset = trials.run(picked.band, picked.tail)
    if not preset["f_hz"] > 0:
        raise measure.MeasureError(f"band {picked.band}, tail {picked.tail} does not oscillate at the preset")
    second = preset["vctrl_v"] + (step_v if preset["f_hz"] < decks.F_VCO else -step_v)
    other = trials.run(picked.band, picked.tail, second)
    gain = (other["f_hz"] - preset["f_hz"]) / (other["vctrl_v"] - preset["vctrl_v"])
    if not gain > 0:
        raise measure.MeasureError(f"the frequency does not rise with vctrl at band {picked.band}, tail {picked.tail}")
    tune = preset["vctrl_v"] + (decks.F_VCO - preset["f_hz"]) / gain
    log(f"{name}: 6 GHz at vctrl {tune:.4f} V, K_VCO {gain / 1e6:.0f} MHz/V" +
        ("" if 0.3 <= tune <= 0.7 else ", outside the lock window 0.3-0.7 V"))
    return picked, tune, gain, trials
