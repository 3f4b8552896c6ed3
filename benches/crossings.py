#!/usr/bin/env python3
"""Block benches at the crossing corners"""

import argparse
import concurrent.futures
import datetime
import math
import os
import pathlib
import re
import shlex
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
JOBS = 2

# The divider's row sweeps 5.5 to 7.0 GHz at the sign-off corners, and the crossings run only its
# hardest point. The oscillator bench runs its decks one at a time, so that a run holds one ngspice.
AT = {"divider": "fclk=7e9"}
ENVIRONMENT = {"vco": {"VCO_WORKERS": "1"}}
LOGS = ("run.log", "post.log", "command.log")
DEFAULT_MINUTES = 30

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
NUMBER = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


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
    figure = row["figure"].partition(".")[2]
    for value in values:
        if low is not None and value < low:
            return "misses", f"{value:g} under {low:g}"
        if high is not None and value > high:
            return "misses", f"{value:g} over {high:g}"

        # signoff fails a figure that meets a lone positive max only by its sign
        if low is None and 0 <= high < -value and figure not in as_printed:
            return "misses", f"{value:g} meets max {high:g} only by its sign"
    return "holds", ""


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

    def __init__(self, bench, corner, config_path, folder):
        self.bench = bench
        self.corner = corner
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
        self.folder.mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, **ENVIRONMENT.get(self.bench["name"], {}))
        output = self.folder.parent / f"{self.corner['name']}.signoff.log"
        started = time.monotonic()
        with open(output, "w") as sink:
            process = subprocess.Popen(self.command, cwd=ROOT, stdout=sink, stderr=subprocess.STDOUT,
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


def document(runs, corners, table, command, stamp, revision, config_path, rows_path, runs_path=RUNS):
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
              f"Each run's deck, logs and figures are kept in `{runs_path}/BENCH/CROSSING` until the next run. "
              "You can repeat one bench at one crossing with "
              f"`signoff sim {config_path} BENCH --corner CROSSING`."]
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


def revision():
    """The commit the runs were made on, and whether the work tree held changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a work tree outside git"
    return f"commit {head}" + (" with changes not yet committed" if dirty else "")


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
    arguments = parser.parse_args(argv)

    config = load(arguments.config)
    rows_config = load(arguments.rows)
    corners = select(config.get("corner", []), arguments.crossing, "crossing")
    benches = select(config.get("bench", []), arguments.bench, "bench")
    if not corners or not benches:
        raise CrossingsError(f"{arguments.config} holds no crossing or no bench to run")

    # Start the long benches at the first two crossings, then every short bench, and leave the long
    # benches at the other crossings to the end, so that a run stopped early still covers every block.
    runs = [Run(bench, corner, arguments.config, ROOT / arguments.runs) for bench in benches for corner in corners]
    order = sorted(runs, key=lambda run: phase(run, corners))
    lock = threading.Lock()
    stopping = threading.Event()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    command = " ".join(shlex.quote(word) for word in ["benches/crossings.py"] + (sys.argv[1:] if argv is None else argv))
    where = revision()
    path = ROOT / arguments.doc
    path.parent.mkdir(parents=True, exist_ok=True)

    def write():
        table = results(runs, rows_config)
        path.write_text(document(runs, corners, table, command, stamp, where, arguments.config, arguments.rows, arguments.runs))
        return table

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
        table = write()
    finally:
        for number, handler in handlers.items():
            signal.signal(number, handler)

    missed = [entry for entry in table if entry[5] in ("misses", "missing")]
    failed = [run for run in runs if run.state != "ran"]
    print(f"crossings: {len(failed)} runs did not run cleanly, {len(missed)} figures missed or missing; wrote {arguments.doc}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingsError as error:
        sys.exit(f"crossings: {error}")
