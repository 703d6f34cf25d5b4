# ----------------------------------------------------------------------------
# implants.py    Drawn implant check: licon.9 and hvntm.6a
# ----------------------------------------------------------------------------
"""Measures the drawn psdm and hvntm shapes that Magic's DRC does not see.

Magic rebuilds the implants from the diffusion when it reads a GDS, so its
rules never meet the psdm and hvntm that this generator draws. Two rules are
measured here on the drawn rectangles: licon.9 (poly licon to psdm) and
hvntm.6a (hvntm to P+ diffusion or tap).
"""

import math

from .rules import drawn


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def distance(a, b):
    """Euclidean distance between two rectangles; 0 when they touch or overlap."""
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return math.hypot(dx, dy)


def _validate(rects):
    for entry in rects:
        if not isinstance(entry, (tuple, list)) or len(entry) < 2:
            raise ValueError(f"garbled shape {entry!r}")
        layer, box = entry[0], entry[1]
        if len(box) != 4 or not all(isinstance(v, (int, float)) for v in box):
            raise ValueError(f"garbled {layer} rectangle {box!r}")
        if box[0] >= box[2] or box[1] >= box[3]:
            raise ValueError(f"empty {layer} rectangle {box!r}")


def _boxes(rects, layer):
    return [tuple(float(v) for v in entry[1]) for entry in rects if entry[0] == layer]


def check(rects, cell="cell"):
    """Violations of licon.9 and hvntm.6a among (layer, box, ...) entries."""
    if not rects:
        raise ValueError(f"{cell}: no shapes to check")
    _validate(rects)
    licons = _boxes(rects, "licon")
    polys = _boxes(rects, "poly")
    diffs = _boxes(rects, "diff") + _boxes(rects, "tap")
    psdm = _boxes(rects, "psdm")
    hvntm = _boxes(rects, "hvntm")
    faults = []

    poly_licons = [box for box in licons if any(_overlap(box, p) for p in polys)]
    limit = drawn("licon.9")
    for contact in poly_licons:
        for implant in psdm:
            gap = distance(contact, implant)
            if gap + 1e-9 < limit:
                faults.append(f"{cell}: licon.9 poly licon at ({contact[0]:.3f}, {contact[1]:.3f}) "
                              f"is {gap:.3f} um from psdm, under {limit:.3f} um")

    pplus = [box for box in diffs if any(_overlap(box, implant) for implant in psdm)]
    limit = drawn("hvntm.6a")
    for implant in hvntm:
        for box in pplus:
            gap = distance(implant, box)
            if gap + 1e-9 < limit:
                faults.append(f"{cell}: hvntm.6a hvntm is {gap:.3f} um from P+ at "
                              f"({box[0]:.3f}, {box[1]:.3f}), under {limit:.3f} um")
    return faults
