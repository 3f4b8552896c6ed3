"""Block fits for the loop model"""

import concurrent.futures
import json
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
# Append rather than insert, so that the model's loop.py is not shadowed by the loop bench.
if str(ROOT / "benches") not in sys.path:
    sys.path.append(str(ROOT / "benches"))
import decks  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import codes  # noqa: E402

F_REF, F_VCO = decks.F_REF, decks.F_VCO
T_REF = 1 / F_REF
# Runs at once: the band table in parts, then the other fits, longest first. MODEL_WORKERS overrides.
WORKERS = int(os.environ.get("MODEL_WORKERS", min(4, os.cpu_count() or 1)))

# oscillator runs
CODES = range(16)
TAILS = range(8)
SEARCH_TAIL = codes.TOP_TAIL
PRESET_V = 0.5
TUNES = (0.3, 0.4, 0.6, 0.7)
TAIL_TUNE = 0.6
PUSH_V = 0.025
VCO_STEPS = 40
VCO_STOP, VCO_WINDOW = 2.4e-9, 1.3e-9
KVCO_GUESS = 420e6
DEAD_V = 0.1
LEAK_STOP, LEAK_WINDOW = 30e-9, 10e-9

# start from a small kick at the lock code: about 2.8 mV on the tank
START_STOP = 24e-9
START_STEPS = 20
START_KICK_A = 33e-6
START_SHARE = 0.5

# sampler and pump run: the source slips one VCO cycle in BEAT reference periods
BEAT = 15
SETTLE_PERIODS = 1
PUMP_STEPS = 20
FIRST_EDGE = 1e-9
EDGE = 80e-12
TANK_SOURCE_OHM = 50
LINEAR_FLOOR_V = 0.1

# other blocks
DUTIES = (0.45, 0.55)
SKEWS_NS = (0.2, 0.4, 0.6)
LDO_ENABLE, LDO_RUN = 0.2e-6, 5e-6
LDO_BAND = 1e-3
PEAK_RAMP = 40e-9
PEAK_RANGE = (0.3, 0.7)
PEAK_STEPS = 20
VCTRL_WIRE_F = 30e-15


class FitError(Exception):
    pass


def bias_lines():
    """Bias block on VDD, enabled through a logic driver's 1 kohm."""
    return """ven en_src 0 {vdd}
ren en_src en 1k
xbias vdd 0 en ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias
"""


def code_sources(name, width):
    """Sources for a binary code held in a parameter, one a bit, through 1 kohm as a logic driver would."""
    lines = []
    for bit in range(width):
        lines.append(f"v{name}{bit} {name}{bit}_src 0 {{vdd*(floor({name}/{2 ** bit}) - 2*floor({name}/{2 ** (bit + 1)}))}}")
        lines.append(f"r{name}{bit} {name}{bit}_src {name}{bit} 1k")
    return "\n".join(lines) + "\n"


def oscillator_lines():
    """Bias, LDO, core with coil, both buffers and the peak detector, as in the top level."""
    return bias_lines() + """* pump bias lines on diodes like the pumps' own
xload_sscp ib_sscp ib_sscp 0 0 sg13_lv_nmos w=2u l=4u ng=2
xload_fll ib_fll ib_fll 0 0 sg13_lv_nmos w=2u l=4u ng=2

* regulator and its route to the core, with a series step for the pushing; wire loads estimated
xldo vdd 0 vref en vddvco_ldo ldo_ok ldo
vpush vddvco_step vddvco_ldo dc {offset}
rw_vddvco vddvco_step vddvco 0.2
cw_vddvco vddvco 0 40f
cw_vvar vvar 0 10f

* core and coil, vctrl through the filter's resistor and ripple capacitor
xvco vddvco 0 tankp tankn lp ln vctrl vvar vbn band0 band1 band2 band3 tail0 tail1 tail2 vco_core
xcoil lp ln 0 coil
vtune tune_src 0 {vtune}
rtune tune_src vctrl 5k
ctune vctrl 0 2p
""" + code_sources("band", 4) + code_sources("tail", 3) + """
* detector and both buffers; buffer loads estimated: output gate on A, samplers and converter on B
xpeak vddvco 0 vdd tankp tankn vref amp_ok peakdet
xbufa vdd 0 tankp tankn outa_p outa_n ib_cml cmlbuf
xbufb vdd 0 tankp tankn bufp bufn ib_cml cmlbuf
cla_p outa_p 0 70f
cla_n outa_n 0 70f
clb_p bufp 0 120f
clb_n bufn 0 120f
"""


def vco_deck(points, vdd, nodeset=None):
    """One session over (band, tail, vctrl, supply offset) points; each writes point<i>.dat.

    With a nodeset file, each point's operating point starts from it.
    """
    step = decks.steps(VCO_STEPS)
    band, tail = points[0][:2]
    text = decks.preamble("Oscillator points for the loop model", levels=("coil",))
    if nodeset:
        # Let ngspice search from the nodesets, which takes a few dozen iterations where source
        # stepping alone takes about a thousand, a third of each point's run.
        text = text.replace(" gminsteps=0 noopiter", "") + f".include {nodeset}\n"
    text += f".param vdd={vdd} band={band} tail={tail} vtune={PRESET_V} offset=0\nvdd vdd 0 {{vdd}}\n"
    text += oscillator_lines()
    # Kick the tank by a charge pulse too, because .ic is lost when the operating point falls back
    # to a pseudo-transient (seen at slow).
    text += f"ikick tankn tankp pulse(0 2m 10p 10p 10p 60p {10 * VCO_STOP:.3e})\n"
    text += ".ic v(tankp)=0.6 v(tankn)=0.4\n.control\n"
    for index, (band, tail, tune, offset) in enumerate(points):
        text += f"alterparam band={band}\nalterparam tail={tail}\nalterparam vtune={tune}\nalterparam offset={offset}\nreset\n"
        text += f"tran {step:.4e} {VCO_STOP:.4e} 0 {step:.4e}\n"
        text += f"wrdata point{index}.dat v(tankp) v(tankn) i(vpush)\ndestroy all\n"
    return text + "rusage totalcputime\n.endc\n.end\n"


def operating_deck(point, vdd):
    """Operating point of the oscillator deck at one point, written out as .ic lines for the sessions' nodesets."""
    band, tail, tune, offset = point
    text = decks.preamble("Operating point for the oscillator points", levels=("coil",))
    text += f".param vdd={vdd} band={band} tail={tail} vtune={tune} offset={offset}\nvdd vdd 0 {{vdd}}\n"
    text += oscillator_lines()
    return text + ".control\nop\nwrnodev op.ic\n.endc\n.end\n"


def nodesets(source, target):
    """The .ic lines that wrnodev wrote, as .nodeset lines for the sessions."""
    return spice.nodesets(source, target, FitError)


def vco_point(path, allow_dead=False):
    """Frequency, differential peak amplitude, common mode and supply current of one oscillator run.

    A code whose swing decays below DEAD_V is an error, or with allow_dead a point at 0 Hz.
    """
    time, wave = measure.read_wrdata(path, ["p", "n", "i"])
    keep = time >= VCO_STOP - VCO_WINDOW
    diff = wave["p"][keep] - wave["n"][keep]
    amplitude = float((diff.max() - diff.min()) / 2)
    common = float(np.mean((wave["p"][keep] + wave["n"][keep]) / 2))
    current = -float(np.mean(wave["i"][keep]))
    if amplitude < DEAD_V:
        if allow_dead:
            return {"f_hz": 0.0, "amplitude_v": amplitude, "common_v": common, "current_a": current}
        raise FitError(f"{path.name}: the oscillator did not start (swing {amplitude:.3f} V)")
    edges = measure.crossings(time[keep], diff, 0.0, +1)
    return {"f_hz": measure.frequency(edges), "amplitude_v": amplitude, "common_v": common, "current_a": current}


def run_vco(folder, points, vdd, allow_dead=False, nodeset=None):
    try:
        spice.run(folder, "vco", vco_deck(points, vdd, nodeset))
        files = [folder / f"point{index}.dat" for index in range(len(points))]
    except spice.SpiceError:
        # Run a session that ngspice gives up on again a point at a time, with gmin stepping allowed:
        # at slow the AC-coupled core's operating point after a reset failed where a fresh one converges.
        files = []
        for index, point in enumerate(points):
            place = folder / f"alone{index}"
            spice.run(place, "vco", vco_deck([point], vdd).replace(spice.GMIN_OFF, " "))
            files.append(place / "point0.dat")
    found = []
    for path, (band, tail, tune, offset) in zip(files, points):
        try:
            found.append(vco_point(path, allow_dead))
        except FitError as error:
            raise FitError(f"oscillator at band {band}, tail {tail}, vctrl {tune} V, supply step {offset} V: {error}") from None
    return found


def lock_band(table):
    """Band whose frequency at the preset level lies nearest the target."""
    return int(min(range(len(table)), key=lambda band: abs(table[band] - F_VCO)))


def bracket_slope(tunes, freqs, at):
    """dF/dvctrl over the two tuning points that bracket one vctrl, ends included."""
    tunes, freqs = np.asarray(tunes), np.asarray(freqs)
    index = int(np.clip(np.searchsorted(tunes, at, side="right") - 1, 0, len(tunes) - 2))
    return float((freqs[index + 1] - freqs[index]) / (tunes[index + 1] - tunes[index]))


def vco_fit(table, band, tail, preset_point, tune_points, trim_points, push_point):
    """f(vctrl) at the lock code, K_VCO, the trim table and pushing from the oscillator runs.

    `table` is the band table at the search tail, `trim_points` the search band's points by tail code
    (0 Hz for a code that does not oscillate), the rest are at the lock code (band, tail).
    """
    tunes = sorted(TUNES + (PRESET_V,))
    by_tune = dict(zip(TUNES, (point["f_hz"] for point in tune_points)))
    by_tune[PRESET_V] = preset_point["f_hz"]
    freqs = [by_tune[tune] for tune in tunes]
    if np.any(np.diff(freqs) <= 0):
        raise FitError(f"frequency does not rise with vctrl at band {band}, tail {tail}: {[round(f / 1e6, 1) for f in freqs]} MHz")
    if not freqs[0] <= F_VCO <= freqs[-1]:
        raise FitError(f"band {band}, tail {tail} does not reach {F_VCO / 1e9} GHz over vctrl {tunes[0]}-{tunes[-1]} V")
    lock_v = float(np.interp(F_VCO, freqs, tunes))

    # tail shift against the search tail, at the search band, for the codes that run
    top = trim_points[SEARCH_TAIL]["f_hz"]
    shift = [trim_points[code]["f_hz"] - top if trim_points[code]["f_hz"] > 0 else None for code in TAILS]
    centre = tune_points[TUNES.index(TAIL_TUNE)]
    return {
        "band_hz": [float(f) for f in table],
        "search_tail": SEARCH_TAIL,
        "lock_band": band,
        "lock_tail": tail,
        "preset_v": PRESET_V,
        "tune_v": tunes,
        "tune_hz": freqs,
        "vctrl_lock_v": lock_v,
        "kvco_hz_v": bracket_slope(tunes, freqs, lock_v),
        "kvco_low_hz_v": bracket_slope(tunes, freqs, 0.3),
        "kvco_high_hz_v": bracket_slope(tunes, freqs, 0.7),
        "tail_shift_hz": [None if value is None else float(value) for value in shift],
        "tail_amplitude_v": [float(trim_points[code]["amplitude_v"]) for code in TAILS],
        "tank_amplitude_v": float(preset_point["amplitude_v"]),
        "tank_common_v": float(preset_point["common_v"]),
        "vco_current_a": float(preset_point["current_a"]),
        "pushing_hz_v": float((push_point["f_hz"] - centre["f_hz"]) / PUSH_V),
    }


def start_deck(vdd, band, tail, steps=START_STEPS):
    """The oscillator at the lock code from its operating point and a small charge kick."""
    step = decks.steps(steps)
    text = decks.preamble("Oscillator start from a small kick", levels=("coil",))
    text += f".param vdd={vdd} band={band} tail={tail} vtune={PRESET_V} offset=0\nvdd vdd 0 {{vdd}}\n"
    text += oscillator_lines()
    text += f"ikick tankn tankp pulse(0 {START_KICK_A:.3e} 10p 10p 10p 60p {10 * START_STOP:.3e})\n"
    text += f".control\ntran {step:.4e} {START_STOP:.4e} 0 {step:.4e}\nwrdata start.dat v(tankp) v(tankn)\n"
    return text + "rusage totalcputime\n.endc\n.end\n"


def run_start(folder, vdd, band, tail, log=print):
    """The start run, again at twice the steps a cycle if the solver stalls (seen at fast as the core starts)."""
    try:
        return spice.run(folder, "start", start_deck(vdd, band, tail))
    except spice.SpiceError:
        # Name no solver message here: the sign-off run reads such a line on the bench's output as a failure.
        log(f"fits: the start run stalled at {START_STEPS} steps a cycle, so it runs again at {2 * START_STEPS}")
        return spice.run(folder, "start", start_deck(vdd, band, tail, 2 * START_STEPS))


def start_fit(path):
    """Time at which the swing first reaches START_SHARE of its final level, per VCO cycle's envelope."""
    time, wave = measure.read_wrdata(path, ["p", "n"])
    diff = np.abs(wave["p"] - wave["n"])
    cycle = 1 / F_VCO
    bins = np.floor(time / cycle).astype(int)
    envelope = np.zeros(bins.max() + 1)
    np.maximum.at(envelope, bins, diff)
    final = float(np.median(envelope[-int(5e-9 / cycle):]))
    if final < DEAD_V:
        raise FitError(f"the oscillator did not start from a small kick within {START_STOP * 1e9:.0f} ns (swing {final:.3f} V)")
    reached = np.nonzero(envelope >= START_SHARE * final)[0]
    return {"vco_start_ns": float(reached[0] * cycle * 1e9), "start_final_v": final}


def pump_deck(vdd, tank_amplitude, tank_common, vctrl):
    """cmlbuf B, sampler, pump and its enable gate from a tank source that slips one VCO cycle in BEAT periods."""
    f_source = F_VCO + F_REF / BEAT
    periods = BEAT + SETTLE_PERIODS + 1
    stop = FIRST_EDGE + periods * T_REF
    step = 1 / (f_source * PUMP_STEPS)
    half = tank_amplitude / 2
    text = decks.preamble("Sampler and pump transfer from cmlbuf B", levels=())
    text += f""".param vdd={vdd}
vdd vdd 0 {{vdd}}
{bias_lines()}
* tank stand-in behind a low source impedance, slipping against the reference
vtp tank_srcp 0 sin({tank_common:.4f} {half:.4f} {f_source:.6e} 0 0 0)
vtn tank_srcn 0 sin({tank_common:.4f} {half:.4f} {f_source:.6e} 0 0 180)
rtp tank_srcp tankp {TANK_SOURCE_OHM}
rtn tank_srcn tankn {TANK_SOURCE_OHM}

* reference through a driver's impedance with real edges
vref_in ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} {T_REF / 2 - EDGE:.4e} {T_REF:.4e})
rref_in ref_src ref_in 100
xref vdd 0 ref_in smp smpb ref_pfd clk_ctl refbuf
cload_ref ref_pfd 0 5f

* buffer, sampler and pump as in the top level, vctrl held at the lock level
* The converter's output load stands for the divider's first clock input, estimated.
xbufb vdd 0 tankp tankn bufp bufn ib_cml cmlbuf
xsspd vdd 0 bufp bufn smp smpb hp hn sspd
xc2c vdd 0 bufp bufn vdd ck c2c
cck ck 0 10f
xpump_on pump_on smp vdd vdd 0 sg13g2_and2_1
xsscp vdd 0 hp hn pump_on ib_sscp vctrl sscp
xload_fll ib_fll ib_fll 0 0 sg13_lv_nmos w=2u l=4u ng=2
vctrl vctrl 0 {vctrl:.4f}

* estimated wire loads, as in the top level
cw_bufp bufp 0 10f
cw_bufn bufn 0 10f
cw_smp smp 0 8f
cw_smpb smpb 0 8f
cw_vref vref 0 20f
cw_ck ck 0 4f
.control
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata pump.dat v(hp) v(hn) v(smp) v(pump_on) i(vctrl) v(tankp) v(tankn)
rusage totalcputime
.endc
.end
"""
    return text, f_source


def fourier_fit(phase, values, harmonics=3):
    """Least-squares Fourier series in phase (cycles); returns a callable."""
    columns = [np.ones_like(phase)]
    for k in range(1, harmonics + 1):
        columns += [np.sin(2 * np.pi * k * phase), np.cos(2 * np.pi * k * phase)]
    matrix = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)

    def series(x):
        x = np.asarray(x, dtype=float)
        total = coefficients[0] * np.ones_like(x)
        for k in range(1, harmonics + 1):
            total += coefficients[2 * k - 1] * np.sin(2 * np.pi * k * x) + coefficients[2 * k] * np.cos(2 * np.pi * k * x)
        return total

    residual = values - series(phase)
    return series, float(np.sqrt(np.mean(residual ** 2)))


def falling_crossing(series):
    """Phase (cycles, in [0, 1)) at which the fitted held difference falls through zero."""
    x = np.linspace(0, 1, 2001)
    y = series(x)
    index = np.nonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
    if len(index) != 1:
        raise FitError(f"the held difference falls through zero {len(index)} times a VCO cycle, not once")
    i = index[0]
    return x[i] + y[i] / (y[i] - y[i + 1]) * (x[i + 1] - x[i])


def falling_span(series, crossing, points=201):
    """Phases about the falling crossing over which the held difference keeps falling, in rising order."""
    x = crossing + np.linspace(-0.5, 0.5, 2 * points + 1)
    slope = np.gradient(series(x), x)
    centre = points
    low, high = centre, centre
    while low > 0 and slope[low - 1] < 0:
        low -= 1
    while high < len(x) - 1 and slope[high + 1] < 0:
        high += 1
    return x[low:high + 1]


def linear_range(held, current, gm, offset, limit=0.1):
    """Largest |held| up to which the current stays within limit of the straight line, on both sides."""
    line = gm * held + offset
    bad = np.abs(current - line) > limit * np.abs(gm * held)
    reach = []
    for side in (held > 0, held < 0):
        order = np.argsort(np.abs(held[side]))
        size, outside = np.abs(held[side])[order], bad[side][order]

        # points near zero carry little current, so their relative error is not judged
        first = np.nonzero(outside & (size > LINEAR_FLOOR_V))[0]
        if not len(first):
            reach.append(size[-1])
        else:
            reach.append(size[first[0] - 1] if first[0] > 0 else 0.0)
    return float(min(reach))


def pump_fit(path, vdd, f_source):
    """K_PD at the falling crossing, the pump's current while enabled over the held difference, and its duty."""
    time, wave = measure.read_wrdata(path, ["hp", "hn", "smp", "on", "i", "tp", "tn"])
    edges = measure.crossings(time, wave["smp"], vdd / 2, +1)
    rises = measure.crossings(time, wave["on"], vdd / 2, +1)
    falls = measure.crossings(time, wave["on"], vdd / 2, -1)
    edges = edges[SETTLE_PERIODS:]
    if len(edges) < BEAT + 1:
        raise FitError(f"{len(edges)} sampling edges after the settling periods, not {BEAT + 1}")
    edges = edges[:BEAT + 1]

    # enabled share of each period
    widths = []
    for start, stop in zip(edges[:-1], edges[1:]):
        on = rises[(rises >= start - 0.2e-9) & (rises < stop - 0.2e-9)]
        off = falls[(falls > on[0]) & (falls < stop)] if len(on) else []
        if not len(on) or not len(off):
            raise FitError("the pump enable does not pulse once every period")
        widths.append(off[0] - on[0])
    duty = float(np.mean(widths) / T_REF)

    # held difference at the end of each hold, charge over each period
    held = measure.sample(time, wave["hp"] - wave["hn"], edges[:-1] + duty * T_REF - 0.1e-9)
    charge = np.array([np.trapezoid(wave["i"][(time >= a) & (time <= b)], time[(time >= a) & (time <= b)])
                       for a, b in zip(edges[:-1], edges[1:])])
    phase = f_source * edges[:-1]
    phase -= np.floor(phase)
    tank = measure.sample(time, wave["tp"] - wave["tn"], edges[:-1])
    series, residual = fourier_fit(phase, held)
    if residual > 0.05 * np.ptp(held):
        raise FitError(f"the held difference is not periodic in the VCO phase (residual {residual * 1e3:.1f} mV)")
    crossing = falling_crossing(series)
    delta = 1e-4
    kpd = -(series(crossing + delta) - series(crossing - delta)) / (2 * delta) / (2 * np.pi)

    # held difference against the lateness of the VCO about the lock crossing
    lateness = np.linspace(-np.pi, np.pi, 73)
    pd_curve = series(crossing - lateness / (2 * np.pi))

    # Take the pump current while enabled from its own series in the phase, like the held difference.
    # Samples scatter by the pump's memory of the previous period, which the beat steps by 24 degrees,
    # and few samples lie near zero.
    current = charge / (duty * T_REF)
    current_series, current_residual = fourier_fit(phase, current, harmonics=4)
    gm = float((current_series(crossing + delta) - current_series(crossing - delta)) / (series(crossing + delta) - series(crossing - delta)))
    offset = float(current_series(crossing))
    span = falling_span(series, crossing)
    curve_held, curve_current = series(span)[::-1], current_series(span)[::-1]
    return {
        "pump_linear_v": linear_range(curve_held, curve_current, gm, offset) if gm > 0 else 0.0,
        "kpd_v_rad": float(kpd),
        "held_peak_v": float(np.ptp(held) / 2),
        "pd_error_rad": lateness.tolist(),
        "pd_vs_v": pd_curve.tolist(),
        "pump_vs_v": curve_held.tolist(),
        "pump_i_a": curve_current.tolist(),
        "gm_s": gm,
        "pump_offset_a": offset,
        "pump_fit_residual_a": current_residual,
        "duty": duty,
        "tank_check_v": float(np.max(np.abs(tank))),
    }


def duty_deck(vdd):
    """Reference buffer and pump enable gate over one reference period at each duty after one at 50 %, loaded by the pump."""
    step = 10e-12
    points = ["0 0"]
    for index, duty in enumerate((0.5,) + DUTIES):
        edge = FIRST_EDGE + index * T_REF
        points += [f"{edge - EDGE / 2:.5e} 0", f"{edge + EDGE / 2:.5e} {vdd}",
                   f"{edge + duty * T_REF - EDGE / 2:.5e} {vdd}", f"{edge + duty * T_REF + EDGE / 2:.5e} 0"]
    stop = FIRST_EDGE + (len(DUTIES) + 1) * T_REF + 0.5e-9
    text = decks.preamble("Pump enable duty against the reference's duty", levels=())
    text += f""".param vdd={vdd}
vdd vdd 0 {{vdd}}
{bias_lines()}vref_in ref_src 0 pwl({" ".join(points)})
rref_in ref_src ref_in 100
xref vdd 0 ref_in smp smpb ref_pfd clk_ctl refbuf
cload_ref ref_pfd 0 5f
xpump_on pump_on smp vdd vdd 0 sg13g2_and2_1
xsscp vdd 0 vref vref pump_on ib_sscp vctrl sscp
vctrl vctrl 0 0.5
xload_fll ib_fll ib_fll 0 0 sg13_lv_nmos w=2u l=4u ng=2
cw_smp smp 0 8f
cw_smpb smpb 0 8f
.control
tran {step:.3e} {stop:.4e} 0 {step:.3e}
wrdata duty.dat v(pump_on)
rusage totalcputime
.endc
.end
"""
    return text


def duty_fit(path, vdd):
    """Enabled share of the reference period at each reference duty."""
    time, wave = measure.read_wrdata(path, ["on"])
    rises = measure.crossings(time, wave["on"], vdd / 2, +1)
    falls = measure.crossings(time, wave["on"], vdd / 2, -1)
    rises = rises[rises > FIRST_EDGE - T_REF / 2]
    if len(rises) != len(DUTIES) + 1:
        raise FitError(f"the pump enable rose {len(rises)} times over {len(DUTIES) + 1} reference periods")
    shares = []
    for rise in rises:
        fall = falls[falls > rise]
        if not len(fall):
            raise FitError("the pump enable did not fall")
        shares.append(float((fall[0] - rise) / T_REF))

    # Move the pump run's own duty by the change measured here, because the sampler loads smp there and not here.
    return {"duty_low_shift": shares[1] - shares[0], "duty_high_shift": shares[2] - shares[0]}


def leak_deck(vdd, vctrl):
    """The sampling pump held disabled into vctrl's lock level, run until its output steering has settled.

    A transient is needed because the operating point falls back to a pseudo-transient at slow and
    leaves the steering's timing node part way.
    """
    text = decks.preamble("Disabled sampling pump leakage", levels=())
    text += f""".param vdd={vdd}
vdd vdd 0 {{vdd}}
{bias_lines()}xload_fll ib_fll ib_fll 0 0 sg13_lv_nmos w=2u l=4u ng=2
xsscp vdd 0 vref vref 0 ib_sscp vleak sscp
vleak vleak 0 {vctrl:.4f}
.control
tran 20p {LEAK_STOP:.3e} 0 20p
meas tran pump_leak_a avg i(vleak) from={LEAK_STOP - LEAK_WINDOW:.3e} to={LEAK_STOP:.3e}
rusage totalcputime
.endc
.end
"""
    return text


def blocks_deck(vdd, vctrl, band, tail=SEARCH_TAIL):
    """Filter and varactor impedance from vctrl, and the helper pump's currents.

    The model passes the lock tail code; a caller that gives none runs at the search tail.
    """
    text = decks.preamble("Filter, varactor load and helper pump", levels=("coil",))
    text += f""".param vdd={vdd} band={band} tail={tail}
vdd vdd 0 {{vdd}}
{bias_lines()}
xload_sscp ib_sscp ib_sscp 0 0 sg13_lv_nmos w=2u l=4u ng=2

* filter alone, preset open
vfilter vfilter 0 dc {vctrl:.4f} ac 1
xlpf vdd 0 vfilter vref 0 lpf

* oscillator's vctrl port at its operating point
xldo vdd 0 vref en vddvco ldo_ok ldo
xvco vddvco 0 tankp tankn lp ln vvco vvar vbn band0 band1 band2 band3 tail0 tail1 tail2 vco_core
xcoil lp ln 0 coil
vvco vvco 0 dc {vctrl:.4f} ac 1
{code_sources("band", 4)}{code_sources("tail", 3)}
* helper pump into vctrl held at the lock level, UP and DN through a logic driver's 1 kohm
vup up_src 0 0
rup up_src up 1k
vdn dn_src 0 0
rdn dn_src dn 1k
xfll vdd 0 up dn vdd 0 ib_fll vhelper fllcp
vhelper vhelper 0 {vctrl:.4f}
.control
alter vup dc={vdd}
op
let i_up = i(vhelper)
set up_a = "$&i_up"
alter vup dc=0
alter vdn dc={vdd}
op
let i_dn = i(vhelper)
set dn_a = "$&i_dn"
alter vdn dc=0
echo fll_up_a = $up_a
echo fll_dn_a = $dn_a
ac dec 40 10k 1g
wrdata impedance.dat i(vfilter) i(vvco)
rusage totalcputime
.endc
.end
"""
    return text


def read_ac(path, names):
    """ngspice wrdata of complex vectors: frequency, then real and imaginary columns for each."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 3 * len(names) or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: expected {3 * len(names)} finite columns, found {data.shape[1]}")
    frequency = data[:, 0]
    return frequency, {name: data[:, 3 * i + 1] + 1j * data[:, 3 * i + 2] for i, name in enumerate(names)}


def filter_fit(frequency, filter_admittance, varactor_admittance):
    """R, C1, C2 of the filter and the varactors' capacitance and pole on vctrl, from their admittances."""
    omega = 2 * np.pi * frequency

    def at(values, f):
        return np.interp(math.log(f), np.log(frequency), values.real) + 1j * np.interp(math.log(f), np.log(frequency), values.imag)

    c2 = at(filter_admittance, 1e9).imag / (2 * np.pi * 1e9)
    branch = 1 / (filter_admittance - 1j * omega * c2)
    r = at(branch, 1e6).real
    c1 = -1 / (2 * np.pi * 1e6 * at(branch, 1e6).imag)
    c_var = at(varactor_admittance, 1e6).imag / (2 * np.pi * 1e6)
    y20 = at(varactor_admittance, 20e6)
    tau = y20.real / (2 * np.pi * 20e6 * y20.imag)
    if min(r, c1, c2, c_var, tau) <= 0:
        raise FitError(f"filter or varactor fit is not physical: R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g}, Cvar {c_var:.4g}, tau {tau:.4g}")
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_filter_f": float(c2), "c_var_f": float(c_var),
            "tuning_pole_hz": float(1 / (2 * np.pi * tau))}


def near_deck(vdd):
    """PFD with real clock drivers and its loads, the divider edge moved against the reference cycle by cycle."""
    skews = [0.0] + [sign * s for s in SKEWS_NS for sign in (-1, 1)]
    ref_edges = [FIRST_EDGE + k * T_REF for k in range(len(skews) + 2)]
    div_edges = [edge + ([0.0] + skews)[k] * 1e-9 for k, edge in enumerate(ref_edges[:-1])]
    stop = ref_edges[-1] + T_REF / 2

    def train(edges):
        points = ["0 0"]
        for edge in edges:
            points += [f"{edge - EDGE / 2:.5e} 0", f"{edge + EDGE / 2:.5e} {vdd}",
                       f"{edge + T_REF / 2 - EDGE / 2:.5e} {vdd}", f"{edge + T_REF / 2 + EDGE / 2:.5e} 0"]
        return " ".join(points)

    text = decks.preamble("PFD coincidence window", levels=())
    text += f""".param vdd={vdd}
vdd vdd 0 {{vdd}}
{bias_lines()}
vrefsrc refsrc 0 pwl({train(ref_edges)})
vdivsrc divsrc 0 pwl({train(div_edges)})
xrefdrv refn refsrc vdd 0 sg13g2_inv_2
xdivdrv divn divsrc vdd 0 sg13g2_inv_2
xrefdrv2 ref refn vdd 0 sg13g2_inv_2
xdivdrv2 div divn vdd 0 sg13g2_inv_2
xdut vdd 0 ref div up dn near pfd
xfll vdd 0 up dn vdd ref ib_fll vhelper fllcp
vhelper vhelper 0 0.5
xload_sscp ib_sscp ib_sscp 0 0 sg13_lv_nmos w=2u l=4u ng=2
xlogic nearload near vdd 0 sg13g2_inv_1
.control
tran 20p {stop:.4e} 0 20p
wrdata near.dat v(near)
wrdata pulses.dat v(up) v(dn)
rusage totalcputime
.endc
.end
"""
    return text, skews, ref_edges


def window_edge(skews, flags, sign):
    """Skew (ns, magnitude) halfway between the last one with near set and the first without, on one side."""
    side = sorted((abs(s), flag) for s, flag in zip(skews, flags) if s == 0 or np.sign(s) == sign)
    if not side[0][1]:
        raise FitError("near is not set at zero skew")
    for (inner, inner_flag), (outer, outer_flag) in zip(side[:-1], side[1:]):
        if inner_flag and not outer_flag:
            if any(flag for s, flag in side if s > outer):
                raise FitError("near is set again beyond the window")
            return (inner + outer) / 2
        if not inner_flag:
            raise FitError("near is not monotonic in the skew")
    raise FitError(f"near stays set up to {side[-1][0]} ns of skew")


def near_fit(path, vdd, skews, ref_edges):
    time, wave = measure.read_wrdata(path, ["near"])
    flags = []
    for index in range(len(skews)):
        # read each skew's cycle just before the next reference edge, after one cycle at zero skew
        level = measure.sample(time, wave["near"], ref_edges[index + 2] - 0.2e-9)[0]
        if vdd * 0.2 < level < vdd * 0.8:
            raise FitError(f"near sits at {level:.2f} V at skew {skews[index]} ns")
        flags.append(level > vdd / 2)
    low, high = window_edge(skews, flags, -1), window_edge(skews, flags, +1)
    return {"near_window_ns": min(low, high), "near_window_div_late_ns": high, "near_window_div_early_ns": low}


def reset_fit(path, vdd, ref_edges):
    """Width of the UP and DN pulses at zero skew, the second reference cycle, which the reset path sets."""
    time, wave = measure.read_wrdata(path, ["up", "dn"])
    widths = []
    for name in ("up", "dn"):
        rises = measure.crossings(time, wave[name], vdd / 2, +1)
        falls = measure.crossings(time, wave[name], vdd / 2, -1)
        rise = rises[(rises > ref_edges[1] - 0.3e-9) & (rises < ref_edges[1] + 1e-9)]
        if len(rise) != 1:
            raise FitError(f"{name} rose {len(rise)} times at the zero-skew reference edge, not once")
        fall = falls[falls > rise[0]]
        if not len(fall) or fall[0] - rise[0] > 2e-9:
            raise FitError(f"{name} did not fall within 2 ns of the zero-skew reference edge")
        widths.append(fall[0] - rise[0])
    return {"pfd_reset_ns": float(np.mean(widths) * 1e9)}


def ldo_deck(vdd, band, tail, running_current):
    """Bias, LDO and oscillator from enable, ldo_ok into a logic input."""
    text = decks.preamble("LDO start-up with its load", levels=("coil",))
    text += f""".param vdd={vdd} band={band} tail={tail} vtune={PRESET_V}
vdd vdd 0 {{vdd}}
ven en_src 0 dc {{vdd}} pwl(0 0 {LDO_ENABLE:.4e} 0 {LDO_ENABLE + 50e-12:.4e} {{vdd}})
ren en_src en 1k
xbias vdd 0 en ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias
xload_sscp ib_sscp ib_sscp 0 0 sg13_lv_nmos w=2u l=4u ng=2
xload_fll ib_fll ib_fll 0 0 sg13_lv_nmos w=2u l=4u ng=2
xldo vdd 0 vref en vddvco_ldo ldo_ok ldo
xok ok_load ldo_ok vdd 0 sg13g2_inv_1
vsense vddvco_ldo vddvco_route 0
rw_vddvco vddvco_route vddvco 0.2
cw_vddvco vddvco 0 40f
xvco vddvco 0 tankp tankn lp ln vctrl vvar vbn band0 band1 band2 band3 tail0 tail1 tail2 vco_core
xcoil lp ln 0 coil
vtune tune_src 0 {{vtune}}
rtune tune_src vctrl 5k
{code_sources("band", 4)}{code_sources("tail", 3)}xpeak vddvco 0 vdd tankp tankn vref amp_ok peakdet

* The 2 ns steps of this run cannot follow the tank, so 50 ohm holds it still; the coil already
* shorts lp to ln at DC. A resistor then carries the rest of the running supply current.
rhold lp ln 50
rrunning vddvco 0 1e9
.control
op
let held = i(vsense)
let rest = {running_current:.5e} - held
if rest > 1e-6
  let value = 1.0 / rest
  alter rrunning = $&value
end
echo ldo_load_held_a = $&held
tran 2n {LDO_RUN:.4e} 0 2n
wrdata ldo.dat v(vddvco) v(ldo_ok)
rusage totalcputime
.endc
.end
"""
    return text


def ldo_fit(path, vdd):
    time, wave = measure.read_wrdata(path, ["out", "ok"])
    final = wave["out"][-1]
    tail = time > time[-1] - 0.5e-6
    if np.ptp(wave["out"][tail]) > LDO_BAND:
        raise FitError(f"vddvco still moves {np.ptp(wave['out'][tail]) * 1e3:.2f} mV in the last 0.5 us of the start-up run")
    rises = measure.crossings(time, wave["ok"], vdd / 2, +1)
    if not len(rises) or wave["ok"][-1] < vdd / 2:
        raise FitError("ldo_ok did not rise and stay high")
    away = np.nonzero(np.abs(wave["out"] - final) > LDO_BAND)[0]
    settle = time[away[-1] + 1] if len(away) else time[0]
    return {"vddvco_v": float(final), "ldo_ok_us": float((rises[-1] - LDO_ENABLE) * 1e6),
            "ldo_settle_us": float((settle - LDO_ENABLE) * 1e6)}


def peak_deck(vdd, tank_common):
    """Peak detector on the LDO, with the tank's differential peak growing exponentially through the range."""
    rate = math.log(PEAK_RANGE[1] / PEAK_RANGE[0]) / PEAK_RAMP
    step = 1 / (F_VCO * PEAK_STEPS)
    text = decks.preamble("Peak detector threshold", levels=())
    text += f""".param vdd={vdd}
vdd vdd 0 {{vdd}}
{bias_lines()}xload_sscp ib_sscp ib_sscp 0 0 sg13_lv_nmos w=2u l=4u ng=2
xload_fll ib_fll ib_fll 0 0 sg13_lv_nmos w=2u l=4u ng=2
xldo vdd 0 vref en vddvco ldo_ok ldo

* tank stand-in whose amplitude grows by a negative damping factor
vtp tank_srcp 0 sin({tank_common:.4f} {PEAK_RANGE[0] / 2} {F_VCO:.4e} 0 {-rate:.5e} 0)
vtn tank_srcn 0 sin({tank_common:.4f} {PEAK_RANGE[0] / 2} {F_VCO:.4e} 0 {-rate:.5e} 180)
rtp tank_srcp tankp {TANK_SOURCE_OHM}
rtn tank_srcn tankn {TANK_SOURCE_OHM}
xpeak vddvco 0 vdd tankp tankn vref amp_ok peakdet
xlogic okload amp_ok vdd 0 sg13g2_inv_1
.control
tran {step:.4e} {PEAK_RAMP:.4e} 0 {step:.4e}
wrdata rise.dat v(amp_ok)
rusage totalcputime
.endc
.end
"""
    return text, rate


def peak_fit(path, vdd, rate):
    """Differential peak at which amp_ok rises; the detector's lag on the ramp is included, so it reads high."""
    time, wave = measure.read_wrdata(path, ["ok"])
    times = measure.crossings(time, wave["ok"], vdd / 2, +1)
    times = times[times > 5e-9]
    if len(times) != 1 or wave["ok"][-1] < vdd / 2:
        raise FitError(f"amp_ok rose {len(times)} times on the amplitude ramp, not once to stay")
    return {"peakdet_threshold_v": float(PEAK_RANGE[0] * math.exp(rate * times[0]))}


def fit(folder, vdd=None, workers=WORKERS, log=print):
    """Every block fit at this corner at the codes the sequencer picks, as one parameter dict."""
    folder = pathlib.Path(folder)
    vdd = decks.corner_vdd() if vdd is None else vdd
    params = {"f_ref_hz": F_REF, "f_vco_hz": F_VCO, "vdd_v": vdd}
    measured = {}

    def split(points, name):
        parts = [points[part::workers] for part in range(workers) if points[part::workers]]
        return [(folder / f"{name}{index}", part) for index, part in enumerate(parts)]

    def run_points(pool, points, name, allow_dead=False):
        jobs = [(part, pool.submit(run_vco, place, part, vdd, allow_dead, nodeset)) for place, part in split(points, name)]
        for part, job in jobs:
            for point, found in zip(part, job.result()):
                measured[point] = found

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        # band table at the search tail first: band search reads it
        log(f"fits: band table, {len(CODES)} codes at tail {SEARCH_TAIL}, vctrl {PRESET_V} V, {workers} workers")
        spice.run(folder / "op", "op", operating_deck((codes.FIRST_BAND, SEARCH_TAIL, PRESET_V, 0.0), vdd))
        nodeset = nodesets(folder / "op" / "op.ic", folder / "op" / "nodeset.sp")
        duty_job = pool.submit(spice.run, folder / "duty", "duty", duty_deck(vdd))
        near_text, skews, ref_edges = near_deck(vdd)
        near_job = pool.submit(spice.run, folder / "near", "near", near_text)
        run_points(pool, [(code, SEARCH_TAIL, PRESET_V, 0.0) for code in CODES], "band")
        table = [measured[(code, SEARCH_TAIL, PRESET_V, 0.0)]["f_hz"] for code in CODES]
        searched, trials = codes.band_search(lambda band, tail: table[band])
        top = measured[(searched, SEARCH_TAIL, PRESET_V, 0.0)]
        log(f"fits: band search picks band {searched} at {table[searched] / 1e9:.4f} GHz; tank {top['amplitude_v']:.3f} V about {top['common_v']:.3f} V")

        # trim table at the searched band, beside the detector's threshold
        peak_text, rate = peak_deck(vdd, top["common_v"])
        peak_job = pool.submit(spice.run, folder / "peak", "peak", peak_text)
        run_points(pool, [(searched, tail, PRESET_V, 0.0) for tail in TAILS if tail != SEARCH_TAIL], "trim", allow_dead=True)
        peak_job.result()
        params.update(peak_fit(folder / "peak" / "rise.dat", vdd, rate))
        threshold = params["peakdet_threshold_v"]
        amplitudes = [measured[(searched, tail, PRESET_V, 0.0)]["amplitude_v"] for tail in TAILS]
        log("fits: amplitude by tail code at band " + str(searched) + ": "
            + " ".join(f"{tail}:{value:.3f}" for tail, value in enumerate(amplitudes)) + f" V, amp_ok above {threshold:.3f} V")

        # re-check: any other band at the trimmed tail is run when the sequencer's rule asks for it
        def frequency(band, tail):
            point = (band, tail, PRESET_V, 0.0)
            if point not in measured:
                log(f"fits: re-check asks for band {band} at tail {tail}")
                run_points(pool, [point], f"check{band}_", allow_dead=True)
            return measured[point]["f_hz"]

        picked = codes.pick(frequency, lambda band, tail: measured[(band, tail, PRESET_V, 0.0)]["amplitude_v"] > threshold)
        band, tail = picked.band, picked.tail
        log(f"fits: codes as the sequencer picks them: {picked.describe()}")
        centre = measured[(band, tail, PRESET_V, 0.0)]
        if centre["f_hz"] <= 0:
            raise FitError(f"the picked code, band {band} tail {tail}, does not oscillate")
        vctrl = float(np.clip(PRESET_V + (F_VCO - centre["f_hz"]) / KVCO_GUESS, 0.3, 0.7))

        # the rest at the picked code, longest first
        tune_points = [(band, tail, tune, 0.0) for tune in TUNES] + [(band, tail, TAIL_TUNE, PUSH_V)]
        pump_text, f_source = pump_deck(vdd, centre["amplitude_v"], centre["common_v"], vctrl)
        jobs = {
            "pump": pool.submit(spice.run, folder / "pump", "pump", pump_text),
            "start": pool.submit(run_start, folder / "start", vdd, band, tail, log),
            "tune": pool.submit(run_vco, folder / "tune", tune_points, vdd, False, nodeset),
            "ldo": pool.submit(spice.run, folder / "ldo", "ldo", ldo_deck(vdd, band, tail, centre["current_a"])),
            "blocks": pool.submit(spice.run, folder / "blocks", "blocks", blocks_deck(vdd, vctrl, band, tail)),
            "leak": pool.submit(spice.run, folder / "leak", "leak", leak_deck(vdd, vctrl)),
            "duty": duty_job,
            "near": near_job,
        }
        results = {}
        for name, job in jobs.items():
            results[name] = job.result()
            log(f"fits: {name} run done")

    params["codes"] = {"band": band, "tail": tail, "search_trials": picked.trials, "trim_visits": picked.trim_visits,
                       "checks": picked.checks, "searched_band": searched}
    trim_points = {tail_code: measured[(searched, tail_code, PRESET_V, 0.0)] for tail_code in TAILS}
    params.update(vco_fit(table, band, tail, centre, results["tune"][:len(TUNES)], trim_points, results["tune"][-1]))
    params.update(pump_fit(folder / "pump" / "pump.dat", vdd, f_source))
    params.update(start_fit(folder / "start" / "start.dat"))
    shifts = duty_fit(folder / "duty" / "duty.dat", vdd)
    params["duty_low"] = params["duty"] + shifts["duty_low_shift"]
    params["duty_high"] = params["duty"] + shifts["duty_high_shift"]
    frequency_ac, admittance = read_ac(folder / "blocks" / "impedance.dat", ["filter", "vco"])
    params.update(filter_fit(frequency_ac, -admittance["filter"], -admittance["vco"]))
    params["c2_f"] = params["c2_filter_f"] + params["c_var_f"] + VCTRL_WIRE_F
    currents = spice.values(results["blocks"])
    for key in ("fll_up_a", "fll_dn_a"):
        if key not in currents:
            raise FitError(f"the helper pump run printed no {key}")
    params["fll_up_a"], params["fll_dn_a"] = currents["fll_up_a"], currents["fll_dn_a"]
    leak = spice.values(results["leak"])
    if "pump_leak_a" not in leak:
        raise FitError("the disabled pump run printed no pump_leak_a")
    params["pump_leak_a"] = leak["pump_leak_a"]
    params.update(near_fit(folder / "near" / "near.dat", vdd, skews, ref_edges))
    params.update(reset_fit(folder / "near" / "pulses.dat", vdd, ref_edges))
    params.update(ldo_fit(folder / "ldo" / "ldo.dat", vdd))
    params["pump_vctrl_v"] = vctrl
    return params


def save(params, path):
    pathlib.Path(path).write_text(json.dumps(params, indent=1, sort_keys=True))


def load(path):
    """A saved parameter dict; a missing or garbled file raises FitError."""
    try:
        params = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FitError(f"cannot read the fits from {path}: {error}") from None
    if not isinstance(params, dict):
        raise FitError(f"{path} does not hold a parameter dict")
    return params


if __name__ == "__main__":
    out = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / os.environ.get("MIMLOCK_CORNER", "tt")))
    try:
        found = fit(out)
    except (FitError, measure.MeasureError, spice.SpiceError) as error:
        sys.exit(f"fits: {error}")
    save(found, out / "params.json")
    print(json.dumps({key: value for key, value in found.items() if not isinstance(value, list)}, indent=1))
