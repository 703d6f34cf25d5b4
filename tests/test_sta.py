# ----------------------------------------------------------------------------
# test_sta.py    OpenSTA times a path through a complement rail
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess


from conftest import ROOT
from uxel_sizer import liberty, measure

TYPICAL = ROOT / "lib" / "uxel5v__tt_025C_5v00.lib"
NETLIST = ROOT / "tests" / "cases" / "complement_path.v"
SLEW_NS = 0.5
LIGHT_PF = 0.005
HEAVY_PF = 0.2

SCRIPT = """\
read_liberty {library}
read_verilog {netlist}
link_design complement_path
create_clock -name virtual -period 50
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition {slew} [all_inputs]
set_load {light} [get_nets rail]
set_load {load} [get_nets rail_n]
report_checks -to [get_ports {{y y_n}}] -path_delay max -fields {{slew cap input_pins}} -digits 4
"""


def timed(tmp_path, library, load):
    """(arrival in ns, the path's pin lines) of the worst path to u2's outputs."""
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    script = tmp_path / f"run_{load}.tcl"
    script.write_text(SCRIPT.format(library=library, netlist=NETLIST, slew=SLEW_NS, light=LIGHT_PF, load=load))
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, cwd=tmp_path)
    report = done.stdout + done.stderr
    assert done.returncode == 0, report
    assert not re.search(r"^(Error|Warning)", report, re.MULTILINE), report
    arrival = re.search(r"^\s*(-?[0-9.]+)\s+data arrival time", report, re.MULTILINE)
    assert arrival, f"no arrival time in the report:\n{report}"
    path = [line for line in report.splitlines() if re.search(r"\bu[12]/", line)]
    return float(arrival[1]), path


def _edge(path, pin):
    line = next(line for line in path if f" {pin} " in line)
    return "cell_rise" if " ^ " in line else "cell_fall"


def test_a_heavy_complement_rail_sets_the_arrival(tmp_path):
    heavy, path = timed(tmp_path, TYPICAL, HEAVY_PF)
    light, _ = timed(tmp_path, TYPICAL, LIGHT_PF)
    text = "\n".join(path)
    assert "u1/Y_N" in text and "u2/A_N" in text, text

    # the smallest the rise in arrival can be: U1's own delay at the two loads
    top = liberty.read(TYPICAL)
    related = "A_N" if " u1/A_N " in text else "A"
    slews, loads, tables = liberty.timing_tables(top, "uxel5v__dbuf_1", "Y_N", related)
    pin_pf = float(top.one("cell", "uxel5v__and2_1").one("pin", "A_N").attributes["capacitance"])
    table = tables[_edge(path, "u1/Y_N")]
    difference = (measure.interpolate(slews, loads, table, SLEW_NS, HEAVY_PF + pin_pf)
                  - measure.interpolate(slews, loads, table, SLEW_NS, LIGHT_PF + pin_pf))
    assert difference > 1.0
    assert heavy - light >= difference


def test_without_complement_arcs_the_heavy_rail_is_missed(tmp_path):
    # Deliberate test mutation of a copy: every timing group from a
    # complement pin is removed, as a library with capacitance only would be.
    text = TYPICAL.read_text()
    stripped, count = re.subn(r'      timing \(\) \{\n        related_pin : "\w+_N";.*?\n      \}\n', "", text,
                              flags=re.S)
    assert count >= 6
    copy = tmp_path / "stripped.lib"
    copy.write_text(stripped)
    heavy, path = timed(tmp_path, copy, HEAVY_PF)
    light, _ = timed(tmp_path, TYPICAL, LIGHT_PF)
    assert "u2/A_N" not in "\n".join(path)
    assert heavy - light < 1.0
