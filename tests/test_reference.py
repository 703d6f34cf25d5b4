# ----------------------------------------------------------------------------
# test_reference.py    Port order of the Magic reference netlists
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from uxel_sizer import reference
from uxel_sizer.reference import ReferenceError

CELL = "uxel5v__and2_1"
TAP = "uxel5v__tap_1"
CASES = ROOT / "tests" / "cases"
MAGIC_NETLIST = CASES / "reference_and2_1.spice"
CDL = CASES / "reference_and2_1.cdl"
PORTS = ["A", "A_N", "B", "B_N", "Y", "Y_N", "VDD", "VSS"]


def with_port_line(source, folder, port_line):
    lines = source.read_text().splitlines()
    start = next(number for number, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    lines[start:end] = [port_line]
    path = folder / source.name
    path.write_text("\n".join(lines) + "\n")
    return path


def swapped(first, second):
    ports = list(PORTS)
    i, j = ports.index(first), ports.index(second)
    ports[i], ports[j] = ports[j], ports[i]
    return ports


# ----------------------------------------------------------------------------
# Port lists
# ----------------------------------------------------------------------------

def test_equal_lists_pass():
    assert reference.compare(CELL, MAGIC_NETLIST, CDL) == PORTS


@pytest.mark.parametrize("side", ["magic", "cdl"])
@pytest.mark.parametrize("first, second", [("A", "A_N"), ("VDD", "VSS"), ("A", "Y")])
def test_exchanged_ports_fail(tmp_path, side, first, second):
    ports = swapped(first, second)
    source = MAGIC_NETLIST if side == "magic" else CDL
    changed = with_port_line(source, tmp_path, f".subckt {CELL} {' '.join(ports)}")
    spice, cdl = (changed, CDL) if side == "magic" else (MAGIC_NETLIST, changed)
    with pytest.raises(ReferenceError, match="port order") as caught:
        reference.compare(CELL, spice, cdl)
    message = str(caught.value)
    assert CELL in message
    assert " ".join(ports) in message
    assert " ".join(PORTS) in message


def test_extra_ports_are_named(tmp_path):
    spice = with_port_line(MAGIC_NETLIST, tmp_path, f".subckt {CELL} {' '.join(PORTS)} w_n72_394# VSUBS")
    with pytest.raises(ReferenceError, match="only in magic: w_n72_394# VSUBS"):
        reference.compare(CELL, spice, CDL)


# ----------------------------------------------------------------------------
# Unreadable netlists
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(ReferenceError, match="missing"):
        reference.compare(CELL, tmp_path / f"{CELL}.spice", CDL)


def test_no_subckt_line_fails():
    with pytest.raises(ReferenceError, match="no .subckt line"):
        reference.compare(CELL, CASES / "reference_no_subckt.spice", CDL)


@pytest.mark.parametrize("port_line, message", [
    (f".subckt {CELL}",                                     "no ports"),
    (f".subckt {CELL} A=1 A_N B B_N Y Y_N VDD VSS",         "not a net name"),
    (f".subckt {CELL} A A_N B B_N Y Y_N VDD VSS A",         "more than once"),
    (".subckt uxel5v__dbuf_1 A A_N B B_N Y Y_N VDD VSS",    "is for uxel5v__dbuf_1"),
    (f".subckt {CELL} A A_N B B_N Y Y_N VDD VSS (params)",  "not a net name"),
    (".subckt",                                             "is for no name"),
])
def test_garbled_port_line_fails(tmp_path, port_line, message):
    spice = with_port_line(MAGIC_NETLIST, tmp_path, port_line)
    with pytest.raises(ReferenceError, match=message):
        reference.compare(CELL, spice, CDL)


def test_tap_has_no_devices():
    with pytest.raises(ReferenceError, match="has no devices"):
        reference.device_cells([TAP])


# ----------------------------------------------------------------------------
# Magic run
# ----------------------------------------------------------------------------

def magic_inputs(tmp_path):
    build = ROOT / "build"
    needed = [build / "gds" / f"{CELL}.gds", build / "gds" / f"{TAP}.gds",
              build / "cells" / f"{CELL}.cdl", build / "lef" / f"{CELL}.lef", build / "lef" / f"{TAP}.lef"]
    if all(path.is_file() for path in needed):
        return build
    build = tmp_path / "build"
    subprocess.run([sys.executable, "-m", "uxel_sizer", "build", "--out", str(build), CELL, TAP],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    return build


def run_magic(build, out):
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    rcfile = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/magic/sky130A.magicrc")
    assert os.path.isfile(rcfile), f"no magicrc at {rcfile} (set PDK_ROOT)"
    env = dict(os.environ, CELL=CELL, BUILD=str(build), OUT=str(out))
    return subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", rcfile, "magic/extract.tcl"],
                          cwd=ROOT, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=300)


def test_magic_netlist_keeps_the_cdl_port_order(tmp_path):
    build = magic_inputs(tmp_path)
    run = run_magic(build, tmp_path / "magic")
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr
    ports = reference.compare(CELL, tmp_path / "magic" / f"{CELL}.spice", build / "cells" / f"{CELL}.cdl")
    assert ports == reference.subckt_ports(build / "cells" / f"{CELL}.cdl", CELL)


def test_magic_stops_on_a_port_missing_from_the_layout(tmp_path):
    build = magic_inputs(tmp_path)
    copy = tmp_path / "copy"
    for folder in ("gds", "lef", "cells"):
        shutil.copytree(build / folder, copy / folder)
    cdl = copy / "cells" / f"{CELL}.cdl"
    text = cdl.read_text()
    assert f".SUBCKT {CELL} A " in text
    cdl.write_text(text.replace(f".SUBCKT {CELL} A ", f".SUBCKT {CELL} A C "))
    run = run_magic(copy, tmp_path / "magic")
    assert run.returncode != 0
    assert "no port C" in run.stderr
    assert not (tmp_path / "magic" / f"{CELL}.spice").exists()


# ----------------------------------------------------------------------------
# port_order fault, unpatched
# ----------------------------------------------------------------------------
# The fault's build and command run in a copy of the project without the
# patch. The command must pass there and must not print the fault's words.

def project_copy(tmp_path):
    copy = tmp_path / "project"
    for name in ("Makefile", "pyproject.toml"):
        copy.mkdir(exist_ok=True)
        shutil.copy2(ROOT / name, copy / name)
    for name in ("magic", "uxel_sizer", "signoff"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    build = magic_inputs(tmp_path)
    for folder in ("gds", "cells", "lef"):
        shutil.copytree(build / folder, copy / "build" / folder)
    return copy


def make(copy, *arguments):
    venv = ROOT / ".venv"
    assert (venv / ".installed").is_file(), "no .venv: run make library first"
    # -o keeps make from reinstalling the package into the shared .venv from the copy
    return subprocess.run(["make", "--no-print-directory", "-C", str(copy), f"VENV={venv}",
                           "-o", str(venv / ".installed"), *arguments],
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)


def test_port_order_fault_command_passes_unpatched(tmp_path):
    copy = project_copy(tmp_path)
    built = make(copy, "reference", f"CELL={CELL}")
    assert built.returncode == 0, built.stdout + built.stderr
    checked = make(copy, "reference-check", f"CELL={CELL}")
    assert checked.returncode == 0, checked.stdout + checked.stderr
    assert "port order" not in checked.stdout + checked.stderr
    assert f"{CELL}     ok    {' '.join(PORTS)}" in checked.stdout
