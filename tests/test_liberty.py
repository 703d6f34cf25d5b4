# ----------------------------------------------------------------------------
# test_liberty.py    Liberty views, their reader and the Verilog delays
# ----------------------------------------------------------------------------

import re

import pytest

from conftest import ROOT
from uxel_sizer import catalogue, characterise, liberty, spice, verilog
from uxel_sizer.liberty import LibertyError

TYPICAL = ROOT / "lib" / "uxel5v__tt_025C_5v00.lib"
LOGIC = [entry for entry in catalogue.CELLS if entry.is_logic]
CHARACTERISED = [entry for entry in catalogue.CELLS if entry.is_characterised]
STAGES = [entry for entry in LOGIC if entry.inputs]
OPPOSITE = {"positive_unate": "negative_unate", "negative_unate": "positive_unate", "non_unate": "non_unate"}


@pytest.fixture(scope="module")
def typical():
    return liberty.read(TYPICAL)


# ----------------------------------------------------------------------------
# Committed views
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", liberty.CORNERS)
def test_every_corner_has_every_characterised_cell(corner):
    top = liberty.read(ROOT / "lib" / f"uxel5v__{corner}.lib")
    assert top.args == [f"uxel5v__{corner}"]
    assert sorted(cell.args[0] for cell in top.all("cell")) == sorted(entry.name for entry in CHARACTERISED)


@pytest.mark.parametrize("corner", liberty.CORNERS)
def test_flip_flop_groups(corner):
    path = ROOT / "lib" / f"uxel5v__{corner}.lib"
    assert "A trial passes when the new value is" in path.read_text().split("library (")[0]
    cell = liberty.read(path).one("cell", "uxel5v__dff_1")
    state = cell.one("ff")
    assert state.args == ["IQ", "IQN"]
    assert state.attributes["next_state"] == "D" and state.attributes["clocked_on"] == "CLK"
    assert cell.one("pin", "CLK").attributes["clock"] == "true"
    assert cell.one("pin", "Q").attributes["function"] == "IQ"
    assert cell.one("pin", "Q_N").attributes["function"] == "IQN"
    for pin in ("D", "D_N", "CLK"):
        assert float(cell.one("pin", pin).attributes["capacitance"]) > 0
    for pin in ("D", "D_N"):
        kinds = sorted(timing.attributes["timing_type"] for timing in cell.one("pin", pin).all("timing"))
        assert kinds == ["hold_rising", "setup_rising"]
    for output in ("Q", "Q_N"):
        timing = cell.one("pin", output).one("timing")
        assert timing.attributes["related_pin"] == "CLK" and timing.attributes["timing_type"] == "rising_edge"
    assert len(cell.all("leakage_power")) == 8


# D_N rises when D falls, so its constraint tables are D's with rise and fall exchanged.
@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising"])
def test_complement_constraints_mirror_the_true_pin(typical, kind):
    rise, fall = liberty.constraint_tables(typical, "uxel5v__dff_1", "D", kind)[2].values()
    rise_n, fall_n = liberty.constraint_tables(typical, "uxel5v__dff_1", "D_N", kind)[2].values()
    assert rise == fall_n and fall == rise_n and rise != fall


@pytest.mark.parametrize("entry", STAGES, ids=lambda entry: entry.short)
def test_every_input_port_times_every_output(typical, entry):
    ports = entry.topology().ports
    inputs = [port for port in ports if port not in ("Y", "Y_N", "VDD", "VSS")]
    cell = typical.one("cell", entry.name)
    for port in inputs:
        assert float(cell.one("pin", port).attributes["capacitance"]) > 0
    for output in entry.outputs:
        related = sorted(timing.attributes["related_pin"] for timing in cell.one("pin", output).all("timing"))
        assert related == sorted(inputs)


@pytest.mark.parametrize("entry", [entry for entry in STAGES if not entry.single_ended],
                         ids=lambda entry: entry.short)
def test_a_complement_arc_has_the_opposite_sense_of_its_true_arc(typical, entry):
    cell = typical.one("cell", entry.name)
    for output in entry.outputs:
        senses = {timing.attributes["related_pin"]: timing.attributes["timing_sense"]
                  for timing in cell.one("pin", output).all("timing")}
        for name in entry.inputs:
            assert senses[f"{name}_N"] == OPPOSITE[senses[name]]


# ----------------------------------------------------------------------------
# Verilog delays
# ----------------------------------------------------------------------------
# The loads 8 and 20 fF bracket 10 fF and 0.5 ns is an index point, so the
# delay is d8 + (10 - 8) / (20 - 8) * (d20 - d8).

def test_specify_delay_is_the_table_interpolated_by_hand(typical):
    slews, loads, tables = liberty.timing_tables(typical, "uxel5v__and2_1", "Y", "B_N")
    row = slews.index(0.5)
    low, high = loads.index(0.008), loads.index(0.02)
    expected = []
    for kind in ("cell_rise", "cell_fall"):
        d8, d20 = tables[kind][row][low], tables[kind][row][high]
        expected.append(d8 + (10 - 8) / (20 - 8) * (d20 - d8))
    text = (ROOT / "verilog" / "uxel5v__and2_1.v").read_text()
    found = re.search(r"\(B_N => Y\) = \(([0-9.]+), ([0-9.]+)\);", text)
    assert found, "no specify path from B_N to Y"
    assert float(found[1]) == pytest.approx(expected[0], abs=0.0005)
    assert float(found[2]) == pytest.approx(expected[1], abs=0.0005)
    assert verilog.specify_delays(typical, "uxel5v__and2_1", "Y", "B_N") == pytest.approx(expected)


def test_a_dcvsl_model_needs_the_typical_liberty():
    with pytest.raises(LibertyError, match="needs"):
        verilog.model(catalogue.get("dbuf_1"), None)


# ----------------------------------------------------------------------------
# Tie and single-output views
# ----------------------------------------------------------------------------

CHAR = ROOT / "build" / "char"


@pytest.fixture(scope="module")
def tie_cell():
    if not CHAR.is_dir():
        pytest.fail(f"no characterisation results in {CHAR}: run make library first")
    entry = catalogue.get("tie_1")
    result = characterise.stored(entry, spice.corner("tt_025C_5v00"), ROOT / "build" / "extracted", CHAR)
    text = "\n".join(["library (tie) {", *liberty._cell(result, 1.0), "}", ""])
    return liberty.parse(text).one("cell", entry.name)


def test_tie_pins_hold_constants(tie_cell):
    assert tie_cell.one("pin", "Y").attributes["function"] == "1"
    assert tie_cell.one("pin", "Y_N").attributes["function"] == "0"


def test_tie_has_no_leakage_state_without_a_condition(tie_cell):
    assert [group for group in tie_cell.all("leakage_power") if not group.attributes.get("when")] == []
    assert "cell_leakage_power" in tie_cell.attributes


def test_tie_model_assigns_constants_without_delays(typical):
    text = verilog.model(catalogue.get("tie_1"), typical)
    assert "assign Y   = 1'b1;" in text and "assign Y_N = 1'b0;" in text
    assert "specify" not in text


def test_d2s_model_has_no_complement_output(typical):
    text = verilog.model(catalogue.get("d2s_1"), typical)
    assert "output Y" in text and "Y_N" not in text


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

SMALL = """/* comment */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (t2) {
    index_1 ("0.1, 1");
    index_2 ("0.001, 0.01");
  }
  cell (c) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (t2) {
          values ( \\
            "1, 2", \\
            "3, 4" );
        }
        cell_fall (t2) { values ("1, 2", "3, 4"); }
        rise_transition (t2) { values ("1, 2", "3, 4"); }
        fall_transition (t2) { values ("1, 2", "3, 4"); }
      }
    }
  }
}
"""


def test_a_small_library_is_read():
    top = liberty.parse(SMALL)
    assert top.attributes["time_unit"] == "1ns"
    assert top.attributes["capacitive_load_unit"] == ["1", "pf"]
    slews, loads, tables = liberty.timing_tables(top, "c", "Y", "A")
    assert slews == [0.1, 1.0] and loads == [0.001, 0.01]
    assert tables["cell_rise"] == [[1.0, 2.0], [3.0, 4.0]]


@pytest.mark.parametrize("text, words", [
    (SMALL[:-4], "ends inside"),
    (SMALL + "extra ;", "follows"),
    (SMALL.replace('"1, 2", \\', '"1, two", \\'), "not a list of numbers"),
    (SMALL.replace('"3, 4" );', '"3" );'), "does not fit"),
    ("cell (c) { }", "no library"),
    (SMALL.replace("related_pin :", "related_pin ="), "cannot read|expected"),
])
def test_a_garbled_library_fails(text, words):
    with pytest.raises(LibertyError, match=words):
        top = liberty.parse(text)
        liberty.timing_tables(top, "c", "Y", "A")


def test_a_missing_arc_fails():
    top = liberty.parse(SMALL)
    with pytest.raises(LibertyError, match="0 timing groups from A_N"):
        liberty.timing_tables(top, "c", "Y", "A_N")
    with pytest.raises(LibertyError, match="no Liberty file"):
        liberty.read(ROOT / "lib" / "nokit.lib")


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def _result():
    shape = [[1e-10] * len(characterise.LOADS_FF)] * len(characterise.SLEWS_NS)
    arc = {"rise_delay": shape, "fall_delay": shape, "rise_transition": shape, "fall_transition": shape,
           "rise_energy": shape, "fall_energy": shape}
    return {"cell": "uxel5v__dbuf_1", "function": "A", "ports": ["A", "A_N", "Y", "Y_N", "VDD", "VSS"],
            "outputs": ["Y", "Y_N"],
            "arcs": [dict(arc, pin="A", output="Y", sense="positive_unate"),
                     dict(arc, pin="A_N", output="Y", sense="negative_unate"),
                     dict(arc, pin="A", output="Y_N", sense="negative_unate"),
                     dict(arc, pin="A_N", output="Y_N", sense="positive_unate")],
            "capacitance": {"A": {"rise": 2e-15, "fall": 1e-15}, "A_N": {"rise": 1e-15, "fall": 1e-15}},
            "leakage": [{"levels": {"A": 0}, "watts": 1e-10}, {"levels": {"A": 1}, "watts": 3e-10}]}


def test_written_library_reads_back():
    corner = spice.Corner("tt_025C_5v00", "tt", 5.0, 25.0)
    text = liberty.library(corner, {"uxel5v__dbuf_1": _result()}, {"uxel5v__dbuf_1": 23.4432})
    assert text.startswith("/* Generated by uxel_sizer.liberty")
    top = liberty.parse(text)
    cell = top.one("cell", "uxel5v__dbuf_1")
    assert cell.attributes["area"] == "23.4432"
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(200.0)
    assert [group.attributes["when"] for group in cell.all("leakage_power")] == ["!A&A_N", "A&!A_N"]
    assert float(cell.one("pin", "A").attributes["capacitance"]) == pytest.approx(0.0015)
    assert cell.one("pin", "Y_N").attributes["function"] == "!(A)"
    _, _, tables = liberty.timing_tables(top, "uxel5v__dbuf_1", "Y", "A_N")
    assert tables["cell_rise"][0][0] == pytest.approx(0.1)


def test_cell_area_comes_from_the_lef(tmp_path):
    assert liberty.cell_area(ROOT / "lef" / "uxel5v__and2_1.lef") == pytest.approx(31.2576)
    (tmp_path / "bad.lef").write_text("MACRO bad\nEND bad\n")
    with pytest.raises(LibertyError, match="no SIZE"):
        liberty.cell_area(tmp_path / "bad.lef")
    with pytest.raises(LibertyError, match="no LEF"):
        liberty.cell_area(tmp_path / "absent.lef")
