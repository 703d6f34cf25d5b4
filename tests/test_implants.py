# ----------------------------------------------------------------------------
# test_implants.py    Drawn psdm and hvntm spacing check
# ----------------------------------------------------------------------------

import math

import pytest

from uxel_sizer import catalogue, implants, layout, rules

LICON_TO_PSDM = 0.14
HVNTM_TO_PPLUS = 0.215


def poly_licon(gap):
    """A poly licon with psdm gap um to its right."""
    return [
        ("poly",  (0.0, 0.0, 0.5, 0.5)),
        ("licon", (0.165, 0.165, 0.335, 0.335)),
        ("psdm",  (round(0.335 + gap, 3), 0.0, 1.5, 0.5)),
    ]


def ptap(gap):
    """An hvntm strip with a P+ tap gap um above it."""
    bottom = round(1.0 + gap, 3)
    return [
        ("hvntm", (0.0, 0.0, 2.0, 1.0)),
        ("tap",   (0.0, bottom, 2.0, bottom + 0.34)),
        ("psdm",  (-0.1, bottom - 0.1, 2.1, bottom + 0.44)),
    ]


FILLER = [
    ("met1", (5.0, 5.0, 6.0, 6.0)),
    ("diff", (5.0, 8.0, 6.0, 9.0)),
    ("nsdm", (4.8, 7.8, 6.2, 9.2)),
]


# ----------------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("entry", catalogue.CELLS, ids=lambda entry: entry.short)
def test_built_cell_is_clean(entry):
    built = layout.build(entry)
    assert implants.check(built.shapes.rects, entry.name) == []


# ----------------------------------------------------------------------------
# licon.9
# ----------------------------------------------------------------------------

def test_limits_match_the_rule_table():
    assert rules.drawn("licon.9") == LICON_TO_PSDM
    assert rules.drawn("hvntm.6a") == HVNTM_TO_PPLUS


def test_poly_licon_near_psdm_is_reported():
    faults = implants.check(poly_licon(LICON_TO_PSDM - 0.005))
    assert len(faults) == 1 and "licon.9" in faults[0]


def test_poly_licon_at_the_limit_passes():
    assert implants.check(poly_licon(LICON_TO_PSDM)) == []


def test_diffusion_licon_near_psdm_is_not_a_poly_licon():
    rects = [("diff", box) if layer == "poly" else (layer, box)
             for layer, box in poly_licon(LICON_TO_PSDM - 0.005)]
    assert implants.check(rects) == []


# ----------------------------------------------------------------------------
# hvntm.6a
# ----------------------------------------------------------------------------

def test_hvntm_near_pplus_tap_is_reported():
    faults = implants.check(ptap(HVNTM_TO_PPLUS - 0.005))
    assert len(faults) == 1 and "hvntm.6a" in faults[0]


def test_hvntm_at_the_limit_passes():
    assert implants.check(ptap(HVNTM_TO_PPLUS)) == []


def test_hvntm_near_nplus_diffusion_passes():
    bottom = round(1.0 + HVNTM_TO_PPLUS - 0.005, 3)
    rects = [
        ("hvntm", (0.0, 0.0, 2.0, 1.0)),
        ("diff",  (0.0, bottom, 2.0, bottom + 0.42)),
        ("psdm",  (0.0, 4.0, 2.0, 5.0)),
    ]
    assert implants.check(rects) == []


# ----------------------------------------------------------------------------
# Order of the shapes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pair", [poly_licon(0.1), ptap(0.1)], ids=["licon.9", "hvntm.6a"])
def test_result_does_not_depend_on_order(pair):
    first = implants.check(pair + FILLER)
    last = implants.check(FILLER + pair[::-1])
    assert first and first == last


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def test_empty_list_raises():
    with pytest.raises(ValueError):
        implants.check([])


def test_three_number_rectangle_raises():
    with pytest.raises(ValueError):
        implants.check(poly_licon(0.2) + [("licon", (0.0, 0.0, 0.17))])


def test_zero_area_rectangle_raises():
    with pytest.raises(ValueError):
        implants.check(poly_licon(0.2) + [("psdm", (1.0, 1.0, 1.0, 2.0))])


# ----------------------------------------------------------------------------
# Distance
# ----------------------------------------------------------------------------

def test_overlapping_boxes_are_zero_apart():
    assert implants.distance((0, 0, 2, 2), (1, 1, 3, 3)) == 0


def test_touching_boxes_are_zero_apart():
    assert implants.distance((0, 0, 1, 1), (1, 0, 2, 1)) == 0


def test_diagonal_boxes_are_euclidean():
    assert math.isclose(implants.distance((0, 0, 1, 1), (4, 5, 6, 6)), 5.0)
    assert math.isclose(implants.distance((4, 5, 6, 6), (0, 0, 1, 1)), 5.0)


def test_side_by_side_boxes_use_one_axis():
    assert math.isclose(implants.distance((0, 0, 1, 1), (1.5, -3, 2, 3)), 0.5)


# ----------------------------------------------------------------------------
# Shapes that only touch
# ----------------------------------------------------------------------------

LICON = (0.0, 0.0, 0.17, 0.17)
NEAR_PSDM = ("psdm", (0.2, 0.2, 1.0, 1.0))


@pytest.mark.parametrize("poly", [
    (0.17, 0.0, 0.67, 0.17),
    (-0.5, 0.0, 0.0, 0.17),
    (0.0, 0.17, 0.17, 0.67),
    (0.0, -0.5, 0.17, 0.0),
], ids=["right", "left", "above", "below"])
def test_licon_that_only_touches_poly_is_not_a_poly_licon(poly):
    rects = [("poly", poly), ("licon", LICON), NEAR_PSDM]
    assert implants.check(rects) == []

    grown = (poly[0] - 0.005, poly[1] - 0.005, poly[2] + 0.005, poly[3] + 0.005)
    faults = implants.check([("poly", grown), ("licon", LICON), NEAR_PSDM])
    assert len(faults) == 1 and "licon.9" in faults[0]


def test_tap_that_only_touches_psdm_is_not_pplus():
    bottom = round(1.0 + HVNTM_TO_PPLUS - 0.005, 3)
    rects = [
        ("hvntm", (0.0, 0.0, 2.0, 1.0)),
        ("tap",   (0.0, bottom, 2.0, bottom + 0.34)),
        ("psdm",  (0.0, bottom + 0.34, 2.0, bottom + 1.0)),
    ]
    assert implants.check(rects) == []


@pytest.mark.parametrize("entry", ["psdm", ("psdm",)], ids=["bare string", "tuple of one"])
def test_garbled_entry_raises(entry):
    with pytest.raises(ValueError, match="garbled shape"):
        implants.check(poly_licon(0.2) + [entry])
