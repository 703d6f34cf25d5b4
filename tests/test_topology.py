# ----------------------------------------------------------------------------
# test_topology.py    DCVSL trees, widths and ports
# ----------------------------------------------------------------------------

import dataclasses

import pytest

from uxel_sizer import catalogue, schematic, topology
from uxel_sizer.topology import ExpressionError, Sizes, Tree

SIZES = Sizes(true=Tree(0.42), complement=Tree(0.42), wp=0.48, wn_out=0.68, wp_out=0.85)


def reference(function, levels):
    """Python evaluation of a function written with & | ! and parentheses."""
    text = function.replace("&", " and ").replace("|", " or ").replace("!", " not ")
    return bool(eval(text, {}, dict(levels)))


def tree(built, role):
    return [device for device in built.devices if device.role == role]


def touching(built, net):
    """Devices with a drain or source on net."""
    return [device for device in built.devices if net in (device.drain, device.source)]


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


DIFFERENTIAL = [entry for entry in catalogue.CELLS if entry.kind == "dcvsl" and not entry.single_ended]


@pytest.mark.parametrize("entry", DIFFERENTIAL, ids=lambda entry: entry.short)
def test_catalogue_trees_follow_the_function(entry):
    built = entry.topology()
    for levels in topology.input_levels(built.inputs):
        high = topology.on_nets(levels)
        expected = reference(entry.function, levels)
        assert topology.conducts(tree(built, "true"), "X_N", "VSS", high) == expected, levels
        assert topology.conducts(tree(built, "complement"), "X", "VSS", high) == (not expected), levels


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

def test_catalogue_order_wins_over_expression_order():
    built = topology.build("and2", "B & A", SIZES, inputs=("A", "B"))
    assert built.ports == ["A", "A_N", "B", "B_N", "Y", "Y_N", "VDD", "VSS"]


def test_inputs_must_match_the_catalogue():
    with pytest.raises(ExpressionError):
        topology.build("and2", "A & B", SIZES, inputs=("A", "C"))


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["A &", "A && B", "(A | B", "A # B", "", "A_N & B", "VDD",
                                  "A & | B", "(A", "A1 & 2"])
def test_garbled_expression_raises(text):
    with pytest.raises(ExpressionError):
        topology.build("nokit", text, SIZES)


@pytest.mark.parametrize("text", ["Y & A", "X_N | A", "VDD", "n1 & A", "B_N", "y | A", "vss", "A & a"])
def test_clashing_input_name_raises(text):
    with pytest.raises(ExpressionError, match="input"):
        topology.build("nokit", text, SIZES)


# The true tree of A & B is a two-high stack, so its devices are drawn at twice
# the unit width: 0.205 um gives 0.41 um, under the minimum.
NARROW = [{"true": Tree(0.205)}, {"complement": Tree(0.415)}, {"wp": 0.475}, {"wn_out": 0.415},
          {"wp_out": 0.475}]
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
    sizes = Sizes(true=Tree(0.21), complement=Tree(0.42), wp=0.48, wn_out=0.42, wp_out=0.48, l=0.5)
    built = topology.build("and2", "A & B", sizes)
    assert min(device.w for device in built.devices) == 0.42


def test_stacked_tree_under_the_minimum_unit_width_builds():
    sizes = dataclasses.replace(SIZES, true=Tree(0.36))
    assert {device.w for device in tree(topology.build("and2", "A & B", sizes), "true")} == {0.72}


@pytest.mark.parametrize("change", [{"wp": 0.475}, {"wp_out": 0.475}])
def test_narrow_pmos_is_refused_with_the_reason(change):
    with pytest.raises(ValueError, match=r"PMOS .* 0.475 um is under 0.48 um: the highest PMOS licon row"):
        topology.build("and2", "A & B", dataclasses.replace(SIZES, **change))


# ----------------------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------------------

def test_device_at_the_band_is_one_finger():
    assert topology.fingers(0.85, topology.NMOS_BAND) == (1, 0.85)
    assert topology.fingers(1.14, topology.PMOS_BAND) == (1, 1.14)


def test_device_5nm_over_the_band_is_two_fingers():
    assert topology.fingers(0.855, topology.NMOS_BAND) == (2, 0.43)
    assert topology.fingers(1.145, topology.PMOS_BAND) == (2, 0.57)


@pytest.mark.parametrize("width", [1.715, 2.0, 2.555, 3.333])
def test_rounded_fingers_stay_within_one_percent(width):
    count, finger = topology.fingers(width, topology.NMOS_BAND)
    assert finger <= topology.NMOS_BAND
    assert round(finger / topology.GRID, 6) == round(finger / topology.GRID)
    assert abs(count * finger - width) <= 0.01 * width


def test_fingers_of_a_bad_width_raise():
    with pytest.raises(ValueError, match="not positive"):
        topology.fingers(0.0, topology.NMOS_BAND)


def test_wide_single_device_becomes_parallel_fingers():
    sizes = dataclasses.replace(SIZES, complement=Tree(1.7), wp=1.5)
    built = topology.build("and2", "A & B", sizes)
    complement = tree(built, "complement")
    assert sorted((d.name, d.drain, d.gate, d.source, d.w) for d in complement) == [
        ("mnc1_0", "X", "A_N", "VSS", 0.85), ("mnc1_1", "X", "A_N", "VSS", 0.85),
        ("mnc2_0", "X", "B_N", "VSS", 0.85), ("mnc2_1", "X", "B_N", "VSS", 0.85)]
    loads = sorted((d.name, d.w) for d in built.devices if d.role == "load")
    assert loads == [("mp1_0", 0.75), ("mp1_1", 0.75), ("mp2_0", 0.75), ("mp2_1", 0.75)]


def test_fingered_stack_is_copied_with_its_own_inner_nodes():
    sizes = dataclasses.replace(SIZES, true=Tree(0.85))
    devices = tree(topology.build("and2", "A & B", sizes), "true")
    assert sorted((d.drain, d.gate, d.source, d.w) for d in devices) == [
        ("X_N", "A", "n1_0", 0.85), ("X_N", "A", "n1_1", 0.85),
        ("n1_0", "B", "VSS", 0.85), ("n1_1", "B", "VSS", 0.85)]


def test_mixed_tree_fingers_each_branch_on_its_own():
    # (A1 & A2) | B1 at 0.6 um: the stack is 1.2 um a device, two copies; B1 is 0.6 um, one
    sizes = dataclasses.replace(SIZES, true=Tree(0.6))
    devices = tree(topology.build("ao21", "(A1 & A2) | B1", sizes), "true")
    assert sorted((d.drain, d.gate, d.source, d.w) for d in devices) == [
        ("X_N", "A1", "n1_0", 0.6), ("X_N", "A1", "n1_1", 0.6), ("X_N", "B1", "VSS", 0.6),
        ("n1_0", "A2", "VSS", 0.6), ("n1_1", "A2", "VSS", 0.6)]


def test_each_tree_takes_its_own_size():
    sizes = dataclasses.replace(SIZES, true=Tree(0.4, 1.5), complement=Tree(0.45, 0.8))
    built = topology.build("and2", "A & B", sizes)
    assert {(device.w, device.l) for device in tree(built, "true")} == {(0.8, 1.5)}
    assert {(device.w, device.l) for device in tree(built, "complement")} == {(0.45, 0.8)}
    assert {device.l for device in built.devices if device.role in ("load", "output")} == {0.5}


# ----------------------------------------------------------------------------
# Single-ended input
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def s2d():
    return catalogue.get("s2d_1").topology()


def test_s2d_makes_its_own_complement(s2d):
    inverter = {device.name: device for device in tree(s2d, "input")}
    assert sorted(inverter) == ["mni", "mpi"]
    assert {(device.gate, device.drain) for device in inverter.values()} == {("A", "A_N")}
    assert (inverter["mni"].is_nmos, inverter["mni"].source) == (True, "VSS")
    assert (inverter["mpi"].is_nmos, inverter["mpi"].source) == (False, "VDD")


@pytest.mark.parametrize("level", [0, 1])
def test_s2d_trees_follow_the_input(s2d, level):
    high = {"A"} if level else set()
    if not topology.conducts(tree(s2d, "input"), "A_N", "VSS", high):
        high.add("A_N")
    assert ("A_N" in high) == (level == 0)
    assert topology.conducts(tree(s2d, "true"), "X_N", "VSS", high) == bool(level)
    assert topology.conducts(tree(s2d, "complement"), "X", "VSS", high) == (not level)


def test_s2d_has_no_complement_pin(s2d):
    assert s2d.ports == ["A", "Y", "Y_N", "VDD", "VSS"]
    assert {device.gate for device in tree(s2d, "complement")} == {"A_N"}


# ----------------------------------------------------------------------------
# Single output
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def d2s():
    return catalogue.get("d2s_1").topology()


def test_d2s_drives_y_alone(d2s):
    assert d2s.ports == ["A", "A_N", "Y", "VDD", "VSS"]
    drivers = {device.name: device for device in touching(d2s, "Y")}
    assert sorted(drivers) == ["mny", "mpy"]
    assert {device.gate for device in drivers.values()} == {"X_N"}
    assert {(device.is_nmos, device.source) for device in drivers.values()} == {(True, "VSS"), (False, "VDD")}
    assert "Y_N" not in d2s.nets()


def test_d2s_true_tree_outweighs_the_complement(d2s):
    true_widths = [device.w for device in tree(d2s, "true")]
    complement_widths = [device.w for device in tree(d2s, "complement")]
    assert true_widths and complement_widths
    assert min(true_widths) > max(complement_widths)


# ----------------------------------------------------------------------------
# Tie
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tie():
    return catalogue.get("tie_1").topology()


def test_tie_holds_each_output_with_one_device(tie):
    (high,) = touching(tie, "Y")
    (low,) = touching(tie, "Y_N")
    assert (high.is_nmos, high.source, high.gate) == (False, "VDD", "Y_N")
    assert (low.is_nmos, low.source, low.gate) == (True, "VSS", "Y")


def test_tie_ports_are_drains_not_rails(tie):
    drains = {device.drain for device in tie.devices}
    for port in tie.ports:
        if port not in ("VDD", "VSS"):
            assert port in drains, port


def test_tie_schematic_holds_two_devices():
    lines = schematic.cdl(catalogue.get("tie_1")).splitlines()
    assert len([line for line in lines if line.startswith("X")]) == 2


# ----------------------------------------------------------------------------
# Flip-flop
# ----------------------------------------------------------------------------

FLOP = catalogue.get("dff_1").sizes


@pytest.fixture(scope="module")
def flop():
    return catalogue.get("dff_1").topology()


def role(built, name):
    return [device for device in built.devices if device.role == name]


def test_flop_counts_seventeen_nmos_and_nine_pmos(flop):
    assert len([device for device in flop.devices if device.is_nmos]) == 17
    assert len([device for device in flop.devices if not device.is_nmos]) == 9


def test_clock_chain_is_three_inverters(flop):
    chain = {(device.gate, device.drain) for device in role(flop, "clock")}
    assert chain == {("CLK", "clkn"), ("clkn", "clkp"), ("clkp", "clkd")}
    assert len(role(flop, "clock")) == 6


@pytest.mark.parametrize("clock, open_master, open_slave", [("CLK_low", True, False), ("CLK_high", False, True)])
def test_master_and_slave_open_on_opposite_clock_levels(flop, clock, open_master, open_slave):
    levels = {"CLK_low": {"clkn", "clkd"}, "CLK_high": {"clkp"}}[clock]
    master, slave = role(flop, "master"), role(flop, "slave")
    assert topology.conducts(master, "M_N", "VSS", levels | {"D"}) == open_master
    assert topology.conducts(master, "M", "VSS", levels | {"D_N"}) == open_master
    assert topology.conducts(slave, "S_N", "VSS", levels | {"M"}) == open_slave
    assert topology.conducts(slave, "S", "VSS", levels | {"M_N"}) == open_slave


@pytest.mark.parametrize("missing", ["clkn", "clkd"])
def test_master_foot_needs_both_clkn_and_clkd(flop, missing):
    levels = {"clkn", "clkd", "D"} - {missing}
    assert not topology.conducts(role(flop, "master"), "M_N", "VSS", levels)


@pytest.mark.parametrize("node, data", [("M_N", "D"), ("M", "D_N")])
def test_master_node_is_cut_from_its_data_device_by_clkn(flop, node, data):
    master = role(flop, "master")
    top = [device for device in master if node in (device.drain, device.source)]
    assert [device.gate for device in top] == ["clkn"]
    inner = top[0].source if top[0].drain == node else top[0].drain
    assert topology.conducts(master, inner, "VSS", {data, "clkd"})
    assert not topology.conducts(master, node, inner, {data, "clkd"})


def test_data_writes_only_its_own_node(flop):
    master = role(flop, "master")
    assert not topology.conducts(master, "M", "VSS", {"clkn", "clkd", "D"})
    assert not topology.conducts(master, "M_N", "VSS", {"clkn", "clkd", "D_N"})


def test_each_latch_node_is_an_inverter_of_the_other(flop):
    pairs = {(device.drain, device.gate, device.is_nmos) for device in role(flop, "keeper") + role(flop, "load")}
    for node, other in (("M_N", "M"), ("M", "M_N"), ("S_N", "S"), ("S", "S_N")):
        assert (node, other, True) in pairs and (node, other, False) in pairs


def test_q_follows_s_and_q_n_follows_s_n(flop):
    gates = {device.drain: device.gate for device in role(flop, "output")}
    assert gates == {"Q": "S_N", "Q_N": "S"}


def test_flop_stacks_are_drawn_at_their_depth(flop):
    assert {device.w for device in role(flop, "master")} == {round(3 * FLOP.master.w, 3)}
    assert {device.w for device in role(flop, "slave")} == {round(2 * FLOP.slave.w, 3)}


def test_wide_master_is_copied_whole_with_its_own_foot_nodes():
    built = topology.flop("uxel5v__nokit_1", dataclasses.replace(FLOP, master=Tree(0.40)))
    master = role(built, "master")
    assert len(master) == 10
    assert max(device.w for device in master) <= topology.NMOS_BAND
    assert {"n1_0", "n1_1", "n2_0", "n2_1", "n4_0", "n4_1"} <= set(built.nets())
    assert topology.conducts(master, "M_N", "VSS", {"D", "clkn", "clkd"})
    assert not topology.conducts(master, "M_N", "VSS", {"D", "clkn"})
    assert not topology.conducts(master, "M_N", "VSS", {"D", "clkd"})


@pytest.mark.parametrize("change, message", [
    ({"master": Tree(0.135)}, "under 0.42"),
    ({"slave": Tree(0.205)}, "under 0.42"),
    ({"wp_slave": 0.475}, "under 0.48"),
    ({"master": Tree(0.0)}, "not positive"),
    ({"l": 0.495}, "under 0.5"),
])
def test_flop_sizes_under_a_limit_are_refused(change, message):
    with pytest.raises(ValueError, match=message):
        topology.flop("uxel5v__nokit_1", dataclasses.replace(FLOP, **change))


@pytest.mark.parametrize("change", [{"master": Tree(0.14)}, {"slave": Tree(0.21)}, {"wp_slave": 0.48}])
def test_flop_sizes_at_a_limit_are_drawn(change):
    topology.flop("uxel5v__nokit_1", dataclasses.replace(FLOP, **change))


def test_flop_schematic_names_its_function():
    text = schematic.cdl(catalogue.get("dff_1"))
    assert "* Q = D at the rising edge of CLK" in text
    assert ".SUBCKT uxel5v__dff_1 D D_N CLK Q Q_N VDD VSS" in text
    assert len([line for line in text.splitlines() if line.startswith("X")]) == 26
