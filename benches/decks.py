"""Deck pieces shared by the command benches"""

import importlib.util
import os
import pathlib
import sys

import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
F_VCO, F_REF = 6.0e9, 200e6


def corner_vdd():
    return float(os.environ.get("SIGNOFF_VDD", {"tt": 1.2, "slow": 1.14, "fast": 1.26}[os.environ.get("MIMLOCK_CORNER", "tt")]))


def preamble(title, levels=("coil", "div15", "mimlock")):
    """Title, the corner's models, the cells under test, the levels above them and the kit's standard cells."""
    lines = [title, spice.header(), spice.netlist()]
    lines += [f".include {ROOT / 'ip' / (level + '.sp')}" for level in levels]
    # Gmin stepping fails on the whole deck after minutes; source stepping alone converges in seconds.
    lines += [f".include {STDCELLS}", ".options method=trap gminsteps=0 noopiter"]
    return "\n".join(lines) + "\n"


def bits(prefix, code, width, vdd):
    """Sources for a binary code, one line a bit, through 1 kohm as a logic driver would."""
    lines = []
    for bit in range(width):
        level = vdd if (code >> bit) & 1 else 0
        lines.append(f"v{prefix}{bit} {prefix}{bit}_src 0 {level}")
        lines.append(f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 1k")
    return "\n".join(lines)


def steps(per_cycle):
    """Fixed largest time step for a number of steps in one VCO cycle."""
    return 1.0 / (F_VCO * per_cycle)


def steps_asked(default):
    """Steps a VCO cycle from a --steps argument, which a convergence check gives by hand, else default."""
    return int(sys.argv[sys.argv.index("--steps") + 1]) if "--steps" in sys.argv else default


def module(path, name):
    """A Python file loaded under `name`, for files whose own names clash (the model's loop.py and the loop bench)."""
    spec = importlib.util.spec_from_file_location(name, path)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded
