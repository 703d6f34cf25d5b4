# ----------------------------------------------------------------------------
# test_topology.py    DCVSL trees, widths and ports
# ----------------------------------------------------------------------------

import dataclasses

import pytest

from uxel_sizer import catalogue, topology
from uxel_sizer.topology import ExpressionError, Sizes, Tree

SIZES = Sizes(true=Tree(0.42), complement=Tree(0.42), wp=0.48, wn_out=0.68, wp_out=0.85)


def reference(function, levels):
    """Python evaluation of a function written with & | ! and parentheses."""
    text = function.replace("&", " and ").replace("|", " or ").replace("!", " not ")
    return bool(eval(text, {}, dict(levels)))


def tree(built, role):
    return [device for device in built.devices if device.role == role]


# ----------------------------------------------------------------------------
# Truth tables
# ----------------------------------------------------------------------------

FUNCTIONS = [
    ("dbuf", "A"),
    ("and2", "A & B"),
    ("or2",  "A | B"),
    ("ao21", "(A1 & A2) | B1"),
    ("mux2", "(!S & A0) | (S & A1)"),
    ("xor2", "(A & !B) | (!A & B)"),
]


@pytest.mark.parametrize("cell, function", FUNCTIONS)
def test_trees_follow_the_function(cell, function):
    built = topology.build(cell, function, SIZES)
    true_tree = tree(built, "true")
    complement_tree = tree(built, "complement")
    for levels in topology.input_levels(built.inputs):
        high = topology.on_nets(levels)
        expected = reference(function, levels)
        assert topology.conducts(true_tree, "X_N", "VSS", high) == expected, levels
        assert topology.conducts(complement_tree, "X", "VSS", high) == (not expected), levels


@pytest.mark.parametrize("cell, function", FUNCTIONS)
def test_trees_stay_off_the_other_output(cell, function):
    built = topology.build(cell, function, SIZES)
    every_gate = {device.gate for device in built.devices}
    assert not topology.conducts(tree(built, "true"), "X", "VSS", every_gate)
    assert not topology.conducts(tree(built, "complement"), "X_N", "VSS", every_gate)


# ----------------------------------------------------------------------------
# Stack widths
# ----------------------------------------------------------------------------

def test_ao21_stack_widths():
    built = topology.build("ao21", "(A1 & A2) | B1", SIZES)
    true_widths = {device.gate: device.w for device in tree(built, "true")}
    assert true_widths == {"A1": 0.84, "A2": 0.84, "B1": 0.42}
    assert [device.w for device in tree(built, "complement")] == [0.84, 0.84, 0.84]


def test_load_and_output_sizes():
    built = topology.build("and2", "A & B", SIZES)
    widths = {device.name: device.w for device in built.devices}
    assert widths["mp1"] == widths["mp2"] == 0.48
    assert widths["mny"] == widths["mnyn"] == 0.68
    assert widths["mpy"] == widths["mpyn"] == 0.85


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

def test_ports_follow_the_catalogue():
    for entry in catalogue.CELLS:
        if entry.kind != "dcvsl":
            continue
        expected = [net for name in entry.inputs for net in (name, name + "_N")]
        assert entry.topology().ports == expected + ["Y", "Y_N", "VDD", "VSS"]


def test_catalogue_order_wins_over_expression_order():
    built = topology.build("and2", "B & A", SIZES, inputs=("A", "B"))
    assert built.ports == ["A", "A_N", "B", "B_N", "Y", "Y_N", "VDD", "VSS"]


def test_inputs_must_match_the_catalogue():
    with pytest.raises(ExpressionError):
        topology.build("and2", "A & B", SIZES, inputs=("A", "C"))


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["A &", "A && B", "(A | B", "A # B", "", "A_N & B", "VDD"])
def test_garbled_expression_raises(text):
    with pytest.raises(ExpressionError):
        topology.build("nokit", text, SIZES)


NARROW = [{"true": Tree(0.415)}, {"complement": Tree(0.415)}, {"wp": 0.415}, {"wn_out": 0.415},
          {"wp_out": 0.415}]
SHORT = [{"true": Tree(0.42, 0.495)}, {"complement": Tree(0.42, 0.495)}, {"l": 0.495}]


@pytest.mark.parametrize("change", NARROW)
def test_narrow_device_raises(change):
    with pytest.raises(ValueError, match="width"):
        topology.build("and2", "A & B", dataclasses.replace(SIZES, **change))


@pytest.mark.parametrize("change", SHORT)
def test_short_device_raises(change):
    with pytest.raises(ValueError, match="length"):
        topology.build("and2", "A & B", dataclasses.replace(SIZES, **change))


def test_minimum_device_builds():
    sizes = Sizes(true=Tree(0.42), complement=Tree(0.42), wp=0.42, wn_out=0.42, wp_out=0.42, l=0.5)
    assert topology.build("and2", "A & B", sizes).devices


def test_each_tree_takes_its_own_size():
    sizes = dataclasses.replace(SIZES, true=Tree(0.5, 1.5), complement=Tree(0.45, 0.8))
    built = topology.build("and2", "A & B", sizes)
    assert {(device.w, device.l) for device in tree(built, "true")} == {(1.0, 1.5)}
    assert {(device.w, device.l) for device in tree(built, "complement")} == {(0.45, 0.8)}
    assert {device.l for device in built.devices if device.role in ("load", "output")} == {0.5}
