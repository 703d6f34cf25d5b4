# ----------------------------------------------------------------------------
# placement.py    Device columns of both rows from the topology
# ----------------------------------------------------------------------------
"""Column strings of the NMOS and the PMOS row, derived from the devices.

The fingers of a row are edges between diffusion nets, labelled with their
gate net. Each row is covered with the fewest diffusion runs (Euler trails),
the runs are ordered and spaced so that both rows have one length, and every
result is checked against the gate-pad rules that the layout draws:

- a PMOS gate whose column holds an NMOS gate of another net is strapped to a
  gate of its own net two columns away in the same PMOS run, and on along such
  gates to one that has a pad, or else to an empty column beside it, and an
  empty column serves one gate only;
- each load is paired at VDD with the output inverter driven by its gate net;
- the output inverters (devices of role output) sit at the row ends, the
  complement output (Y_N, Q_N) at the left and the true output (Y, Q) at the
  right, or a single output at the left.

The survivors are sorted by column count, then by the number of gate columns
that both rows share, then by the straps they need, then by the most signal
nets that cross one column boundary, then by the columns that the signal nets
spread over, then by their text, so the same topology always gives the same
list.
"""

import itertools
from collections import Counter
from dataclasses import dataclass

from .topology import NFET

PLACEMENTS = 6          # placements offered to the router, in order
MAX_SITES = 56          # the widest row cell that fits between a routed block's taps
ARRANGEMENTS = 2000     # row arrangements enumerated at most, per row and run count
SEARCH_STEPS = 200000   # trail extensions tried at most, per row and run count
ROW_CHOICES = 60        # placements of each row paired with the other row's
EXTRA_COLUMNS = 4       # columns tried beyond the shortest row pair


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Placement:
    nmos: str
    pmos: str
    columns: int
    shared: int
    straps: int
    density: int
    span: int


@dataclass(frozen=True)
class Edge:
    left: str
    right: str
    gate: str
    role: str

    def other(self, net):
        return self.right if net == self.left else self.left


# ----------------------------------------------------------------------------
# Row graph and runs
# ----------------------------------------------------------------------------

def _edges(devices):
    """Counter of edge labels, ends in sorted order."""
    found = Counter()
    for device in devices:
        if device.drain == device.source:
            raise PlacementError(f"{device.name} has drain and source on one net {device.drain}")
        left, right = sorted((device.drain, device.source))
        found[Edge(left, right, device.gate, device.role)] += 1
    return found


def _degrees(edges):
    degree = Counter()
    for edge, count in edges.items():
        degree[edge.left] += count
        degree[edge.right] += count
    return degree


def _components(edges):
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for edge, count in edges.items():
        if count:
            parent[find(edge.left)] = find(edge.right)
    groups = {}
    for net in list(parent):
        groups.setdefault(find(net), set()).add(net)
    return list(groups.values())


def _needed(edges):
    """Fewest trails that cover the edges left."""
    live = Counter({edge: count for edge, count in edges.items() if count})
    if not live:
        return 0
    degree = _degrees(live)
    total = 0
    for group in _components(live):
        odd = sum(1 for net in group if degree[net] % 2)
        total += max(1, odd // 2)
    return total


class Search(list):
    """Arrangements found, and whether the step limit ended the search."""
    stopped = False


def _runs(edges, start=None, end=None, extra=0, limit=ARRANGEMENTS, steps=None):
    """Ordered lists of runs covering every edge, with at most extra runs
    more than the fewest.

    A run is a list of (net, edge, net, edge, ..., net) items. start is
    (net, gate) that the row must begin with, end is (gate, net) that it must
    end with.
    """
    remaining = Counter(edges)
    least = _needed(remaining) + extra
    found = Search()
    taken = [0]
    steps = SEARCH_STEPS if steps is None else steps
    nets = sorted({net for edge in edges for net in (edge.left, edge.right)})

    # Many parallel fingers make the trails of a row grow factorially, so the
    # search is bounded by a count of steps as well as of arrangements.
    def extend(runs, run):
        if len(found) >= limit:
            return
        taken[0] += 1
        if taken[0] > steps:
            found.stopped = True
            return
        here = run[-1]
        # Fingers of one gate follow each other, so that parallel fingers and
        # copied stacks lie side by side and share their gate nets' pads.
        previous = run[-2].gate if len(run) > 1 else None
        choices = sorted((edge for edge, count in remaining.items()
                          if count and here in (edge.left, edge.right)),
                         key=lambda edge: (edge.gate != previous, edge.gate, edge.other(here), edge.role))
        if len(run) == 1 and not runs and start is not None:
            choices = [edge for edge in choices if edge.gate == start[1]]
        for edge in choices:
            remaining[edge] -= 1
            extend(runs, run + [edge, edge.other(here)])
            remaining[edge] += 1
        if len(run) > 1:
            close(runs + [run])

    def close(runs):
        left = _needed(remaining)
        if len(runs) + left > least:
            return
        if left == 0:
            last = runs[-1]
            if end is not None and (last[-2].gate, last[-1]) != end:
                return
            found.append(runs)
            return
        degree = _degrees(Counter({edge: count for edge, count in remaining.items() if count}))
        odd = [net for net in nets if degree[net] % 2]
        starts = odd if odd and len(runs) + left == least else [net for net in nets if degree[net]]
        for net in starts:
            extend(runs, [net])

    firsts = [start[0]] if start is not None else nets
    for net in firsts:
        extend([], [net])
    return found


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def _tokens(run):
    return [item if isinstance(item, str) else item.gate for item in run]


def _row(runs, offsets, columns):
    """Tokens and the edge of every gate column, runs placed at offsets."""
    tokens = ["."] * columns
    gates = [None] * columns
    for run, offset in zip(runs, offsets):
        for index, item in enumerate(run):
            if isinstance(item, str):
                tokens[offset + index] = item
            else:
                tokens[offset + index] = item.gate
                gates[offset + index] = item
    return tokens, gates


def _length(runs):
    return sum(len(run) for run in runs) + len(runs) - 1


def _spacings(runs, columns, pinned=(False, False)):
    """Start column of every run, for each way to spread the spare columns.

    Runs keep their order and at least one empty column between them; spare
    columns go in pairs so that every run starts on an even column. pinned
    keeps the first run at the left edge and the last at the right edge.
    """
    spare = columns - _length(runs)
    if spare < 0 or spare % 2:
        return
    slots = [slot for slot in range(len(runs) + 1)
             if not (slot == 0 and pinned[0]) and not (slot == len(runs) and pinned[1])]
    if spare and not slots:
        return
    for split in itertools.combinations_with_replacement(slots, spare // 2):
        extra = Counter(split)
        offsets, column = [], 0
        for index, run in enumerate(runs):
            column += 2 * extra[index]
            offsets.append(column)
            column += len(run) + 1
        yield offsets


def _paired_loads(runs):
    """Each load has a finger that shares a VDD column with an output finger of its gate.

    A load whose gate net drives no output inverter (P1 of a cell without Y_N)
    has no partner to pair with.
    """
    edges = [item for run in runs for item in run if not isinstance(item, str)]
    driven = {edge.gate for edge in edges if edge.role == "output"}
    wanted = {edge for edge in edges if edge.role == "load" and edge.gate in driven}
    for run in runs:
        for index in range(2, len(run) - 2, 2):
            if run[index] != "VDD":
                continue
            pair = {run[index - 1], run[index + 1]}
            for edge in pair & wanted:
                if any(other.role == "output" and other.gate == edge.gate for other in pair - {edge}):
                    wanted.discard(edge)
    return not wanted


# ----------------------------------------------------------------------------
# Gate-pad rules
# ----------------------------------------------------------------------------

def _reaches_pad(column, step, ptokens, ngates, pgates):
    """True when PMOS gates of one net, two columns apart in one run, lead to a pad."""
    net = pgates[column].gate
    while True:
        column += step
        if not 0 <= column < len(ptokens) or pgates[column] is None or pgates[column].gate != net:
            return False
        if ptokens[column - step // 2] == ".":
            return False
        if ngates[column] is None or ngates[column].gate == net:
            return True


def pads(nmos, pmos):
    """(shared gate columns, straps) of two written rows, or None where a PMOS gate has no pad."""
    rows = []
    for text in (nmos, pmos):
        tokens = text.split()
        gates = [None] * len(tokens)
        for column in range(1, len(tokens) - 1, 2):
            if tokens[column] != "." and "." not in (tokens[column - 1], tokens[column + 1]):
                gates[column] = Edge(*sorted((tokens[column - 1], tokens[column + 1])), tokens[column], "")
        rows.append((tokens, gates))
    if len(rows[0][0]) != len(rows[1][0]):
        raise PlacementError(f"rows of {len(rows[0][0])} and {len(rows[1][0])} columns")
    return _pads(rows[0][0], rows[1][0], rows[0][1], rows[1][1])


def _pads(ntokens, ptokens, ngates, pgates):
    """(shared gate columns, straps) of a row pair, or None where a PMOS gate has no pad."""
    columns = len(ntokens)
    shared = straps = 0
    used_gaps = set()
    for column in range(1, columns, 2):
        nedge, pedge = ngates[column], pgates[column]
        if pedge is None or nedge is None:
            continue
        if nedge.gate == pedge.gate:
            shared += 1
            continue
        straps += 1
        if any(_reaches_pad(column, step, ptokens, ngates, pgates) for step in (-2, 2)):
            continue
        for step in (-2, 2):
            other = column + step
            if (0 <= other < columns and other not in used_gaps
                    and ntokens[other] == "." and ptokens[other] == "."):
                used_gaps.add(other)
                break
        else:
            return None
    return shared, straps


def _spread(ntokens, ptokens):
    """(density, span) of the signal nets: the most that cross one column
    boundary, and the columns that they spread over, summed."""
    where = {}
    for tokens in (ntokens, ptokens):
        for column, net in enumerate(tokens):
            if net not in (".", "VDD", "VSS"):
                where.setdefault(net, []).append(column)
    change = [0] * (len(ntokens) + 1)
    span = 0
    for columns in where.values():
        low, high = min(columns), max(columns)
        change[low] += 1
        change[high] -= 1
        span += high - low
    density = crossing = 0
    for step in change:
        crossing += step
        density = max(density, crossing)
    return density, span


# ----------------------------------------------------------------------------
# Placer
# ----------------------------------------------------------------------------

def _best(places, keep=ROW_CHOICES):
    """The row placements whose own nets cross and spread the least."""
    unique = {" ".join(tokens): (tokens, gates) for tokens, gates in places}
    ranked = sorted(unique, key=lambda text: (*_spread(unique[text][0], []), text))
    return [unique[text] for text in ranked[:keep]]


def _ends(topology):
    """(start, end) constraints of a row from the output inverters.

    The inverters are the devices of role output, taken in port order of
    their drains. The complement output (Y_N, Q_N) takes the left end and the
    true output (Y, Q) the right end; a single output takes the left end.
    """
    inverters = {}
    for device in topology.devices:
        if device.role != "output":
            continue
        if device.drain not in topology.ports:
            raise PlacementError(f"{topology.cell}: output inverter {device.name} drives "
                                 f"{device.drain}, which is not a port")
        if inverters.setdefault(device.drain, device.gate) != device.gate:
            raise PlacementError(f"{topology.cell}: output {device.drain} is driven from gates "
                                 f"{inverters[device.drain]} and {device.gate}")
    outputs = [port for port in topology.ports if port in inverters]
    if len(outputs) > 2:
        raise PlacementError(f"{topology.cell}: {len(outputs)} output inverters "
                             f"({', '.join(outputs)}), a row has two ends")
    if len(outputs) == 2:
        true, complement = outputs
        return (complement, inverters[complement]), (inverters[true], true)
    if outputs:
        return (outputs[0], inverters[outputs[0]]), None
    return None, None


def candidates(topology, count=PLACEMENTS):
    """Placements of one topology, best first, up to count."""
    nmos = [device for device in topology.devices if device.model == NFET]
    pmos = [device for device in topology.devices if device.model != NFET]
    if not nmos or not pmos:
        raise PlacementError(f"{topology.cell}: a cell needs devices in both rows")
    for net in topology.ports:
        if not any(net in (device.drain, device.gate, device.source) for device in topology.devices):
            raise PlacementError(f"{topology.cell}: net {net} has no device")

    start, end = _ends(topology)

    # Each row may take one run more than its fewest, which leaves a gap for a
    # PMOS gate's pad, and the shorter row two, which cost it nothing, so that
    # both its ends can reach the row ends.
    lengths = {row: 2 * len(devices) + 2 * _needed(_edges(devices)) - 1
               for row, devices in (("n", nmos), ("p", pmos))}
    # A cell is one site wider than its columns.
    least = max(lengths.values()) + 1
    if least > MAX_SITES:
        raise PlacementError(f"{topology.cell}: needs at least {least} sites, over the {MAX_SITES} "
                             "sites that fit between a routed block's taps")
    rows = {}
    for row, devices in (("n", nmos), ("p", pmos)):
        other = lengths["p" if row == "n" else "n"]
        extra = min(2, max(1, (other - lengths[row]) // 2))
        runs, stopped = [], False
        for more in range(extra + 1):
            search = _runs(_edges(devices), start, end, more)
            runs += search
            stopped = stopped or search.stopped
        if row == "p":
            runs = [choice for choice in runs if _paired_loads(choice)]
        if not runs:
            reason = f" within {SEARCH_STEPS} search steps" if stopped else ""
            raise PlacementError(f"{topology.cell}: no {row}mos row meets the end and pairing rules{reason}")
        unique = {}
        for choice in runs:
            key = tuple(" ".join(_tokens(run)) for run in choice)
            unique.setdefault(key, choice)
        rows[row] = [unique[key] for key in sorted(unique)]

    pinned = (start is not None, end is not None)
    shortest = max(min(_length(runs) for runs in rows["n"]), min(_length(runs) for runs in rows["p"]))
    found = {}
    for columns in range(shortest, shortest + EXTRA_COLUMNS + 1, 2):
        places = {row: _best([_row(runs, offsets, columns) for runs in choices
                              for offsets in _spacings(runs, columns, pinned)])
                  for row, choices in rows.items()}
        for ptokens, pgates in places["p"]:
            for ntokens, ngates in places["n"]:
                result = _pads(ntokens, ptokens, ngates, pgates)
                if result is None:
                    continue
                key = (" ".join(ntokens), " ".join(ptokens))
                if key not in found:
                    found[key] = Placement(key[0], key[1], columns, *result, *_spread(ntokens, ptokens))
        if len(found) >= count:
            break
    if not found:
        raise PlacementError(f"{topology.cell}: no placement within {shortest + EXTRA_COLUMNS} "
                             "columns gives every PMOS gate a pad")
    ranked = sorted(found.values(), key=lambda p: (p.columns, -p.shared, p.straps, p.density, p.span,
                                                   p.nmos, p.pmos))
    return ranked[:count]
