# ----------------------------------------------------------------------------
# test_path.py    Worst path of the block simulated against OpenSTA
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import ROOT
from uxel_sizer import characterise, liberty, measure, path, spice
from uxel_sizer.measure import MeasureError
from uxel_sizer.path import PathError

TYPICAL = ROOT / "lib" / "uxel5v__tt_025C_5v00.lib"
FIXTURES = ROOT / "tests" / "fixtures"
DBUF = "uxel5v__dbuf_1"
AND2 = "uxel5v__and2_1"

REPORT = """\
Startpoint: A (input port)
Endpoint: OUT (output port)
Path Group: unconstrained
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                     0.000    0.000 ^ input external delay
   {cap_in}    0.500    0.000    0.000 ^ A (in)
   {cap_out}    0.300    {delay}    {delay} ^ u1/Y (uxel5v__dbuf_1)
            0.300    0.000    {delay} ^ OUT (out)
                              {delay}   data arrival time
---------------------------------------------------------------------------
(Path is unconstrained)
"""

# One dbuf_1 between the ports A, AN and OUT. Its Y_N drives the A_N pin of
# an and2_1 that is not simulated. Capacitances in pF.
SPEF_HEADER = """\
*SPEF "ieee 1481-1999"
*DESIGN "one"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 OUT
*2 ybar
*3 u1
*4 u2

*PORTS
A I
AN I
OUT O
"""

NETS = {
    "A": "*D_NET A {a}\n*CONN\n*P A I\n*I *3:A I *D uxel5v__dbuf_1\n*CAP\n1 A {a}\n*RES\n1 A *3:A 10\n*END\n",
    "AN": "*D_NET AN {a}\n*CONN\n*P AN I\n*I *3:A_N I *D uxel5v__dbuf_1\n*CAP\n1 AN {a}\n*END\n",
    "OUT": "*D_NET *1 {out}\n*CONN\n*P OUT O\n*I *3:Y O *D uxel5v__dbuf_1\n*CAP\n1 OUT {out}\n*END\n",
    "ybar": "*D_NET *2 {ybar}\n*CONN\n*I *3:Y_N O *D uxel5v__dbuf_1\n*I *4:A_N I *D uxel5v__and2_1\n"
            "*CAP\n1 *3:Y_N {ybar}\n*END\n",
}


def spef_text(a=0.001, out=0.01, ybar=0.012, leave_out=()):
    nets = [text.format(a=a, out=out, ybar=ybar) for name, text in NETS.items() if name not in leave_out]
    return SPEF_HEADER + "\n" + "\n".join(nets)


def report_text(cap_in="0.007", cap_out="0.020", delay="0.350"):
    return REPORT.format(cap_in=cap_in, cap_out=cap_out, delay=delay)


def write(folder, name, text):
    file = folder / name
    file.write_text(text)
    return file


@pytest.fixture(scope="module")
def typical():
    return liberty.read(TYPICAL)


def one_cell(tmp_path, top, report=None, spef=None, load_ff=10.0):
    timing = path.read_timing(write(tmp_path, "timing.rpt", report or report_text()))
    parasitics = path.read_spef(write(tmp_path, "final.spef", spef or spef_text()))
    return path.chain(timing, parasitics, top, load_ff)


def fake_models(tmp_path, monkeypatch):
    models = tmp_path / "pdk" / "sky130A/libs.tech/combined/sky130.lib.spice"
    models.parent.mkdir(parents=True)
    models.write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / f"{DBUF}.spice").write_text(f".subckt {DBUF} A A_N Y Y_N VDD VSS\n.ends\n")
    return extracted


# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------

def test_one_cell_path_gives_a_deck_with_its_chain_and_loads(tmp_path, monkeypatch, typical):
    found = one_cell(tmp_path, typical)
    stage, = found.stages
    assert (stage.instance, stage.input_pin, stage.output_pin) == ("u1", "A", "Y")
    assert (stage.input_edge, stage.output_edge) == ("rise", "rise")
    assert found.sources == {"A": "rise", "AN": "fall"}
    assert found.edges == {"OUT": "rise", "ybar": "fall"}

    # OUT: its wire and set_load; ybar: its wire and the and2_1 pin, which falls
    and2_pin = path.cell_pins(typical, AND2).caps_ff["A_N"]["fall"]
    assert found.loads_ff["OUT"] == pytest.approx(10.0 + 10.0)
    assert found.loads_ff["ybar"] == pytest.approx(12.0 + and2_pin)
    path.check_loads(found)

    extracted = fake_models(tmp_path, monkeypatch)
    text, runs = path.deck(found, spice.Corner("tt_025C_5v00", "tt", 5.0, 25.0), extracted, 0.5, "one cell")
    lines = text.splitlines()
    assert runs == 1
    assert lines[0] == "* one cell"
    assert "xu1 a an out ybar vdd vss uxel5v__dbuf_1" in lines
    assert "va a 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd})" in lines
    assert "van an 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp} 0)" in lines
    assert f".param t1={characterise.START_NS}n ramp=0.833333333n" in lines
    assert "cout out 0 20f" in lines
    assert f"cybar ybar 0 {12.0 + and2_pin:.6g}f" in lines
    assert sum(line.startswith("c") for line in lines) == 2
    assert text.count("\ntran ") == 1
    assert f"tran 0.001n {path.stop_ns(found, 0.5):.9g}n 0 0.005n" in lines


def test_a_side_input_on_the_stage_own_output_fails(tmp_path, typical):
    # an and2_1 in place of the dbuf_1, whose B_N sits on its own output
    report = report_text().replace(DBUF, AND2)
    spef = spef_text(leave_out=("ybar",)).replace(DBUF, AND2) + (
        "\n*D_NET *2 0.002\n*CONN\n*I *3:Y_N O *D uxel5v__and2_1\n*I *3:B_N I *D uxel5v__and2_1\n*END\n"
        "\n*D_NET side 0.002\n*CONN\n*I *3:B I *D uxel5v__and2_1\n*END\n")
    with pytest.raises(PathError, match="ybar feeds side input u1/B_N but is driven by u1, which is not ahead"):
        one_cell(tmp_path, typical, report=report, spef=spef)


@pytest.mark.parametrize("out, fails", [(0.0095, False), (0.0105, False), (0.0094, True), (0.0106, True)])
def test_loads_must_meet_the_reported_cap_within_its_rounding(tmp_path, typical, out, fails):
    # the report gives 0.020 pF on OUT, which rounds any load 0.5 fF either way
    found = one_cell(tmp_path, typical, spef=spef_text(out=out))
    if fails:
        with pytest.raises(PathError, match="OpenSTA reports"):
            path.check_loads(found)
    else:
        path.check_loads(found)


def test_a_load_exactly_the_rounding_allowance_from_the_report_passes(tmp_path, typical):
    # 1 fF reported and no wire, so the load and its difference are exact in binary
    allowance = path.STA_CAP_ROUNDING_FF * (1 + 1e-6)
    found = one_cell(tmp_path, typical, report=report_text(cap_out="0.001"), spef=spef_text(out=0),
                     load_ff=1.0 - allowance)
    assert found.sta_loads_ff["OUT"] - 1.0 == -allowance
    path.check_loads(found)


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("   0.020    0.300    0.350", "   0.020    0.3x0    0.350", "not a number"),
    ("   0.020    0.300    0.350", "   0.020             0.350", "cannot read"),
    ("0.300    0.350    0.350 ^", "0.300             0.350 ^", "cannot read"),
    ("0.350    0.350 ^ u1/Y", "0.350          ^ u1/Y", "cannot read"),
    ("^ u1/Y (uxel5v__dbuf_1)", "^ u1/Y uxel5v__dbuf_1", "cannot read"),
    ("Path Type: max\n", "Path Type: max\nCorner: nokit\n", "timed at nokit"),
    ("Path Type: max\n", "Path Type: max\nScene: nokit\n", "cannot read"),
    ("     Cap     Slew", "     Fanout  Slew", "lacks Cap"),
    ("Path Type: max", "Path Type: min", "not max"),
])
def test_a_garbled_report_fails(tmp_path, typical, old, new, message):
    text = report_text()
    assert old in text
    with pytest.raises(PathError, match=message):
        one_cell(tmp_path, typical, report=text.replace(old, new))


@pytest.mark.parametrize("cut, message", [
    ("                              0.350   data arrival time\n", "no data arrival time"),
    ("Startpoint: A (input port)\n", "no Startpoint"),
    ("     Cap     Slew    Delay     Time   Description\n", "no column header"),
])
def test_a_missing_report_section_fails(tmp_path, typical, cut, message):
    text = report_text()
    assert cut in text
    with pytest.raises(PathError, match=message):
        one_cell(tmp_path, typical, report=text.replace(cut, ""))


def test_an_empty_or_missing_report_fails(tmp_path):
    with pytest.raises(PathError, match="no Startpoint"):
        path.read_timing(write(tmp_path, "empty.rpt", ""))
    with pytest.raises(PathError, match="no timing report"):
        path.read_timing(tmp_path / "none.rpt")


@pytest.mark.parametrize("leave_out, message", [("ybar", "no SPEF net connects u1/Y_N"),
                                                ("OUT", "no SPEF net connects u1/Y"),
                                                ("A", "no SPEF net holds port A")])
def test_a_missing_spef_net_fails(tmp_path, typical, leave_out, message):
    with pytest.raises(PathError, match=message):
        one_cell(tmp_path, typical, spef=spef_text(leave_out=(leave_out,)))


@pytest.mark.parametrize("old, new, message", [
    ("*C_UNIT 1 PF\n", "", "before the \\*C_UNIT"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 KF", "capacitance unit"),
    ("1 A *3:A 10\n*END\n", "1 A *3:A 10\n", "has no \\*END"),
    ("*D_NET *2 0.012", "*D_NET *2 0.0l2", "not a number"),
    ("*I *4:A_N I", "*I *4A_N I", "names no instance"),
    ("*I *4:A_N I", "*I *4:A_N X", "cannot read"),
    ("*I *4:A_N I *D uxel5v__and2_1", "*I *4:A_N", "cannot read"),
    ("*CAP\n1 *3:Y_N", "*CAP\n*I *4:A I *D uxel5v__and2_1\n1 *3:Y_N", "outside a \\*CONN"),
    ("*CAP\n1 OUT", "*CAP\n*P OUT O\n1 OUT", "outside a \\*CONN"),
    ("*END\n\n*D_NET *2", "*END\n*I *4:A I *D uxel5v__and2_1\n\n*D_NET *2", "outside a \\*CONN"),
])
def test_a_garbled_spef_fails(tmp_path, old, new, message):
    text = spef_text()
    assert old in text
    with pytest.raises(PathError, match=message):
        path.read_spef(write(tmp_path, "final.spef", text.replace(old, new)))


def test_spef_in_femtofarads_gives_the_same_loads(tmp_path, typical):
    femto = spef_text(a=1, out=10, ybar=12).replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    found = one_cell(tmp_path, typical, spef=femto)
    assert found.loads_ff["OUT"] == pytest.approx(20.0)


def test_a_spef_with_another_delimiter_is_read(tmp_path):
    text = spef_text().replace("*DELIMITER :", "*DELIMITER |").replace("*3:", "*3|").replace("*4:", "*4|")
    parasitics = path.read_spef(write(tmp_path, "final.spef", text))
    assert parasitics.nets["ybar"].pins == [("u1", "Y_N", "O"), ("u2", "A_N", "I")]


# ----------------------------------------------------------------------------
# Real flow run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def commutation(typical):
    timing = path.read_timing(FIXTURES / "commutation_timing.rpt")
    parasitics = path.read_spef(FIXTURES / "commutation_path.spef")
    return timing, parasitics, path.chain(timing, parasitics, typical, 20.0)


def test_the_worst_path_of_the_flow_run(commutation):
    timing, _, found = commutation
    assert (timing.start, timing.end, timing.arrival_ns) == ("EN", "CH", 2.269)
    rows = [(stage.instance, stage.cell, stage.input_pin, stage.output_pin, stage.input_edge, stage.output_edge)
            for stage in found.stages]
    assert rows == [
        ("u_in_en", "uxel5v__s2d_1", "A", "Y_N", "rise", "fall"),
        ("u_en_buf", "uxel5v__dbuf_1", "A_N", "Y_N", "fall", "fall"),
        ("u_edn", "uxel5v__and2_1", "A_N", "Y", "fall", "rise"),
        ("u_tch", "uxel5v__and2_1", "A", "Y_N", "rise", "fall"),
        ("u_ch", "uxel5v__ao21_1", "B1_N", "Y_N", "fall", "fall"),
        ("u_out_ch", "uxel5v__d2s_1", "A_N", "Y", "fall", "rise")]
    assert sum(stage.sta_delay_ns for stage in found.stages) == pytest.approx(2.269, abs=1e-9)
    path.check_summary(timing, path.read_summary(FIXTURES / "commutation_summary.rpt"))


def test_side_inputs_of_the_flow_run(commutation):
    _, _, found = commutation
    assert [stage.states for stage in found.stages] == [
        [{}], [{}], [{"B": 1}], [{"B": 1}], [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}], [{}]]
    runs = path.side_runs(found)
    assert len(runs) == 3
    for _, levels in runs:
        assert levels["rev_n"] == 1 and levels["rev"] == 0
        assert levels["pc"] == 1 and levels["pc_n"] == 0
        assert levels["ed"] + levels["ed_n"] == 1 and levels["nc"] + levels["nc_n"] == 1
        assert not (levels["ed"] and levels["nc"])


def test_loads_of_the_flow_run(commutation, typical):
    _, parasitics, found = commutation
    and2 = path.cell_pins(typical, AND2).caps_ff
    # edn rises into u_tch, simulated, and the A pins of five and2_1 cells that are not
    assert parasitics.nets["edn"].total_ff == pytest.approx(18.4574)
    assert found.loads_ff["edn"] == pytest.approx(18.4574 + 5 * and2["A"]["rise"])
    assert found.loads_ff["enable_n"] == pytest.approx(2.66462)
    assert found.loads_ff["CH"] == pytest.approx(7.34335 + 20.0)
    assert found.sources == {"EN": "rise"}
    assert len(found.driven) == 11


def test_a_summary_naming_another_path_fails(commutation, tmp_path):
    timing, _, _ = commutation
    summary = write(tmp_path, "summary.rpt", "worst_delay_ns  2.269 EN to CL\n")
    with pytest.raises(PathError, match="summary's worst path"):
        path.check_summary(timing, path.read_summary(summary))


@pytest.mark.parametrize("delay, fails", [("2.2694", False), ("2.2686", False), ("2.2696", True), ("2.2684", True)])
def test_summary_delay_against_the_report_either_way(commutation, tmp_path, delay, fails):
    timing, _, _ = commutation
    summary = path.read_summary(write(tmp_path, "summary.rpt", f"worst_delay_ns  {delay} EN to CH\n"))
    if fails:
        with pytest.raises(PathError, match="summary's worst path"):
            path.check_summary(timing, summary)
    else:
        path.check_summary(timing, summary)


# ----------------------------------------------------------------------------
# Register paths
# ----------------------------------------------------------------------------

DFF = "uxel5v__dff_1"


@pytest.fixture(scope="module")
def register(typical):
    timing = path.read_timing(FIXTURES / "commutation_register.rpt")
    return timing, path.chain(timing, path.read_spef(FIXTURES / "commutation_register.spef"), typical, 20.0)


def test_register_to_register_path_of_the_flow_run(register):
    timing, found = register
    assert (timing.kind, timing.start, timing.end, timing.arrival_ns) == (
        "register to register", "u_reg_en", "u_reg_bh", 2.313)
    assert (timing.clock.name, timing.clock.slew_ns) == ("u_reg_en/CLK", 0.501)
    assert timing.end_pin == ("u_reg_bh", "D_N")
    rows = [(stage.instance, stage.input_pin, stage.output_pin, stage.input_edge, stage.output_edge)
            for stage in found.stages]
    assert rows == [("u_reg_en", "CLK", "Q_N", "rise", "fall"), ("u_en_buf", "A_N", "Y_N", "fall", "fall"),
                    ("u_edn", "A_N", "Y_N", "fall", "fall"), ("u_tbh", "A_N", "Y_N", "fall", "fall"),
                    ("u_bh", "B1_N", "Y_N", "fall", "fall")]
    # Q_N falls, so D is held at 1 and the flip-flop starts holding 0
    assert found.stages[0].states == [{"D": 1}]
    assert found.sources == {"CLK": "rise"}
    assert [stage.sta_slew_ns for stage in found.stages] == [0.501, 0.095, 0.075, 0.191, 0.095]
    assert sum(stage.sta_delay_ns for stage in found.stages) == pytest.approx(2.313, abs=1e-9)
    path.check_loads(found)
    summary = FIXTURES / "commutation_register_summary.rpt"
    path.check_summary(timing, path.read_summary(summary, "register_ns"))
    path.check_summary(path.read_timing(FIXTURES / "commutation_timing.rpt"),
                       path.read_summary(FIXTURES / "commutation_summary.rpt"))


def test_flip_flop_starts_opposite_to_its_capture(typical):
    flop = path.cell_pins(typical, DFF)
    assert (flop.clock, flop.trues) == ("CLK", ["CLK", "D"])
    assert path.side_states(flop, "CLK", "rise", "Q", "rise") == [{"D": 1}]
    assert path.side_states(flop, "CLK", "rise", "Q_N", "rise") == [{"D": 0}]
    assert path.nodesets("u1", flop, {"D": 1}) == (
        ".nodeset v(xu1.s)={0*vdd} v(xu1.s_n)={1*vdd} v(xu1.m)={1*vdd} v(xu1.m_n)={0*vdd}")
    assert path.nodesets("u1", flop, {"D": 0}) == (
        ".nodeset v(xu1.s)={1*vdd} v(xu1.s_n)={0*vdd} v(xu1.m)={0*vdd} v(xu1.m_n)={1*vdd}")
    with pytest.raises(PathError, match="captures on the rise of CLK"):
        path.side_states(flop, "CLK", "fall", "Q", "rise")
    with pytest.raises(PathError, match="captures on the rise of CLK"):
        path.side_states(flop, "D", "rise", "Q", "rise")


def test_register_path_deck_sets_the_flip_flop(tmp_path, monkeypatch, register):
    _, found = register
    extracted = fake_models(tmp_path, monkeypatch)
    for cell in {stage.cell for stage in found.stages}:
        stage = next(each for each in found.stages if each.cell == cell)
        ports = " ".join([*stage.nets, "VDD", "VSS"])
        (extracted / f"{cell}.spice").write_text(f".subckt {cell} {ports}\n.ends\n")
    text, runs = path.deck(found, spice.Corner("tt_025C_5v00", "tt", 5.0, 25.0), extracted, 0.5, "register")
    lines = text.splitlines()
    assert "vclk clk 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd})" in lines
    assert ".nodeset v(xu_reg_en.s)={0*vdd} v(xu_reg_en.s_n)={1*vdd} v(xu_reg_en.m)={1*vdd} " \
           "v(xu_reg_en.m_n)={0*vdd}" in lines
    assert runs == 3


def test_a_block_without_a_port_to_port_path_checks_its_register_path():
    folder = FIXTURES / "registered_and"
    assert path.read_timing(folder / "timing.rpt") is None
    (key, timing), = path.block_paths(folder)
    assert (key, timing.kind, timing.start, timing.end) == ("register", "register to output", "u_reg", "Y")


def test_a_block_whose_reports_hold_no_path_fails(tmp_path):
    for name in ("timing.rpt", "register.rpt"):
        write(tmp_path, name, "# Written by block/flow.tcl: one has no path to or from a register\nNo paths found.\n")
    write(tmp_path, "summary.rpt", "worst_delay_ns  none, no path from an input to an output\n"
                                   "register_ns     none, no path to or from a register\n")
    with pytest.raises(PathError, match="neither .* holds a path"):
        path.block_paths(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("register_ns     2.313 u_reg_en/Q_N to u_reg_bh/D_N\n", "0 worst_delay_ns lines"),
    ("worst_delay_ns  none\n", "cannot read"),
    ("worst_delay_ns  1.2.3 EN to AH\n", "not a number"),
])
def test_a_garbled_summary_fails(tmp_path, text, message):
    with pytest.raises(PathError, match=message):
        path.read_summary(write(tmp_path, "summary.rpt", text))


@pytest.mark.parametrize("old, new, message", [
    ("            0.501    0.001    0.001 ^ u_reg_en/CLK (uxel5v__dff_1)\n", "", "no clock pin of it"),
    ("^ u_reg_en/CLK", "v u_reg_en/CLK", "clocked on a falling edge"),
    ("v u_reg_bh/D_N (uxel5v__dff_1)", "v u_reg_ch/D_N (uxel5v__dff_1)", "its heading to register u_reg_bh"),
    ("clock CLK (rise edge)\n", "clock CLK (fall edge)\n", "cannot read"),
])
def test_a_garbled_register_report_fails(tmp_path, old, new, message):
    text = (FIXTURES / "commutation_register.rpt").read_text()
    assert old in text
    with pytest.raises(PathError, match=message):
        path.read_timing(write(tmp_path, "register.rpt", text.replace(old, new, 1)))


# ----------------------------------------------------------------------------
# Side inputs on the path
# ----------------------------------------------------------------------------
# Three cells: u1 (dbuf_1) drives n1, u2 (dbuf_1) drives n2 from n1, and u3
# (and2_1) takes A from n2 and B from SIDE, a net that is either held or n1.

CHAIN_REPORT = """\
Startpoint: A (input port)
Endpoint: OUT (output port)
Path Group: unconstrained
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                     0.000    0.000 ^ input external delay
   0.001    0.500    0.000    0.000 {edge1} A (in)
   0.003    0.100    0.300    0.300 {edge1} u1/Y (uxel5v__dbuf_1)
   0.001    0.100    0.300    0.600 {edge1} u2/Y (uxel5v__dbuf_1)
   0.020    0.100    0.300    0.900 {edge1} u3/Y (uxel5v__and2_1)
            0.100    0.000    0.900 {edge1} OUT (out)
                              0.900   data arrival time
"""


def chain_spef(side, side_n):
    """The three cells with u3/B on net side and u3/B_N on net side_n."""
    nets = [("A", "*P A I", "*I u1:A I *D uxel5v__dbuf_1"), ("AN", "*P AN I", "*I u1:A_N I *D uxel5v__dbuf_1"),
            ("n1", "*I u1:Y O *D uxel5v__dbuf_1", "*I u2:A I *D uxel5v__dbuf_1"),
            ("n1_n", "*I u1:Y_N O *D uxel5v__dbuf_1", "*I u2:A_N I *D uxel5v__dbuf_1"),
            ("n2", "*I u2:Y O *D uxel5v__dbuf_1", "*I u3:A I *D uxel5v__and2_1"),
            ("n2_n", "*I u2:Y_N O *D uxel5v__dbuf_1", "*I u3:A_N I *D uxel5v__and2_1"),
            ("OUT", "*P OUT O", "*I u3:Y O *D uxel5v__and2_1"), ("y_n", "*I u3:Y_N O *D uxel5v__and2_1"),
            ("held", ), ("held_n", )]
    text = SPEF_HEADER.split("*NAME_MAP")[0] + "*PORTS\nA I\nAN I\nOUT O\n"
    for name, *pins in nets:
        pins += [f"*I u3:{pin} I *D uxel5v__and2_1" for pin, net in (("B", side), ("B_N", side_n)) if net == name]
        if pins:
            text += f"\n*D_NET {name} 0.001\n*CONN\n" + "\n".join(pins) + "\n*END\n"
    return text


def side_chain(tmp_path, typical, side, side_n, edge="^"):
    report = CHAIN_REPORT.format(edge1=edge)
    timing = path.read_timing(write(tmp_path, "chain.rpt", report))
    return path.chain(timing, path.read_spef(write(tmp_path, "chain.spef", chain_spef(side, side_n))), typical,
                      20.0)


def test_a_held_side_input_gets_a_source(tmp_path, typical):
    found = side_chain(tmp_path, typical, "held", "held_n")
    u3 = found.stages[2]
    assert u3.follows == {} and u3.states == [{"B": 1}]
    assert found.held == {"held": [(2, "B")], "held_n": [(2, "B_N")]}
    assert path.side_runs(found) == [(({}, {}, {"B": 1}), {"held": 1, "held_n": 0})]


def test_a_side_input_on_a_net_of_the_path_follows_it(tmp_path, typical, monkeypatch):
    found = side_chain(tmp_path, typical, "n1", "n1_n")
    u3 = found.stages[2]
    assert u3.follows == {"B": "n1", "B_N": "n1_n"}
    assert u3.states == [{}] and found.held == {}
    # n1 also loads u3/B, whose own devices stand for it in the deck
    assert found.loads_ff["n1"] == pytest.approx(1.0)
    extracted = fake_models(tmp_path, monkeypatch)
    (extracted / f"{AND2}.spice").write_text(f".subckt {AND2} A A_N B B_N Y Y_N VDD VSS\n.ends\n")
    text, _ = path.deck(found, spice.Corner("tt_025C_5v00", "tt", 5.0, 25.0), extracted, 0.5, "follows")
    assert "xu3 n2 n2_n n1 n1_n out y_n vdd vss uxel5v__and2_1" in text.splitlines()
    assert "* side inputs" not in text
    assert "u3 B<n1" in path._states(found, ({}, {}, {}))


def test_a_side_input_that_moves_the_output_ahead_of_the_path_fails(tmp_path, typical):
    # the path falls, so B falls with n1 and turns Y off before A does
    with pytest.raises(PathError, match="no level of the other inputs of uxel5v__and2_1"):
        side_chain(tmp_path, typical, "n1", "n1_n", edge="v")


def test_a_side_pair_half_on_the_path_fails(tmp_path, typical):
    with pytest.raises(PathError, match="u3/B_N would be held while its pair follows the path"):
        side_chain(tmp_path, typical, "n1", "held_n")


def test_a_side_pair_on_rails_of_one_sense_fails(tmp_path, typical):
    with pytest.raises(PathError, match="make no complementary pair"):
        side_chain(tmp_path, typical, "n1", "A")


def test_a_garbled_side_pin_name_fails(tmp_path, typical):
    text = chain_spef("n1", "n1_n").replace("*I u3:B I", "*I u3:B% I")
    timing = path.read_timing(write(tmp_path, "chain.rpt", CHAIN_REPORT.format(edge1="^")))
    with pytest.raises(PathError, match="no SPEF net connects u3/B$"):
        path.chain(timing, path.read_spef(write(tmp_path, "chain.spef", text)), typical, 20.0)


def test_side_inputs_of_the_multiplier_path(typical):
    timing = path.read_timing(FIXTURES / "multiplier_timing.rpt")
    found = path.chain(timing, path.read_spef(FIXTURES / "multiplier_path.spef"), typical, 20.0)
    path.check_loads(found)
    path.check_summary(timing, path.read_summary(FIXTURES / "multiplier_summary.rpt"))
    assert len(found.stages) == 43
    u_r1_1_p = found.stages[3]
    assert (u_r1_1_p.instance, u_r1_1_p.input_pin) == ("u_r1_1_p", "B1")
    assert u_r1_1_p.follows == {"A2": "pp1_1", "A2_N": "pp1_1_n"} and u_r1_1_p.states == [{"A1": 0}]
    assert sum(bool(stage.follows) for stage in found.stages) == 14
    assert path.side_combinations(found)[1] is True


# ----------------------------------------------------------------------------
# Side states in turn
# ----------------------------------------------------------------------------

def turn_chain(states):
    stages = [path.Stage(f"u{index}", AND2, "A", "Y", "rise", "rise", f"n{index}", 0.3, 0.01, 0.1, {},
                         states=list(each)) for index, each in enumerate(states)]
    return path.Chain(None, stages, {}, {}, {}, {}, {}, {}, {})


def test_stages_take_their_states_in_turn_over_the_run_limit(monkeypatch):
    one, two, three = {"B": 0}, {"B": 1}, {"B": 2}
    found = turn_chain([[one, two], [one, two, three], [one]])
    monkeypatch.setattr(path, "MAX_RUNS", 6)
    combinations, every = path.side_combinations(found)
    assert every and len(combinations) == 6
    monkeypatch.setattr(path, "MAX_RUNS", 5)
    combinations, every = path.side_combinations(found)
    assert not every
    assert combinations == [(one, one, one), (two, two, one), (one, three, one)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_of_each_stage_either_order(order):
    one, two = {"B": 0}, {"B": 1}
    found = turn_chain([[one, two], [one, two]])
    runs = [path.Measured(0, (one, one), [0.30, 0.50], 0.80, [None, None]),
            path.Measured(1, (two, two), [0.40, 0.45], 0.85, [None, None])]
    runs = [runs[index] for index in order]
    assert path.slowest_states(found, runs) == (two, one)
    with pytest.raises(PathError):
        path.slowest_states(found, [])


def test_stop_time_follows_the_arrival(tmp_path, typical):
    found = one_cell(tmp_path, typical)
    largest = max(found.loads_ff.values())
    assert path.stop_ns(found, 0.5) == pytest.approx(
        characterise.START_NS + characterise.ramp_ns(0.5) + path.STOP_SHARE * 0.35 + characterise.SETTLE_NS
        + characterise.SETTLE_NS_PER_FF * largest, abs=1e-3)


# ----------------------------------------------------------------------------
# Stages apart
# ----------------------------------------------------------------------------

def test_leads_come_from_the_stage_before(register):
    _, found = register
    worst = path.Measured(0, tuple(stage.states[0] for stage in found.stages), [0.8, 0.2, 0.3, 0.3, 0.3], 1.9,
                          [-0.217, -0.2, -0.1, -0.128, -0.177])
    # CLK has no pair; every other stage takes the lead of the stage before
    assert path.leads(found, worst) == [None, -0.217, -0.2, -0.1, -0.128]


def test_apart_deck_leads_the_early_rail(tmp_path, monkeypatch, register):
    _, found = register
    extracted = fake_models(tmp_path, monkeypatch)
    for stage in found.stages:
        ports = " ".join([*stage.nets, "VDD", "VSS"])
        (extracted / f"{stage.cell}.spice").write_text(f".subckt {stage.cell} {ports}\n.ends\n")
    worst = path.Measured(0, tuple(stage.states[0] for stage in found.stages), [0.8, 0.2, 0.3, 0.3, 0.3], 1.9,
                          [-0.217, -0.2, -0.1, -0.128, -0.177])
    text, stop = path.apart_deck(found, worst, spice.Corner("tt_025C_5v00", "tt", 5.0, 25.0), extracted, "apart")
    lines = text.splitlines()
    ramp = characterise.ramp_ns(0.095)
    start = characterise.START_NS
    # u_en_buf: A_N is the path rail and falls; A rose 0.217 ns ahead of it in the chain
    assert f"va1_a_n a1_a_n 0 pwl(0 5 {start:.6g}n 5 {start + ramp:.6g}n 0)" in lines
    assert f"va1_a a1_a 0 pwl(0 0 {start:.6g}n 0 {start + ramp:.6g}n 5)" in lines
    assert f"vb1_a_n b1_a_n 0 pwl(0 5 {start + 0.217:.6g}n 5 {start + 0.217 + ramp:.6g}n 0)" in lines
    assert f"vb1_a b1_a 0 pwl(0 0 {start:.6g}n 0 {start + ramp:.6g}n 5)" in lines
    # u_edn's side input B held at 1, the flip-flop's D at 1
    assert "vb2_b b2_b 0 5" in lines and "vb2_b_n b2_b_n 0 0" in lines
    assert "va0_d a0_d 0 5" in lines and "va0_d_n a0_d_n 0 0" in lines
    assert any(line.startswith(".nodeset v(xa0_dut.s)={0*vdd}") for line in lines)
    load = found.sta_loads_ff[found.stages[2].output_net]
    assert f"cb2_y_n b2_y_n 0 {load:.6g}f" in lines
    assert stop > start + 0.217 + ramp


def apart_waves(found, delays, vdd=5.0):
    times = np.linspace(0, 10e-9, 4001)

    def edge(at, rising):
        ramp = np.clip((times - at) / 0.1e-9 + 0.5, 0, 1)
        return vdd * (ramp if rising else 1 - ramp)
    waves = {"time": times}
    for index, stage in enumerate(found.stages):
        for run in path.APART_RUNS:
            waves[f"v({run}{index}_{stage.input_pin.lower()})"] = edge(1e-9, stage.input_edge == "rise")
            waves[f"v({run}{index}_{stage.output_pin.lower()})"] = edge(1e-9 + delays[run][index] * 1e-9,
                                                                        stage.output_edge == "rise")
    return waves


def test_apart_measures_on_drawn_waves_and_its_verdict(register):
    _, found = register
    worst = path.Measured(0, tuple(stage.states[0] for stage in found.stages), [0.8, 0.2, 0.3, 0.3, 0.3], 1.9,
                          [-0.2, -0.2, -0.1, -0.1, -0.1])
    delays = {"a": [0.81, 0.26, 0.43, 0.36, 0.45], "b": [0.81, 0.2, 0.3, 0.3, 0.3]}
    results = path.measure_apart(found, worst, apart_waves(found, delays), 5.0, 9.0)
    assert [round(each.delays_ns["a"], 6) for each in results] == delays["a"]
    lines = path.apart_table(found, worst, results)
    assert "the difference is the rail lead" in lines[-1]
    # a run a far from OpenSTA names the stage
    delays["a"][2] = 0.9
    results = path.measure_apart(found, worst, apart_waves(found, delays), 5.0, 9.0)
    assert "not the rail lead alone; stage u_edn" in path.apart_table(found, worst, results)[-1]
    with pytest.raises(MeasureError, match="ends at"):
        path.measure_apart(found, worst, apart_waves(found, delays), 5.0, 12.0)


# ----------------------------------------------------------------------------
# Measures and limit
# ----------------------------------------------------------------------------

def waves(found, vdd=5.0, glitch=False, stuck=False):
    """Straight edges 0.1 ns long: A at 0.5 ns, OUT at 0.8 ns, ybar at 0.9 ns."""
    times = np.linspace(0, 10e-9, 2001)

    def edge(at, rising):
        ramp = np.clip((times - at) / 0.1e-9 + 0.5, 0, 1)
        return vdd * (ramp if rising else 1 - ramp)
    out = edge(0.8e-9, True)
    if glitch:
        out = np.where((times > 0.4e-9) & (times < 0.45e-9), vdd, out)
    if stuck:
        out = np.where(times > 5e-9, 0.8 * vdd, out)
    return {"time": times, "v(a)": edge(0.5e-9, True), "v(out)": out, "v(an)": edge(0.5e-9, False),
            "v(ybar)": edge(0.9e-9, False)}


def test_measures_of_a_run_by_hand(tmp_path, typical):
    found = one_cell(tmp_path, typical)
    measured = path.measure_run(found, 0, waves(found), 5.0, 10.0)
    assert measured.delays_ns == [pytest.approx(0.3)]
    assert measured.total_ns == pytest.approx(0.3)
    assert measured.skews_ns == [pytest.approx(0.1)]


@pytest.mark.parametrize("damage, message", [("glitch", "crosses"), ("stuck", "stands at")])
def test_a_net_that_glitches_or_does_not_settle_fails(tmp_path, typical, damage, message):
    found = one_cell(tmp_path, typical)
    with pytest.raises(MeasureError, match=message):
        path.measure_run(found, 0, waves(found, **{damage: True}), 5.0, 10.0)


def test_a_truncated_run_fails(tmp_path, typical):
    found = one_cell(tmp_path, typical)
    with pytest.raises(MeasureError, match="ends at"):
        path.measure_run(found, 0, waves(found), 5.0, 12.0)


def test_slowest_run_in_either_order():
    fast = path.Measured(0, (), [1.0], 1.0, [None])
    slow = path.Measured(1, (), [1.2], 1.2, [None])
    assert path.slowest([fast, slow]) is slow
    assert path.slowest([slow, fast]) is slow
    with pytest.raises(PathError):
        path.slowest([])


@pytest.mark.parametrize("spice_ns, agrees", [(2.1998, True), (2.2002, False), (1.8002, True), (1.7998, False)])
def test_limit_just_inside_and_just_past_either_way(spice_ns, agrees):
    assert path.agrees(2.0, spice_ns) is agrees


def test_difference_needs_a_positive_sta_delay():
    assert path.difference_pct(2.0, 1.5) == pytest.approx(-25.0)
    with pytest.raises(PathError):
        path.difference_pct(0.0, 1.0)


@pytest.mark.parametrize("corner, fails", [("tt_025C_5v00", False), ("ss_125C_4v50", True)])
def test_report_of_a_block_timed_at_two_corners_names_its_own(tmp_path, corner, fails):
    text = report_text().replace("Path Type: max\n", f"Path Type: max\nCorner: {corner}\n")
    file = write(tmp_path, "timing.rpt", text)
    if fails:
        with pytest.raises(PathError, match="timed at ss_125C_4v50, not tt_025C_5v00"):
            path.read_timing(file)
    else:
        assert path.read_timing(file).arrival_ns == pytest.approx(0.35)


def test_input_slew_and_output_load_are_read_from_the_sdc(tmp_path):
    assert path.sdc_settings(ROOT / "block" / "commutation.sdc") == (0.5, 0.020)
    with pytest.raises(PathError, match="0 set_load lines"):
        path.sdc_settings(write(tmp_path, "one.sdc", "set_input_transition 0.5 [all_inputs]\n"))
    with pytest.raises(PathError, match="2 set_input_transition lines"):
        path.sdc_settings(write(tmp_path, "two.sdc", "set_input_transition 0.5 [get_ports A]\n"
                                                     "set_input_transition 0.2 [get_ports B]\n"
                                                     "set_load 0.02 [all_outputs]\n"))
    with pytest.raises(PathError, match="not a number"):
        path.sdc_settings(write(tmp_path, "max.sdc", "set_input_transition -max 0.5 [all_inputs]\n"
                                                     "set_load 0.02 [all_outputs]\n"))


# 0.5 ps is no binary fraction, so the slews exactly at the limit are 1 ps and 0.5 ps.
@pytest.mark.parametrize("report_ns, sdc_ns", [(0.001, 0.0005), (0.0005, 0.001)])
def test_input_slew_exactly_at_the_limit_passes(report_ns, sdc_ns):
    assert abs(report_ns - sdc_ns) == 5e-4
    path.check_input_slew(report_ns, sdc_ns, "block.sdc")


@pytest.mark.parametrize("report_ns, sdc_ns", [(0.5, 0.5006), (0.5006, 0.5)])
def test_input_slew_just_past_the_limit_fails(report_ns, sdc_ns):
    with pytest.raises(PathError, match="the report's input slew is .* block.sdc sets"):
        path.check_input_slew(report_ns, sdc_ns, "block.sdc")


def test_a_pin_with_one_capacitance_has_it_for_both_edges():
    top = liberty.parse("library (one) { capacitive_load_unit (1, pf); cell (flop) {\n"
                        "pin (D) { direction : input; capacitance : 0.002; }\n"
                        "pin (E) { direction : input; capacitance : 0.002; rise_capacitance : 0.003; }\n"
                        "pin (F) { direction : input; } } }")
    with pytest.raises(PathError, match="flop/F has no readable"):
        path.cell_pins(top, "flop")
    top.one("cell", "flop").groups.pop()
    caps = path.cell_pins(top, "flop").caps_ff
    assert caps["D"] == {"rise": pytest.approx(2.0), "fall": pytest.approx(2.0)}
    assert caps["E"] == {"rise": pytest.approx(3.0), "fall": pytest.approx(2.0)}


@pytest.mark.parametrize("unit", ["", "capacitive_load_unit (1);", "capacitive_load_unit (1, nf);"])
def test_a_liberty_without_a_known_capacitance_unit_fails(unit):
    top = liberty.parse(f"library (one) {{ {unit} cell (flop) {{\n"
                        "pin (D) { direction : input; capacitance : 0.002; } } }")
    with pytest.raises(PathError, match="capacitive_load_unit"):
        path.cell_pins(top, "flop")


# ----------------------------------------------------------------------------
# Pending row
# ----------------------------------------------------------------------------

def pending(tmp_path, rows):
    return write(tmp_path, "pending", "# open items\n\n" + "".join(f"{row}\n" for row in rows))


KEY = "release:aim:worst_path:commutation"


def test_pending_reason_of_the_listed_row(tmp_path):
    listed = pending(tmp_path, ["release:aim:other    another reason",
                                "release:aim:worst_path:multiplier   the multiplier's reason",
                                f"{KEY}   ngspice 18.8 percent under OpenSTA"])
    assert path.pending_key("commutation") == KEY
    assert path.pending_reason(listed, KEY) == "ngspice 18.8 percent under OpenSTA"
    assert path.pending_reason(listed, path.pending_key("multiplier")) == "the multiplier's reason"
    assert path.pending_reason(pending(tmp_path, ["release:aim:other    another reason"]), KEY) is None


@pytest.mark.parametrize("rows, message", [
    ([f"{KEY}"], "gives no reason"),
    ([f"{KEY}  one", f"{KEY}  two"], "listed twice"),
])
def test_garbled_pending_list_fails(tmp_path, rows, message):
    with pytest.raises(PathError, match=message):
        path.pending_reason(pending(tmp_path, rows), KEY)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(PathError, match="no pending list"):
        path.pending_reason(tmp_path / "pending", KEY)


@pytest.mark.parametrize("agreed, reason, status, word", [
    (True, None, 0, "passed"),
    (True, "listed", 1, "must be removed"),
    (False, None, 1, "is not pending"),
    (False, "listed", 0, "missed, listed"),
])
def test_judge_of_agreement_and_pending_row(agreed, reason, status, word):
    line, found = path.judge(agreed, reason, KEY)
    assert found == status and word in line and (status == 0 and agreed or KEY in line)


def test_top_of_the_block_is_read_from_its_summary(tmp_path):
    assert path.read_top(FIXTURES / "multiplier_summary.rpt") == "multiplier"
    assert path.read_top(FIXTURES / "registered_and" / "summary.rpt") == "registered_and"
    with pytest.raises(PathError, match="names no routed block"):
        path.read_top(write(tmp_path, "summary.rpt", "die_um  1 x 1\n"))
    with pytest.raises(PathError, match="names no routed block"):
        path.read_top(write(tmp_path, "empty.rpt", ""))
    with pytest.raises(PathError, match="no summary"):
        path.read_top(tmp_path / "none.rpt")


# ----------------------------------------------------------------------------
# Hand check
# ----------------------------------------------------------------------------
# One dbuf_1 driven on both rails at 0.5 ns with 20 fF on each output is a
# point of the characterisation grid, so the ngspice delay must meet the
# Liberty table closely. The rise and fall delays there differ by more than
# twice the tolerance, so a swapped edge fails as a factor of 2 would.

HAND_PCT = 2.0


def test_one_stage_meets_its_liberty_table(tmp_path):
    library = ROOT / "build" / "lib" / "uxel5v__tt_025C_5v00.lib"
    extracted = ROOT / "build" / "extracted"
    assert library.is_file() and (extracted / f"{DBUF}.spice").is_file(), "run make library first"
    top = liberty.read(library)
    slews, loads, tables = liberty.timing_tables(top, DBUF, "Y", "A")
    rise = measure.interpolate(slews, loads, tables["cell_rise"], 0.5, 0.020)
    fall = measure.interpolate(slews, loads, tables["cell_fall"], 0.5, 0.020)
    assert abs(rise - fall) > 2 * HAND_PCT / 100 * max(rise, fall)

    report = report_text(cap_out="0.020", delay=f"{rise:.3f}")
    found = one_cell(tmp_path, top, report=report, spef=spef_text(out=0.01, ybar=0.02).replace(
        "*I *4:A_N I *D uxel5v__and2_1\n", ""))
    assert found.loads_ff == {"OUT": pytest.approx(20.0), "ybar": pytest.approx(20.0)}
    measured, = path.simulate(found, spice.corner("tt_025C_5v00"), extracted, 0.5, tmp_path / "run")
    assert measured.total_ns == pytest.approx(rise, rel=HAND_PCT / 100)

    # the stage alone, its rails driven together, is the same grid point
    result, = path.simulate_apart(found, measured, spice.corner("tt_025C_5v00"), extracted, tmp_path / "apart")
    assert result.lead_ns is None
    assert result.delays_ns["a"] == pytest.approx(rise, rel=HAND_PCT / 100)
    assert result.delays_ns["b"] == result.delays_ns["a"]
