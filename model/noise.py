"""Noise budget of the sub-sampling loop"""

import math
import os
import pathlib
import re
import sys
import warnings
from concurrent import futures

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "noise"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import decks  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

BAND = (1e4, 1e8)
SOURCES = ("vco", "ldo", "vbn", "pgate", "bias", "filter", "pump", "hold", "refbuf", "reference")
NOTE = "estimate from device noise (.noise and the oscillator's ISF), not a periodic noise analysis"

# Reference source phase noise at 200 MHz, a datasheet condition: -130 dBc/Hz at 10 kHz,
# falling 10 dB a decade to a floor of -150 dBc/Hz from 1 MHz.
REFERENCE_DBC = ((1e4, -130.0), (1e6, -150.0))

# Kicks: 20 phases, four cycles apart so the amplitude settles between them.
KICKS, SPACING, KICK_C = 20, 4, 10e-15
START, STEPS = 1.5e-9, 30
PUSH_V, PUSH_STOP = 0.01, 4.5e-9
VBN_V, PGATE_A = 0.005, 1e-6
CYCLE_POINTS = 8
FINE = 96
PROBE_OHM = 1.0
WHITE_HZ = 1e9
WIDEST_GAP = math.radians(100)
TAIL_CODE = 4
PRESET_V = 0.5
FREQUENCIES = np.logspace(3, 8, 101)


class NoiseError(Exception):
    pass


# spectra and integrals

def read_spectrum(path):
    """Frequency and density (unit per rtHz) from a wrdata file of onoise_spectrum."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 5:
        raise NoiseError(f"{path}: expected two columns and five rows or more, found {data.shape}")
    f, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(f > 0) and np.all(density >= 0)):
        raise NoiseError(f"{path}: holds a value that is not a positive number")
    if np.any(np.diff(f) <= 0):
        raise NoiseError(f"{path}: frequency does not increase")
    if not np.any(density > 0):
        raise NoiseError(f"{path}: the spectrum is zero everywhere")
    return f, density


def resample(f, density, at):
    """Density at new frequencies, interpolated on log scales; outside the run raises."""
    at = np.asarray(at, dtype=float)
    if at.min() < f[0] * 0.999 or at.max() > f[-1] * 1.001:
        raise NoiseError(f"needs {at.min():.3g}-{at.max():.3g} Hz, the run covers {f[0]:.3g}-{f[-1]:.3g} Hz")
    floor = 1e-300
    return np.exp(np.interp(np.log(at), np.log(f), np.log(np.maximum(density, floor))))


def integrate(f, psd, low, high):
    """Integral of a power density over low..high Hz, the density interpolated log-log."""
    if not low < high:
        raise NoiseError("the band is empty")
    grid = np.logspace(math.log10(low), math.log10(high), 2001)
    return np.trapezoid(resample(f, np.sqrt(psd), grid) ** 2, grid)


def jitter_ps(f, phase_psd, f_vco, band=BAND):
    """Rms jitter in ps from a one-sided phase density (rad^2/Hz) at the VCO output."""
    return math.sqrt(integrate(f, phase_psd, *band)) / (2 * math.pi * f_vco) * 1e12


def band_rms(f, density, low=1e6, high=20e6):
    """Rms density over a band: the square root of the mean power density."""
    return math.sqrt(integrate(f, density ** 2, low, high) / (high - low))


def reference_psd(f):
    """One-sided phase density of the reference (rad^2/Hz at 200 MHz) from the assumed L(f)."""
    (f1, l1), (f2, l2) = REFERENCE_DBC
    slope = (l2 - l1) / math.log10(f2 / f1)
    level = np.clip(l1 + slope * np.log10(np.asarray(f) / f1), l2, l1)
    return 2 * 10 ** (level / 10)


# loop transfer functions

def loop_gain(params, f, open_loop):
    """Open-loop gain on the grid, checked for a locking loop: large and negative at the lowest
    frequency, as a type-2 loop's is in the 1 + L convention. A dead or inverted pump raises."""
    gain = np.asarray(open_loop(params, f), dtype=complex)
    if gain.shape != np.shape(f) or not np.all(np.isfinite(gain)):
        raise NoiseError("the open-loop gain is not a finite array on the grid")
    if abs(gain[0]) < 10:
        raise NoiseError(f"the loop has no gain: |L| = {abs(gain[0]):.3g} at {f[0]:.3g} Hz")
    if gain[0].real >= 0:
        raise NoiseError(f"the loop is inverted: L = {gain[0]:.3g} at {f[0]:.3g} Hz")
    return gain


def closed_loop(open_gain):
    """Input to VCO phase, L/(1+L), and the VCO's own phase to output, 1/(1+L)."""
    open_gain = np.asarray(open_gain, dtype=complex)
    return open_gain / (1 + open_gain), 1 / (1 + open_gain)


def filter_path(params, f):
    """vctrl per pump current, filter impedance times the tuning pole, in V/A."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    r, c1, c2 = params["r_ohm"], params["c1_f"], params["c2_f"]
    impedance = (1 + s * r * c1) / (s * (c1 + c2) + s * s * r * c1 * c2)
    return impedance / (1 + s / (2 * np.pi * params["tuning_pole_hz"]))


def contributions(params, f, open_gain, spectra):
    """Each source's one-sided phase density at the VCO output (rad^2/Hz).

    spectra holds, on the grid f: vco (free-running phase density), ldo, vbn, pgate, bias and filter
    (V^2/Hz at vddvco, the NMOS gate, across the PMOS source and gate, at vvar and at vctrl), pump (A^2/Hz into vctrl, gating included), and the sampled sources
    hold and refbuf as input phase densities in VCO radians, and reference in reference radians.
    """
    f = np.asarray(f, dtype=float)
    low, high = closed_loop(open_gain)
    tracked, rejected = np.abs(low) ** 2, np.abs(high) ** 2
    ratio = params["f_vco_hz"] / params["f_ref_hz"]
    frequency_to_phase = 1 / f ** 2
    kvco = params["kvco_hz_v"]
    tuning = np.abs(filter_path(params, f) * kvco / f) ** 2
    out = {
        "vco": spectra["vco"] * rejected,
        "ldo": params["pushing_hz_v"] ** 2 * spectra["ldo"] * frequency_to_phase * rejected,
        "vbn": params["vbn_gain_hz_v"] ** 2 * spectra["vbn"] * frequency_to_phase * rejected,
        "pgate": params["pgate_gain_hz_v"] ** 2 * spectra["pgate"] * frequency_to_phase * rejected,
        "bias": kvco ** 2 * spectra["bias"] * frequency_to_phase * rejected,
        "filter": kvco ** 2 * spectra["filter"] * frequency_to_phase * rejected,
        "pump": spectra["pump"] * tuning * rejected,
        "hold": spectra["hold"] * tracked,
        "refbuf": spectra["refbuf"] * tracked,
        "reference": ratio ** 2 * spectra["reference"] * tracked,
    }
    return out


# the oscillator's sensitivity and phase noise

def kick_times(edges, kicks=KICKS, spacing=SPACING, start=START):
    """Kick centres from the free-running run's rising edges: the k-th kick lands (k + 1/2)/kicks of a
    cycle into a cycle spacing*k cycles after start. Placing them on the run's own edges keeps them spread
    while the regulator still moves the frequency."""
    edges = np.asarray(edges, dtype=float)
    first = np.searchsorted(edges, start)
    cycles = first + spacing * np.arange(kicks)
    if cycles[-1] + spacing >= len(edges):
        raise NoiseError(f"the free-running run has {len(edges)} edges, too few for {kicks} kicks")
    return edges[cycles] + (np.arange(kicks) + 0.5) / kicks * (edges[cycles + 1] - edges[cycles])


def run_length(f_vco, kicks=KICKS, spacing=SPACING, start=START):
    """Length of the free-running and kicked runs, with 5 % to spare for a slow oscillator."""
    return start + (kicks + 2) * spacing / f_vco * 1.05


def kick_source(times, charge, width=2e-12):
    """PWL points for triangular current pulses of the given charge."""
    peak = 2 * charge / width
    points = ["0 0"]
    for centre in times:
        points += [f"{centre - width / 2:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + width / 2:.6e} 0"]
    return " ".join(points)


def sensitivity(edges_plus, edges_minus, times, charge, f_vco):
    """Phase per injected charge (rad/C) and the kick's phase (rad), from rising edges of runs kicked
    with +charge and -charge into lp (out of ln). A kick that advances the phase moves edges earlier."""
    count = min(len(edges_plus), len(edges_minus))
    if count < 10:
        raise NoiseError("too few oscillator edges in the kicked runs")
    plus, minus = np.asarray(edges_plus[:count]), np.asarray(edges_minus[:count])
    if np.max(np.abs(plus - minus)) > 0.25 / f_vco:
        raise NoiseError("the kicked runs drift apart by more than a quarter cycle")
    middle = (plus + minus) / 2
    difference = plus - minus
    gains, phases = [], []
    bounds = list(times[1:]) + [None]
    for centre, following in zip(times, bounds):
        before = np.nonzero(middle < centre)[0]
        if not len(before) or before[-1] + 1 >= count:
            raise NoiseError(f"no edge on both sides of the kick at {centre:.4g} s")
        first = before[-1]
        last = np.nonzero(middle < following)[0][-1] if following is not None else count - 1
        if last - first < 3:
            raise NoiseError(f"the kick at {centre:.4g} s has too few cycles after it")
        period = middle[first + 1] - middle[first]
        phases.append(2 * math.pi * (centre - middle[first]) / period)
        shift = (difference[last] - difference[first]) / 2
        gains.append(-2 * math.pi * f_vco * shift / charge)
    return np.array(gains), np.array(phases)


def widest_gap(phases):
    """Largest stretch of the cycle (rad) with no kick in it."""
    ordered = np.sort(np.mod(phases, 2 * math.pi))
    return float(np.max(np.diff(np.append(ordered, ordered[0] + 2 * math.pi))))


def fourier_fit(phases, values, order=4):
    """Least-squares Fourier series through samples at phases; returns a function of phase."""
    order = min(order, (len(phases) - 1) // 2)

    def basis(theta):
        theta = np.atleast_1d(theta)
        columns = [np.ones_like(theta)]
        for n in range(1, order + 1):
            columns += [np.cos(n * theta), np.sin(n * theta)]
        return np.stack(columns, axis=1)

    coefficients = np.linalg.lstsq(basis(np.asarray(phases)), np.asarray(values), rcond=None)[0]
    return lambda theta: basis(theta) @ coefficients


def periodic(samples, points):
    """Samples at equal steps of one cycle (first axis), interpolated linearly to more points."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    position = np.arange(points) * count / points
    below = np.floor(position).astype(int)
    weight = (position - below).reshape((-1,) + (1,) * (samples.ndim - 1))
    return (1 - weight) * samples[below % count] + weight * samples[(below + 1) % count]


def oscillator_psd(f, gain, white, flicker):
    """One-sided phase density (rad^2/Hz) of the free-running oscillator by the ISF.

    gain: phase per charge (rad/C) at N phases of the cycle; white: the differential tank current's
    density (A^2/Hz) at those phases near the carrier; flicker: the same at each offset f, one row a
    phase, white part removed. White noise folds through the ISF's rms, flicker through its mean.
    """
    f = np.asarray(f, dtype=float)
    omega = 2 * math.pi * f
    folded = np.mean(gain ** 2 * white)
    upconverted = np.mean(gain[:, None] * np.sqrt(flicker), axis=0) ** 2
    return (folded + upconverted) / omega ** 2


# decks

def fill(template, **values):
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@\w+@", text)
    if left:
        raise NoiseError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def preamble(title):
    return decks.preamble(title, levels=("coil",))


def codes(code, vdd, tail=TAIL_CODE):
    return decks.bits("band", code, 4, vdd) + "\n" + decks.bits("tail", tail, 3, vdd)


def isf_deck(name, code, vdd, f_vco, times=None, charge=0.0, push=0.0, stop=None, vctrl=PRESET_V, tail=TAIL_CODE,
             vbn_step=0.0, pgate_current=0.0):
    """Oscillator run with kicks of the given charge at the given times (none for a free run), its supply,
    vbn or PMOS gate line stepped for the gain runs."""
    kicks = kick_source(times, charge) if times is not None and charge else "0 0 1n 0"
    step = 1 / (f_vco * STEPS)
    stop = run_length(f_vco) if stop is None else stop
    return preamble("Oscillator kicked for its impulse sensitivity") + fill(
        "isf.sp", vdd=vdd, push=push, codes=codes(code, vdd, tail), kicks=kicks, vctrl=f"{vctrl:.4f}",
        step=f"{step:.4e}", stop=f"{stop:.4e}", name=name, vbnstep=vbn_step, pgate=pgate_current)


def varactor_nodes(netlist):
    """Gate and channel nodes of the first two varactors in vco_core, and how many there are."""
    body = re.search(r"(?ims)^\.subckt\s+vco_core\b(.*?)^\.ends", netlist)
    if not body:
        raise NoiseError("the netlist has no vco_core")
    lines = [line.split() for line in body.group(1).splitlines() if line.strip() and not line.startswith("*")]
    slices = [words for words in lines if re.search(r"\brfmode\s*=\s*1\b", " ".join(words))]
    if len(slices) < 2:
        raise NoiseError(f"vco_core has {len(slices)} rfmode=1 varactors, too few to tell their own noise from vvar's")

    # pair two slices whose gates are biased from the same net, so that the net's noise cancels
    bias = {}
    for words in lines:
        if words[0].lower().startswith("xr") and len(words) > 2:
            bias.setdefault(words[1], words[2])
    for first in range(len(slices)):
        for second in range(first + 1, len(slices)):
            gate_a, gate_b = slices[first][2], slices[second][2]
            if gate_a in bias and bias[gate_a] == bias.get(gate_b):
                return (gate_a, gate_b), (slices[first][1], slices[second][1]), len(slices)
    raise NoiseError("no two varactor gates of vco_core share a bias net")


def analysis(name, output, start, stop, per_decade=10):
    return (f"noise {output} vdd dec {per_decade} {start} {stop}\n"
            f"setplot previous\nwrdata {name}.dat onoise_spectrum\nsetplot const")


def block_decks(code, vdd, bias, points, varactor, tail=TAIL_CODE):
    """(name, deck) pairs: the regulator, the pump and samplers, the filter and coil, and one oscillator
    copy for each point of the cycle. Small separate decks keep each .noise matrix small."""
    gate, channel = varactor[:2]
    values = {"vdd": vdd, "vctrl": f"{bias['vctrl']:.4f}", "vtank": f"{bias['vtank']:.4f}",
              "vddcore": f"{bias['vddcore']:.5f}", "vvar": f"{bias['vvar']:.5f}", "codes": codes(code, vdd, tail)}
    jobs = [
        ("ldo", "ldo.sp", [analysis("ldo", "v(vddvco)", "1k", "1g"), analysis("vvar", "v(vvar)", "1k", "1g"),
                           analysis("vbn", "v(ngate_mean)", "1k", "1g"), analysis("pgate", "v(vddvco,pgate_mean)", "1k", "1g")]),
        ("pump", "pump.sp", [analysis("pump_on", "v(vctrl,hold)", "1k", "1g"),
                             analysis("pump_off", "v(vctrl_off,hold_off)", "1k", "1g"),
                             analysis("hold", "v(xsspd.holdp,xsspd.holdn)", "1meg", "1t")]),
        ("filter", "filter.sp", [analysis("filter", "v(vctrl)", "1k", "1g"), analysis("coil", "v(coilp,coiln)", "1g", "10g")]),
    ]
    for index, (plus, minus) in enumerate(points):
        lines = [analysis(f"cycle{index}", "v(lp,ln)", "1k", "10g", per_decade=4)]
        if index == 0:
            lines.append(analysis("varactor_gate", f"v(xvco.{gate[0]},xvco.{gate[1]})", "1k", "1g"))
            lines.append(analysis("varactor_channel", f"v(xvco.{channel[0]},xvco.{channel[1]})", "1k", "1g"))
        jobs.append((f"cycle{index}", "cycle.sp", lines, {"plus": f"{plus:.6f}", "minus": f"{minus:.6f}"}))
    out = []
    for job in jobs:
        name, template, lines = job[:3]
        extra = job[3] if len(job) > 3 else {}
        used = {key: value for key, value in values.items() if f"@{key}@" in (DECKS / template).read_text()}
        out.append((name, preamble(f"Noise of the loop blocks: {name}") + fill(template, analyses="\n".join(lines), **used, **extra)))
    return out


def refbuf_deck(vdd):
    return preamble("Reference buffer noise at its sampling edge") + fill(
        "refbuf.sp", vdd=vdd, half=vdd / 2, vbuf=f"{vdd - 0.35:.3f}")


# runs

def vvar_share(netlist):
    """Share of vco_core's varactor slices whose gates take their bias from vvar."""
    body = re.search(r"(?ims)^\.subckt\s+vco_core\b(.*?)^\.ends", netlist)
    if not body:
        raise NoiseError("the netlist has no vco_core")
    lines = [line.split() for line in body.group(1).splitlines() if line.strip() and not line.startswith("*")]
    gates = [words[2] for words in lines if re.search(r"\brfmode\s*=\s*1\b", " ".join(words))]
    if not gates:
        raise NoiseError("vco_core has no rfmode=1 varactor")
    bias = {words[1]: words[2] for words in lines if words[0].lower().startswith("xr") and len(words) > 2}
    return sum(bias.get(gate) == "vvar" for gate in gates) / len(gates)


def run_all(folder, jobs, workers=None):
    """Run (name, deck) pairs, a few ngspice processes at once; MODEL_WORKERS sets how many."""
    if workers is None:
        workers = int(os.environ.get("MODEL_WORKERS", min(3, os.cpu_count() or 1)))
    with futures.ThreadPoolExecutor(max_workers=workers) as pool:
        done = [pool.submit(spice.run, folder, name, deck) for name, deck in jobs]
        for job in done:
            job.result()


def read_run(path):
    time, wave = measure.read_wrdata(path, ["lp", "ln", "vddcore", "vctrl", "vvar", "pgate"])
    return time, wave


def mean_over(time, values, window):
    inside = (time > window[0]) & (time < window[1])
    if not inside.any():
        raise NoiseError("no samples in the window")
    return float(np.mean(values[inside]))


def check_tuning(name, wave, vctrl, tolerance=0.03):
    """Fail a run whose operating point left vctrl away from the level it was held at."""
    level = float(np.mean(wave["vctrl"]))
    if abs(level - vctrl) > tolerance:
        raise NoiseError(f"{name}: vctrl ran at {level:.3f} V, not {vctrl:.3f} V")


def rising_edges(time, wave):
    return measure.crossings(time, wave["lp"] - wave["ln"], 0.0, +1)


def pushing_from(edges_free, edges_push, f_run, window=(START - 0.3e-9, PUSH_STOP - 0.2e-9), step=PUSH_V):
    """Frequency change per volt of the core's supply (Hz/V), from the drift of the pushed run's edges.
    Each free-running edge is paired with the nearest pushed one, because the two runs can start up
    a cycle apart."""
    free, pushed = np.asarray(edges_free, dtype=float), np.asarray(edges_push, dtype=float)
    late = np.nonzero((free > window[0]) & (free < window[1]))[0]
    if len(late) < 10 or len(pushed) < 2:
        raise NoiseError("too few edges to read the pushing")
    after = np.clip(np.searchsorted(pushed, free[late]), 1, len(pushed) - 1)
    nearest = np.where(np.abs(pushed[after] - free[late]) < np.abs(pushed[after - 1] - free[late]), after, after - 1)
    offset = pushed[nearest] - free[late]
    if np.max(np.abs(offset)) > 0.25 / f_run or len(set(nearest)) != len(nearest):
        raise NoiseError("the pushed run's edges do not pair with the free-running run's")
    slope = np.polyfit(late, offset, 1)[0]
    return -slope * f_run ** 2 / step


def refbuf_jitter(folder, vdd):
    """Rms timing noise of the sampling edge: smp's output noise at mid-supply over its edge slope."""
    time, wave = measure.read_wrdata(folder / "edge.dat", ["smp"])
    crossing = measure.crossings(time, wave["smp"], vdd / 2, +1)
    if not len(crossing):
        raise NoiseError("smp has no rising edge in the edge run")
    slope = np.interp(crossing[0], time[1:], np.diff(wave["smp"]) / np.diff(time))
    if slope <= 0:
        raise NoiseError("the sampling edge does not rise")
    f, density = read_spectrum(folder / "refbuf_noise.dat")
    sigma_v = math.sqrt(integrate(f, density ** 2, f[0], f[-1]))
    return sigma_v / slope, slope, sigma_v


def budget(params, folder, open_loop=None, corner_vdd=None):
    """Jitter in ps rms by source and in total (key total), 10 kHz to 100 MHz, with the rms noise
    density over 1-20 MHz of the LDO (ldo_noise_v_rthz), vvar (vvar_noise_v_rthz), the NMOS gate
    (vbn_noise_v_rthz) and the PMOS source-gate level (pgate_noise_v_rthz), and the pushing and
    gains used (pushing_hz_v, vbn_gain_hz_v, pgate_gain_hz_v)."""
    if open_loop is None:
        import loop
        open_loop = loop.open_loop
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner_vdd if corner_vdd is not None else decks.corner_vdd()
    try:
        code = int(params["lock_code"] if "lock_code" in params else params["lock_band"])
        vctrl = float(params.get("vctrl_lock_v", PRESET_V))
        tail = int(params.get("lock_tail", TAIL_CODE))
        pushing = float(params["pushing_hz_v"]) if "pushing_hz_v" in params else None
        f_vco, f_ref = float(params["f_vco_hz"]), float(params["f_ref_hz"])
        kpd, duty = float(params["kpd_v_rad"]), float(params["duty"])
    except (KeyError, TypeError, ValueError) as error:
        raise NoiseError(f"the parameters lack a usable {error}") from None
    f = FREQUENCIES
    open_gain = loop_gain(params, f, open_loop)

    # Take the pushing from the fits where they carry it; otherwise run the core with its supply raised.
    if pushing is not None and not math.isfinite(pushing):
        raise NoiseError(f"the fitted pushing is not a number: {pushing}")
    jobs = [("isf_free", isf_deck("isf_free", code, vdd, f_vco, vctrl=vctrl, tail=tail)), ("refbuf", refbuf_deck(vdd))]
    if pushing is None:
        jobs.append(("isf_push", isf_deck("isf_push", code, vdd, f_vco, push=PUSH_V, stop=PUSH_STOP, vctrl=vctrl, tail=tail)))

    # Take the gains from vbn and from the PMOS gate line from the fits where they carry them;
    # otherwise run the core with vbn raised and with a small current into the PMOS gate line.
    bias_gains = {key: float(params[key]) for key in ("vbn_gain_hz_v", "pgate_gain_hz_v") if key in params}
    if not all(math.isfinite(value) for value in bias_gains.values()):
        raise NoiseError(f"a fitted gain is not a number: {bias_gains}")
    if "vbn_gain_hz_v" not in bias_gains:
        jobs.append(("isf_vbn", isf_deck("isf_vbn", code, vdd, f_vco, stop=PUSH_STOP, vctrl=vctrl, tail=tail, vbn_step=VBN_V)))
    if "pgate_gain_hz_v" not in bias_gains:
        jobs.append(("isf_pgate", isf_deck("isf_pgate", code, vdd, f_vco, stop=PUSH_STOP, vctrl=vctrl, tail=tail, pgate_current=PGATE_A)))
    print(f"noise: free-running oscillator, reference buffer and {len(jobs) - 2} stepped runs", flush=True)
    run_all(folder, jobs)
    time_free, free = read_run(folder / "isf_free.dat")
    check_tuning("isf_free", free, vctrl)
    edges_free = rising_edges(time_free, free)
    running = measure.frequency(edges_free[(edges_free > START - 0.5e-9) & (edges_free < PUSH_STOP)])
    if pushing is None:
        time_push, push = read_run(folder / "isf_push.dat")
        check_tuning("isf_push", push, vctrl)
        pushing = pushing_from(edges_free, rising_edges(time_push, push), running)
        print(f"noise: pushing {pushing / 1e6:.1f} MHz/V from the run with the core's supply {PUSH_V * 1e3:.0f} mV up", flush=True)
    else:
        print(f"noise: pushing {pushing / 1e6:.1f} MHz/V from the fits", flush=True)
    window = (START - 0.3e-9, PUSH_STOP - 0.2e-9)
    if "vbn_gain_hz_v" not in bias_gains:
        time_vbn, stepped = read_run(folder / "isf_vbn.dat")
        check_tuning("isf_vbn", stepped, vctrl)
        bias_gains["vbn_gain_hz_v"] = pushing_from(edges_free, rising_edges(time_vbn, stepped), running, step=VBN_V)
    if "pgate_gain_hz_v" not in bias_gains:
        time_pgate, stepped = read_run(folder / "isf_pgate.dat")
        check_tuning("isf_pgate", stepped, vctrl)
        moved = (mean_over(time_pgate, stepped["vddcore"] - stepped["pgate"], window)
                 - mean_over(time_free, free["vddcore"] - free["pgate"], window))
        if abs(moved) < 1e-4:
            raise NoiseError(f"the PMOS gates moved only {moved * 1e3:.3f} mV in the stepped run")
        bias_gains["pgate_gain_hz_v"] = pushing_from(edges_free, rising_edges(time_pgate, stepped), running, step=moved)
    print(f"noise: frequency gain {bias_gains['vbn_gain_hz_v'] / 1e6:.1f} MHz/V from vbn and "
          f"{bias_gains['pgate_gain_hz_v'] / 1e6:.1f} MHz/V from the PMOS source-gate level", flush=True)
    print(f"noise: code {code} runs at {running / 1e9:.4f} GHz with vctrl {vctrl:.3f} V", flush=True)

    # take bias points from the last cycle before the kicks
    before = np.nonzero(edges_free < START)[0]
    if len(before) < 2:
        raise NoiseError("no whole cycle before the first kick")
    start, stop = edges_free[before[-2]], edges_free[before[-1]]
    cycle = start + (stop - start) * np.arange(CYCLE_POINTS) / CYCLE_POINTS
    points = list(zip(np.interp(cycle, time_free, free["lp"]), np.interp(cycle, time_free, free["ln"])))
    inside = (time_free >= start) & (time_free <= stop)
    bias = {key: float(np.mean(free[key][inside])) for key in ("vddcore", "vctrl", "vvar")}
    bias["vtank"] = float(np.mean((free["lp"][inside] + free["ln"][inside]) / 2))

    # kick on the free-running edges, both ways
    times = kick_times(edges_free)
    print(f"noise: {KICKS} kicks each way, and .noise of the blocks and of the oscillator at "
          f"{CYCLE_POINTS} points of its cycle (vddvco {bias['vddcore']:.4f} V)", flush=True)
    varactor = varactor_nodes(spice.netlist())
    run_all(folder, [(name, isf_deck(name, code, vdd, f_vco, times, sign * KICK_C, vctrl=vctrl, tail=tail))
                     for name, sign in (("isf_plus", +1), ("isf_minus", -1))]
            + block_decks(code, vdd, bias, points, varactor, tail))
    time_plus, plus = read_run(folder / "isf_plus.dat")
    time_minus, minus = read_run(folder / "isf_minus.dat")
    check_tuning("isf_plus", plus, vctrl)
    check_tuning("isf_minus", minus, vctrl)
    gains, phases = sensitivity(rising_edges(time_plus, plus), rising_edges(time_minus, minus),
                                times, KICK_C, running)
    gap = widest_gap(phases)
    print(f"noise: phase per charge {np.min(gains):.3g} to {np.max(gains):.3g} rad/C, "
          f"kicks at {np.degrees(np.min(phases)):.0f} to {np.degrees(np.max(phases)):.0f} degrees, "
          f"widest gap {np.degrees(gap):.0f} degrees", flush=True)
    if gap > WIDEST_GAP:
        raise NoiseError(f"the kicks leave {np.degrees(gap):.0f} degrees of the cycle unsampled")

    # combine the sensitivity with the tank current noise over the cycle
    theta = 2 * np.pi * np.arange(FINE) / FINE
    gain = fourier_fit(phases, gains)(theta)
    white, flicker = [], []
    for index in range(CYCLE_POINTS):
        freq, density = read_spectrum(folder / f"cycle{index}.dat")
        tank = (density / (2 * PROBE_OHM)) ** 2
        white.append(resample(freq, tank, [f_vco])[0])
        flicker.append(np.maximum(resample(freq, tank, f) - resample(freq, tank, [WHITE_HZ])[0], 0))
    freq, density = read_spectrum(folder / "coil.dat")
    white = periodic(np.array(white), FINE) + resample(freq, (density / (2 * PROBE_OHM)) ** 2, [f_vco])[0]
    vco = oscillator_psd(f, gain, white, periodic(np.array(flicker), FINE))

    # Add the varactor slices' own bias noise, each slice a share of K_VCO. The difference of two
    # slices holds twice one slice's own noise and none of the vvar and vctrl noise they share.
    own = 0
    for name in ("varactor_gate", "varactor_channel"):
        freq, density = read_spectrum(folder / f"{name}.dat")
        own = own + resample(freq, density ** 2, f) / 2
    vco = vco + params["kvco_hz_v"] ** 2 * own / varactor[2] / f ** 2

    # put the block spectra on the grid
    spectra = {"vco": vco}
    for name, key in (("ldo", "ldo"), ("vbn", "vbn"), ("pgate", "pgate"), ("vvar", "bias"), ("filter", "filter")):
        freq, density = read_spectrum(folder / f"{name}.dat")
        spectra[key] = resample(freq, density ** 2, f)

    # vvar biases only some of the slices; the others follow vddvco, whose share is in the pushing
    share = vvar_share(spice.netlist())
    spectra["bias"] = spectra["bias"] * share ** 2
    print(f"noise: vvar biases {share:.2f} of the varactor slices", flush=True)
    on_f, on = read_spectrum(folder / "pump_on.dat")
    off_f, off = read_spectrum(folder / "pump_off.dat")
    spectra["pump"] = duty * resample(on_f, (on / PROBE_OHM) ** 2, f) + (1 - duty) * resample(off_f, (off / PROBE_OHM) ** 2, f)
    freq, density = read_spectrum(folder / "hold.dat")
    held = integrate(freq, density ** 2, freq[0], freq[-1])
    spectra["hold"] = np.full_like(f, held / kpd ** 2 / (f_ref / 2))
    sigma_t, edge_slope, sigma_v = refbuf_jitter(folder, vdd)
    spectra["refbuf"] = np.full_like(f, (2 * np.pi * f_vco * sigma_t) ** 2 / (f_ref / 2))
    spectra["reference"] = reference_psd(f)
    freq, density = read_spectrum(folder / "ldo.dat")
    ldo_rms = band_rms(freq, density)
    freq, density = read_spectrum(folder / "vvar.dat")
    vvar_rms = band_rms(freq, density)
    freq, density = read_spectrum(folder / "vbn.dat")
    vbn_rms = band_rms(freq, density)
    freq, density = read_spectrum(folder / "pgate.dat")
    pgate_rms = band_rms(freq, density)
    print(f"noise: held difference {math.sqrt(held) * 1e3:.3f} mV rms, sampling edge {sigma_t * 1e15:.1f} fs rms "
          f"({sigma_v * 1e3:.3f} mV over {edge_slope / 1e9:.2f} V/ns); over 1-20 MHz, LDO {ldo_rms * 1e9:.1f} nV/rtHz "
          f"vvar {vvar_rms * 1e9:.1f}, vbn {vbn_rms * 1e9:.1f} and PMOS source-gate {pgate_rms * 1e9:.1f} nV/rtHz", flush=True)

    # pass each source through the loop and integrate
    loop_params = dict(params, pushing_hz_v=pushing, **bias_gains)
    out = contributions(loop_params, f, open_gain, spectra)
    result = {name: jitter_ps(f, out[name], f_vco) for name in SOURCES}
    total = sum(out.values())
    result["total"] = jitter_ps(f, total, f_vco)
    if not all(math.isfinite(value) for value in result.values()):
        raise NoiseError(f"a jitter term is not a number: {result}")
    write_csv(folder / "phase_noise.csv", f, out, total, spectra["vco"])
    print(report(result), flush=True)
    result["ldo_noise_v_rthz"] = ldo_rms
    result["vvar_noise_v_rthz"] = vvar_rms
    result["vbn_noise_v_rthz"] = vbn_rms
    result["pgate_noise_v_rthz"] = pgate_rms
    result["pushing_hz_v"] = pushing
    result.update(bias_gains)
    return result


def to_dbc(phase_psd):
    return 10 * np.log10(np.maximum(np.asarray(phase_psd) / 2, 1e-300))


def write_csv(path, f, out, total, free_running):
    """L(f) in dBc/Hz by source at the output, the total and the free-running oscillator."""
    columns = [f] + [to_dbc(out[name]) for name in SOURCES] + [to_dbc(total), to_dbc(free_running)]
    header = "f_hz," + ",".join(f"{name}_dbc" for name in SOURCES) + ",total_dbc,vco_free_dbc"
    np.savetxt(path, np.column_stack(columns), delimiter=",", header=f"{NOTE}\n{header}", fmt="%.6g")


def report(result):
    """Lines to print: each source and the total in ps rms."""
    lines = [f"noise budget, 10 kHz to 100 MHz, {NOTE}:"]
    lines += [f"  {name:10s} {result[name]:.3f} ps rms" for name in SOURCES]
    lines += [f"  {'total':10s} {result['total']:.3f} ps rms"]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit("run through benches/noise/bench.py or the model bench")
