# ----------------------------------------------------------------------------
# test_layout.py    Placement errors, pin access and cell area
# ----------------------------------------------------------------------------

import dataclasses

import pytest

from uxel_sizer import __main__ as command, catalogue, layout, router
from uxel_sizer.template import TEMPLATE


def entry_with(name, **changes):
    return dataclasses.replace(catalogue.get(name), **changes)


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
    entry = entry_with("dbuf_1", **{row: placement})
    with pytest.raises(layout.LayoutError, match=message):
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
