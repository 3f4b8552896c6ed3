"""Running ngspice decks from the command benches"""

import os
import pathlib
import re
import resource
import subprocess

import numpy as np

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such command|"
                   r"Unable to open input file|^Too (few|many) parameters|could not find a valid modelname", re.M)
FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!|^\s*Error: measure\s+(\S+)", re.M | re.I)
OP_FAILED = re.compile(r"op failed|operating point could not|initial timepoint", re.I)
GMIN_OFF = " gminsteps=0 "


class SpiceError(Exception):
    pass


def header():
    """The corner's header from the sign-off tool, or a hand-run header for the corner named in MIMLOCK_CORNER."""
    if "SIGNOFF_HEADER" in os.environ:
        return pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    corner = os.environ.get("MIMLOCK_CORNER", "tt")
    path = pathlib.Path(__file__).resolve().parent.parent / "build" / "hdr" / f"{corner}.spice"
    if not path.exists():
        raise SpiceError(f"no header for corner {corner}: run under signoff or make {path}")
    return path.read_text()


def netlist():
    """The cells under test: the sign-off tool's netlist, or the project's schematics for hand runs."""
    if "SIGNOFF_NETLIST" in os.environ:
        return pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    ip = pathlib.Path(__file__).resolve().parent.parent / "ip"
    return "\n".join(path.read_text() for path in sorted(ip.glob("*.sp")) if path.stem not in ("mimlock", "div15", "coil"))


def run(folder, name, deck):
    """Run one deck in batch mode and return its log; raise on any ngspice error or failed measure.

    A deck whose operating point fails with gmin stepping turned off runs once more with it on, because
    source stepping alone gave up on some AC-coupled oscillator decks at the slow corner.
    """
    try:
        return run_once(folder, name, deck)
    except SpiceError as error:
        if GMIN_OFF not in deck or not OP_FAILED.search(str(error)):
            raise
    return run_once(folder, name, deck.replace(GMIN_OFF, " "))


def run_once(folder, name, deck):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n") if ERROR.search(line)]
    failed = [match[0] or match[1] for match in FAILED_MEASURE.findall(log)]
    if done.returncode or errors or failed:
        detail = (errors + [f"measure {name} failed" for name in failed] + [f"exit {done.returncode}"])[0]
        raise SpiceError(f"{name}: {detail.strip()} (log {folder / (name + '.log')})")
    return log


def nodesets(source, target, error=SpiceError):
    """The .ic lines that wrnodev wrote, as .nodeset lines in `target`; `error` is raised for a missing or empty file."""
    try:
        lines = [line.replace(".ic", ".nodeset", 1) for line in pathlib.Path(source).read_text().split("\n") if line.startswith(".ic")]
    except OSError as reason:
        raise error(f"cannot read the operating point {source}: {reason}") from None
    if not lines:
        raise error(f"{source} holds no node voltage")
    pathlib.Path(target).write_text("\n".join(lines) + "\n")
    return pathlib.Path(target)


def cpu_seconds():
    """CPU time of every simulation this process has run so far."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def values(log):
    """Every 'name = number' line of a log."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log):
        try:
            found[name.lower()] = float(number)
        except ValueError:
            continue
    return found


def read_raw(path):
    """Every vector of an ASCII rawfile, as {name: array}, names as ngspice writes them (v(node), i(source))."""
    try:
        text = pathlib.Path(path).read_text()
        head, values = text.split("Values:", 1)
        count = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
        points = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
        names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+\s*$", head.split("Variables:", 1)[1])
        data = np.array(values.split(), dtype=float)
    except (OSError, AttributeError, ValueError, IndexError) as error:
        raise SpiceError(f"cannot read the rawfile {path}: {error}") from None
    if len(names) != count or data.size != points * (count + 1):
        raise SpiceError(f"{path}: {len(names)} names and {data.size} numbers for {count} vectors of {points} points")
    data = data.reshape(points, count + 1)[:, 1:]
    return {name.lower(): data[:, index] for index, name in enumerate(names)}
