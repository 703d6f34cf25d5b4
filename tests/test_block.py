# ----------------------------------------------------------------------------
# test_block.py    Commutation decoder function and grid-range check
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from uxel_sizer import gridrange, path
from uxel_sizer.gridrange import GridError

NETLIST = ROOT / "block" / "commutation.v"
MODELS = sorted((ROOT / "verilog").glob("uxel5v__*.v"))
LIBERTY = ROOT / "lib" / "uxel5v__tt_025C_5v00.lib"
ENABLES = ("AH", "AL", "BH", "BL", "CH", "CL")
REGISTERS = ("hall1", "hall2", "hall3", "rev", "enable", "reg_ah", "reg_al", "reg_bh", "reg_bl", "reg_ch", "reg_cl")

# Hall state H1 H2 H3: enables on for DIR = 0, and for DIR = 1
COMMUTATION = {
    "101": ({"AH", "BL"}, {"BH", "AL"}),
    "100": ({"AH", "CL"}, {"CH", "AL"}),
    "110": ({"BH", "CL"}, {"CH", "BL"}),
    "010": ({"BH", "AL"}, {"AH", "BL"}),
    "011": ({"CH", "AL"}, {"AH", "CL"}),
    "001": ({"CH", "BL"}, {"BH", "CL"}),
}

HALLS = ("000", "001", "010", "011", "100", "101", "110", "111")

# Inputs as (H1 H2 H3, DIR, EN), each held for two rising CLK edges. Every
# state is entered with EN high and then left with EN low, so EN falls from
# every enabled state. The valid Hall states are then run with EN high and
# DIR changing, as a motor that reverses.
SEQUENCE = ([(hall, direction, enable) for direction in "01" for hall in HALLS for enable in "10"]
            + [(hall, direction, "1") for hall in COMMUTATION for direction in "01"])

# The registers power up unknown and are cleared by EN held low for the first
# two edges, which the testbench applies as its first state. Each state is
# printed 10 ns after it is applied (phase 0) and 10 ns after each of the next
# two rising edges (phases 1, 2), with the outputs of the 11 registers.
TESTBENCH = """\
`timescale 1ns / 1ps
module testbench;
    reg H1, H2, H3, DIR, EN, CLK;
    wire AH, AL, BH, BL, CH, CL;
    commutation dut (.H1(H1), .H2(H2), .H3(H3), .DIR(DIR), .EN(EN), .CLK(CLK),
                     .AH(AH), .AL(AL), .BH(BH), .BL(BL), .CH(CH), .CL(CL));

    always #25 CLK = ~CLK;

    task show(input [1:0] phase);
        $display("%b%b%b %b %b %0d %b%b%b%b%b%b %b%b%b%b%b%b%b%b%b%b%b", H1, H2, H3, DIR, EN, phase,
                 AH, AL, BH, BL, CH, CL, REGISTERS);
    endtask

    task apply(input [4:0] state);
        begin
            {H1, H2, H3, DIR, EN} = state;
            #10 show(0);
            @(posedge CLK) #10 show(1);
            @(posedge CLK) #10 show(2);
        end
    endtask

    initial begin
        CLK = 0;
        apply(5'b00000);
STEPS
        $finish;
    end
endmodule
"""


def expected(hall, direction, enable):
    if enable == "0" or hall not in COMMUTATION:
        return set()
    return COMMUTATION[hall][int(direction)]


def simulate(netlist, folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the block's function test")
    bench = folder / "testbench.v"
    steps = "\n".join(f"        apply(5'b{hall}{direction}{enable});" for hall, direction, enable in SEQUENCE)
    registers = ", ".join(f"dut.{name}" for name in REGISTERS)
    bench.write_text(TESTBENCH.replace("STEPS", steps).replace("REGISTERS", registers))
    image = folder / "block.vvp"
    subprocess.run(["iverilog", "-g2005", "-o", str(image), str(bench), str(netlist)]
                   + [str(model) for model in MODELS], check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    rows = [line.split() for line in run.stdout.splitlines()
            if re.fullmatch(r"[01]{3} [01] [01] [012] [01xz]{6} [01xz]{11}", line)]
    count = 3 * (1 + len(SEQUENCE))
    if len(rows) != count:
        pytest.fail(f"the testbench printed {len(rows)} of {count} rows:\n{run.stdout}")
    return rows


def mismatches(rows):
    """Rows whose enables differ from the table two edges after their inputs, gated by EN at once."""
    wrong, previous = [], ("000", "0", "0")
    for hall, direction, enable, phase, outputs, _ in rows:
        if phase == "2":
            on = expected(hall, direction, enable)
        else:
            on = expected(*previous) if enable == "1" else set()
        want = "".join("1" if name in on else "0" for name in ENABLES)
        if outputs != want:
            wrong.append(f"H={hall} DIR={direction} EN={enable} phase {phase}: {outputs}, expected {want}")
        if phase == "2":
            previous = (hall, direction, enable)
    return wrong


def changed_netlist(folder, old, new):
    text = NETLIST.read_text()
    assert text.count(old) == 1, old
    path = folder / "commutation.v"
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------------

def test_table_turns_on_one_high_and_one_low_side():
    for states in COMMUTATION.values():
        for on in states:
            assert sorted(name[1] for name in on) == ["H", "L"]
            assert len({name[0] for name in on}) == 2


def test_sequence_holds_every_state_and_turns_en_off_from_each():
    assert {(hall, direction, enable) for hall, direction, enable in SEQUENCE} == {
        (hall, direction, enable) for hall in HALLS for direction in "01" for enable in "01"}
    falls = [before for before, after in zip(SEQUENCE, SEQUENCE[1:]) if (before[2], after[2]) == ("1", "0")]
    assert {(hall, direction) for hall, direction, _ in falls if expected(hall, direction, "1")} == {
        (hall, direction) for hall in COMMUTATION for direction in "01"}


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    return simulate(NETLIST, tmp_path_factory.mktemp("commutation"))


def test_block_follows_the_commutation_table(rows):
    assert mismatches(rows) == []


# The enables are off from power-up because the gating and2_1 cells see EN low,
# whatever the registers hold. The first edge clears the input registers and
# the second the enable registers, which capture the decoder only once the
# registered EN is known.
def test_en_low_holds_the_enables_off_and_clears_the_registers(rows):
    power_up, first_edge, second_edge = rows[:3]
    assert [row[:4] for row in rows[:3]] == [["000", "0", "0", phase] for phase in "012"]
    assert [row[4] for row in rows[:3]] == ["000000"] * 3
    assert power_up[5] == "x" * 11
    assert first_edge[5] == "00000" + "x" * 6
    assert second_edge[5] == "0" * 11
    assert [row for row in rows[2:] if not re.fullmatch(r"[01]{11}", row[5])] == []


def test_exchanged_enables_fail(tmp_path):
    text = NETLIST.read_text()
    swapped = text.replace(".Y(AH)", ".Y(TEMP)").replace(".Y(AL)", ".Y(AH)").replace(".Y(TEMP)", ".Y(AL)")
    path = tmp_path / "commutation.v"
    path.write_text(swapped)
    assert mismatches(simulate(path, tmp_path))


def test_complement_on_the_wrong_rail_fails(tmp_path):
    path = changed_netlist(tmp_path, ".B_N(hall2), .Y(pa)", ".B_N(hall2_n), .Y(pa)")
    wrong = mismatches(simulate(path, tmp_path))
    assert wrong and any("x" in line for line in wrong)


def test_enable_gated_by_the_registered_en_fails(tmp_path):
    # AH then turns off one edge after EN falls, not at once
    path = changed_netlist(tmp_path, ".A(reg_ah), .A_N(reg_ah_n), .B(enable_in), .B_N(enable_in_n)",
                           ".A(reg_ah), .A_N(reg_ah_n), .B(enable), .B_N(enable_n)")
    wrong = mismatches(simulate(path, tmp_path))
    assert wrong and all("EN=0 phase 0" in line for line in wrong)


def test_enable_that_skips_its_register_fails(tmp_path):
    # AH then follows its inputs one edge early
    path = changed_netlist(tmp_path, ".A(reg_ah), .A_N(reg_ah_n)", ".A(sel_ah), .A_N(sel_ah_n)")
    wrong = mismatches(simulate(path, tmp_path))
    assert wrong and all("phase 1" in line for line in wrong)


def test_net_names_differ_beyond_case():
    # SPICE folds case, so AH and ah would be one node in the block's LVS.
    text = NETLIST.read_text()
    names = set(re.findall(r"\.\w+\((\w+)\)", text)) | set(re.findall(r"^\s*(?:input|output)\s+(\w+)", text, re.M))
    assert {"H1", "AH", "CLK", "hall1", "sel_ah", "reg_ah", "gate_ah"} <= names
    folded = {}
    for name in names:
        folded.setdefault(name.lower(), set()).add(name)
    assert [group for group in folded.values() if len(group) > 1] == []


def test_every_logic_cell_is_used():
    text = NETLIST.read_text()
    for cell in ("s2d_1", "d2s_1", "dbuf_1", "and2_1", "ao21_1", "tie_1", "dff_1"):
        assert f"uxel5v__{cell} " in text


def test_eleven_flip_flops_share_the_clock_port():
    text = NETLIST.read_text()
    flops = re.findall(r"uxel5v__dff_1 (\w+) \(([^;]*)\);", text)
    assert len(flops) == 11
    assert all(".CLK(CLK)" in pins for _, pins in flops)
    assert len(re.findall(r"\.B\(enable_in\), \.B_N\(enable_in_n\)", text)) == 6


# ----------------------------------------------------------------------------
# Grid range
# ----------------------------------------------------------------------------

def report(folder, *lines, corner="tt_025C_5v00", end=True):
    path = folder / "pins.rpt"
    body = [f"corner {corner}", *lines] + (["end"] if end else [])
    path.write_text("# test report\n" + "\n".join(body) + "\n")
    return path


def outside(folder, *lines):
    _, count = gridrange.run(report(folder, *lines), LIBERTY)
    return count


# A value just past each end of each range fails, a value at each end passes.
# The load axis starts at 0 fF, so an output that drives nothing is inside.
@pytest.mark.parametrize("line, count", [
    ("slew u1/A uxel5v__dbuf_1 5.001 port", 1),
    ("slew u1/A uxel5v__dbuf_1 0.049 port", 1),
    ("load u1/Y uxel5v__dbuf_1 200.1", 1),
    ("load u1/Y uxel5v__dbuf_1 -0.0001", 1),
    ("load u1/Y uxel5v__dbuf_1 -1e-12", 1),
    ("slew u1/A uxel5v__dbuf_1 5.0 port", 0),
    ("slew u1/A uxel5v__dbuf_1 0.05 port", 0),
    ("load u1/Y uxel5v__dbuf_1 200", 0),
    ("load u1/Y uxel5v__dbuf_1 0", 0),
    ("load u1/Y_N uxel5v__dbuf_1 0.0000", 0),
])
def test_value_against_the_ends_of_its_range(tmp_path, line, count):
    assert outside(tmp_path, line) == count


# The Liberty's pF loads are scaled to fF, so each end of a range holds within
# a relative rounding allowance. Half the allowance past an end is inside and
# twice the allowance is outside. The load axis starts at 0 fF, where a
# relative allowance is nil, so that end is held by the values above.
@pytest.mark.parametrize("kind, pin, end", [("slew", "u1/A", "low"), ("slew", "u1/A", "high"),
                                            ("load", "u1/Y", "high")])
@pytest.mark.parametrize("share, count", [(0.5, 0), (2.0, 1)])
def test_value_against_the_rounding_allowance(tmp_path, kind, pin, end, share, count):
    arcs = gridrange._arcs(gridrange.liberty.read(LIBERTY), "uxel5v__dbuf_1")
    low, high = gridrange.ranges(arcs, kind, pin.split("/")[1])
    value = low * (1 - share * gridrange.ROUNDING) if end == "low" else high * (1 + share * gridrange.ROUNDING)
    driver = " port" if kind == "slew" else ""
    assert outside(tmp_path, f"{kind} {pin} uxel5v__dbuf_1 {value!r}{driver}") == count


def test_load_axis_starts_at_zero():
    arcs = gridrange._arcs(gridrange.liberty.read(LIBERTY), "uxel5v__dbuf_1")
    for pin in ("Y", "Y_N"):
        assert gridrange.ranges(arcs, "load", pin) == (0.0, pytest.approx(200.0))


def test_negative_load_is_outside_the_grid(tmp_path):
    lines, count = gridrange.run(report(tmp_path, "load u1/Y uxel5v__dbuf_1 -0.0001"), LIBERTY)
    assert count == 1
    assert lines[2].startswith("u1/Y") and lines[2].endswith("OUTSIDE xinf")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pin_is_reported_first(tmp_path, order):
    pins = ["slew u1/A uxel5v__dbuf_1 5.5 port", "load u2/Y uxel5v__and2_1 400"][::order]
    _, found = gridrange.read_report(report(tmp_path, *pins))
    findings, _ = gridrange.check(found, gridrange.liberty.read(LIBERTY))
    assert [finding.pin.pin for finding in findings] == ["u2/Y", "u1/A"]
    assert findings[0].factor == pytest.approx(2.0)


def test_constant_net_is_listed_not_judged(tmp_path):
    lines, count = gridrange.run(report(tmp_path, "slew u1/B1 uxel5v__ao21_1 0.0001 uxel5v__tie_1",
                                        "load u2/Y uxel5v__tie_1 2.9",
                                        "slew u1/A1 uxel5v__ao21_1 0.3 uxel5v__dbuf_1"), LIBERTY)
    assert count == 0
    assert sum("constant net, not judged" in line for line in lines) == 2
    assert lines[-1] == "1 of 1 pins inside the grid, 2 on constant nets not judged"


def test_missing_report_fails(tmp_path):
    with pytest.raises(GridError, match="no pin report"):
        gridrange.run(tmp_path / "pins.rpt", LIBERTY)


def test_empty_report_fails(tmp_path):
    path = tmp_path / "pins.rpt"
    path.write_text("")
    with pytest.raises(GridError, match="no corner"):
        gridrange.run(path, LIBERTY)
    with pytest.raises(GridError, match="no pins"):
        gridrange.run(report(tmp_path), LIBERTY)


@pytest.mark.parametrize("line, message", [
    ("slew u1/A uxel5v__dbuf_1 fast port", "not a number"),
    ("slew u1/A uxel5v__dbuf_1 0.3", "cannot read"),
    ("load u1/Y uxel5v__dbuf_1 nan", "not a finite number"),
    ("load u1/Y uxel5v__dbuf_1 open", "not a number"),
    ("load u1/Y uxel5v__dbuf_1", "cannot read"),
    ("skew u1/A uxel5v__dbuf_1 0.3", "cannot read"),
    ("slew u1/A nokit__inv_1 0.3 port", "not in the Liberty"),
    ("slew u1/A uxel5v__dbuf_1 0.3 nokit__inv_1", "not in the Liberty"),
    ("slew u1/Y uxel5v__dbuf_1 0.3 port", "no timing arc"),
])
def test_garbled_line_fails(tmp_path, line, message):
    with pytest.raises(GridError, match=message):
        gridrange.run(report(tmp_path, line), LIBERTY)


def test_cut_short_report_fails(tmp_path):
    with pytest.raises(GridError, match="no end line"):
        gridrange.run(report(tmp_path, "slew u1/A uxel5v__dbuf_1 0.3 port", end=False), LIBERTY)


def test_report_of_another_corner_fails(tmp_path):
    with pytest.raises(GridError, match="is for ss_125C_4v50"):
        gridrange.run(report(tmp_path, "slew u1/A uxel5v__dbuf_1 0.3 port", corner="ss_125C_4v50"), LIBERTY)


# ----------------------------------------------------------------------------
# Grid range of the flip-flop
# ----------------------------------------------------------------------------
# The case Liberty gives CLK to Q slews of 0.05 to 5 ns and loads of 0 to
# 200 fF, constrained-pin slews of 0.1 to 4 ns in the setup and hold tables,
# and related-pin and pulse-width axes with other ends, which must not count.

FLOP_LIBERTY = ROOT / "tests" / "cases" / "dff_1_grid.lib"
FLOP = "uxel5v__dff_1"


def flop_outside(folder, line, liberty_path=FLOP_LIBERTY):
    _, count = gridrange.run(report(folder, line), liberty_path)
    return count


@pytest.mark.parametrize("line, count", [
    ("slew u1/CLK uxel5v__dff_1 0.049 port", 1),
    ("slew u1/CLK uxel5v__dff_1 0.05 port", 0),
    ("slew u1/CLK uxel5v__dff_1 5.0 port", 0),
    ("slew u1/CLK uxel5v__dff_1 5.001 port", 1),
    ("slew u1/D uxel5v__dff_1 0.099 port", 1),
    ("slew u1/D uxel5v__dff_1 0.1 port", 0),
    ("slew u1/D uxel5v__dff_1 4.0 port", 0),
    ("slew u1/D uxel5v__dff_1 4.001 port", 1),
    ("slew u1/D_N uxel5v__dff_1 0.099 port", 1),
    ("slew u1/D_N uxel5v__dff_1 0.1 port", 0),
    ("slew u1/D_N uxel5v__dff_1 4.0 port", 0),
    ("slew u1/D_N uxel5v__dff_1 4.001 port", 1),
    ("load u1/Q uxel5v__dff_1 -0.0001", 1),
    ("load u1/Q uxel5v__dff_1 0", 0),
    ("load u1/Q uxel5v__dff_1 200", 0),
    ("load u1/Q uxel5v__dff_1 200.1", 1),
    ("load u1/Q_N uxel5v__dff_1 -0.0001", 1),
    ("load u1/Q_N uxel5v__dff_1 0", 0),
    ("load u1/Q_N uxel5v__dff_1 200", 0),
    ("load u1/Q_N uxel5v__dff_1 200.1", 1),
])
def test_flip_flop_pin_against_the_ends_of_its_axis(tmp_path, line, count):
    assert flop_outside(tmp_path, line) == count


@pytest.mark.parametrize("line, message", [
    ("slew u1/CLK uxel5v__dff_1 fast port", "not a number"),
    ("slew u1/CLK uxel5v__dff_1 0.5", "cannot read"),
    ("load u1/D uxel5v__dff_1 2.0", "no timing arc"),
    ("slew u1/Q uxel5v__dff_1 0.5 port", "no timing arc"),
])
def test_garbled_flip_flop_line_fails(tmp_path, line, message):
    with pytest.raises(GridError, match=message):
        flop_outside(tmp_path, line)


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : hold_rising;", "timing_type : recovery_rising;", "recovery_rising is not known"),
    ("variable_2 : constrained_pin_transition;", "variable_2 : input_net_transition;",
     "an axis over input_net_transition is not expected"),
    ('index_2 ("0.1, 0.5, 4");', 'index_2 ("0.1, fast, 4");', "not a list of numbers"),
    ("rise_constraint (constraint_3x3)", "rise_constraint (constraint_9x9)", "0 templates named constraint_9x9"),
    ("rise_constraint (constraint_3x3)", "rise_table (constraint_3x3)", "no rise_constraint or fall_constraint"),
])
def test_garbled_flip_flop_liberty_fails(tmp_path, old, new, message):
    text = FLOP_LIBERTY.read_text()
    assert old in text
    changed = tmp_path / "dff_1_grid.lib"
    # the first D_N group has one table, so a change to it leaves none
    first = text.index("pin (D_N)") if "rise_constraint" in old else 0
    changed.write_text(text[:first] + text[first:].replace(old, new, 1))
    with pytest.raises(GridError, match=message):
        flop_outside(tmp_path, "slew u1/D_N uxel5v__dff_1 0.5 port", changed)


# ----------------------------------------------------------------------------
# Flow order
# ----------------------------------------------------------------------------
# Neither routed block shows the met3 fault that extract_parasitics leaves
# when the views are written after it (the multiplier passed the routed check
# with the old order too), so the order of the flow's commands is held here.

def test_routed_views_are_written_before_extraction():
    commands = [line.split()[0] for line in (ROOT / "block" / "flow.tcl").read_text().splitlines()
                if line.strip() and not line.lstrip().startswith("#")]
    extraction = commands.index("extract_parasitics")
    for write in ("write_db", "write_def"):
        assert commands.count(write) == 1 and commands.index(write) < extraction, write
    assert commands.index("detailed_route") < commands.index("write_db")


# ----------------------------------------------------------------------------
# Routed test block
# ----------------------------------------------------------------------------
# A registered AND, five cells and one dff_1, is routed through make block
# with its own top and SDC. The core floor of 60 sites by 3 rows is what lets
# the flip-flop be placed in so small a block.

CASE_NETLIST = "tests/cases/registered_and.v"
CASE_TOP = "registered_and"
BUILT = ("build/lib/uxel5v__tt_025C_5v00.lib", "build/lib/uxel5v__ss_125C_4v50.lib",
         "build/lef/uxel5v__dff_1.lef", "build/gds/uxel5v__dff_1.gds")


def route_case(sdc, *extra, netlist=CASE_NETLIST, top=CASE_TOP):
    missing = [name for name in BUILT if not (ROOT / name).is_file()]
    if missing:
        pytest.fail(f"the routed test block needs the library built into build/ (make library): "
                    f"no {', '.join(missing)}")
    command = ["make", "--no-print-directory", "block", "STAGED=1", f"NETLIST={netlist}",
               f"TOP={top}", f"SDC={sdc}", *extra]
    # make check runs the tests inside make, whose job-server flags would reach this make
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=1200)


def summary_slacks(path):
    slacks = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(setup|hold)_slack_ns\s+(\S+)\s+(\S+) (\S+) to (\S+)", line.strip())
        if match:
            slacks[match[1], match[2]] = float(match[3])
    return slacks


def test_small_registered_block_routes_with_positive_slack():
    run = route_case("tests/cases/registered_and.sdc")
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    summary = ROOT / "build" / f"block-{CASE_TOP}" / "summary.rpt"
    slacks = summary_slacks(summary)
    assert set(slacks) == {(check, corner) for check in ("setup", "hold")
                           for corner in ("tt_025C_5v00", "ss_125C_4v50")}, summary.read_text()
    assert all(slack > 0 for slack in slacks.values()), slacks
    text = summary.read_text()
    rows = int(re.search(r"^rows\s+(\d+)$", text, re.M)[1])
    core = float(re.search(r"^core_um2\s+(\S+)$", text, re.M)[1])
    # summary.rpt gives the core to 0.01 um2, so the whole number of sites is read by rounding
    assert rows >= 3 and round(core / (rows * 4.07) / 0.48) >= 60
    assert "cells uxel5v__dff_1      1" in text

    # no input reaches Y without passing the flip-flop, so the check takes the register path
    lines, agreed = path.run(summary.parent, ROOT / BUILT[0], ROOT / "build" / "extracted",
                             ROOT / "tests" / "cases" / "registered_and.sdc", summary.parent / "path")
    assert "timing.rpt: no input to output path" in lines
    assert "worst register to output path u_reg to Y, 1 run of side states" in lines
    assert agreed, "\n".join(lines)


def test_negative_slack_stops_the_flow_naming_check_and_corner():
    folder = f"build/block-{CASE_TOP}-tight"
    run = route_case("tests/cases/registered_and_tight.sdc", f"BLOCK={folder}")
    assert run.returncode != 0
    output = run.stdout + run.stderr
    assert "flow failed in step slack" in output, output[-3000:]
    for check in ("setup", "hold"):
        for corner in ("tt_025C_5v00", "ss_125C_4v50"):
            assert re.search(rf"{check} slack -\d+\.\d+ ns at {corner}", output), (check, corner, output[-3000:])


# ----------------------------------------------------------------------------
# Routed block with open rails
# ----------------------------------------------------------------------------
# The and2_1 drives the output port from Y alone and a tied-off spare dbuf_1
# drives nothing, so two output pins sit on nets with no load pin and one,
# the spare's Y_N, is left open in the netlist. The block is routed once and
# its reports are read.

OPEN_TOP = "open_rail"
OPEN_RAILS = ("u_and/Y_N", "u_spare/Y", "u_spare/Y_N")


def test_block_with_open_rails_routes_and_passes_the_grid_range_at_no_load():
    # one test, so that no two pytest workers route the same folder
    run = route_case("tests/cases/open_rail.sdc", netlist="tests/cases/open_rail.v", top=OPEN_TOP)
    folder = ROOT / "build" / f"block-{OPEN_TOP}"
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    assert "cells uxel5v__dbuf_1     1" in (folder / "summary.rpt").read_text()

    report = folder / "grid_range.rpt"
    rows = {words[0]: words for words in (line.split() for line in report.read_text().splitlines()) if words}
    for pin in OPEN_RAILS:
        assert pin in rows, report.read_text()
        kind, value, low, result = rows[pin][2], float(rows[pin][3]), float(rows[pin][4]), rows[pin][-1]
        assert (kind, value, low, result) == ("load", 0.0, 0.0, "ok"), rows[pin]
    assert re.fullmatch(r"(\d+) of \1 pins inside the grid, 4 on constant nets not judged",
                        report.read_text().splitlines()[-1]), report.read_text()


def test_an_open_input_stops_the_flow_naming_the_pin(tmp_path):
    netlist = tmp_path / "open_input.v"
    text = (ROOT / "tests" / "cases" / "open_rail.v").read_text()
    assert ".B_N(b_in_n)" in text
    netlist.write_text(text.replace(".B_N(b_in_n)", ".B_N()"))
    run = route_case("tests/cases/open_rail.sdc", f"BLOCK={tmp_path / 'block'}", netlist=str(netlist),
                     top=OPEN_TOP)
    assert run.returncode != 0
    output = run.stdout + run.stderr
    assert "block: timing failed: u_and/B_N is not connected" in output, output[-3000:]
