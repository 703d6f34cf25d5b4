# ----------------------------------------------------------------------------
# test_lef.py    Macro class and antenna areas of the LEF
# ----------------------------------------------------------------------------

import dataclasses
import re

import pytest

from conftest import ROOT
from uxel_sizer import antenna, catalogue, layout, lef
from uxel_sizer.primitives import Shapes
from uxel_sizer.template import TEMPLATE


def written(name):
    entry = catalogue.get(name)
    return lef.macro(layout.build(entry), entry.kind)


def figure(text, pin, keyword):
    body = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}\n", text, re.MULTILINE | re.DOTALL)[1]
    return float(re.search(rf"{keyword} ([0-9.]+) ;", body)[1])


def with_rects(built, rects):
    return dataclasses.replace(built, shapes=Shapes(rects, built.shapes.labels))


@pytest.fixture(scope="module")
def dbuf():
    return layout.build(catalogue.get("dbuf_1"))


# ----------------------------------------------------------------------------
# Macro class
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, kind", [("tap_1", "CORE WELLTAP"), ("fill_1", "CORE SPACER"),
                                        ("dbuf_1", "CORE")])
def test_macro_class(name, kind):
    assert f"\n  CLASS {kind} ;\n" in written(name)


# ----------------------------------------------------------------------------
# Antenna areas
# ----------------------------------------------------------------------------

def test_dbuf_figures_by_hand(dbuf):
    text = lef.macro(dbuf, "dcvsl")
    assert figure(text, "A", "ANTENNAGATEAREA") == pytest.approx(0.825 * 0.5, abs=1e-3)  # true tree, one device

    pitch = 0.48                # columns 9 and 10, column_pitch over gate_pitch(0.5) = 0.445
    end = 0.085 + 0.07          # licon.1 / 2 plus drawn licon.5a, beyond end column 10
    span = pitch - 0.5 / 2 + end  # gate edge at column 9 to the diffusion end
    nmos = span * 0.68          # mny, wn_out
    pmos = span * 0.85          # mpy, wp_out
    assert figure(text, "Y", "ANTENNADIFFAREA") == pytest.approx(nmos + pmos, abs=1e-3)


@pytest.mark.parametrize("name", ["dbuf_1", "and2_1"])
def test_gate_area_matches_schematic(name):
    text, entry = written(name), catalogue.get(name)
    for pin in entry.inputs:
        for net in (pin, f"{pin}_N"):
            expected = sum(device.w * device.l for device in entry.topology().devices
                           if device.gate == net)
            assert figure(text, net, "ANTENNAGATEAREA") == pytest.approx(expected, abs=1e-4)


def test_input_without_gate_raises(dbuf):
    low, high = TEMPLATE.pad_licon_y
    rects = [(layer, box, "A_pad" if layer == "li1" and net == "A" and box[1] <= low and box[3] >= high
              else net) for layer, box, net in dbuf.shapes.rects]
    with pytest.raises(ValueError, match="uxel5v__dbuf_1: input A drives no gate"):
        lef.macro(with_rects(dbuf, rects), "dcvsl")


def test_missing_poly_raises(dbuf):
    rects = [rect for rect in dbuf.shapes.rects if rect[0] != "poly"]
    with pytest.raises(ValueError, match="uxel5v__dbuf_1"):
        lef.macro(with_rects(dbuf, rects), "dcvsl")


# ----------------------------------------------------------------------------
# Licon under li1
# ----------------------------------------------------------------------------

OUTER = (1.0, 2.0, 1.5, 2.5)


def moved(box, side, step):
    """The box with one edge moved outwards by step."""
    box = list(box)
    index = ["left", "bottom", "right", "top"].index(side)
    box[index] += -step if index < 2 else step
    return tuple(box)


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_edge_on_the_outer_edge_is_covered(side):
    assert antenna._covers(OUTER, OUTER)
    assert antenna._covers(OUTER, moved(OUTER, side, antenna.EPSILON))
    assert antenna._covers(moved(OUTER, side, 0.001), OUTER)


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_edge_one_nm_outside_is_not_covered(side):
    assert not antenna._covers(OUTER, moved(OUTER, side, 0.001))


# ----------------------------------------------------------------------------
# Flip-flop
# ----------------------------------------------------------------------------
def test_flop_pins_and_antenna_areas():
    text = (ROOT / "lef" / "uxel5v__dff_1.lef").read_text()
    assert "\n  CLASS CORE ;\n" in text
    devices = catalogue.get("dff_1").topology().devices
    for pin in ("D", "D_N", "CLK"):
        assert re.search(rf"^  PIN {pin}\n    DIRECTION INPUT ;", text, re.MULTILINE)
        expected = sum(device.w * device.l for device in devices if device.gate == pin)
        assert figure(text, pin, "ANTENNAGATEAREA") == pytest.approx(expected, abs=1e-4)
    for pin in ("Q", "Q_N"):
        assert re.search(rf"^  PIN {pin}\n    DIRECTION OUTPUT ;", text, re.MULTILINE)
        assert figure(text, pin, "ANTENNADIFFAREA") > 0
