# ----------------------------------------------------------------------------
# test_placement.py    Device columns derived from the topology
# ----------------------------------------------------------------------------

import dataclasses
import random

import pytest

from uxel_sizer import catalogue, layout, placement, router
from uxel_sizer.placement import PlacementError
from uxel_sizer.topology import NFET, PFET, Device, Topology, Tree


def device(name, model, drain, gate, source, role=""):
    body = "VSS" if model == NFET else "VDD"
    return Device(name, model, drain, gate, source, body, 0.42 if model == NFET else 0.48, 0.5, role)


def cell(ports, *devices):
    return Topology("nokit_cell", "", [], list(ports), list(devices))


def runs(text):
    """Diffusion runs of a row, as lists of tokens."""
    found, run = [], []
    for token in text.split() + ["."]:
        if token == ".":
            if run:
                found.append(run)
            run = []
        else:
            run.append(token)
    return found


def first(topology):
    return placement.candidates(topology)[0]


PULL_UP = device("mp", PFET, "Y", "A", "VDD")


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def test_one_device_row():
    chosen = first(cell(["A", "Y", "VDD", "VSS"], device("mn", NFET, "Y", "A", "VSS"), PULL_UP))
    assert runs(chosen.nmos) in ([["Y", "A", "VSS"]], [["VSS", "A", "Y"]])
    assert chosen.columns == 3 and chosen.shared == 1


def test_series_stack_is_one_run_with_its_inner_node_once():
    chosen = first(cell(["A", "B", "Y", "VDD", "VSS"], device("mna", NFET, "Y", "A", "n1"),
                        device("mnb", NFET, "n1", "B", "VSS"), PULL_UP,
                        device("mpb", PFET, "Y", "B", "VDD")))
    nmos = runs(chosen.nmos)
    assert len(nmos) == 1 and len(nmos[0]) == 5
    assert nmos[0].count("n1") == 1 and nmos[0][2] == "n1"


def test_parallel_pair_is_one_run():
    chosen = first(cell(["A", "B", "Y", "VDD", "VSS"], device("mna", NFET, "Y", "A", "VSS"),
                        device("mnb", NFET, "Y", "B", "VSS"), PULL_UP,
                        device("mpb", PFET, "Y", "B", "VDD")))
    assert [len(run) for run in runs(chosen.nmos)] == [5]


def test_four_odd_vertices_give_two_runs():
    # dbuf_1's NMOS row: four leaves on VSS
    chosen = first(catalogue.get("dbuf_1").topology())
    assert len(runs(chosen.nmos)) == 2


def test_fingered_stack_copies_keep_each_inner_node_in_one_column():
    entry = catalogue.get("and2_1")
    sizes = dataclasses.replace(entry.sizes, true=Tree(0.85))
    chosen = first(dataclasses.replace(entry, sizes=sizes).topology())
    tokens = chosen.nmos.split()
    assert tokens.count("n1_0") == 1 and tokens.count("n1_1") == 1
    assert tokens.count("A") == 2 and tokens.count("B") == 2


def dbuf_nmos_edges():
    topology = catalogue.get("dbuf_1").topology()
    return placement._edges([device for device in topology.devices if device.model == NFET])


def test_search_just_past_its_step_count_stops():
    edges = dbuf_nmos_edges()
    low, high = 1, 100000
    while low < high:
        middle = (low + high) // 2
        if placement._runs(edges, steps=middle).stopped:
            low = middle + 1
        else:
            high = middle
    whole = placement._runs(edges, steps=low)
    cut = placement._runs(edges, steps=low - 1)
    assert whole and not whole.stopped
    assert cut.stopped and len(cut) <= len(whole)


def test_row_search_over_its_step_count_is_refused(monkeypatch):
    monkeypatch.setattr(placement, "SEARCH_STEPS", 3)
    with pytest.raises(PlacementError, match="no nmos row .* within 3 search steps"):
        placement.candidates(catalogue.get("and2_1").topology())


def test_many_copied_stacks_are_placed_within_the_step_count():
    # ao21_1 with five copies of its complement stack: its trails grew
    # factorially and the search ran for over 20 minutes without the count.
    entry = catalogue.get("ao21_1")
    sizes = dataclasses.replace(entry.sizes, wp=1.0, true=Tree(0.75), complement=Tree(2.0))
    found = placement.candidates(dataclasses.replace(entry, sizes=sizes).topology())
    assert len(found) == placement.PLACEMENTS


# ----------------------------------------------------------------------------
# Row ends
# ----------------------------------------------------------------------------
# The ends come from the devices of role output, so the flip-flop's Q and Q_N
# inverters take them as Y and Y_N do in a logic cell.

@pytest.fixture(scope="module")
def flop_placements():
    return placement.candidates(catalogue.get("dff_1").topology())


def test_flop_rows_end_in_its_output_inverters(flop_placements):
    for chosen in flop_placements:
        for row in (chosen.nmos, chosen.pmos):
            tokens = row.split()
            assert tokens[:2] == ["Q_N", "S"] and tokens[-2:] == ["S_N", "Q"], row


def test_flop_placement_fits_its_goal(flop_placements):
    goal = catalogue.get("dff_1").budget_sites
    assert goal == 56
    assert all(chosen.columns + 1 <= goal for chosen in flop_placements)


def test_flop_slave_loads_pair_with_the_output_inverters(flop_placements):
    pmos = flop_placements[0].pmos.split()
    assert pmos[:5] == ["Q_N", "S", "VDD", "S", "S_N"]
    assert pmos[-5:] == ["S", "S_N", "VDD", "S_N", "Q"]


def inverter_cell(*outputs):
    """One inverter of role output per (port, gate) pair, fed by a pull-up on the gate net."""
    devices, ports = [], ["A"]
    for port, gate in outputs:
        devices += [device(f"mn{port}", NFET, port, gate, "VSS", "output"),
                    device(f"mp{port}", PFET, port, gate, "VDD", "output")]
        if port not in ports:
            ports.append(port)
    for gate in sorted({gate for _, gate in outputs}):
        devices += [device(f"mn{gate}", NFET, gate, "A", "VSS"), device(f"mp{gate}", PFET, gate, "A", "VDD")]
    return cell(ports + ["VDD", "VSS"], *devices)


def test_single_output_takes_the_left_end():
    chosen = first(inverter_cell(("Z", "W")))
    assert chosen.nmos.split()[:2] == ["Z", "W"] and chosen.pmos.split()[:2] == ["Z", "W"]


def test_output_inverter_on_an_internal_net_is_refused():
    topology = inverter_cell(("Z", "W"))
    topology.ports.remove("Z")
    with pytest.raises(PlacementError, match="mnZ drives Z, which is not a port"):
        placement.candidates(topology)


def test_output_driven_from_two_gates_is_refused():
    with pytest.raises(PlacementError, match="output Z is driven from gates V and W"):
        placement.candidates(inverter_cell(("Z", "V"), ("Z", "W")))


def test_three_output_inverters_are_refused():
    with pytest.raises(PlacementError, match="3 output inverters"):
        placement.candidates(inverter_cell(("Z", "W"), ("Z_N", "V"), ("ZZ", "U")))


# ----------------------------------------------------------------------------
# Fixed order
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["dbuf_1", "and2_1", "ao21_1", "s2d_1", "d2s_1", "tie_1"])
def test_same_topology_gives_the_same_strings(name):
    entry = catalogue.get(name)
    assert placement.candidates(entry.topology()) == placement.candidates(entry.topology())


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_device_order_does_not_change_the_strings(seed):
    topology = catalogue.get("ao21_1").topology()
    shuffled = dataclasses.replace(topology, devices=list(topology.devices))
    random.Random(seed).shuffle(shuffled.devices)
    assert shuffled.devices != topology.devices
    assert placement.candidates(shuffled) == placement.candidates(topology)


# ----------------------------------------------------------------------------
# PMOS gate pads
# ----------------------------------------------------------------------------

def test_both_dbuf_loads_cannot_take_one_empty_column():
    nmos = "Y_N X VSS A_N X . X_N A VSS X_N Y"
    assert placement.pads(nmos, "Y_N X VDD X_N X . X_N X VDD X_N Y") is None
    assert placement.pads(nmos, "Y_N X VDD X X_N . X X_N VDD X_N Y") == (2, 2)


def test_dbuf_loads_are_paired_with_the_inverters_of_their_gates():
    pmos = first(catalogue.get("dbuf_1").topology()).pmos.split()
    assert pmos[:5] == ["Y_N", "X", "VDD", "X", "X_N"]
    assert pmos[-5:] == ["X", "X_N", "VDD", "X_N", "Y"]


def test_tie_narrowest_aligned_rows_leave_the_pmos_gate_without_a_pad():
    assert placement.pads("Y_N Y VSS", "Y Y_N VDD") is None
    chosen = first(catalogue.get("tie_1").topology())
    assert chosen.columns == 5
    assert placement.pads(chosen.nmos, chosen.pmos) == (0, 0)


def test_chained_strap_reaches_a_pad():
    nmos = "Y_N X VSS A X_N A VSS . . . . . ."
    assert placement.pads(nmos, "Y_N X VDD X X_N X VDD . . . . . .") == (1, 2)
    assert placement.pads(nmos, "Y_N A VDD X X_N X VDD . . . . . .") is None


def test_rows_of_unequal_length_are_refused():
    with pytest.raises(PlacementError, match="columns"):
        placement.pads("Y_N X VSS", "Y_N X VDD . .")


# ----------------------------------------------------------------------------
# Placements that do not route
# ----------------------------------------------------------------------------

def test_unroutable_placement_is_replaced_by_the_next(monkeypatch):
    entry = catalogue.get("and2_1")
    offered = placement.candidates(entry.topology())
    draw = layout._draw

    def refuse_first(entry, topology, nmos, pmos):
        if nmos == offered[0].nmos and pmos == offered[0].pmos:
            raise layout.LayoutError(f"{entry.name}: net X cannot be routed")
        return draw(entry, topology, nmos, pmos)

    monkeypatch.setattr(layout, "_draw", refuse_first)
    built = layout.build(entry)
    assert (built.nmos, built.pmos) == (offered[1].nmos, offered[1].pmos)


def test_no_routable_placement_names_the_cell_and_net(monkeypatch):
    def refuse(self, order):
        raise router.RoutingError("net B_N cannot be routed in 120 net orders under either cost table")

    monkeypatch.setattr(router.Router, "route", refuse)
    entry = catalogue.get("and2_1")
    with pytest.raises(layout.LayoutError) as caught:
        layout.build(entry)
    message = str(caught.value)
    assert message.startswith(f"{entry.name}: none of {placement.PLACEMENTS} placements")
    assert message.count("net B_N cannot be routed") == placement.PLACEMENTS


# ----------------------------------------------------------------------------
# Refused topologies
# ----------------------------------------------------------------------------

def test_net_with_no_device_is_refused():
    with pytest.raises(PlacementError, match="net B has no device"):
        placement.candidates(cell(["A", "B", "Y", "VDD", "VSS"], device("mn", NFET, "Y", "A", "VSS"), PULL_UP))


def test_device_on_one_net_is_refused():
    with pytest.raises(PlacementError, match="mn has drain and source on one net"):
        placement.candidates(cell(["A", "Y", "VDD", "VSS"], device("mn", NFET, "Y", "A", "Y"),
                                  device("mn2", NFET, "Y", "A", "VSS"), PULL_UP))


def test_row_with_no_device_is_refused():
    with pytest.raises(PlacementError, match="devices in both rows"):
        placement.candidates(cell(["A", "Y", "VDD", "VSS"], device("mn", NFET, "Y", "A", "VSS")))


# ----------------------------------------------------------------------------
# Widths
# ----------------------------------------------------------------------------
# Sites of the placer's cells against the first release's hand placements.

HAND_SITES = {"dbuf_1": 12, "and2_1": 16, "ao21_1": 20, "s2d_1": 16, "d2s_1": 10, "tie_1": 6}


@pytest.mark.parametrize("name", sorted(HAND_SITES))
def test_placer_is_no_wider_than_the_hand_placement(name):
    built = layout.build(catalogue.get(name))
    assert round(built.width / 0.48) <= HAND_SITES[name]


# ----------------------------------------------------------------------------
# Widest cell
# ----------------------------------------------------------------------------
# A row of n fingers in one run spans 2n + 1 columns, and the cell is one site
# wider: 27 parallel NMOS fingers need 56 sites, 28 need 58.

def wide_cell(count):
    fingers = [device(f"mn{index}", NFET, "Y", "A", "VSS") for index in range(count)]
    return cell(["A", "Y", "VDD", "VSS"], *fingers, PULL_UP)


def test_cell_of_56_sites_is_placed():
    assert first(wide_cell(27)).columns + 1 == 56


def test_cell_over_56_sites_is_refused():
    with pytest.raises(PlacementError, match="needs at least 58 sites, over the 56"):
        placement.candidates(wide_cell(28))
