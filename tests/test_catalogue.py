# ----------------------------------------------------------------------------
# test_catalogue.py    Cell entries, names and port order
# ----------------------------------------------------------------------------

import dataclasses

import pytest

from uxel_sizer import catalogue
from uxel_sizer.catalogue import Entry
from uxel_sizer.topology import ExpressionError, Sizes, Tree

SIZES = Sizes(true=Tree(0.42), complement=Tree(0.42), wp=0.48, wn_out=0.68, wp_out=0.85)
INVERTER = dataclasses.replace(SIZES, wn_in=0.42, wp_in=0.85)


def entry(function, inputs, sizes=SIZES, single_ended=False):
    return Entry("uxel5v__nokit_1", "dcvsl", 16, "central", function=function, inputs=inputs,
                 sizes=sizes, single_ended=single_ended)


# ----------------------------------------------------------------------------
# Names and ports
# ----------------------------------------------------------------------------

def test_cell_names_are_unique():
    names = [cell.name.lower() for cell in catalogue.CELLS]
    assert len(names) == len(set(names))


@pytest.mark.parametrize("cell", [cell for cell in catalogue.CELLS if cell.is_logic],
                         ids=lambda cell: cell.short)
def test_logic_ports_run_inputs_outputs_rails(cell):
    inputs = [net for name in cell.inputs
              for net in ((name,) if cell.single_ended else (name, name + "_N"))]
    assert cell.topology().ports == inputs + list(cell.outputs) + ["VDD", "VSS"]


def test_flop_ports_run_data_clock_outputs_rails():
    assert catalogue.get("dff_1").topology().ports == ["D", "D_N", "CLK", "Q", "Q_N", "VDD", "VSS"]


@pytest.mark.parametrize("cell", [cell for cell in catalogue.CELLS if not cell.has_devices],
                         ids=lambda cell: cell.short)
def test_tap_and_fill_have_no_transistors(cell):
    with pytest.raises(ValueError, match="no transistors"):
        cell.topology()


# ----------------------------------------------------------------------------
# Refused entries
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("function, inputs", [("A & | B", ("A", "B")), ("(A", ("A",)),
                                              ("A1 & 2", ("A1",))])
def test_garbled_function_is_refused(function, inputs):
    with pytest.raises(ExpressionError):
        entry(function, inputs).topology()


@pytest.mark.parametrize("function, inputs", [("Y", ("Y",)), ("X_N", ("X_N",)), ("VDD", ("VDD",)),
                                              ("n1", ("n1",)), ("A_N", ("A_N",)), ("A & a", ("A", "a"))])
def test_clashing_input_is_refused(function, inputs):
    with pytest.raises(ExpressionError, match="input"):
        entry(function, inputs).topology()


@pytest.mark.parametrize("inputs", [("A",), ("A", "C"), ("A", "B", "C"), ()])
def test_listed_inputs_must_match_the_function(inputs):
    with pytest.raises(ExpressionError, match="catalogue lists"):
        entry("A & B", inputs).topology()


def test_single_ended_entry_takes_one_input():
    with pytest.raises(ValueError, match="one input"):
        entry("A & B", ("A", "B"), single_ended=True, sizes=INVERTER).topology()


@pytest.mark.parametrize("missing", ["wn_in", "wp_in"])
def test_single_ended_entry_needs_inverter_sizes(missing):
    sizes = dataclasses.replace(INVERTER, **{missing: None})
    with pytest.raises(ValueError, match="input inverter"):
        entry("A", ("A",), single_ended=True, sizes=sizes).topology()


def test_single_ended_entry_with_its_sizes_builds():
    assert entry("A", ("A",), single_ended=True, sizes=INVERTER).topology().ports == \
        ["A", "Y", "Y_N", "VDD", "VSS"]
