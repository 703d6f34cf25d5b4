# ----------------------------------------------------------------------------
# test_spice.py    Corner table, job runner and ngspice output reader
# ----------------------------------------------------------------------------

import pytest

from conftest import ROOT
from uxel_sizer import spice
from uxel_sizer.spice import SimulationError

NAMES = ["time", "v(a)", "i(vvdd)"]


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_the_locked_corners():
    corners = spice.corners(ROOT / spice.LIMITS)
    assert [corner.name for corner in corners] == [
        "tt_025C_5v00", "ss_125C_4v50", "ff_n40C_5v50", "sf_025C_4v50", "fs_025C_4v50"]
    fs = spice.corner("fs_025C_4v50", ROOT / spice.LIMITS)
    assert (fs.process, fs.vdd, fs.temp) == ("fs", 4.5, 25.0)


@pytest.mark.parametrize("text, words", [
    ("", "no \\[\\[corner\\]\\]"),
    ("[[corner]]\nname = 'x'\nprocess = 'tt'\nvdd = 5.0\n", "lacks temp"),
    ("[[corner]]\nname = 'x'\nprocess = 'nokit'\nvdd = 5.0\ntemp = 25\n", "not one of"),
    ("[[corner]\nname = 'x'\n", "limits.toml"),
])
def test_a_garbled_limits_file_fails(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SimulationError, match=words):
        spice.corners(path)


def test_a_missing_limits_file_or_corner_fails(tmp_path):
    with pytest.raises(SimulationError, match="no limits file"):
        spice.corners(tmp_path / "absent.toml")
    with pytest.raises(SimulationError, match="no corner"):
        spice.corner("nokit_corner", ROOT / spice.LIMITS)


def test_models_need_the_pdk(monkeypatch, tmp_path):
    corner = spice.Corner("tt_025C_5v00", "tt", 5.0, 25.0)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        spice.model_lines(corner)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="no model library"):
        spice.model_lines(corner)


# ----------------------------------------------------------------------------
# Output files
# ----------------------------------------------------------------------------

def _write(tmp_path, text):
    path = tmp_path / "run0.txt"
    path.write_text(text)
    return path


def test_a_good_output_is_read(tmp_path):
    path = _write(tmp_path, " time v(a) i(vvdd)\n 0 0 -1e-12\n 1e-9 5 -2e-12\n")
    columns = spice.read_columns(path, NAMES)
    assert columns["v(a)"] == [0.0, 5.0]
    assert columns["i(vvdd)"] == [-1e-12, -2e-12]


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    (" time v(a)\n 0 0\n 1 1\n", "header"),
    (" time v(a) i(vvdd)\n 0 0 -1e-12\n 1e-9 5\n", "2 values where 3"),
    (" time v(a) i(vvdd)\n 0 0 -1e-12\n 1e-9 five -2e-12\n", "not a number"),
    (" time v(a) i(vvdd)\n 0 0 -1e-12\n 1e-9 nan -2e-12\n", "not a finite"),
    (" time v(a) i(vvdd)\n 0 0 -1e-12\n", "fewer than two rows"),
])
def test_a_truncated_or_garbled_output_fails(tmp_path, text, words):
    with pytest.raises(SimulationError, match=words):
        spice.read_columns(_write(tmp_path, text), NAMES)


def test_a_missing_output_fails(tmp_path):
    with pytest.raises(SimulationError, match="no ngspice output"):
        spice.read_columns(tmp_path / "run9.txt", NAMES)


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

GOOD = "* good\nv1 1 0 1\nr1 1 0 1k\n.control\nop\nwrdata out.txt v(1)\nquit\n.endc\n.end\n"


def test_a_job_runs_and_writes_its_output(tmp_path):
    job = spice.run(spice.Job("good", tmp_path / "good", GOOD, ("out.txt",)))
    assert (job.folder / "out.txt").is_file()
    assert job.seconds > 0 and job.core_seconds > 0
    assert "num_threads=1" in (job.folder / ".spiceinit").read_text()
    assert [part for part, _ in job.costs] == ["load", "op"]
    assert all(seconds >= 0 for _, seconds in job.costs)


# ----------------------------------------------------------------------------
# Timing marks
# ----------------------------------------------------------------------------

def test_every_analysis_gets_a_timing_mark():
    deck = "* d\n.control\nrepeat 2\n  tran 1n 2n\nend\ndc v1 0 1 0.1\nwrdata a.txt v(1)\n.endc\n.end\n"
    lines = spice.timed(deck).splitlines()
    assert lines[2:4] == ["rusage totalcputime", "rusage cputime"]
    assert lines[lines.index("  tran 1n 2n") + 1:][:2] == [f'  echo "{spice.MARK} tran"', "  rusage cputime"]
    assert lines[lines.index("dc v1 0 1 0.1") + 1] == f'echo "{spice.MARK} dc"'
    assert spice.timed("* no control\nv1 1 0 1\n.end\n") == "* no control\nv1 1 0 1\n.end\n"


def test_timing_marks_are_read_in_order():
    log = ("Total elapsed time (seconds) = 6.25 \n"
           f"{spice.MARK} tran\n\nelapsed time since last call (seconds) = 0.5 \n"
           f"{spice.MARK} dc\nelapsed time since last call (seconds) = 1.75 \n")
    assert spice.costs(log) == [("load", 6.25), ("tran", 0.5), ("dc", 1.75)]


# The core time of a job against the operating system's count of this
# process's children, and the marks against the job's wall time; the long
# transient comes second, so swapped marks would put the time on the op.

LONG = ("* long\nv1 1 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 1 2 1k\nc1 2 0 1p\n.control\nop\n"
        "tran 1p 200n\nquit\n.endc\n.end\n")


def test_core_time_and_marks_agree_with_a_second_count(tmp_path):
    import resource

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    job = spice.run(spice.Job("long", tmp_path / "long", LONG))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    counted = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    assert job.core_seconds == pytest.approx(counted, rel=0.05, abs=0.02)
    assert [part for part, _ in job.costs] == ["load", "op", "tran"]
    marked = sum(seconds for _, seconds in job.costs)
    assert 0.5 * job.seconds <= marked <= job.seconds
    assert job.costs[2][1] > 5 * job.costs[1][1]


@pytest.mark.parametrize("log, words", [
    (f"{spice.MARK} tran\nelapsed time since last call (seconds) = 0.5\n", "model load"),
    ("Total elapsed time (seconds) = 6.25\n" f"{spice.MARK} tran\nNo. of Data Rows : 3\n", "no time after"),
    ("Total elapsed time (seconds) = 6.25\n" f"{spice.MARK} dc\n", "no time after"),
])
def test_a_missing_timing_mark_fails(log, words):
    with pytest.raises(SimulationError, match=words):
        spice.costs(log)


@pytest.mark.parametrize("deck, words", [
    ("* bad\nv1 1 0 1\nxbad 1 0 nosuch\n.control\nop\nquit\n.endc\n.end\n", "unknown subckt|failed"),
    ("* bad\nv1 1 0 1\nr1 1 0 1k\n.control\nop\nfoo\nquit\n.endc\n.end\n", "no such command"),
    (GOOD.replace("wrdata out.txt v(1)\n", ""), "no output out.txt"),
])
def test_a_failed_job_names_its_deck(tmp_path, deck, words):
    job = spice.Job("bad", tmp_path / "bad", deck, ("out.txt",))
    with pytest.raises(SimulationError, match=words) as caught:
        spice.run(job)
    assert str(job.deck_path) in str(caught.value)


def test_a_pool_reports_every_failure(tmp_path):
    jobs = [spice.Job("good", tmp_path / "good", GOOD, ("out.txt",)),
            spice.Job("bad1", tmp_path / "bad1", GOOD, ("other.txt",)),
            spice.Job("bad2", tmp_path / "bad2", GOOD, ("third.txt",))]
    with pytest.raises(SimulationError) as caught:
        spice.run_all(jobs, count=2)
    assert "bad1" in str(caught.value) and "bad2" in str(caught.value)


def test_fatal_lines_are_found():
    log = "Note: No compatibility mode selected!\nError: unknown subckt: x1\nWarning: fine\n"
    assert spice.fatal_lines(log) == ["Error"]
    assert spice.fatal_lines("doAnalyses: TRAN:  Timestep too small; time = 1e-9") == ["Timestep too small"]
    assert spice.fatal_lines("No. of Data Rows : 1\nngspice-45 done\n") == []


@pytest.mark.parametrize("text", ["0", "two", "-1"])
def test_a_garbled_worker_count_fails(monkeypatch, text):
    monkeypatch.setenv("JOBS", text)
    with pytest.raises(SimulationError, match="JOBS"):
        spice.workers()


def test_the_worker_count_can_be_set(monkeypatch):
    monkeypatch.setenv("JOBS", "3")
    assert spice.workers() == 3
    assert spice.workers(5) == 5


# ----------------------------------------------------------------------------
# Pipe sessions
# ----------------------------------------------------------------------------

RC = "* rc\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.end\n"


def test_a_session_runs_commands_in_turn(tmp_path):
    found = []

    def drive(session):
        session.command("set wr_singlescale", "set wr_vecnames")
        for farads in ("1p", "2p"):
            session.command(f"alter c1 = {farads}", "tran 10p 5n", "wrdata out.txt v(b)", "destroy all")
            found.append(spice.read_columns(tmp_path / "out.txt", ["time", "v(b)"])["v(b)"][-1])

    job = spice.run(spice.Job("rc", tmp_path, RC, ("out.txt",), drive=drive))
    assert job.runs == 2 and job.core_seconds > 0
    assert found[0] > found[1] > 0.5


def test_a_session_command_that_fails_names_its_deck(tmp_path):
    def drive(session):
        session.command("tran 10p 5n", "wrdata out.txt v(nowhere)")

    with pytest.raises(SimulationError, match="deck.sp failed at 'tran 10p 5n'"):
        spice.run(spice.Job("rc", tmp_path, RC, (), drive=drive))


def test_a_session_that_writes_no_output_fails(tmp_path):
    with pytest.raises(SimulationError, match="no output out.txt"):
        spice.run(spice.Job("rc", tmp_path, RC, ("out.txt",), drive=lambda session: None))
