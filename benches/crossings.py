#!/usr/bin/env python3
"""Block benches at the crossing corners"""

import argparse
import concurrent.futures
import datetime
import hashlib
import math
import os
import pathlib
import re
import shlex
import shutil
import signal
import subprocess
import sys
import threading
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
ROWS = "signoff/mimlock.toml"
DOC = "doc/crossings.md"
RUNS = "build/crossings/runs"
TREE = "build/crossings/tree"
JOBS = 2

# The divider's row sweeps 5.5 to 7.0 GHz at the sign-off corners, and the crossings run only its
# hardest point. The oscillator bench runs its decks one at a time, so that a run holds one ngspice.
AT = {"divider": "fclk=7e9"}
ENVIRONMENT = {"vco": {"VCO_WORKERS": "1"}}
LOGS = ("run.log", "post.log", "command.log")
SOURCES = ("ip", "benches", "signoff", "model", "rtl", "mk", "Makefile")
DEFAULT_MINUTES = 30

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
NUMBER = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
UNIT_PREFIX = re.compile(r"ppm|[fpnu\u00b5\u03bcmkMG](?=[sVAWJFHSCb\u03a9]|[Oo]hm)")
POWERS = {"f": -15, "p": -12, "n": -9, "m": -3, "k": 3, "M": 6, "G": 9}


class CrossingsError(Exception):
    pass


def load(path, seen=()):
    """A configuration with its included files added in, as signoff reads it."""
    path = pathlib.Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if path in seen:
        raise CrossingsError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"cannot read {path}: {error}") from None
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        other = load(name, seen + (path,))
        for key, value in other.items():
            if isinstance(value, list) and isinstance(data.get(key, []), list):
                data[key] = value + data.get(key, [])
            else:
                data.setdefault(key, value)
    return data


def figures(text):
    """Every 'name = value' line of a log, in order, a list of values a name; None where no number was printed."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        number = NUMBER.match(match.group(2))
        value = None
        if number:
            value = float(number.group(1))
            if not math.isfinite(value):
                value = None
        found.setdefault(match.group(1).lower(), []).append(value)
    return found


def rows_of(config, bench):
    """The sign-off rows judged on a bench's figures, keyed by figure name."""
    found = {}
    for row in config.get("spec", []):
        name, _, figure = row.get("figure", "").partition(".")
        if name == bench and figure:
            found.setdefault(figure.lower(), []).append(row)
    return found


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"min {row['min']:g}{unit}"
    if "max" in row:
        return f"max {row['max']:g}{unit}"
    raise CrossingsError(f"row {row.get('name')} has neither min nor max")


def judge(values, row, as_printed=()):
    """'holds' or 'misses' for every value printed under a row's figure, with the reason for a miss."""
    if not values:
        return "misses", "not printed"
    if any(value is None for value in values):
        return "misses", "printed without a number"
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise CrossingsError(f"row {row.get('name')} has neither min nor max")
    for value in values:
        if low is not None and value < low:
            return "misses", f"{value:g} under {low:g}"
        if high is not None and value > high:
            return "misses", f"{value:g} over {high:g}"
    figure = row["figure"].partition(".")[2].lower()
    doubt = "" if figure in [name.lower() for name in as_printed] else misread(values, row)
    return ("misses", doubt) if doubt else ("holds", "")


def misread(values, row):
    """Why signoff would doubt values that hold a one-sided limit: met by their sign alone, or printed without the unit's prefix."""
    low, high = row.get("min"), row.get("max")
    if (low is None) == (high is None):
        return ""
    unit = row.get("unit") or ""
    figure = row["figure"].partition(".")[2].lower()
    if low is None:
        bar, worst = high, max(abs(value) for value in values)
        if worst > bar > 0 and "db" not in unit.lower() + figure:
            return f"{min(values):g} meets max {bar:g} only by its sign"
    else:
        bar, worst = low, min(values)

    # a value some orders of magnitude off its limit reads as one printed in the base unit
    prefix = UNIT_PREFIX.match(unit)
    power = POWERS.get(prefix[0], -6) if prefix else 0
    lowest, highest = (power - 1, power / 2) if power < 0 else (power / 2, power + 1)
    if power and bar > 0 and 10 ** lowest < worst / bar < 10 ** highest:
        return f"{worst:g} against {limit_text(row)} seems not to be printed in {unit}"
    return ""


def value_text(values):
    if not values:
        return "missing"
    numbers = [value for value in values if value is not None]
    if len(numbers) < len(values):
        return "no number" if not numbers else f"{', '.join(f'{v:.4g}' for v in numbers)} and a line without a number"
    if len(numbers) == 1 or min(numbers) == max(numbers):
        return f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)} values)"


def signoff_message(text, bench, corner):
    """signoff's own line about a run, which may name an --at setting after the crossing, or its last line."""
    lead = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: [^:]*)?: (.*)$")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        match = lead.match(line)
        if match:
            return match.group(1)
    return lines[-1] if lines else "no output"


class Run:
    """One bench at one crossing through signoff sim."""

    def __init__(self, bench, corner, config_path, folder, tree=ROOT):
        self.bench = bench
        self.corner = corner
        self.tree = pathlib.Path(tree)
        self.folder = pathlib.Path(folder) / bench["name"] / corner["name"]
        command = ["signoff", "sim", str(config_path), bench["name"], "--corner", corner["name"],
                   "--out", str(self.folder), "-j", "1"]
        if bench["name"] in AT:
            command += ["--at", AT[bench["name"]]]
        self.command = command
        self.state = "not run"
        self.message = ""
        self.cpu_s = None
        self.figures = {}

    @property
    def name(self):
        return f"{self.bench['name']} at {self.corner['name']}"

    def logs(self):
        """The run's logs in signoff's folder for it, which is named after the crossing and any --at setting."""
        spec = self.folder / "spec" / self.bench["name"]
        corner = self.corner["name"]
        places = sorted(place for place in spec.glob(f"{corner}*") if place.name == corner or place.name.startswith(corner + "_"))
        text = ""
        for place in places:
            for log in LOGS:
                if (place / log).exists():
                    text += (place / log).read_text(errors="replace") + "\n"
        return text

    def execute(self, timeout_s, stopping=None):
        # Clear the last run's folder first, because signoff empties it only once it has read the
        # configuration, and a run that fails earlier would be judged on the old logs.
        output = self.folder.parent / f"{self.corner['name']}.signoff.log"
        if self.folder.exists():
            shutil.rmtree(self.folder)
        output.unlink(missing_ok=True)
        self.folder.mkdir(parents=True)
        environment = dict(os.environ, **ENVIRONMENT.get(self.bench["name"], {}))
        started = time.monotonic()
        with open(output, "w") as sink:
            process = subprocess.Popen(self.command, cwd=self.tree, stdout=sink, stderr=subprocess.STDOUT,
                                       env=environment, start_new_session=True)

            # wait on the child itself, so that its CPU time and its simulators' come back with it
            while True:
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if pid:
                    break
                late = time.monotonic() - started > timeout_s
                if late or (stopping is not None and stopping.is_set()):
                    os.killpg(process.pid, signal.SIGTERM)
                    pid, status, usage = os.wait4(process.pid, 0)
                    self.state = "time-out" if late else "stopped"
                    break
                time.sleep(1)
        self.cpu_s = usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        text = output.read_text(errors="replace")
        self.figures = figures(self.logs())
        if self.state == "time-out":
            self.message = f"stopped after {timeout_s / 60:.0f} minutes"
        elif self.state == "stopped":
            self.message = "the whole run was stopped while this bench ran"
        elif code != 0:
            self.state = "failed"
            self.message = f"signoff exited with {code}: {signoff_message(text, self.bench['name'], self.corner['name'])}"
        elif not self.figures:
            self.state = "failed"
            self.message = "the run printed no figure"
        else:
            self.state = "ran"
        return self


def bench_figures(runs, rows):
    """Figure names of a bench: every one printed at any crossing, then any row's that none printed."""
    names = []
    for run in runs:
        names += [name for name in run.figures if name not in names]
    return names + sorted(name for name in rows if name not in names)


def results(runs, rows_config):
    """Table rows (crossing, bench, figure, value, limit, row, status, reason) and the misses among them."""
    table = []
    by_bench = {}
    for run in runs:
        by_bench.setdefault(run.bench["name"], []).append(run)
    for bench, group in by_bench.items():
        rows = rows_of(rows_config, bench)
        names = bench_figures(group, rows)
        as_printed = group[0].bench.get("as_printed", [])
        for run in group:
            for name in names:
                values = run.figures.get(name, [])
                for row in rows.get(name) or [None]:
                    if row is None:
                        if not values:
                            status, reason = "missing", "not printed"
                        elif None in values:
                            status, reason = "missing", "printed without a number"
                        else:
                            status, reason = "printed", ""
                        table.append((run, name, values, "", "", status, reason))
                        continue
                    status, reason = judge(values, row, as_printed)
                    notes = []
                    if row.get("corners"):
                        notes.append(f"row set for {', '.join(row['corners'])}")
                    if row.get("stretch"):
                        notes.append("stretch")
                    if row.get("samples"):
                        notes.append(f"row takes {row['samples']} mismatch samples, run here without mismatch")
                    if row.get("at"):
                        swept = ", ".join(row["at"])
                        setting = AT.get(run.bench["name"])
                        notes.append(f"row swept over {swept}, run at {setting}" if setting else f"row swept over {swept}")
                    reason = "; ".join([reason] + notes if reason else notes)
                    table.append((run, name, values, limit_text(row), row["name"], status, reason))
    return table


def corner_text(corner):
    passives = corner.get("res", "typ")
    if corner.get("cap", "typ") != passives or corner.get("hbt", "typ") != passives:
        passives = f"res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}, hbt {corner.get('hbt', 'typ')}"
    return f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} °C | {passives} |"


def cell(text):
    return str(text).replace("|", "\\|")


def document(runs, corners, table, command, stamp, revision, config_path, rows_path, runs_path=RUNS, changed=None,
             tree_path=TREE):
    """doc/crossings.md from the runs and their judged figures."""
    lines = ["# Crossing corners", "",
             f"Generated by benches/crossings.py (`make crossings`) on {stamp} with `{command}`. Edits by hand are lost at the next run.", "",
             "The sign-off corners pair slow transistors with heat and fast ones with cold. The crossings below "
             "take the other ends of the specification's ranges: slow transistors cold, fast transistors hot on "
             "the low supply, and typical transistors with every passive at its worst or best case. Each block's "
             f"shortest bench is run once at each crossing through `signoff sim` on `{config_path}`, outside CI, "
             f"and each figure it prints is held to the rows of `{rows_path}` that name it. The slow and fast "
             "crossings keep the passives of the sign-off corner with the same transistors.", "",
             "| Crossing | Transistors | VDD | Temperature | Passives |", "|---|---|---|---|---|"]
    lines += [corner_text(corner) for corner in corners]
    lines += ["", f"The figures below come from the run of {stamp} on {revision}. "
              f"Every run read its sources from a copy taken at the start, kept in `{tree_path}`, and its deck, "
              f"logs and figures are kept in `{runs_path}/BENCH/CROSSING`, both until the next run. "
              "You can repeat one bench at one crossing with "
              f"`signoff sim {config_path} BENCH --corner CROSSING`."]
    if changed is not None:
        if changed:
            lines += ["", "These files of the copy changed while the runs went on, so that the runs do not all come from "
                      "one set of sources: " + ", ".join(f"`{name}`" for name in changed) + "."]
        else:
            lines += ["", "No file of the copy changed between the first run's start and the last write of this record."]
    if AT:
        lines += ["", "Benches run at one point of their rows' sweeps: " +
                  ", ".join(f"{bench} at {setting}" for bench, setting in AT.items()) + "."]

    # summary of the runs
    total = sum(run.cpu_s or 0 for run in runs)
    lines += ["", "## Runs", "", f"The {len(runs)} runs took {total / 60:.1f} CPU minutes, one ngspice a run.", "",
              "| Crossing | Bench | Run | CPU s | Rows held | Rows missed | Figures missing |",
              "|---|---|---|---|---|---|---|"]
    for run in runs:
        mine = [entry for entry in table if entry[0] is run]
        held = sum(1 for entry in mine if entry[5] == "holds")
        missed = sum(1 for entry in mine if entry[5] == "misses")
        missing = sum(1 for entry in mine if not entry[2])
        state = run.state if not run.message else f"{run.state}: {run.message}"
        cpu = f"{run.cpu_s:.0f}" if run.cpu_s is not None else "none"
        lines.append(f"| {run.corner['name']} | {run.bench['name']} | {cell(state)} | {cpu} | {held} | {missed} | {missing} |")

    # misses first, so that they are read
    misses = [entry for entry in table if entry[5] in ("misses", "missing")]
    failed = [run for run in runs if run.state != "ran"]
    lines += ["", "## Misses", ""]
    if not misses and not failed:
        lines.append("Every bench ran at every crossing, and every row held.")
    else:
        lines.append("A failed run or a missed row stays in this record until the block is mended and the run repeated.")
        if failed:
            lines += ["", "These runs did not finish cleanly. Their figures, as far as they were printed, stay in the tables."]
            lines += [""] + [f"- {run.name}: {cell(run.state)}" + (f", {cell(run.message)}" if run.message else "") for run in failed]
        if misses:
            lines += ["", "| Crossing | Bench | Figure | Value | Limit | Row | Reason |", "|---|---|---|---|---|---|---|"]
            for run, name, values, limit, row, status, reason in misses:
                lines.append(f"| {run.corner['name']} | {run.bench['name']} | {name} | {value_text(values)} | "
                             f"{limit or 'no row'} | {row or 'none'} | {cell(reason)} |")

    # every figure, a table a crossing and a bench
    for corner in corners:
        lines += ["", f"## {corner['name']}"]
        for run in [run for run in runs if run.corner is corner]:
            lines += ["", f"### {run.bench['name']} at {corner['name']}", ""]
            if run.state != "ran":
                lines += [f"Run: {cell(run.state)}" + (f", {cell(run.message)}." if run.message else "."), ""]
            entries = [entry for entry in table if entry[0] is run]
            if not entries:
                lines.append("No figure was printed.")
                continue
            lines += ["| Figure | Value | Limit | Row | Status |", "|---|---|---|---|---|"]
            for _, name, values, limit, row, status, reason in entries:
                status_text = f"{status} ({reason})" if reason else status
                lines.append(f"| {name} | {value_text(values)} | {limit or 'no row'} | {row or 'none'} | {cell(status_text)} |")
    return "\n".join(lines) + "\n"


def revision(root=ROOT, sources=SOURCES):
    """The commit the runs were made on, and the files among the sources that differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "--", *sources], cwd=root,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "a work tree outside git"
    changed = sorted({line[3:].split(" -> ")[-1] for line in status.splitlines() if line.strip()})
    if not changed:
        return f"commit {head}"
    return f"commit {head} with changes not yet committed to " + ", ".join(f"`{name}`" for name in changed)


def snapshot(root, tree, sources=SOURCES):
    """A copy of the sources that the benches read, with a link to the project's Python, so that
    edits made in the work tree while the runs go on reach none of them."""
    root, tree = pathlib.Path(root), pathlib.Path(tree)
    if tree.exists():
        shutil.rmtree(tree)
    tree.mkdir(parents=True)
    for source in sources:
        place = root / source
        if place.is_dir():
            shutil.copytree(place, tree / source, ignore=shutil.ignore_patterns("__pycache__"))
        elif place.is_file():
            shutil.copy2(place, tree / source)
        else:
            raise CrossingsError(f"{place} is missing, so the sources cannot be copied")
    (tree / "build").mkdir()
    (tree / "build" / "venv").symlink_to(root / "build" / "venv")
    return tree


def fingerprint(root=ROOT, sources=SOURCES):
    """A digest of every source file under a root, keyed by its path."""
    digests = {}
    for source in sources:
        place = pathlib.Path(root) / source
        files = [place] if place.is_file() else sorted(path for path in place.rglob("*") if path.is_file())
        for path in files:
            if "__pycache__" in path.parts:
                continue
            digests[path.relative_to(root).as_posix()] = hashlib.sha256(path.read_bytes()).hexdigest()
    return digests


def changed_sources(before, after):
    """Files added, removed or edited between two fingerprints."""
    return sorted(name for name in set(before) | set(after) if before.get(name) != after.get(name))


def phase(run, corners, long_minutes=20):
    """Place of a run in the queue: long benches at the first two crossings, short benches, long benches at the rest."""
    place = corners.index(run.corner)
    if run.bench.get("minutes", 0) < long_minutes:
        return (1, place)
    return (0 if place < 2 else 2, place)


def select(items, names, kind):
    if not names:
        return items
    unknown = [name for name in names if name not in [item["name"] for item in items]]
    if unknown:
        raise CrossingsError(f"no {kind} named {', '.join(unknown)}")
    return [item for item in items if item["name"] in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG, help="configuration with the crossings and benches")
    parser.add_argument("--rows", default=ROWS, help="sign-off configuration whose rows judge the figures")
    parser.add_argument("--bench", action="append", help="run this bench only (repeatable)")
    parser.add_argument("--crossing", action="append", help="run this crossing only (repeatable)")
    parser.add_argument("--jobs", type=int, default=JOBS, help="runs at once, each one ngspice")
    parser.add_argument("--doc", default=DOC, help="document to write")
    parser.add_argument("--runs", default=RUNS, help="folder for the runs")
    parser.add_argument("--tree", default=TREE, help="folder for the copy of the sources that the runs read")
    arguments = parser.parse_args(argv)

    # Copy the sources first and read every configuration from the copy, because others may edit
    # the work tree during a run of an hour or more.
    where = revision()
    tree = snapshot(ROOT, ROOT / arguments.tree)
    start = fingerprint(tree)
    config = load(tree / arguments.config)
    rows_config = load(tree / arguments.rows)
    corners = select(config.get("corner", []), arguments.crossing, "crossing")
    benches = select(config.get("bench", []), arguments.bench, "bench")
    if not corners or not benches:
        raise CrossingsError(f"{arguments.config} holds no crossing or no bench to run")

    # Start the long benches at the first two crossings, then every short bench, and leave the long
    # benches at the other crossings to the end, so that a run stopped early still covers every block.
    runs = [Run(bench, corner, arguments.config, ROOT / arguments.runs, tree) for bench in benches for corner in corners]
    order = sorted(runs, key=lambda run: phase(run, corners))
    lock = threading.Lock()
    stopping = threading.Event()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    command = " ".join(shlex.quote(word) for word in ["benches/crossings.py"] + (sys.argv[1:] if argv is None else argv))
    path = ROOT / arguments.doc
    path.parent.mkdir(parents=True, exist_ok=True)

    def write():
        table = results(runs, rows_config)
        changed = changed_sources(start, fingerprint(tree))
        path.write_text(document(runs, corners, table, command, stamp, where, arguments.config, arguments.rows, arguments.runs,
                                 changed, arguments.tree))
        return table, changed

    def stop(number, frame):
        print("crossings: stopping, the runs under way are ended and the rest are not started", flush=True)
        stopping.set()

    def one(run):
        if stopping.is_set():
            run.message = "the whole run was stopped before this bench started"
            return run
        with lock:
            print(f"crossings: {run.name} started", flush=True)
        try:
            run.execute(60 * 2 * run.bench.get("minutes", DEFAULT_MINUTES), stopping)
        except (OSError, ValueError) as error:
            run.state, run.message = "failed", f"the runner could not run it: {error}"
        with lock:
            note = f", {run.message}" if run.message else ""
            cpu = f"{run.cpu_s:.0f}" if run.cpu_s is not None else "no"
            print(f"crossings: {run.name} {run.state} in {cpu} CPU s, {len(run.figures)} figures{note}", flush=True)
            write()
        return run

    print(f"crossings: {len(runs)} runs, {len(benches)} benches at {len(corners)} crossings, {arguments.jobs} at once", flush=True)
    handlers = {number: signal.signal(number, stop) for number in (signal.SIGTERM, signal.SIGINT)}
    try:
        write()
        with concurrent.futures.ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
            list(pool.map(one, order))
        table, changed = write()
    finally:
        for number, handler in handlers.items():
            signal.signal(number, handler)

    missed = [entry for entry in table if entry[5] in ("misses", "missing")]
    failed = [run for run in runs if run.state != "ran"]
    print(f"crossings: {len(failed)} runs did not run cleanly, {len(missed)} figures missed or missing; wrote {arguments.doc}")
    if changed:
        print(f"crossings: sources changed during the run: {', '.join(changed)}")
    return 1 if failed or missed or changed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingsError as error:
        sys.exit(f"crossings: {error}")
