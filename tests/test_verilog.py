# ----------------------------------------------------------------------------
# test_verilog.py    Behavioural cell models in Icarus Verilog
# ----------------------------------------------------------------------------

import itertools
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from uxel_sizer import catalogue, liberty, topology, verilog

TYPICAL = ROOT / "lib" / "uxel5v__tt_025C_5v00.lib"
FAULTS = ROOT / "tests" / "faults"


def icarus(folder, sources, what):
    """Standard output of one Icarus Verilog run of the sources."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail(f"iverilog and vvp are needed for the {what} test")
    image = folder / "image"
    subprocess.run(["iverilog", "-g2005", "-o", str(image)] + [str(source) for source in sources],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout


# ----------------------------------------------------------------------------
# Flip-flop
# ----------------------------------------------------------------------------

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
    folder = tmp_path_factory.mktemp("flop")
    (folder / "model.v").write_text(verilog.model(catalogue.get("dff_1"), liberty.read(TYPICAL)))
    (folder / "bench.v").write_text(BENCH)
    output = icarus(folder, [folder / "bench.v", folder / "model.v"], "flip-flop model")
    return dict(line.split(" ", 1) for line in output.splitlines() if line.split(" ", 1)[0] in EXPECTED)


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


# ----------------------------------------------------------------------------
# Sum of prime implicants
# ----------------------------------------------------------------------------
# or2, xor2 and mux2 are not in the catalogue yet. A level of None is X.

LOGIC = [entry.short for entry in catalogue.CELLS if entry.kind == "dcvsl"]
FUTURE = {"or2": "A | B", "xor2": "(A & !B) | (!A & B)", "mux2": "(A1 & S) | (A0 & !S)"}
FUNCTIONS = {**{short: catalogue.get(short).function for short in LOGIC}, **FUTURE}


def exact(function, inputs, levels):
    """f where every completion of the unknown inputs gives one value, else None."""
    tree = topology.parse(function)
    unknown = [name for name in inputs if levels[name] is None]
    results = {topology.evaluate(tree, {**levels, **dict(zip(unknown, bits))})
               for bits in itertools.product((0, 1), repeat=len(unknown))}
    return int(results.pop()) if len(results) == 1 else None


def three_valued(primes, levels):
    """The sum of primes with 0 & X = 0, 1 | X = 1 and ~X = X."""
    terms = []
    for prime in primes:
        literals = [None if levels[name] is None else int(levels[name] == level) for name, level in prime.items()]
        terms.append(0 if 0 in literals else None if None in literals else 1)
    return 1 if 1 in terms else None if None in terms else 0


@pytest.mark.parametrize("function, primes", [
    ("A & B", [{"A": 1, "B": 1}]),
    ("(A1 & A2) | B1", [{"A1": 1, "A2": 1}, {"B1": 1}]),
    ("A", [{"A": 1}]),
    ("A | B", [{"A": 1}, {"B": 1}]),
    ("(A & !B) | (!A & B)", [{"A": 1, "B": 0}, {"A": 0, "B": 1}]),
    ("(A1 & S) | (A0 & !S)", [{"A1": 1, "S": 1}, {"A1": 1, "A0": 1}, {"S": 0, "A0": 1}]),
    ("A | !A", [{}]),
    ("A & !A", []),
])
def test_prime_implicants(function, primes):
    assert verilog.prime_implicants(function) == primes


@pytest.mark.parametrize("name", FUNCTIONS)
def test_sum_of_primes_is_exact_for_every_partial_input(name):
    function = FUNCTIONS[name]
    inputs = topology.inputs_of(topology.parse(function))
    primes = verilog.prime_implicants(function, inputs)
    for values in itertools.product((0, 1, None), repeat=len(inputs)):
        levels = dict(zip(inputs, values))
        assert three_valued(primes, levels) == exact(function, inputs, levels), levels


def test_mux_keeps_its_consensus_term():
    nets = {name: f"{name}_value" for name in ("A1", "S", "A0")}
    assert verilog.sum_of_primes(FUTURE["mux2"], ["A1", "S", "A0"], nets) == \
        "(A1_value & S_value) | (A1_value & A0_value) | (~S_value & A0_value)"
    assert exact(FUTURE["mux2"], ["A1", "S", "A0"], {"A1": 1, "S": None, "A0": 1}) == 1


@pytest.mark.parametrize("function, text", [("A | !A", "1'b1"), ("A & !A", "1'b0")])
def test_constant_function_is_a_constant(function, text):
    assert verilog.sum_of_primes(function, ["A"], {"A": "A_value"}) == text


# ----------------------------------------------------------------------------
# Logic cells
# ----------------------------------------------------------------------------
# Each input pair is driven as (true rail, complement rail). A pair at one
# level or with an X rail stands for an unknown input, as does X on a
# single-rail input.

PAIR_STATES = {"0": "01", "1": "10", "x": "xx", "00": "00", "11": "11", "1x": "1x"}
SINGLE_STATES = {"0": "0", "1": "1", "x": "x"}


def level(state):
    return int(state) if state in ("0", "1") else None


def shape(entry):
    """(inputs, pairs, outputs) of one catalogue cell."""
    stage = entry.topology()
    pairs = [name for name in stage.inputs if f"{name}_N" in stage.ports]
    return list(stage.inputs), pairs, [port for port in stage.ports if port in ("Y", "Y_N")]


def vectors(inputs, pairs):
    choices = [PAIR_STATES if name in pairs else SINGLE_STATES for name in inputs]
    return [dict(zip(inputs, states)) for states in itertools.product(*choices)]


def bench(module, inputs, pairs, outputs):
    ports = [net for name in inputs for net in ((name, f"{name}_N") if name in pairs else (name,))]
    pins = ", ".join(f".{port}({port})" for port in ports + outputs)
    formats = " ".join(["%b"] * len(outputs))
    lines = ["`timescale 1ns / 1ps", "module bench;", f"    reg  {', '.join(ports)};",
             f"    wire {', '.join(outputs)};", f"    {module} dut ({pins});", "", "    initial begin"]
    for index, row in enumerate(vectors(inputs, pairs)):
        bits = "".join((PAIR_STATES if name in pairs else SINGLE_STATES)[state] for name, state in row.items())
        lines.append(f"        {{{', '.join(ports)}}} = {len(ports)}'b{bits};")
        lines.append(f'        #5 $display("{index} {formats}", {", ".join(outputs)});')
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def printed_rows(output, count, width):
    """{vector: [Y, Y_N]} from the bench's output, which must hold every vector once."""
    printed = {}
    for line in output.splitlines():
        if re.fullmatch(rf"\d+( [01xz]){{{width}}}", line):
            index, *levels = line.split()
            printed[int(index)] = levels
    if sorted(printed) != list(range(count)):
        pytest.fail(f"the bench printed {len(printed)} of {count} rows:\n{output}")
    return printed


def mismatches(folder, module, model, function, inputs, pairs, outputs):
    """Vectors whose Y or Y_N in Icarus differ from the exact three-valued f."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.v").write_text(model)
    (folder / "bench.v").write_text(bench(module, inputs, pairs, outputs))
    output = icarus(folder, [folder / "bench.v", folder / "model.v"], "logic model")
    rows = vectors(inputs, pairs)
    printed = printed_rows(output, len(rows), len(outputs))
    wrong = []
    for index, row in enumerate(rows):
        value = exact(function, inputs, {name: level(state) for name, state in row.items()})
        want = ["x", "x"] if value is None else [str(value), str(1 - value)]
        if printed[index] != want[:len(outputs)]:
            states = " ".join(f"{name}={state}" for name, state in row.items())
            wrong.append(f"{states}: {' '.join(printed[index])}, expected {' '.join(want[:len(outputs)])}")
    return wrong


def cell_mismatches(folder, short, model):
    entry = catalogue.get(short)
    return mismatches(folder / short, entry.name, model, entry.function, *shape(entry))


@pytest.fixture(scope="module")
def typical():
    return liberty.read(TYPICAL)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(pytest.fail.Exception, match="iverilog"):
        icarus(tmp_path, [], "logic model")


@pytest.mark.parametrize("output", ["0 0 1\n", "0 0 1\n1 1\n", "0 0 1\n1 1 q\n"])
def test_cut_short_or_garbled_output_fails(output):
    with pytest.raises(pytest.fail.Exception, match="printed 1 of 2 rows"):
        printed_rows(output, 2, 2)


def test_vectors_cover_every_state_of_each_input():
    rows = vectors(["A", "B", "C"], ["A", "C"])
    assert len(rows) == 6 * 3 * 6
    assert {row["A"] for row in rows} == {"0", "1", "x", "00", "11", "1x"}
    assert {row["B"] for row in rows} == {"0", "1", "x"}


@pytest.mark.parametrize("short", LOGIC)
def test_cell_model_is_exact_in_three_valued_logic(tmp_path, typical, short):
    model = verilog.model(catalogue.get(short), typical)
    assert cell_mismatches(tmp_path, short, model) == []


@pytest.mark.parametrize("name", FUTURE)
def test_future_function_is_exact_in_three_valued_logic(tmp_path, name):
    function = FUTURE[name]
    inputs = topology.inputs_of(topology.parse(function))
    ports = [f"input  {net}" for name in inputs for net in (name, f"{name}_N")] + ["output Y", "output Y_N"]
    model = "\n".join([f"module {name} ({', '.join(ports)});", *verilog.logic(function, inputs, inputs),
                       "    assign Y_N = ~Y;", "endmodule", ""])
    assert mismatches(tmp_path, name, model, function, inputs, inputs, ["Y", "Y_N"]) == []


def patched_models(folder, patch):
    """Verilog models written by a copy of uxel_sizer with one planted bug."""
    copy = folder / "copy"
    shutil.copytree(ROOT / "uxel_sizer", copy / "uxel_sizer", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(copy), "-i", str(FAULTS / patch)],
                   check=True, capture_output=True, text=True)
    (copy / "build" / "lib").mkdir(parents=True)
    shutil.copyfile(TYPICAL, copy / "build" / "lib" / TYPICAL.name)
    environment = dict(os.environ, PYTHONPATH=str(copy))
    subprocess.run([sys.executable, "-m", "uxel_sizer", "verilog", "--out", "build"], cwd=copy, env=environment,
                   check=True, capture_output=True, text=True)
    return {short: (copy / "build" / "verilog" / f"{catalogue.get(short).name}.v").read_text() for short in LOGIC}


def test_pessimistic_models_fail(tmp_path):
    models = patched_models(tmp_path, "pessimistic_model.patch")
    wrong = {short: cell_mismatches(tmp_path, short, model) for short, model in models.items()}
    assert wrong["and2_1"] and wrong["ao21_1"]
    assert "A=x B=0: x x, expected 0 1" in wrong["and2_1"]
    assert all(re.search(r": x x, expected [01] [01]$", line) for line in wrong["and2_1"] + wrong["ao21_1"])
    assert wrong["s2d_1"] == []


def test_pair_read_from_its_true_rail_fails(tmp_path):
    models = patched_models(tmp_path, "unchecked_pair.patch")
    wrong = {short: cell_mismatches(tmp_path, short, model) for short, model in models.items()}
    for short in ("dbuf_1", "and2_1", "ao21_1", "d2s_1"):
        assert wrong[short], short
    assert "A=00: 0 1, expected x x" in wrong["dbuf_1"] and "A=11: 1, expected x" in wrong["d2s_1"]
    assert wrong["s2d_1"] == []
