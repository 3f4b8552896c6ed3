"""Loop bench's start from the oscillator run"""

import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lock_point  # noqa: E402
import measure  # noqa: E402

CORE = """.subckt vco_core vddvco vss outp outn lp ln vctrl vvar
xrbp0 gp0 vvar vss rppd w=0.5u l=150u b=0 $ gate bias
xrsp0 sdp0 vctrl vss rppd w=0.5u l=15u b=0 $ channel
xrsn0 vctrl sdn0 vss rppd w=0.5u l=15u b=0 $ channel, other way round
xrt tail vss vss rppd w=2.5u l=1u b=0 $ tail
xmvp0 sdp0 gp0 sdp0 vss sg13_lv_nmos w=5u l=0.3u ng=6
.ends
.subckt lpf vdd vss vctrl vref preset
xrz vctrl mid vss rppd w=2u l=38.3u b=0
.ends
"""


def bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_resistor_nodes_find_both_orders_and_stay_inside_the_core():
    print("varactor nodes on vctrl and vvar, whichever end the resistor names first")
    loop = bench()
    assert loop.resistor_nodes(CORE, "vctrl") == ["xtop.xvco.sdn0", "xtop.xvco.sdp0"]
    assert loop.resistor_nodes(CORE, "vvar") == ["xtop.xvco.gp0"]


def test_resistor_nodes_fail_without_the_core_or_the_net():
    loop = bench()
    with pytest.raises(measure.MeasureError, match="no vco_core"):
        loop.resistor_nodes(CORE.replace("vco_core", "other"), "vctrl")
    with pytest.raises(measure.MeasureError, match="reaches vbias"):
        loop.resistor_nodes(CORE, "vbias")


def test_window_average_of_a_sine_is_its_offset_over_whole_periods():
    print("a 6 GHz sine about 0.5 V averages to 0.5 V over ten periods, not over a period and a half")
    loop = bench()
    time = np.linspace(0, 2e-9, 20001)
    value = 0.5 + 0.3 * np.sin(2 * np.pi * 6e9 * time)
    assert loop.window_average(time, value, 0.0, 10 / 6e9) == pytest.approx(0.5, abs=1e-5)
    assert abs(loop.window_average(time, value, 0.0, 1.5 / 6e9) - 0.5) > 0.05


def test_oscillator_level_leaves_out_the_still_blocks_and_holds_their_nets():
    print("oscillator run's top level: no divider, detector or reference buffer; their nets held; every other line kept")
    text = lock_point.oscillator_level({"smp": 0.0, "smpb": 1.2, "near": 0.0})
    source = (ROOT / "ip" / "mimlock.sp").read_text()
    assert ".subckt mimlock_oscillator vdd vss ref_in" in text
    assert text.count(".ends") == 1 and ".ends mimlock_oscillator" in text
    words = [line.split()[0] for line in text.split("\n") if line.split()]
    for instance in lock_point.STILL_INSTANCES:
        assert instance not in words
    for instance in ("xbias", "xldo", "xvco", "xcoil", "xpeak", "xbufa", "xgate", "xbufb", "xsspd", "xsscp", "xlpf", "xc2c", "xfll"):
        assert instance in words, instance
    assert "vrest_smpb smpb vss 1.200000" in text
    assert "cw_vvar vvar vss 10f" in text and "cw_vvar vvar vss 10f" in source


def test_a_run_with_initial_conditions_allows_gmin_stepping_and_is_refused_if_it_drops_them(monkeypatch, tmp_path):
    print("a whole-deck run tries gmin stepping before source stepping; a pseudo-transient without the .ic lines is refused")
    loop = bench()
    dropped = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    decks = []

    def fake(folder, name, deck):
        decks.append(deck)
        return dropped if "gminsteps=0" in deck else "Note: Starting dynamic gmin stepping\n"

    monkeypatch.setattr(loop.spice, "run", fake)
    assert "gmin" in loop.run(tmp_path, "start", ".options method=trap gminsteps=0 noopiter\n")
    assert len(decks) == 1 and "gminsteps" not in decks[0] and "noopiter" in decks[0]

    monkeypatch.setattr(loop.spice, "run", lambda folder, name, deck: dropped)
    with pytest.raises(measure.MeasureError, match="without its initial conditions"):
        loop.run(tmp_path, "start", ".options method=trap gminsteps=0 noopiter\n")


def test_route_resistance_comes_from_the_top_level():
    assert 0 < lock_point.route_resistance() < 10


def test_resistor_nodes_leave_out_the_core_ports():
    print("a divider from a port to an inner line names only the inner node, not the port")
    loop = bench()
    core = CORE.replace(".ends\n.subckt lpf", "xrvd1 vddvco vpush vss rppd w=0.5u l=23u b=0\nxrbp1 gp1 vpush vss rppd w=0.5u l=150u b=0\n.ends\n.subckt lpf")
    assert loop.resistor_nodes(core, "vpush") == ["xtop.xvco.gp1"]


def test_window_slope_reads_a_ramp_under_ripple():
    print("a 3 mV/ns ramp under 6 GHz ripple reads 3 mV/ns with its sign; a falling one reads negative")
    loop = bench()
    time = np.linspace(0, 2e-9, 4001)
    ripple = 0.02 * np.sin(2 * np.pi * 6e9 * time)
    assert loop.window_slope(time, 0.3 + 3e6 * time + ripple, 1e-9, 2e-9) == pytest.approx(3e6, rel=0.05)
    assert loop.window_slope(time, 0.3 - 3e6 * time + ripple, 1e-9, 2e-9) == pytest.approx(-3e6, rel=0.05)


def test_next_level_finds_where_a_linear_slope_vanishes():
    print("slope = -0.2/ns x (level - 0.28 V): from two points the secant lands on 0.28 V; from one, a step along the slope")
    loop = bench()
    slope = lambda level: -0.2e9 * (level - 0.28)
    assert loop.next_level([(0.33, slope(0.33)), (0.30, slope(0.30))]) == pytest.approx(0.28)
    assert loop.next_level([(0.30, slope(0.30)), (0.33, slope(0.33))]) == pytest.approx(0.28)
    one = loop.next_level([(0.33, slope(0.33))])
    assert one == pytest.approx(0.33 + slope(0.33) * loop.SLEW_TIME) and one < 0.33


def test_hold_line_pulls_vbn_to_its_source_and_fades():
    print("the hold draws current away from vbn above its source's level, fully until 10 ns and not after 14 ns")
    loop = bench()
    line = loop.hold_line({"xtop.xbias.vbn_raw": 0.659})
    assert line.startswith("bhold_vbn xtop.vbn 0 i=(v(xtop.vbn)-0.659000)*0.01*")
    fade = line.split("*")[-1]
    for time, share in ((0.0, 1.0), (10e-9, 1.0), (12e-9, 0.5), (14e-9, 0.0), (20e-9, 0.0)):
        assert eval(fade, {"min": min, "max": max, "time": time}) == pytest.approx(share)
