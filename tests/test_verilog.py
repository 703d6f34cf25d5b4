# ----------------------------------------------------------------------------
# test_verilog.py    Behavioural flip-flop model in Icarus Verilog
# ----------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from uxel_sizer import catalogue, verilog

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
        $finish;
    end
endmodule
"""

EXPECTED = {
    "power_up": "x x", "capture_1": "1 0", "clk_high": "1 0", "fall": "1 0", "capture_0": "0 1",
    "equal_pair": "x x", "recover": "1 0", "clk_x": "x x", "x_to_1": "x x", "after_x": "1 0",
}


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the flip-flop model test")
    folder = tmp_path_factory.mktemp("flop")
    (folder / "model.v").write_text(verilog.model(catalogue.get("dff_1")))
    (folder / "bench.v").write_text(BENCH)
    subprocess.run(["iverilog", "-g2005", "-o", str(folder / "image"), str(folder / "bench.v"),
                    str(folder / "model.v")], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(folder / "image")], check=True, capture_output=True, text=True)
    return dict(line.split(" ", 1) for line in done.stdout.splitlines() if line.split(" ", 1)[0] in EXPECTED)


@pytest.mark.parametrize("step", EXPECTED)
def test_flop_model_step(trace, step):
    assert trace.get(step) == EXPECTED[step]


def test_flop_model_has_no_specify_block_yet():
    text = verilog.model(catalogue.get("dff_1"))
    assert "specify" not in text
    assert "input  CLK" in text and "output Q_N" in text
