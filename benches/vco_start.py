#!/usr/bin/env python3
"""Oscillator start-up bench"""

import concurrent.futures
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

codes = vco.codes

KICK = 0.2e-3
START_TUNE = 0.2
# At slow the slowest code reaches 90 % of its swing 3.5 ns after the kick. Cut to 10 ns, the runs of
# a 12 ns bench at slow still all start, with the same slowest start; cut to 8 ns, four bands are not
# yet steady over the last two 2 ns spans.
RUN = 10e-9
STEPS = 25
RETRY_STEPS = 50
STEADY_SPAN = 2e-9
STEADY_SHARE = 0.05
LEAST_AMPLITUDE = 0.1
RISE_SHARE = 0.9


def start_deck(points, vdd, nodeset, steps=STEPS):
    """One ngspice session that starts the core from a small kick at each (band, tail, vctrl) in turn, on the regulator alone."""
    text = vco.preamble("Oscillator start-up from a small kick")
    text += vco.circuit(vdd, "vtune vctrl_src 0 {vtune}\nrtune vctrl_src vctrl 100\n", hold=False, kick=KICK)
    text += f".include {nodeset}\n.control\n"
    step = decks.steps(steps)
    for index, (band, tail, tune) in enumerate(points):
        text += vco.settings(band, tail, tune, vdd)
        text += f"tran {step:.4e} {RUN:.4e} 0 {step:.4e}\n"
        text += f"wrdata start{index}.dat v(tankp) v(tankn) v(vddvco) v(amp_ok) v(vdd)\ndestroy all\n"
    return text + ".endc\n.end\n"


def envelope(time, diff):
    """Peak of |diff| in each half cycle between zero crossings, with the time of that peak."""
    index = np.nonzero(np.signbit(diff[1:]) != np.signbit(diff[:-1]))[0] + 1
    if len(index) < 2:
        return np.array([]), np.array([])
    times, peaks = [], []
    for first, last in zip(index[:-1], index[1:]):
        where = first + int(np.argmax(np.abs(diff[first:last])))
        times.append(time[where])
        peaks.append(abs(diff[where]))
    return np.array(times), np.array(peaks)


def start_figures(time, diff, supply, flag, vdd, period=1 / decks.F_VCO):
    """(started, steady amplitude, time to 90 % of it, supply dip) of one start-up run.

    A core that stays still or dies counts as not started. A run that is not a waveform raises.
    """
    time, diff, supply, flag = (np.asarray(values, dtype=float) for values in (time, diff, supply, flag))
    if len(time) < 100 or not all(len(values) == len(time) for values in (diff, supply, flag)):
        raise measure.MeasureError("the start-up run holds too few points or unequal vectors")
    if not all(np.all(np.isfinite(values)) for values in (time, diff, supply, flag)) or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("the start-up run holds a value that is not a number or a time that does not increase")
    if time[-1] < 3 * STEADY_SPAN:
        raise measure.MeasureError(f"the run of {time[-1] * 1e9:.2f} ns is too short to judge a steady amplitude")

    # supply dip, averaged over one oscillator period to drop the ripple at twice its frequency
    window = max(1, int(round(period / np.median(np.diff(time)))))
    smooth = np.convolve(supply, np.ones(window) / window, mode="valid")
    dip = supply[0] - smooth.min()

    # steady amplitude and time to reach it
    times, peaks = envelope(time, diff)
    late = times >= time[-1] - STEADY_SPAN
    before = (times >= time[-1] - 2 * STEADY_SPAN) & ~late
    if late.sum() < 4 or before.sum() < 4:
        return False, float(np.abs(diff[-len(diff) // 10:]).max()), float("nan"), dip
    amplitude = float(peaks[late].mean())
    earlier = float(peaks[before].mean())
    ok = float(flag[time >= time[-1] - STEADY_SPAN].min()) > vdd / 2
    steady = amplitude >= LEAST_AMPLITUDE and abs(amplitude - earlier) <= STEADY_SHARE * amplitude
    if not (steady and ok):
        return False, amplitude, float("nan"), dip
    reached = times[peaks >= RISE_SHARE * amplitude]
    return True, amplitude, float(reached[0]), dip


def read_start(path):
    time, wave = measure.read_wrdata(path, ["p", "n", "supply", "ok", "vdd"])
    return start_figures(time, wave["p"] - wave["n"], wave["supply"], wave["ok"], float(wave["vdd"].mean()))


def finished(path, run=RUN):
    """Whether a start run's file holds the whole run: ngspice writes what it has of a run it gives up on."""
    try:
        if not pathlib.Path(path).read_text().strip():
            return False
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError):
        return False
    return bool(data.shape[0] > 1 and np.all(np.isfinite(data)) and data[-1, 0] >= run * (1 - 1e-6))


def run_shares(folder, points, shares, vdd, nodeset):
    """Run each share of the points in one session; the runs of a session that ngspice gave up on are run again one by one with a finer step."""
    def one(job):
        name, share = job
        try:
            spice.run(folder / name, name, start_deck([points[i] for i in share], vdd, nodeset))
            return [(folder / name, local) for local in range(len(share))]
        except spice.SpiceError:
            # An error in a session whose runs all reached the end is no cut-short run, so it stands.
            cut = [local for local in range(len(share)) if not finished(folder / name / f"start{local}.dat")]
            if not cut:
                raise

        # rerun only the runs that did not reach the end
        places = []
        for local, index in enumerate(share):
            if local not in cut:
                places.append((folder / name, local))
                continue
            retry = f"{name}_retry{local}"
            print(f"vco_start: ngspice stopped run {local} of the session {name} early, so it runs again at {RETRY_STEPS} steps a cycle (log {folder / name})", flush=True)
            spice.run(folder / retry, retry, start_deck([points[index]], vdd, nodeset, RETRY_STEPS))
            places.append((folder / retry, 0))
        return places

    with concurrent.futures.ThreadPoolExecutor(max(1, vco.WORKERS)) as pool:
        return list(pool.map(one, [(f"kick{k}", share) for k, share in enumerate(shares)]))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", decks.ROOT / "build" / "vco_start"))
    vdd = decks.corner_vdd()
    devices = vco.core_devices(spice.netlist())
    spice.run(folder / "start", "start", vco.start_deck(vdd))
    nodeset = vco.nodesets(folder / "start" / "start.ic", folder / "start" / "nodeset.sp")

    # codes as the sequencer picks them, from runs with the supply held
    print("vco_start: detector threshold and the sequencer's codes", flush=True)
    runner = vco.Runner(folder, vdd, nodeset, devices)
    (place,) = runner.run([vco.Point(codes.FIRST_BAND, codes.TOP_TAIL, vco.PRESET)], [("threshold", vco.threshold_deck(vdd))])
    limit = vco.threshold(place / "threshold.dat")
    try:
        chosen = codes.pick(runner.frequency_of, lambda band, tail: runner.amplitude_of(band, tail) >= limit)
    except codes.CodeError as error:
        raise measure.MeasureError(f"the sequencer's rules find no codes: {error}") from None
    print(f"vco_start: codes {chosen.describe()}, amp_ok threshold {limit:.3f} V", flush=True)

    # every band at the pick and the code the trim visits below it
    tails = sorted({chosen.tail, max(0, chosen.tail - 1)}, reverse=True)
    points = [(band, tail, START_TUNE) for tail in tails for band in vco.CODES]
    points += [(chosen.band, tail, vco.PRESET) for tail in tails]
    print(f"vco_start: {len(points)} starts from a {KICK * 1e3:.1f} mA, 15 ps kick at tail codes {tails}", flush=True)
    shares = [share for share in np.array_split(np.arange(len(points)), max(1, vco.WORKERS)) if len(share)]
    places = run_shares(folder, points, shares, vdd, nodeset)

    failures, slowest, deepest = [], (-1.0, None), (-1.0, None)
    for found, share in zip(places, shares):
        for (place, local), index in zip(found, share):
            band, tail, tune = points[index]
            started, amplitude, rise, dip = read_start(place / f"start{local}.dat")
            label = f"band {band:2d} tail {tail} vctrl {tune:.1f}"
            if started:
                print(f"  {label}: {amplitude:.3f} V at {rise * 1e9:.2f} ns, vddvco dip {dip * 1e3:.1f} mV", flush=True)
                slowest = max(slowest, (rise, label))
            else:
                print(f"  {label}: does not start (swing {amplitude:.3f} V at the end), vddvco dip {dip * 1e3:.1f} mV", flush=True)
                failures.append(label)
            deepest = max(deepest, (dip, label))
    if slowest[1] is None:
        raise measure.MeasureError("no code started")
    print(f"vco_start: slowest start {slowest[1]}, deepest dip {deepest[1]}")
    print(f"start_failures = {len(failures)}")
    print(f"start_ns = {slowest[0] * 1e9:.2f}")
    print(f"vddvco_dip_mv = {deepest[0] * 1e3:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SpiceError) as error:
        sys.exit(f"vco_start: {error}")
