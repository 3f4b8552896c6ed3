"""Tests of the crossing-corner runner"""

import os
import pathlib
import re
import sys
import textwrap

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402

LOG = """\
Circuit: PFD coincidence flag
No. of Data Rows : 862
vsup                =  1.140000e+00 from=  0.000000e+00 to=  1.900000e-08
near_m1000 = 0
pulse_ps = 824.12
Total elapsed time (seconds) = 103.700
reset_delay_ps = 388.42
near_0 = 1
Error: &xx: no such variable.
bad =
flat = failed
wild = nan
near_0 = 0
"""

FAKE_SIGNOFF = """\
#!{python}
import os, pathlib, sys, time
arguments = sys.argv[1:]
bench = arguments[2]
corner = arguments[arguments.index("--corner") + 1]
out = pathlib.Path(arguments[arguments.index("--out") + 1])
at = arguments[arguments.index("--at") + 1] if "--at" in arguments else ""
if os.environ.get("FAKE_UNREAD"):
    print("SIGNOFF ERROR: the configuration cannot be read")
    sys.exit(2)
place = out / "spec" / bench / (corner + ("_" + at.replace("=", "_") if at else ""))
corner = corner + (" " + at if at else "")
place.mkdir(parents=True, exist_ok=True)
(out / "cwd.txt").write_text(os.getcwd())
(place / "run.log").write_text(os.environ.get("FAKE_LOG", "alpha = 1.5\\n"))
if os.environ.get("FAKE_SLEEP"):
    time.sleep(float(os.environ["FAKE_SLEEP"]))
if os.environ.get("FAKE_EXIT", "0") != "0":
    print(f"{{bench}} {{corner}}: the measure xx found nothing; see {{place}}/run.log")
    print("Not a sign-off.")
    sys.exit(int(os.environ["FAKE_EXIT"]))
print(f"{{bench}} {{corner}}: alpha=1.5")
"""


def row(**keys):
    return dict({"name": "gain", "figure": "amp.gain"}, **keys)


# figures read from a log

def test_every_figure_in_order_with_repeats():
    found = crossings.figures(LOG)
    assert list(found)[:5] == ["vsup", "near_m1000", "pulse_ps", "reset_delay_ps", "near_0"]
    assert found["vsup"] == [1.14]
    assert found["pulse_ps"] == [824.12]
    assert found["near_0"] == [1, 0]


def test_failed_and_garbled_figures_keep_their_name_without_a_number():
    found = crossings.figures(LOG)
    assert found["bad"] == [None]
    assert found["flat"] == [None]
    assert found["wild"] == [None]


def test_lines_that_are_not_figures_are_skipped():
    found = crossings.figures(LOG)
    assert "total" not in found and "no" not in found and "circuit" not in found
    assert crossings.figures("") == {}


# rows held against the figures

def test_range_holds_inside_and_misses_either_side():
    limits = row(min=29.95, max=30.05)
    assert crossings.judge([30.0], limits)[0] == "holds"
    assert crossings.judge([29.95], limits)[0] == "holds"
    assert crossings.judge([37.09], limits)[0] == "misses"
    assert crossings.judge([15.0], limits)[0] == "misses"


def test_every_value_is_held_in_both_orders():
    limits = row(min=0.3)
    assert crossings.judge([0.35, 0.12], limits) == ("misses", "0.12 under 0.3")
    assert crossings.judge([0.12, 0.35], limits) == ("misses", "0.12 under 0.3")
    limits = row(max=110)
    assert crossings.judge([18.1, 150.0], limits) == ("misses", "150 over 110")
    assert crossings.judge([150.0, 18.1], limits) == ("misses", "150 over 110")


def test_half_gain_and_inverted_figures_miss():
    limits = row(min=0.3)
    assert crossings.judge([0.4], limits)[0] == "holds"
    assert crossings.judge([0.2], limits)[0] == "misses"
    assert crossings.judge([-0.4], limits)[0] == "misses"


def test_lone_max_met_only_by_sign_misses():
    assert crossings.judge([-0.5], row(max=0.2)) == ("misses", "-0.5 meets max 0.2 only by its sign")
    assert crossings.judge([0.1, -0.5], row(max=0.2))[0] == "misses"
    assert crossings.judge([-0.5, 0.1], row(max=0.2))[0] == "misses"
    assert crossings.judge([-5.0], row(max=110))[0] == "holds"
    assert crossings.judge([-0.5], row(max=0.2), as_printed=["Gain"])[0] == "holds"
    assert crossings.judge([-0.5], row(min=-1, max=0.2))[0] == "holds"


def test_sign_rule_spares_a_zero_max_and_decibels():
    assert crossings.judge([-0.5], row(max=0))[0] == "holds"
    assert crossings.judge([-50.0], row(max=3, unit="dB"))[0] == "holds"
    assert crossings.judge([-50.0], row(figure="amp.gain_db", max=3))[0] == "holds"
    assert crossings.judge([-45.0], row(max=-40, unit="dBc"))[0] == "holds"
    assert crossings.judge([-35.0], row(max=-40, unit="dBc"))[0] == "misses"


def test_figure_printed_without_its_prefix_misses():
    ready = row(figure="ldo.ldo_ok_us", max=2, unit="us")
    assert crossings.judge([1.97], ready)[0] == "holds"
    assert crossings.judge([1.97e-6], ready) == ("misses", "1.97e-06 against max 2 us seems not to be printed in us")
    assert crossings.judge([1.5e-6, 1.2e-6], ready)[0] == "misses"
    assert crossings.judge([1.2e-6, 1.5e-6], ready)[0] == "misses"
    assert crossings.judge([1.97e-6], ready, as_printed=["ldo_ok_us"])[0] == "holds"
    bandwidth = row(figure="sspd.track_bw_ghz", min=15, unit="GHz")
    assert crossings.judge([21.6], bandwidth)[0] == "holds"
    assert crossings.judge([2.16e10], bandwidth)[0] == "misses"
    leak = row(figure="pdcp_linear.off_leak_pa", max=5000, unit="pA")
    assert crossings.judge([0.6], leak)[0] == "holds"
    assert crossings.judge([1e-9], leak)[0] == "misses"
    assert crossings.judge([40.0], row(min=25, unit="%"))[0] == "holds"


def test_missing_or_numberless_figure_misses():
    assert crossings.judge([], row(min=1)) == ("misses", "not printed")
    assert crossings.judge([1.0, None], row(min=0)) == ("misses", "printed without a number")
    with pytest.raises(crossings.CrossingsError):
        crossings.judge([1.0], {"name": "empty", "figure": "amp.gain"})


def test_limit_text():
    assert crossings.limit_text(row(min=29.95, max=30.05)) == "29.95 to 30.05"
    assert crossings.limit_text(row(min=150, unit="ps")) == "min 150 ps"
    assert crossings.limit_text(row(max=0)) == "max 0"


# configurations

# One crossing and one deck bench, for the whole-run tests
COLD_AMP = """\
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.14
temp = -20
[[bench]]
name = "amp"
deck = "amp.sp"
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(textwrap.dedent(text))
    return path


def test_included_rows_and_corners_add_up(tmp_path):
    write(tmp_path, "limits.toml", """\
        kind = "models"
        [[corner]]
        name = "tt"
        [[spec]]
        name = "locked"
        figure = "vco.f_low_ghz"
        max = 5.85
        """)
    main = write(tmp_path, "main.toml", f"""\
        include = "{tmp_path / 'limits.toml'}"
        [[spec]]
        name = "own"
        figure = "pfd_near.reset_delay_ps"
        min = 150
        """)
    config = crossings.load(main)
    assert config["kind"] == "models"
    assert [entry["name"] for entry in config["spec"]] == ["locked", "own"]
    assert [entry["name"] for entry in config["corner"]] == ["tt"]
    assert list(crossings.rows_of(config, "vco")) == ["f_low_ghz"]
    assert list(crossings.rows_of(config, "pfd_near")) == ["reset_delay_ps"]
    assert crossings.rows_of(config, "pfd") == {}


def test_unreadable_or_looping_configuration_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError):
        crossings.load(tmp_path / "none.toml")
    write(tmp_path, "bad.toml", "kind = \n")
    with pytest.raises(crossings.CrossingsError):
        crossings.load(tmp_path / "bad.toml")
    loop = write(tmp_path, "loop.toml", f'include = "{tmp_path / "loop.toml"}"\n')
    with pytest.raises(crossings.CrossingsError):
        crossings.load(loop)


def test_crossings_are_the_specification_ranges_ends():
    corners = {corner["name"]: corner for corner in crossings.load(crossings.CONFIG)["corner"]}
    wanted = {
        "ss_cold": ("ss", 1.14, -20, "wcs"),
        "ff_hot_low": ("ff", 1.14, 105, "bcs"),
        "tt_wcs": ("tt", 1.2, 27, "wcs"),
        "tt_bcs": ("tt", 1.2, 27, "bcs"),
    }
    assert set(corners) == set(wanted)
    for name, (process, vdd, temp, passives) in wanted.items():
        corner = corners[name]
        assert (corner["process"], corner["vdd"], corner["temp"]) == (process, vdd, temp), name
        assert corner["res"] == corner["cap"] == corner["hbt"] == passives, name


def test_shared_benches_match_sign_off():
    own = crossings.load(crossings.CONFIG)
    signoff = crossings.load(crossings.ROWS)
    theirs = {bench["name"]: bench for bench in signoff["bench"]}
    for bench in own["bench"]:
        if bench["name"] in theirs:
            assert bench == theirs[bench["name"]], bench["name"]
    assert own["library"]["cells"] == signoff["library"]["cells"]
    assert own["library"]["schematic"] == signoff["library"]["schematic"]


def deck_text(path):
    """A deck with the levels it includes, such as div30 around its cells."""
    text = path.read_text()
    for name in re.findall(r"(?im)^\.include\s+(\S+)", text):
        if (path.parent / name).exists():
            text += (path.parent / name).read_text()
    return text


def test_every_cell_has_a_bench():
    own = crossings.load(crossings.CONFIG)
    texts = []
    for bench in own["bench"]:
        texts += bench.get("cell", [])
        if "deck" in bench:
            texts.append(deck_text(ROOT / bench["deck"]))
    for name in own["library"]["cells"]:
        assert any(re.search(rf"\b{name}\b", text) for text in texts), name


# runs through a stand-in for signoff

@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(FAKE_SIGNOFF.format(python=sys.executable))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


SS_COLD = {"name": "ss_cold", "process": "ss", "vdd": 1.14, "temp": -20, "res": "wcs", "cap": "wcs", "hbt": "wcs"}
FF_HOT_LOW = {"name": "ff_hot_low", "process": "ff", "vdd": 1.14, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "bcs"}


def one_run(folder, corner=SS_COLD):
    return crossings.Run({"name": "amp", "deck": "amp.sp"}, corner, "crossings.toml", folder / "runs")


def test_sources_are_copied_without_caches(tmp_path):
    root = tmp_path / "root"
    (root / "ip").mkdir(parents=True)
    (root / "benches" / "__pycache__").mkdir(parents=True)
    (root / "build" / "venv").mkdir(parents=True)
    write(root / "ip", "amp.sp", "* amp\n")
    write(root / "benches" / "__pycache__", "amp.pyc", "x")
    write(root, "Makefile", "all:\n")
    write(tmp_path, "stale", "")
    tree = crossings.snapshot(root, tmp_path / "tree", ("ip", "benches", "Makefile"))
    assert (tree / "ip" / "amp.sp").read_text() == "* amp\n"
    assert (tree / "Makefile").exists() and not (tree / "benches" / "__pycache__").exists()
    assert (tree / "build" / "venv").resolve() == (root / "build" / "venv").resolve()
    write(root / "ip", "amp.sp", "* amp, edited later\n")
    assert (tree / "ip" / "amp.sp").read_text() == "* amp\n"
    with pytest.raises(crossings.CrossingsError):
        crossings.snapshot(root, tmp_path / "tree", ("ip", "absent"))


def test_clean_run_keeps_its_figures(fake_signoff):
    run = one_run(fake_signoff).execute(30)
    assert run.state == "ran"
    assert run.figures == {"alpha": [1.5]}
    assert run.cpu_s >= 0


def test_failed_run_is_recorded_with_its_figures(fake_signoff, monkeypatch):
    monkeypatch.setenv("FAKE_EXIT", "1")
    run = one_run(fake_signoff).execute(30)
    assert run.state == "failed"
    assert "measure xx found nothing" in run.message
    assert run.figures == {"alpha": [1.5]}


def test_swept_run_is_read_from_its_own_folder(fake_signoff, monkeypatch):
    monkeypatch.setitem(crossings.AT, "amp", "fclk=7e9")
    monkeypatch.setenv("FAKE_EXIT", "1")
    run = one_run(fake_signoff).execute(30)
    assert run.command[-2:] == ["--at", "fclk=7e9"]
    assert run.figures == {"alpha": [1.5]}
    assert run.message.startswith("signoff exited with 1: the measure xx found nothing")


def test_signoff_message_is_its_line_for_the_run():
    text = "amp ss_cold fclk=7e9: ngspice: Error: unknown subckt\nNot a sign-off.\n"
    assert crossings.signoff_message(text, "amp", "ss_cold") == "ngspice: Error: unknown subckt"
    assert crossings.signoff_message(text, "amp", "ss") == "Not a sign-off."
    assert crossings.signoff_message("", "amp", "ss_cold") == "no output"


def test_logs_of_an_earlier_run_are_not_read(fake_signoff, monkeypatch):
    monkeypatch.setenv("FAKE_LOG", "alpha = 2.5\n")
    assert one_run(fake_signoff).execute(30).figures == {"alpha": [2.5]}
    monkeypatch.setenv("FAKE_UNREAD", "1")
    run = one_run(fake_signoff).execute(30)
    assert run.state == "failed"
    assert run.figures == {}
    assert "cannot be read" in run.message


def test_run_without_figures_fails(fake_signoff, monkeypatch):
    monkeypatch.setenv("FAKE_LOG", "nothing here\n")
    run = one_run(fake_signoff).execute(30)
    assert run.state == "failed"


def test_run_past_its_time_is_stopped(fake_signoff, monkeypatch):
    monkeypatch.setenv("FAKE_SLEEP", "20")
    run = one_run(fake_signoff).execute(1)
    assert run.state == "time-out"


def test_stopped_run_is_recorded(fake_signoff, monkeypatch):
    monkeypatch.setenv("FAKE_SLEEP", "20")
    stopping = crossings.threading.Event()
    crossings.threading.Timer(2, stopping.set).start()
    run = one_run(fake_signoff).execute(60, stopping)
    assert run.state == "stopped"
    assert run.figures == {"alpha": [1.5]}


# sources watched during the run

def test_fingerprint_sees_edits_additions_and_removals(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "benches" / "__pycache__").mkdir(parents=True)
    write(tmp_path / "ip", "amp.sp", "* amp\n")
    write(tmp_path / "benches", "amp.py", "print(1)\n")
    write(tmp_path / "benches" / "__pycache__", "amp.pyc", "x")
    write(tmp_path, "rows.toml", "")
    sources = ("ip", "benches", "rows.toml", "absent")
    before = crossings.fingerprint(tmp_path, sources)
    assert sorted(before) == ["benches/amp.py", "ip/amp.sp", "rows.toml"]
    assert crossings.changed_sources(before, crossings.fingerprint(tmp_path, sources)) == []

    write(tmp_path / "ip", "amp.sp", "* amp, mended\n")
    write(tmp_path / "ip", "new.sp", "* new\n")
    (tmp_path / "benches" / "amp.py").unlink()
    write(tmp_path / "benches" / "__pycache__", "amp.pyc", "y")
    after = crossings.fingerprint(tmp_path, sources)
    assert crossings.changed_sources(before, after) == ["benches/amp.py", "ip/amp.sp", "ip/new.sp"]
    assert crossings.changed_sources(after, before) == ["benches/amp.py", "ip/amp.sp", "ip/new.sp"]


def test_document_says_whether_sources_changed():
    arguments = ([], [SS_COLD], [], "benches/crossings.py", "2026-01-01 00:00 UTC", "commit abc", "c.toml", "rows.toml")
    assert "changed" not in crossings.document(*arguments).split("## Runs")[0]
    assert "No file of the copy changed" in crossings.document(*arguments, changed=[])
    text = crossings.document(*arguments, changed=["ip/amp.sp"])
    assert "not all come from one set of sources: `ip/amp.sp`." in text


def test_long_benches_at_the_extremes_start_first():
    corners = [SS_COLD, FF_HOT_LOW, {"name": "tt_wcs"}, {"name": "tt_bcs"}]
    long, short = {"name": "vco", "minutes": 30}, {"name": "pfd_near"}
    runs = [crossings.Run(bench, corner, "c.toml", "runs") for bench in (short, long) for corner in corners]
    order = sorted(runs, key=lambda run: crossings.phase(run, corners))
    assert [run.name for run in order] == ["vco at ss_cold", "vco at ff_hot_low", "pfd_near at ss_cold", "pfd_near at ff_hot_low",
                                           "pfd_near at tt_wcs", "pfd_near at tt_bcs", "vco at tt_wcs", "vco at tt_bcs"]


def test_misses_and_failures_reach_the_document(fake_signoff, monkeypatch, tmp_path):
    rows = {"spec": [row(figure="amp.alpha", min=2, unit="V"), row(name="other", figure="amp.beta", max=1)]}
    good = one_run(fake_signoff).execute(30)
    monkeypatch.setenv("FAKE_EXIT", "1")
    monkeypatch.setenv("FAKE_LOG", "gamma = 3\n")
    bad = one_run(fake_signoff, FF_HOT_LOW).execute(30)
    table = crossings.results([good, bad], rows)
    status = {(entry[0].corner["name"], entry[1]): entry[5] for entry in table}
    assert status[("ss_cold", "alpha")] == "misses"
    assert status[("ss_cold", "beta")] == "misses"
    assert status[("ss_cold", "gamma")] == "missing"
    assert status[("ff_hot_low", "alpha")] == "misses"
    assert status[("ff_hot_low", "gamma")] == "printed"
    text = crossings.document([good, bad], [SS_COLD, FF_HOT_LOW], table, "benches/crossings.py", "2026-01-01 00:00 UTC", "commit abc",
                              "crossings.toml", "rows.toml")
    assert "Generated by benches/crossings.py" in text
    assert "amp at ff_hot_low: failed" in text
    assert "| ss_cold | amp | alpha | 1.5 | min 2 V | gain | 1.5 under 2 |" in text
    assert "| ff_hot_low | amp | alpha | missing | min 2 V | gain | not printed |" in text
    assert "### amp at ss_cold" in text and "### amp at ff_hot_low" in text
    assert "| ss_cold | ss | 1.14 V | -20 °C | wcs |" in text


def test_whole_run_writes_the_document_and_fails_on_a_miss(fake_signoff, tmp_path):
    config = write(tmp_path, "crossings.toml", 'kind = "models"\n' + COLD_AMP)
    rows = write(tmp_path, "rows.toml", """\
        [[spec]]
        name = "alpha_floor"
        figure = "amp.alpha"
        min = 1
        """)
    doc = tmp_path / "crossings.md"
    common = ["--config", str(config), "--doc", str(doc), "--runs", str(tmp_path / "runs"), "--tree", str(tmp_path / "tree")]
    assert crossings.main(common + ["--rows", str(rows)]) == 0
    assert "| alpha | 1.5 | min 1 | alpha_floor | holds |" in doc.read_text()
    assert "No file of the copy changed" in doc.read_text()
    assert (tmp_path / "runs" / "amp" / "ss_cold" / "cwd.txt").read_text() == str(tmp_path / "tree")
    write(tmp_path, "rows.toml", """\
        [[spec]]
        name = "alpha_floor"
        figure = "amp.alpha"
        min = 3
        """)
    assert crossings.main(common + ["--rows", str(rows)]) == 1
    assert "| alpha | 1.5 | min 3 | alpha_floor | misses (1.5 under 3) |" in doc.read_text()
    with pytest.raises(crossings.CrossingsError):
        crossings.main(common + ["--rows", str(rows), "--bench", "nothing"])


def test_whole_run_fails_when_sources_change_under_it(fake_signoff, tmp_path, monkeypatch):
    config = write(tmp_path, "crossings.toml", COLD_AMP)
    rows = write(tmp_path, "rows.toml", "")
    digests = iter([{"ip/amp.sp": "old"}])
    monkeypatch.setattr(crossings, "fingerprint", lambda tree: next(digests, {"ip/amp.sp": "new"}))
    doc = tmp_path / "crossings.md"
    common = ["--config", str(config), "--rows", str(rows), "--doc", str(doc), "--runs", str(tmp_path / "runs"),
              "--tree", str(tmp_path / "tree")]
    assert crossings.main(common) == 1
    assert "one set of sources: `ip/amp.sp`." in doc.read_text()


def test_revision_names_the_changed_sources(tmp_path):
    assert crossings.revision(tmp_path) == "a work tree outside git"
    assert crossings.revision().startswith("commit ")
