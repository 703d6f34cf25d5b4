# ----------------------------------------------------------------------------
# layout.py    Cell layout assembly and GDS output
# ----------------------------------------------------------------------------
"""Places devices in one NMOS and one PMOS row, routes the cell and writes GDS."""

import datetime
import math
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import implants, lef, placement, primitives, router as grid_router, schematic
from .primitives import LAYERS, Shapes, contact_row, contact_rows_in, fingered_fet, gate_pitch
from .rules import LI1_MIN_AREA, MET1_MIN_AREA, drawn
from .template import TEMPLATE
from .topology import NFET, PFET


PAD_REASON = "pad holds one licon; two need a 0.76 um li1 landing across the pad row"


class LayoutError(RuntimeError):
    pass


@dataclass
class CellLayout:
    name: str
    width: float
    shapes: Shapes
    ports: list
    single_contacts: list = field(default_factory=list)
    routed: object = None
    columns: list = field(default_factory=list)   # x of each device column
    nmos: str = ""
    pmos: str = ""

    @property
    def height(self):
        return TEMPLATE.row_height

    @property
    def area(self):
        return round(self.width * self.height, 4)


# ----------------------------------------------------------------------------
# Row template: wells, implants, rails
# ----------------------------------------------------------------------------

def _template_layers(shapes, width, t=TEMPLATE):
    shapes.add("nwell", -t.well_overhang, t.nwell_y[0], width + t.well_overhang, t.nwell_y[1])
    shapes.add("hvi", -t.hvi_overhang, t.hvi_y[0], width + t.hvi_overhang, t.hvi_y[1])
    shapes.add("nsdm", 0, t.nsdm_nmos[0], width, t.nsdm_nmos[1])
    shapes.add("hvntm", 0, t.hvntm_y[0], width, t.hvntm_y[1])
    shapes.add("psdm", 0, t.psdm_pmos[0], width, t.psdm_pmos[1])
    shapes.add("boundary", 0, 0, width, t.row_height)


def _tap_strips(shapes, width, overhang, t=TEMPLATE):
    shapes.add("psdm", -overhang, t.psdm_tap[0], width + overhang, t.psdm_tap[1])
    shapes.add("nsdm", -overhang, t.nsdm_tap[0], width + overhang, t.nsdm_tap[1])


def _rails(shapes, width, t=TEMPLATE):
    half = drawn("ct.1") / 2
    for net, met1, li1 in (("VSS", t.vss_met1, t.vss_li1), ("VDD", t.vdd_met1, t.vdd_li1)):
        y_mid = (met1[0] + met1[1]) / 2
        shapes.add("met1", 0, met1[0], width, met1[1], net)
        shapes.add("li1", 0, li1[0], width, li1[1], net)
        sites = round(width / t.site_width)
        for site in range(sites):
            x = t.site_width * (site + 0.5)
            shapes.add("mcon", x - half, y_mid - half, x + half, y_mid + half)
        shapes.add("met1.pin", 0, met1[0], width, met1[1], net)
        shapes.label("met1.label", width / 2, y_mid, net)


# ----------------------------------------------------------------------------
# Tap and fill
# ----------------------------------------------------------------------------

def tap_cell(name, sites):
    """Two-site tap: a P+ tap under VSS and an N+ tap under VDD, full width.

    The taps run the full cell width, so two taps side by side merge, and
    their implant strips reach beyond the side edges to enclose the tap
    at the end of a row.
    """
    t = TEMPLATE
    width = round(sites * t.site_width, 3)
    shapes = Shapes()
    _template_layers(shapes, width)
    _tap_strips(shapes, width, t.tap_implant_overhang)
    _rails(shapes, width)
    half = drawn("licon.1") / 2
    pitch = drawn("licon.1") + drawn("licon.2")
    centre = width / 2
    licon_x = [centre - pitch / 2, centre + pitch / 2]
    if licon_x[0] - half < drawn("licon.7") - 1e-9:
        raise LayoutError(f"{name}: taps are too narrow for two licons")
    primitives.tap(shapes, 0, width, t.ptap_y, licon_x)
    primitives.tap(shapes, 0, width, t.ntap_y, licon_x)
    return CellLayout(name, width, shapes, ["VDD", "VSS"])


def fill_cell(name, sites):
    t = TEMPLATE
    width = round(sites * t.site_width, 3)
    shapes = Shapes()
    _template_layers(shapes, width)
    _tap_strips(shapes, width, 0)
    _rails(shapes, width)
    return CellLayout(name, width, shapes, ["VDD", "VSS"])


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

@dataclass
class Finger:
    row: str          # n or p
    column: int
    gate: str
    left: str
    right: str
    device: object = None


def _parse_row(text, columns, label):
    tokens = text.split()
    if len(tokens) != columns:
        raise LayoutError(f"{label} placement has {len(tokens)} columns, expected {columns}")
    runs, start = [], None
    for index, token in enumerate(tokens + ["."]):
        if token != "." and start is None:
            start = index
        elif token == "." and start is not None:
            runs.append((start, index - 1))
            start = None
    for first, last in runs:
        if first % 2 or (last - first) % 2:
            raise LayoutError(f"{label} run at columns {first}..{last} must start on an even "
                              "column and end on a diffusion")
    return tokens, runs


def _match(fingers, devices, cell):
    free = list(devices)
    for finger in fingers:
        model = NFET if finger.row == "n" else PFET
        for device in free:
            if (device.model == model and device.gate == finger.gate
                    and {device.drain, device.source} == {finger.left, finger.right}):
                finger.device = device
                free.remove(device)
                break
        else:
            raise LayoutError(f"{cell}: placement has a {finger.row}-device with gate {finger.gate} "
                              f"between {finger.left} and {finger.right} that the schematic lacks")
    if free:
        names = ", ".join(device.name for device in free)
        raise LayoutError(f"{cell}: devices {names} are not placed")


def column_positions(fingers, count, t=TEMPLATE):
    """x of every device column, the first one site in.

    Columns sit one template pitch apart, and further on either side of a gate
    whose length needs more (gate_pitch).
    """
    gaps = [t.column_pitch] * (count - 1)
    for finger in fingers:
        least = gate_pitch(finger.device.l)
        for gap in (finger.column - 1, finger.column):
            if 0 <= gap < len(gaps):
                gaps[gap] = max(gaps[gap], least)
    xs = [t.column_pitch]
    for gap in gaps:
        xs.append(round(xs[-1] + gap, 3))
    return xs


# ----------------------------------------------------------------------------
# Logic cell
# ----------------------------------------------------------------------------

def logic_cell(entry):
    """The cell drawn from its written placement, or from the placer's first that routes."""
    topology = entry.topology()
    if entry.nmos or entry.pmos:
        if not (entry.nmos and entry.pmos):
            raise LayoutError(f"{entry.name}: a written placement needs both rows")
        return _draw(entry, topology, entry.nmos, entry.pmos)
    try:
        offered = placement.candidates(topology)
    except placement.PlacementError as error:
        raise LayoutError(str(error)) from None
    failures = []
    for number, choice in enumerate(offered, start=1):
        try:
            return _draw(entry, topology, choice.nmos, choice.pmos)
        except LayoutError as error:
            failures.append(f"placement {number}: {error}")
    raise LayoutError(f"{entry.name}: none of {len(offered)} placements can be drawn\n  "
                      + "\n  ".join(failures))


def _draw(entry, topology, nmos, pmos):
    t = TEMPLATE
    columns = len(nmos.split())

    rows = {}
    for row, text in (("n", nmos), ("p", pmos)):
        rows[row] = _parse_row(text, columns, f"{entry.name} {row}mos")

    fingers = []
    for row, (tokens, runs) in rows.items():
        for first, last in runs:
            for column in range(first + 1, last, 2):
                fingers.append(Finger(row, column, tokens[column], tokens[column - 1], tokens[column + 1]))
    _match(fingers, topology.devices, entry.name)
    xs = column_positions(fingers, columns, t)
    sites = math.ceil(round((xs[-1] + t.column_pitch) / t.site_width, 6))
    width = round(sites * t.site_width, 3)

    shapes = Shapes()
    _template_layers(shapes, width)
    _tap_strips(shapes, width, 0)
    _rails(shapes, width)

    # terminal count of every net, to find diffusion columns that need licons
    uses = {}
    for row, (tokens, runs) in rows.items():
        for first, last in runs:
            for column in range(first, last + 1, 2):
                uses.setdefault(tokens[column], []).append((row, column))
    for finger in fingers:
        uses.setdefault(finger.gate, []).append(("gate", finger.column))

    gates = {(finger.row, finger.column): finger for finger in fingers}
    terminals = {}
    single = []

    # device rows
    for row, (tokens, runs) in rows.items():
        top = t.nmos_band[1] if row == "n" else t.pmos_band[1]
        candidates = t.nmos_contact_rows if row == "n" else t.pmos_contact_rows
        for first, last in runs:
            run = [gates[(row, column)] for column in range(first + 1, last, 2)]
            widths = [finger.device.w for finger in run]
            band = (t.nmos_band if row == "n" else t.pmos_band)
            for finger in run:
                if finger.device.w > band[1] - band[0] + 1e-9:
                    raise LayoutError(f"{entry.name}: {finger.device.name} W={finger.device.w} "
                                      "exceeds the device band")
            spans = [_gate_span(row, finger, gates, t) for finger in run]
            fingered_fet(shapes, xs[first:last + 1], widths, [f.device.l for f in run], top, spans)

            for column in range(first, last + 1, 2):
                net = tokens[column]
                if len(uses[net]) < 2 and net not in topology.ports:
                    continue
                neighbour_widths = [gates[(row, c)].device.w for c in (column - 1, column + 1)
                                    if (row, c) in gates]
                low = top - min(neighbour_widths)
                ys = contact_rows_in(low, top, candidates)
                if not ys:
                    raise LayoutError(f"{entry.name}: {net} at {row} column {column} has no room "
                                      "for a licon")
                contact_row(shapes, xs[column], ys, net)
                if len(ys) < 2:
                    single.append((net, f"{row}mos column {column}",
                                   f"diffusion {min(neighbour_widths):.3f} um holds one licon"))
                rindex = [t.li1_rows.index(y) for y in ys]
                terminals.setdefault(net, []).append({(grid_router.LI1, column, r) for r in rindex})

    # gates, pads and straps
    pad_row = t.li1_rows.index(round((t.pad_licon_y[0] + t.pad_licon_y[1]) / 2, 3))
    strapped = []
    for column in sorted({finger.column for finger in fingers}):
        nfinger, pfinger = gates.get(("n", column)), gates.get(("p", column))
        shared = nfinger and pfinger and nfinger.gate == pfinger.gate
        if shared or nfinger:
            pad_net = nfinger.gate
        else:
            pad_net = pfinger.gate
        _pad(shapes, xs[column], pad_net, t)
        terminals.setdefault(pad_net, []).append({(grid_router.LI1, column, pad_row)})
        single.append((pad_net, f"gate column {column}", PAD_REASON))
        if pfinger and not shared and nfinger:
            strapped.append(pfinger)

    for finger in strapped:
        partner = _strap_partner(finger, gates, rows)
        if partner is not None:
            far = (xs[partner.column], partner.device.l)
        else:
            column = _gap_column(finger, gates, rows, xs, entry.name)
            far = (xs[column], drawn("poly.1a"))
            _gap_pad(shapes, xs[column], finger.gate, t)
            terminals.setdefault(finger.gate, []).append({(grid_router.LI1, column, pad_row)})
            single.append((finger.gate, f"gap column {column}", PAD_REASON))
        ends = sorted([(xs[finger.column], finger.device.l), far])
        shapes.add("poly", ends[0][0] - ends[0][1] / 2, t.pmos_strap_y[0],
                   ends[1][0] + ends[1][1] / 2, t.pmos_strap_y[1])

    # routing
    grid = grid_router.Grid(columns, t.li1_rows, t.met1_rows)
    for rail in ("VSS", "VDD"):
        if rail in terminals:
            terminals[rail].append({(rail,)})
    routable = [net for net, groups in terminals.items() if len(groups) > 1]
    order = sorted(routable, key=lambda net: (net not in ("VSS", "VDD"), -len(terminals[net]), net))
    reserved = _pin_access(topology.ports, terminals, pad_row, grid)
    try:
        routing = grid_router.Router(grid, terminals, reserved=reserved).route(order)
        for port in topology.ports:
            if port not in ("VDD", "VSS"):
                routing.grow_pin(port)
    except grid_router.RoutingError as error:
        raise LayoutError(f"{entry.name}: {error}") from None

    _draw_routing(shapes, routing, grid, xs, t)
    _label_ports(shapes, routing, topology.ports, xs)
    layout = CellLayout(entry.name, width, shapes, topology.ports, single, routing, xs, nmos, pmos)
    _check_areas(layout)
    return layout


def _pin_access(ports, terminals, pad_row, grid):
    """Two li1 nodes and the met1 over them, kept free for each signal pin.

    An input pin reaches down from its gate pad over the NMOS gate; an output
    pin uses two of its own contact nodes.
    """
    reserved = {}
    via_rows = sorted(grid.via_pairs)
    for port in ports:
        if port in ("VDD", "VSS"):
            continue
        nodes = sorted({node for group in terminals[port] for node in group})
        contacts = [node for node in nodes if node[2] in grid.via_pairs]
        if len(contacts) >= 2:
            chosen = contacts[:2]
        else:
            pads = [node for node in nodes if node[2] == pad_row]
            column = pads[0][1]
            below = [r for r in via_rows if grid.li1_rows[r] < grid.li1_rows[pad_row]]
            chosen = [(grid_router.LI1, column, r) for r in below[-2:]]
        for node in chosen:
            reserved[node] = port
            reserved[(grid_router.MET1, node[1], grid.via_pairs[node[2]])] = port
    return reserved


def _gate_span(row, finger, gates, t):
    """Bottom and top of a finger's gate poly."""
    endcap = drawn("poly.8")
    other = gates.get(("p" if row == "n" else "n", finger.column))
    shared = other is not None and other.gate == finger.gate
    pad_top = t.pad_licon_y[1] + drawn("licon.8")
    pad_bottom = t.pad_licon_y[0] - drawn("licon.8")
    if row == "n":
        bottom = t.nmos_band[1] - finger.device.w - endcap
        if shared:
            return bottom, t.pmos_band[1] - other.device.w
        return bottom, pad_top
    top = t.pmos_band[1] + endcap
    if shared:
        return t.pmos_band[1] - finger.device.w, top
    if other is not None:
        return t.pmos_band[1] - finger.device.w - endcap, t.pmos_strap_y[1]
    return pad_bottom, top


def _pad(shapes, x, net, t):
    half = drawn("licon.1") / 2
    y0, y1 = t.pad_licon_y
    contact_row(shapes, x, [(y0 + y1) / 2], net)
    enclosure = drawn("licon.15")
    shapes.add("npc", x - half - enclosure, y0 - enclosure, x + half + enclosure, y1 + enclosure)


def _strap_partner(finger, gates, rows):
    """Neighbouring PMOS gate of the same net on the way to a pad, or None.

    The walk goes along the PMOS run over gates of the finger's net, two
    columns a step, until one has a pad; the strap runs to the first of them,
    which is strapped on in the same direction. The nearer pad wins.
    """
    tokens = rows["p"][0]
    best = None
    for step in (-2, 2):
        column, hops = finger.column, 0
        while True:
            column += step
            hops += 1
            partner = gates.get(("p", column))
            if partner is None or partner.gate != finger.gate:
                break
            if tokens[min(column, column - step) + 1] == ".":
                break
            nfinger = gates.get(("n", column))
            if nfinger is None or nfinger.gate == partner.gate:
                if best is None or hops < best[0]:
                    best = (hops, gates[("p", finger.column + step)])
                break
    return best[1] if best else None


def _gap_column(finger, gates, rows, xs, cell):
    """Empty column beside a PMOS gate, where a poly stub can reach a pad.

    The stub runs down between the ends of two PMOS runs, so it is drawn at
    the least poly width to keep poly.4 from both diffusions.
    """
    reach = drawn("licon.1") / 2 + drawn("licon.5a")
    clearance = drawn("poly.1a") / 2 + drawn("poly.4") + reach
    for step in (-2, 2):
        column = finger.column + step
        if not 0 <= column < len(xs):
            continue
        if rows["n"][0][column] != "." or rows["p"][0][column] != ".":
            continue
        if any(key in gates for key in (("n", column), ("p", column))):
            continue
        neighbours = [c for c in (column - 1, column + 1) if rows["p"][0][c] != "."]
        if all(abs(xs[c] - xs[column]) >= clearance - 1e-9 for c in neighbours):
            return column
    raise LayoutError(f"{cell}: PMOS gate {finger.gate} at column {finger.column} has no pad, "
                      "no neighbouring gate of its net to strap to and no empty column beside it")


def _gap_pad(shapes, x, net, t):
    """Pad in an empty column, fed by a stub from the PMOS strap."""
    stub = drawn("poly.1a") / 2
    half = drawn("licon.1") / 2 + drawn("licon.8a")
    low = t.pad_licon_y[0] - drawn("licon.8")
    high = t.pad_licon_y[1] + drawn("licon.8")
    shapes.add("poly", x - half, low, x + half, high)
    shapes.add("poly", x - stub, high, x + stub, t.pmos_strap_y[1])
    _pad(shapes, x, net, t)


# ----------------------------------------------------------------------------
# Routing to shapes
# ----------------------------------------------------------------------------

def _node_xy(node, grid, xs):
    layer, column, row = node
    y = grid.li1_rows[row] if layer == grid_router.LI1 else grid.met1_rows[row]
    return xs[column], y


def _draw_routing(shapes, routing, grid, xs, t):
    half = drawn("licon.1") / 2
    wire = drawn("m1.1") / 2
    for node, net in sorted(routing.owner.items()):
        x, y = _node_xy(node, grid, xs)
        if node[0] == grid_router.LI1:
            shapes.add("li1", x - half, y - half, x + half, y + half, net)
        elif node in routing.vias:
            side = half + drawn("m1.5")
            end = half + drawn("m1.4")
            shapes.add("met1", x - side, y - end, x + side, y + end, net)
            shapes.add("mcon", x - half, y - half, x + half, y + half)
        else:
            shapes.add("met1", x - wire, y - wire, x + wire, y + wire, net)
    for (a, b), net in sorted(routing.edges.items()):
        rails = [node for node in (a, b) if node[0] in (grid_router.VSS_RAIL, grid_router.VDD_RAIL)]
        if rails:
            inner = a if a[0] == grid_router.LI1 else b
            x, y = _node_xy(inner, grid, xs)
            rail_y = t.vss_li1[1] if rails[0][0] == "VSS" else t.vdd_li1[0]
            shapes.add("li1", x - half, min(y, rail_y), x + half, max(y, rail_y), net)
            continue
        if a[0] != b[0]:
            continue
        xa, ya = _node_xy(a, grid, xs)
        xb, yb = _node_xy(b, grid, xs)
        w = half if a[0] == grid_router.LI1 else wire
        shapes.add(a[0], min(xa, xb) - w, min(ya, yb) - w, max(xa, xb) + w, max(ya, yb) + w, net)


def _label_ports(shapes, routing, ports, xs):
    half = drawn("licon.1") / 2
    for port in ports:
        if port in ("VDD", "VSS"):
            continue
        nodes = routing.pin_nodes(port)
        if not nodes:
            raise LayoutError(f"port {port} has no li1")
        access = [node for node in nodes if routing.free_met1(node[1], node[2])]
        node = (access or nodes)[0]
        x, y = _node_xy(node, routing.grid, xs)
        shapes.add("li1.pin", x - half, y - half, x + half, y + half, port)
        shapes.label("li1.label", x, y, port)


def _check_areas(layout):
    """Every li1 and met1 island meets its minimum area."""
    for layer, minimum in (("li1", LI1_MIN_AREA), ("met1", MET1_MIN_AREA)):
        polygons = [gdstk.rectangle(box[:2], box[2:]) for box, _ in layout.shapes.on(layer)]
        for island in gdstk.boolean(polygons, [], "or", precision=1e-4):
            if island.area() < minimum - 1e-9:
                x, y = island.bounding_box()[0]
                raise LayoutError(f"{layout.name}: {layer} island at ({x:.3f}, {y:.3f}) has "
                                  f"area {island.area():.4f} um2, under {minimum}")


# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------

_EPOCH = datetime.datetime(2000, 1, 1)


def to_gds(layout, path):
    path = Path(path)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(layout.name)
    for layer, box, _ in layout.shapes.rects:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
    for layer, x, y, text in layout.shapes.labels:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path), timestamp=_EPOCH)


def write_views(entry, built, out):
    """GDS, CDL and LEF of one cell under out/, after the drawn-implant check."""
    faults = implants.check(built.shapes.rects, entry.name)
    if faults:
        raise LayoutError("implant check failed:\n  " + "\n  ".join(faults))
    out = Path(out)
    to_gds(built, out / "gds" / f"{entry.name}.gds")
    for folder, name, text in (("cells", f"{entry.name}.cdl", schematic.cdl(entry)),
                               ("lef", f"{entry.name}.lef", lef.macro(built, entry.kind))):
        (out / folder).mkdir(parents=True, exist_ok=True)
        (out / folder / name).write_text(text)


def build(entry):
    if entry.kind == "tap":
        return tap_cell(entry.name, entry.budget_sites)
    if entry.kind == "fill":
        return fill_cell(entry.name, entry.budget_sites)
    return logic_cell(entry)
