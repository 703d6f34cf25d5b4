# ----------------------------------------------------------------------------
# test_layout.py    Placement, pin access, cell area and long gates
# ----------------------------------------------------------------------------

import dataclasses

import gdstk
import pytest

from conftest import first_release, hand_placement
from uxel_sizer import __main__ as command, catalogue, implants, layout, placement, router
from uxel_sizer.primitives import Shapes, fingered_fet, gate_pitch
from uxel_sizer.rules import drawn
from uxel_sizer.template import TEMPLATE
from uxel_sizer.topology import Tree


def entry_with(name, **changes):
    return dataclasses.replace(catalogue.get(name), **changes)


def written(name, **rows):
    """The cell with the first release's hand placement and sizes, one row replaced if given."""
    return first_release(name, **rows)


# ----------------------------------------------------------------------------
# Bad placements
# ----------------------------------------------------------------------------

BAD_PLACEMENTS = [
    ("pmos", "Y_N X VDD X X_N . X X_N VDD X_N",   "columns"),
    ("nmos", ". Y_N X VSS A_N X X_N A VSS X_N Y", "even"),
    ("nmos", "Y_N X VSS A X . X_N A VSS X_N Y",   "schematic lacks"),
    ("nmos", "Y_N X VSS A_N X . . . . . .",       "not placed"),
]


@pytest.mark.parametrize("row, placement, message", BAD_PLACEMENTS)
def test_bad_placement_is_refused(row, placement, message):
    entry = written("dbuf_1", **{row: placement})
    with pytest.raises(layout.LayoutError, match=message):
        layout.build(entry)


def test_written_placement_needs_both_rows():
    nmos, _ = hand_placement("dbuf_1")
    with pytest.raises(layout.LayoutError, match="needs both rows"):
        layout.build(entry_with("dbuf_1", nmos=nmos))


def test_ao21_with_a1_and_b1_exchanged_is_refused():
    built = layout.build(catalogue.get("ao21_1"))
    tokens = built.nmos.split()
    first, second = tokens.index("A1"), tokens.index("B1")
    tokens[first], tokens[second] = tokens[second], tokens[first]
    entry = entry_with("ao21_1", nmos=" ".join(tokens), pmos=built.pmos)
    with pytest.raises(layout.LayoutError, match=f"{entry.name}: .*schematic lacks"):
        layout.build(entry)


def test_unknown_cell_is_a_clear_error(capsys, tmp_path):
    assert command.main(["build", "--out", str(tmp_path), "nokit_1"]) == 2
    assert "nokit_1" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# ----------------------------------------------------------------------------
# Pin access
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["dbuf_1", "and2_1"])
def test_every_signal_pin_has_two_free_met1_crossings(name):
    built = layout.build(catalogue.get(name))
    routing = built.routed
    for port in built.ports:
        if port in ("VDD", "VSS"):
            continue
        free = [node for node in routing.pin_nodes(port)
                if routing.free_met1(node[1], node[2])]
        assert len(free) >= 2, (port, free)


def test_boxed_in_pin_is_a_clear_error():
    grid = router.Grid(3, TEMPLATE.li1_rows, TEMPLATE.met1_rows)
    pad = (router.LI1, 1, 3)
    walls = [{(router.LI1, column, row)} for column in range(3)
             for row in range(len(TEMPLATE.li1_rows)) if (router.LI1, column, row) != pad]
    terminals = {"A": [{pad}], "X": walls}
    routing = router.Router(grid, terminals).route([])
    with pytest.raises(router.RoutingError, match="pin A"):
        routing.grow_pin("A")


# ----------------------------------------------------------------------------
# Gap column
# ----------------------------------------------------------------------------
# d2s_1 has no room for a dummy gate, so the load PMOS with gate X reaches its
# pad through column 5, empty in both rows. Moving the NMOS break to column 3
# puts mny in column 5 and leaves that gate with nowhere to land.

D2S_NMOS_FILLED = "X A_N VSS . Y X_N VSS A X_N"


def test_d2s_load_gate_lands_in_the_gap_column():
    report = command.contacts_report(layout.build(written("d2s_1")))
    assert any(line.split()[:4] == ["X", "gap", "column", "5"] for line in report.splitlines())


def test_d2s_without_an_empty_column_is_refused():
    entry = written("d2s_1", nmos=D2S_NMOS_FILLED)
    tokens, _ = layout._parse_row(D2S_NMOS_FILLED, len(entry.pmos.split()), "filled nmos")
    assert tokens[5] != "." and entry.pmos.split()[5] == "."
    message = f"{entry.name}: PMOS gate X at column 7 .* no empty column"
    with pytest.raises(layout.LayoutError, match=message):
        layout.build(entry)


# ----------------------------------------------------------------------------
# Cell area
# ----------------------------------------------------------------------------
# Sites times 0.48 um times the 4.07 um row: 12 sites give 23.4432 um2 and
# 16 sites 31.2576 um2, the values signoff measures.

@pytest.mark.parametrize("name, area", [("dbuf_1", 23.4432), ("and2_1", 31.2576),
                                        ("tap_1", 3.9072), ("fill_1", 1.9536)])
def test_area_matches_the_site_count(name, area):
    assert layout.build(catalogue.get(name)).area == pytest.approx(area, abs=1e-4)


def test_unroutable_net_is_a_clear_error():
    grid = router.Grid(1, TEMPLATE.li1_rows, TEMPLATE.met1_rows)
    met1 = [(router.MET1, 0, row) for row in range(len(TEMPLATE.met1_rows))]
    terminals = {"P": [{(router.LI1, 0, 0)}, {(router.LI1, 0, 7)}], "Q": [{(router.LI1, 0, 3)}]}
    with pytest.raises(router.RoutingError, match="net P"):
        router.Router(grid, terminals, blocked=met1).route(["P"])


# ----------------------------------------------------------------------------
# Flip-flop
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def flop():
    return layout.build(catalogue.get("dff_1"))


def test_flop_routes_within_its_goal(flop):
    assert round(flop.width / TEMPLATE.site_width) <= catalogue.get("dff_1").budget_sites
    assert flop.nmos.split()[-1] == "Q" and flop.nmos.split()[0] == "Q_N"


def test_negotiated_routes_keep_the_via_spacing(flop):
    routing = flop.routed
    for (_, column, row), net in routing.vias.items():
        for step in (-1, 1):
            assert routing.owner.get((router.MET1, column, row + step), net) == net
        for (_, other_column, other_row), other in routing.vias.items():
            if other != net:
                assert abs(other_column - column) > 1 or abs(other_row - row) > 1


# The first placement of dff_1 fails in every net order and settles after
# 114 rounds of negotiation with the router's prices.

@pytest.mark.parametrize("rounds, routes", [(113, False), (114, True)])
def test_flop_routes_after_its_rounds_of_negotiation(monkeypatch, rounds, routes):
    entry = catalogue.get("dff_1")
    first = placement.candidates(entry.topology())[0]
    monkeypatch.setattr(router, "MAX_ORDERS", 1)
    monkeypatch.setattr(router, "NEGOTIATIONS", rounds)
    if routes:
        layout._draw(entry, entry.topology(), first.nmos, first.pmos)
    else:
        with pytest.raises(layout.LayoutError, match=f"nor in {rounds} rounds of negotiation"):
            layout._draw(entry, entry.topology(), first.nmos, first.pmos)


# ----------------------------------------------------------------------------
# Long gates
# ----------------------------------------------------------------------------
# The true tree of and2_1 at L = 1.5 um: every channel is drawn at its
# schematic W and L, licons keep licon.11 from each gate, and the diffusion
# reaches poly.7 beyond each gate.

def and2_true_tree_at(length):
    entry = written("and2_1")
    return dataclasses.replace(entry, sizes=dataclasses.replace(entry.sizes, true=Tree(0.42, length)))


def channels(built):
    """(x0, y0, x1, y1) of every poly over diffusion."""
    found = []
    for poly, _ in built.shapes.on("poly"):
        for diff, _ in built.shapes.on("diff"):
            x0, y0 = max(poly[0], diff[0]), max(poly[1], diff[1])
            x1, y1 = min(poly[2], diff[2]), min(poly[3], diff[3])
            if x1 > x0 + 1e-9 and y1 > y0 + 1e-9:
                found.append((x0, y0, x1, y1))
    return sorted(set(found))


@pytest.fixture(scope="module")
def long_and2():
    entry = and2_true_tree_at(1.5)
    return entry, layout.build(entry)


def test_long_tree_channels_match_the_schematic(long_and2):
    entry, built = long_and2
    drawn_sizes = sorted((round(c[3] - c[1], 3), round(c[2] - c[0], 3)) for c in channels(built))
    schematic = sorted((device.w, device.l) for device in entry.topology().devices)
    assert drawn_sizes == schematic
    assert (0.84, 1.5) in drawn_sizes


def test_long_tree_keeps_licons_off_the_gates(long_and2):
    _, built = long_and2
    least = drawn("licon.11")
    for x0, y0, x1, y1 in channels(built):
        for box, _ in built.shapes.on("licon"):
            if box[3] <= y0 or box[1] >= y1:
                continue
            gap = max(box[0] - x1, x0 - box[2])
            assert gap >= least - 1e-9, ((x0, y0, x1, y1), box)


def test_long_tree_diffusion_reaches_past_each_gate(long_and2):
    _, built = long_and2
    reach = drawn("poly.7")
    diffusion = [gdstk.rectangle(box[:2], box[2:]) for box, _ in built.shapes.on("diff")]
    for x0, y0, x1, y1 in channels(built):
        wanted = gdstk.rectangle((x0 - reach, y0), (x1 + reach, y1))
        assert not gdstk.boolean(wanted, diffusion, "not", precision=1e-4), (x0, y0, x1, y1)


def test_long_tree_passes_the_implant_check(long_and2):
    entry, built = long_and2
    assert implants.check(built.shapes.rects, entry.name) == []


def test_long_tree_widens_only_its_own_columns(long_and2):
    entry, built = long_and2
    gaps = [round(b - a, 3) for a, b in zip(built.columns, built.columns[1:])]
    long_pitch = gate_pitch(1.5)
    assert long_pitch == pytest.approx(0.945)
    assert sorted(set(gaps)) == [TEMPLATE.column_pitch, long_pitch]
    assert gaps.count(long_pitch) == 4
    assert built.area > layout.build(written("and2_1")).area


@pytest.mark.parametrize("short", [0.005, 0.0])
def test_pitch_too_small_for_the_gate_is_refused(short):
    least = gate_pitch(1.5)
    columns = [0.0, least, 2 * least - short]
    shapes = Shapes()
    if short:
        with pytest.raises(ValueError, match="needs"):
            fingered_fet(shapes, columns, [0.84], [1.5], 1.45, [(0.4, 1.6)])
    else:
        fingered_fet(shapes, columns, [0.84], [1.5], 1.45, [(0.4, 1.6)])
        assert len(shapes.on("poly")) == 1
