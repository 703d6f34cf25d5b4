# ----------------------------------------------------------------------------
# antenna.py    Gate and diffusion areas of each net
# ----------------------------------------------------------------------------
"""Antenna areas taken from a cell's drawn diff, poly, licon and li1."""

import gdstk

PRECISION = 1e-4
EPSILON = 1e-6


class AntennaError(ValueError):
    pass


def _merged(boxes):
    polygons = [gdstk.rectangle(box[:2], box[2:]) for box in boxes]
    return gdstk.boolean(polygons, [], "or", precision=PRECISION)


def _covers(outer, inner):
    return (outer[0] <= inner[0] + EPSILON and outer[1] <= inner[1] + EPSILON
            and outer[2] >= inner[2] - EPSILON and outer[3] >= inner[3] - EPSILON)


def _centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def _where(polygon):
    x, y = polygon.bounding_box()[0]
    return f"({x:.3f}, {y:.3f})"


def _island_net(name, what, island, licons):
    """Net of the li1 over the licons that an island holds, or None if it holds none."""
    nets = {net for box, net in licons if island.contain(_centre(box))}
    if None in nets:
        raise AntennaError(f"{name}: {what} island at {_where(island)} holds a licon "
                           "under no li1 or under li1 of two nets")
    if len(nets) > 1:
        raise AntennaError(f"{name}: {what} island at {_where(island)} holds licons of nets "
                           + ", ".join(sorted(nets)))
    return nets.pop() if nets else None


def _series_node(island, channels):
    """True if an island lies between two gates, as a stack node does."""
    grown = gdstk.offset(island, 2 * PRECISION, precision=PRECISION)
    touching = [channel for channel in channels
                if gdstk.boolean(grown, channel, "and", precision=PRECISION)]
    return len(touching) >= 2


def areas(layout):
    """Gate area and diffusion area of every net that reaches poly or diff, in um2."""
    shapes = layout.shapes
    li1 = shapes.on("li1")
    licons = []
    for box, _ in shapes.on("licon"):
        nets = {net for cover, net in li1 if _covers(cover, box)}
        licons.append((box, nets.pop() if len(nets) == 1 else None))

    # gates
    diff = _merged(box for box, _ in shapes.on("diff"))
    poly = _merged(box for box, _ in shapes.on("poly"))
    gate_area = {}
    for island in poly:
        channels = gdstk.boolean(island, diff, "and", precision=PRECISION)
        if not channels:
            continue
        net = _island_net(layout.name, "poly", island, licons)
        if net is None:
            raise AntennaError(f"{layout.name}: gate poly at {_where(island)} holds no licon "
                               "under a named li1")
        gate_area[net] = gate_area.get(net, 0.0) + sum(channel.area() for channel in channels)

    # source and drain
    channels = gdstk.boolean(diff, poly, "and", precision=PRECISION)
    diffusion_area = {}
    for island in gdstk.boolean(diff, poly, "not", precision=PRECISION):
        net = _island_net(layout.name, "diffusion", island, licons)
        if net is None:
            # An uncontacted island between two gates is a stack node and reaches no pin.
            if _series_node(island, channels):
                continue
            raise AntennaError(f"{layout.name}: diffusion at {_where(island)} holds no licon "
                               "under a named li1")
        diffusion_area[net] = diffusion_area.get(net, 0.0) + island.area()

    return gate_area, diffusion_area
