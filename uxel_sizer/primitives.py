# ----------------------------------------------------------------------------
# primitives.py    Fingered FET, contact row and tap
# ----------------------------------------------------------------------------
"""Device primitives drawn as rectangles on named layers.

Coordinates are in um and snapped to the 5 nm grid. A Shapes list holds
(layer, (x0, y0, x1, y1), net) entries; net is None for shapes that carry no
signal (wells, implants, poly).
"""

import math
from dataclasses import dataclass, field

from .rules import drawn

LAYERS = {
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "licon":      (66, 44),
    "npc":        (95, 20),
    "li1":        (67, 20),
    "li1.label":  (67, 5),
    "li1.pin":    (67, 16),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1.label": (68, 5),
    "met1.pin":   (68, 16),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "hvi":        (75, 20),
    "hvntm":      (125, 20),
    "boundary":   (81, 4),
}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass
class Shapes:
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1, net=None):
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer!r}")
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if box[0] == box[2] or box[1] == box[3]:
            raise ValueError(f"empty {layer} shape at {box}")
        self.rects.append((layer, box, net))
        return box

    def label(self, layer, x, y, text):
        self.labels.append((layer, snap(x), snap(y), text))

    def on(self, layer):
        return [(box, net) for name, box, net in self.rects if name == layer]


# ----------------------------------------------------------------------------
# Contact row
# ----------------------------------------------------------------------------

def contact_row(shapes, x, rows, net):
    """A column of licons at x with an li1 landing over each and a strip between.

    Each landing reaches li.5 beyond the licon sideways, so the strip stays
    one li1 width wide where it joins the landings.
    """
    size = drawn("licon.1")
    half = size / 2
    reach = half + drawn("li.5")
    for y in rows:
        shapes.add("licon", x - half, y - half, x + half, y + half)
        shapes.add("li1", x - reach, y - half, x + reach, y + half, net)
    if len(rows) > 1:
        shapes.add("li1", x - half, min(rows) - half, x + half, max(rows) + half, net)
    return len(rows)


def contact_rows_in(low, high, candidates):
    """Candidate licon centres that fit a diffusion span with enclosure."""
    half = drawn("licon.1") / 2
    enclosure = drawn("licon.5a")
    return [y for y in candidates
            if y - half >= low + enclosure - 1e-9 and y + half <= high - enclosure + 1e-9]


# ----------------------------------------------------------------------------
# Fingered FET
# ----------------------------------------------------------------------------

def gate_pitch(length):
    """Least distance from a gate column of length L to its diffusion columns.

    The licon of a shared column must keep licon.11 from the gate, and where
    the wider of two fingers stops at that licon's edge its diffusion must
    still reach poly.7 beyond the gate.
    """
    half_licon = drawn("licon.1") / 2
    reach = max(half_licon + drawn("licon.11"), drawn("poly.7") - half_licon)
    return round(math.ceil(round((length / 2 + reach) / GRID, 6)) * GRID, 3)


def fingered_fet(shapes, x_columns, widths, lengths, top, poly_spans):
    """Diffusion and gate poly of fingers in one run, sharing source and drain.

    x_columns holds the run's columns left to right, diffusion and gate in
    turn, so finger k has its gate at x_columns[2k + 1]. Every finger's
    diffusion hangs from the same top edge. Where a finger is wider than its
    neighbour, its diffusion stops at the shared column's licon edge, to keep
    poly.4 from the narrower finger's end cap, and that column takes licons
    only within the narrower finger.
    """
    count = len(widths)
    if (not widths or len(x_columns) != 2 * count + 1 or len(lengths) != count
            or len(poly_spans) != count):
        raise ValueError("a FET needs one width, length and poly span for every finger, "
                         "and a diffusion column on each side")
    half_licon = drawn("licon.1") / 2
    full = half_licon + drawn("licon.5a")
    for index, (width, length) in enumerate(zip(widths, lengths)):
        left, x, right = x_columns[2 * index:2 * index + 3]
        least = gate_pitch(length)
        if min(x - left, right - x) < least - 1e-9:
            raise ValueError(f"finger at x = {x:.3f} with L = {length} needs {least:.3f} um to "
                             f"its diffusion columns, has {min(x - left, right - x):.3f} um")
        narrower_left = index > 0 and widths[index - 1] < width
        narrower_right = index < count - 1 and widths[index + 1] < width
        shapes.add("diff",
                   left - (half_licon if narrower_left else full), top - width,
                   right + (half_licon if narrower_right else full), top)
        shapes.add("poly", x - length / 2, poly_spans[index][0], x + length / 2, poly_spans[index][1])


# ----------------------------------------------------------------------------
# Tap
# ----------------------------------------------------------------------------

def tap(shapes, x0, x1, y_span, licon_x):
    """Tap diffusion under a rail, with licons side by side.

    The rail's li1 covers the licons, so the tap draws none of its own.
    """
    half = drawn("licon.1") / 2
    y_mid = (y_span[0] + y_span[1]) / 2
    shapes.add("tap", x0, y_span[0], x1, y_span[1])
    for x in licon_x:
        shapes.add("licon", x - half, y_mid - half, x + half, y_mid + half)
    return len(licon_x)
