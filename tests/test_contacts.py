# ----------------------------------------------------------------------------
# test_contacts.py    Diffusion contact rows and single-contact report
# ----------------------------------------------------------------------------

import dataclasses

import pytest

from conftest import first_release
from uxel_sizer import catalogue, layout
from uxel_sizer.__main__ import contacts_report
from uxel_sizer.primitives import Shapes, contact_rows_in, fingered_fet
from uxel_sizer.template import TEMPLATE
from uxel_sizer.topology import Tree

ROWS = (0.925, 1.295)


def written(name):
    """The cell with the first release's hand placement and sizes, which these tests measure."""
    return first_release(name)


def with_tree_width(name, wn):
    entry = written(name)
    sizes = dataclasses.replace(entry.sizes, true=Tree(wn), complement=Tree(wn))
    return dataclasses.replace(entry, sizes=sizes)


def mirrored(entry):
    def flip(text):
        return " ".join(reversed(text.split()))

    return dataclasses.replace(entry, nmos=flip(entry.nmos), pmos=flip(entry.pmos))


def places(built):
    return {place: (net, reason) for net, place, reason in built.single_contacts}


@pytest.fixture(scope="module")
def and2():
    return layout.build(written("and2_1"))


@pytest.fixture(scope="module")
def and2_mirrored():
    return layout.build(mirrored(written("and2_1")))


# ----------------------------------------------------------------------------
# Contact rows in a span
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("candidates", [ROWS, ROWS[::-1]])
def test_span_just_wide_enough_takes_two(candidates):
    assert set(contact_rows_in(0.77, 1.45, candidates)) == {0.925, 1.295}


@pytest.mark.parametrize("candidates", [ROWS, ROWS[::-1]])
def test_span_raised_5nm_takes_one(candidates):
    assert set(contact_rows_in(0.775, 1.45, candidates)) == {1.295}


@pytest.mark.parametrize("candidates", [ROWS, ROWS[::-1]])
def test_span_lowered_5nm_takes_one(candidates):
    assert set(contact_rows_in(0.77, 1.445, candidates)) == {0.925}


# ----------------------------------------------------------------------------
# Single-contact report
# ----------------------------------------------------------------------------

def test_and2_lists_column_between_narrow_devices(and2):
    assert places(and2)["nmos column 4"][0] == "X"


def test_and2_lists_every_gate_pad(and2):
    entry = written("and2_1")
    gate_columns = set()
    for text in (entry.nmos, entry.pmos):
        tokens = text.split()
        gate_columns |= {column for column in range(1, len(tokens), 2) if tokens[column] != "."}
    listed = {int(place.split()[-1]) for place in places(and2) if place.startswith("gate")}
    assert listed == gate_columns


def test_dbuf_tree_at_068_takes_two_licons():
    built = layout.build(with_tree_width("dbuf_1", 0.68))
    assert not [place for place in places(built) if place.startswith("nmos")]


def test_dbuf_tree_at_0675_takes_one_licon():
    built = layout.build(with_tree_width("dbuf_1", 0.675))
    nmos = {place for place in places(built) if place.startswith("nmos")}
    assert nmos == {"nmos column 2", "nmos column 4", "nmos column 6", "nmos column 8"}


def test_dbuf_reason_gives_the_drawn_width():
    built = layout.build(with_tree_width("dbuf_1", 0.675))
    reasons = [reason for place, (_, reason) in places(built).items() if place.startswith("nmos")]
    assert reasons and all("0.675 um" in reason for reason in reasons)


def test_report_names_every_listed_node(and2):
    lines = contacts_report(and2).splitlines()
    assert lines[0].startswith("#") and and2.name in lines[0]
    for net, place, _ in and2.single_contacts:
        assert any(line.split()[0] == net and place in line for line in lines), (net, place)


def test_report_of_a_cell_without_single_contacts():
    built = layout.build(catalogue.get("tap_1"))
    assert built.single_contacts == []
    assert "every node holds two or more licons" in contacts_report(built)


# ----------------------------------------------------------------------------
# Shared column between unequal fingers
# ----------------------------------------------------------------------------

def nmos_licons_at(built, column):
    x = TEMPLATE.column_x(column)
    low, high = TEMPLATE.nmos_band
    return [box for box, _ in built.shapes.on("licon")
            if abs((box[0] + box[2]) / 2 - x) < 1e-6 and low <= box[1] and box[3] <= high]


def test_narrow_left_of_wide_limits_the_column(and2):
    net, reason = places(and2)["nmos column 6"]
    assert net == "VSS" and "0.420 um" in reason
    assert len(nmos_licons_at(and2, 6)) == 1


def test_wide_left_of_narrow_limits_the_column(and2_mirrored):
    net, reason = places(and2_mirrored)["nmos column 8"]
    assert net == "VSS" and "0.420 um" in reason
    assert len(nmos_licons_at(and2_mirrored, 8)) == 1


def test_mirrored_placement_lists_the_same_nodes(and2, and2_mirrored):
    last = len(written("and2_1").nmos.split()) - 1
    flipped = set()
    for net, place, _ in and2.single_contacts:
        words = place.split()
        flipped.add((net, " ".join(words[:-1] + [str(last - int(words[-1]))])))
    assert {(net, place) for net, place, _ in and2_mirrored.single_contacts} == flipped


@pytest.mark.parametrize("widths", [(0.84, 0.42), (0.42, 0.84)])
def test_wider_finger_stops_at_the_shared_licon(widths):
    columns = [TEMPLATE.column_x(column) for column in range(5)]
    shared = TEMPLATE.column_x(2)
    shapes = Shapes()
    fingered_fet(shapes, columns, list(widths), [0.5, 0.5], 1.45, [(0.5, 2.0), (0.5, 2.0)])
    diffs = [box for box, _ in shapes.on("diff")]
    wide = diffs[widths.index(0.84)]
    narrow = diffs[widths.index(0.42)]
    assert round(wide[3] - wide[1], 3) == 0.84 and round(narrow[3] - narrow[1], 3) == 0.42

    # wide edge on the licon edge, narrow edge a full enclosure past it
    wide_edge = wide[2] if widths[0] == 0.84 else wide[0]
    narrow_edge = narrow[0] if widths[0] == 0.84 else narrow[2]
    assert abs(abs(wide_edge - shared) - 0.085) < 1e-6
    assert abs(abs(narrow_edge - shared) - 0.155) < 1e-6
