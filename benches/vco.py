#!/usr/bin/env python3
"""Oscillator tuning bench"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

CODES = range(16)
TUNES = (0.2, 0.3, 0.5, 0.7, 0.8)
SUPPLY = 0.95
STOP, WINDOW = 4e-9, 2.5e-9
BAND = (5.85e9, 6.15e9)


def deck(points, vdd):
    """One ngspice session that runs every (code, tune, supply) point in turn."""
    text = decks.preamble("Oscillator tuning sweep", levels=("coil",))
    text += f"""
.param code=0 vtune=0.5 vsupply={SUPPLY} vdd={vdd}
vdd vdd 0 {{vdd}}
vsup vddvco_src 0 {{vsupply}}
rsup vddvco_src vddvco 0.5
csup vddvco 0 100p
vtune vctrl_src 0 {{vtune}}
rtune vctrl_src vctrl 1k
ctune vctrl 0 2p
"""
    for bit in range(4):
        text += f"vband{bit} band{bit} 0 {{vdd*(floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))}}\n"
    text += f"""vtail tail_src 0 {vdd}
rtail0 tail_src tail2 1k
vtail_low tail0 0 0
vtail_mid tail1 0 0

* buffer bias line as the bias block makes it
iref vdd ib_cml 100u
xmref ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u
vth_src vth_s 0 0.6
rth vth_s vref 10k

* oscillator with both buffers and the peak detector
xvco vddvco 0 tankp tankn lp ln vctrl band0 band1 band2 band3 tail0 tail1 tail2 vco_core
xcoil lp ln 0 coil
xpeak vddvco 0 vdd tankp tankn vref amp_ok peakdet
xbufa vdd 0 tankp tankn outa_p outa_n ib_cml cmlbuf
xbufb vdd 0 tankp tankn bufp bufn ib_cml cmlbuf

* buffer loads, estimated: output gate inputs on A, samplers and converter on B
cla_p outa_p 0 70f
cla_n outa_n 0 70f
clb_p bufp 0 120f
clb_n bufn 0 120f
.ic v(tankp)=0.6 v(tankn)=0.3
.save v(tankp) v(tankn) i(vsup)
.control
"""
    step = decks.steps(50)
    for index, (code, tune, supply) in enumerate(points):
        text += f"alterparam code={code}\nalterparam vtune={tune}\nalterparam vsupply={supply}\nreset\n"
        text += f"tran {step:.4e} {STOP:.4e} 0 {step:.4e}\n"
        text += f"wrdata point{index}.dat v(tankp) v(tankn) i(vsup)\ndestroy all\n"
    return text + ".endc\n.end\n"


def frequency(path):
    time, wave = measure.read_wrdata(path, ["p", "n", "i"])
    keep = time >= STOP - WINDOW
    diff = wave["p"][keep] - wave["n"][keep]
    edges = measure.crossings(time[keep], diff, 0.0, +1)
    amplitude = (diff.max() - diff.min()) / 2
    if amplitude < 0.1:
        raise measure.MeasureError(f"{path.name}: the oscillator did not start (swing {amplitude:.3f} V)")
    return measure.frequency(edges), amplitude, -wave["i"][keep].mean()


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


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", decks.ROOT / "build" / "vco"))
    vdd = decks.corner_vdd()
    points = [(code, tune, SUPPLY) for code in CODES for tune in TUNES]
    print(f"vco: {len(points)} points of code and vctrl", flush=True)
    spice.run(folder, "sweep", deck(points, vdd))

    # tuning table
    table, rows = {}, []
    for index, (code, tune, _) in enumerate(points):
        f, amplitude, current = frequency(folder / f"point{index}.dat")
        table.setdefault(code, {})[tune] = f
        rows.append((code, tune, f / 1e9, amplitude, current * 1e3))
        print(f"  code {code:2d} vctrl {tune:.1f}: {f / 1e9:.4f} GHz, {amplitude:.3f} V, {current * 1e3:.2f} mA", flush=True)
    np.savetxt(folder / "tuning.csv", rows, delimiter=",", header="code,vctrl,f_ghz,amplitude_v,current_ma", fmt="%.6g")

    # lock code, gain and pushing
    lock = min(CODES, key=lambda code: abs(table[code][0.5] - decks.F_VCO))
    gains = [(table[lock][b] - table[lock][a]) / (b - a) / 1e6 for a, b in ((0.3, 0.5), (0.5, 0.7))]
    push_points = [(lock, 0.5, SUPPLY - 0.05), (lock, 0.5, SUPPLY + 0.05)]
    print(f"vco: pushing at code {lock}", flush=True)
    spice.run(folder, "push", deck(push_points, vdd))
    low, high = (frequency(folder / f"point{index}.dat")[0] for index in range(2))

    print(f"lock_code = {lock}")
    print(f"f_low_ghz = {min(min(row.values()) for row in table.values()) / 1e9:.4f}")
    print(f"f_high_ghz = {max(max(row.values()) for row in table.values()) / 1e9:.4f}")
    print(f"overlap_pct = {overlap(table):.1f}")
    print(f"kvco_mhz_v = {(table[lock][0.7] - table[lock][0.3]) / 0.4 / 1e6:.1f}")
    print(f"kvco_low_mhz_v = {min(gains):.1f}")
    print(f"kvco_high_mhz_v = {max(gains):.1f}")
    print(f"pushing_mhz_v = {abs(high - low) / 0.1 / 1e6:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SpiceError) as error:
        sys.exit(f"vco: {error}")
