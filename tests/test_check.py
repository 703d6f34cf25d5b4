# ----------------------------------------------------------------------------
# test_check.py    Stages, lanes and summary of make check
# ----------------------------------------------------------------------------
# The Makefile is copied and each stage's command replaced by a stub that
# writes its name, so the order, the lanes and the summary are checked in a
# second, without the flow.

import re
import shutil
import subprocess

import pytest

from conftest import ROOT

STAGES = ["library", "reference-check", "test", "variants", "sizing-check", "block", "multiplier", "path-check",
          "signoff"]


def stubbed(tmp_path, failing=()):
    text = (ROOT / "Makefile").read_text()

    def stub(match):
        name = match.group(1)
        command = f"echo {name} >>order.txt && sleep 0.2 && echo {name} >>order.txt"
        if name in failing:
            command = f"echo {name} >>order.txt && exit 3"
        return f"\t$(call stage,{name},{command})"

    text, count = re.subn(r"^\t\$\(call stage,([\w-]+),.*\)$", stub, text, flags=re.MULTILINE)
    assert count == len(STAGES)
    (tmp_path / "Makefile").write_text(text)
    (tmp_path / ".venv").mkdir()
    (tmp_path / "pyproject.toml").write_text("")
    (tmp_path / ".venv" / ".installed").write_text("")
    return tmp_path


def check(folder, jobs):
    done = subprocess.run(["make", "--no-print-directory", "check", f"JOBS={jobs}"], cwd=folder,
                          capture_output=True, text=True, timeout=60, env={"PATH": shutil.os.environ["PATH"]})
    order = (folder / "order.txt").read_text().split() if (folder / "order.txt").exists() else []
    return done, order


def summary(output):
    lines = output[output.index("=== stages"):].splitlines()[2:]
    return {line.split()[0]: " ".join(line.split()[2:]) for line in lines if line.split()}


def test_every_stage_passes_and_is_timed(tmp_path):
    done, order = check(stubbed(tmp_path), 8)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "check: 8 cores, 3 lane(s)" in done.stdout
    assert summary(done.stdout) == {name: "passed" for name in STAGES}
    assert sorted(set(order)) == sorted(STAGES)


def test_lanes_b_and_c_run_in_their_order_after_the_library(tmp_path):
    _, order = check(stubbed(tmp_path), 8)
    ends = {name: max(index for index, word in enumerate(order) if word == name) for name in STAGES}
    starts = {name: order.index(name) for name in STAGES}
    assert all(starts[name] > ends["library"] for name in STAGES if name != "library")
    for lane in (["test", "sizing-check"], ["multiplier", "path-check", "variants", "reference-check"]):
        assert all(starts[later] > ends[earlier] for earlier, later in zip(lane, lane[1:]))
    assert starts["signoff"] > ends["block"]


def test_on_fewer_than_8_cores_the_stages_run_one_after_another(tmp_path):
    done, order = check(stubbed(tmp_path), 7)
    assert "check: 7 cores, 1 lane(s)" in done.stdout
    assert order == [name for name in STAGES for _ in (0, 1)]


@pytest.mark.parametrize("jobs", [8, 2])
def test_a_failed_stage_fails_the_check_and_is_named(tmp_path, jobs):
    done, order = check(stubbed(tmp_path, failing=("block",)), jobs)
    assert done.returncode != 0
    assert "=== block FAILED (exit 3)" in done.stdout
    found = summary(done.stdout)
    assert found["block"] == "FAILED (exit 3)"
    assert found["signoff"] == found["path-check"] == "not run"
    assert found["test"] == found["sizing-check"] == "passed"


def test_a_failed_library_runs_nothing_else(tmp_path):
    done, order = check(stubbed(tmp_path, failing=("library",)), 8)
    assert done.returncode != 0 and order == ["library"]
    assert set(summary(done.stdout).values()) == {"FAILED (exit 3)", "not run"}


@pytest.mark.parametrize("jobs", ["0", "two", ""])
def test_a_garbled_core_count_fails(tmp_path, jobs):
    done, order = check(stubbed(tmp_path), jobs)
    assert done.returncode != 0 and not order
    assert "is not a whole number of cores" in done.stdout
