# ----------------------------------------------------------------------------
# test_verilog.py    Behavioural flip-flop model in Icarus Verilog
# ----------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from conftest import ROOT
from uxel_sizer import catalogue, liberty, verilog

TYPICAL = ROOT / "lib" / "uxel5v__tt_025C_5v00.lib"

BENCH = """`timescale 1ns / 1ps
module bench;
    reg D, D_N, CLK;
    wire Q, Q_N;
    uxel5v__dff_1 dut (.D(D), .D_N(D_N), .CLK(CLK), .Q(Q), .Q_N(Q_N));

    task show(input [8*12-1:0] step);
        #1 $display("%0s %b %b", step, Q, Q_N);
    endtask

    initial begin
        CLK = 0; D = 1; D_N = 0;
        show("power_up");
        #5 CLK = 1; show("capture_1");
        D = 0; D_N = 1; show("clk_high");
        #5 CLK = 0; show("fall");
        #5 CLK = 1; show("capture_0");
        #5 CLK = 0; D = 1; D_N = 1;
        #5 CLK = 1; show("equal_pair");
        #5 CLK = 0; D = 1; D_N = 0;
        #5 CLK = 1; show("recover");
        #5 CLK = 1'bx; show("clk_x");
        #5 CLK = 1; show("x_to_1");
        #5 CLK = 0; #5 CLK = 1; show("after_x");
        #5 dut.notifier = 1'b0; show("violation");
        #5 CLK = 0; #5 CLK = 1; show("cleared");
        $finish;
    end
endmodule
"""

EXPECTED = {
    "power_up": "x x", "capture_1": "1 0", "clk_high": "1 0", "fall": "1 0", "capture_0": "0 1",
    "equal_pair": "x x", "recover": "1 0", "clk_x": "x x", "x_to_1": "x x", "after_x": "1 0",
    "violation": "x x", "cleared": "1 0",
}


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the flip-flop model test")
    folder = tmp_path_factory.mktemp("flop")
    (folder / "model.v").write_text(verilog.model(catalogue.get("dff_1"), liberty.read(TYPICAL)))
    (folder / "bench.v").write_text(BENCH)
    subprocess.run(["iverilog", "-g2005", "-o", str(folder / "image"), str(folder / "bench.v"),
                    str(folder / "model.v")], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(folder / "image")], check=True, capture_output=True, text=True)
    return dict(line.split(" ", 1) for line in done.stdout.splitlines() if line.split(" ", 1)[0] in EXPECTED)


@pytest.mark.parametrize("step", EXPECTED)
def test_flop_model_step(trace, step):
    assert trace.get(step) == EXPECTED[step]


# Icarus Verilog warns that it does not run timing checks, so the bench above
# toggles the notifier itself; the $setuphold lines are held to the Liberty here.
def test_flop_checks_are_the_typical_liberty_at_the_reference_slew():
    top = liberty.read(TYPICAL)
    text = verilog.model(catalogue.get("dff_1"), top)
    cell = top.one("cell", "uxel5v__dff_1")
    index = 1
    for pin in ("D", "D_N"):
        setup, hold = ({group.attributes["timing_type"]: group for group in cell.one("pin", pin).all("timing")}[kind]
                       for kind in ("setup_rising", "hold_rising"))
        rows = {name: [[float(value) for value in row.split(",")]
                       for row in group.one("rise_constraint").attributes["values"]]
                for name, group in (("setup_rise", setup), ("hold_rise", hold))}
        rise = (rows["setup_rise"][index][index], rows["hold_rise"][index][index])
        assert f"$setuphold(posedge CLK, posedge {pin}, {rise[0]:.3f}, {rise[1]:.3f}, notifier);" in text
    assert verilog.SPECIFY_SLEW_NS == [float(value) for value in
                                       top.one("lu_table_template", "constraint_3x3")
                                       .attributes["index_1"][0].split(",")][index]
    assert "(posedge CLK => (Q +: D))" in text and "(posedge CLK => (Q_N -: D))" in text


def test_flop_model_needs_the_typical_liberty():
    with pytest.raises(liberty.LibertyError, match="needs the tt_025C_5v00 Liberty"):
        verilog.model(catalogue.get("dff_1"))
