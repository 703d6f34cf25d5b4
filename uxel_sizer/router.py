# ----------------------------------------------------------------------------
# router.py    In-cell channel router on li1 and met1
# ----------------------------------------------------------------------------
"""Grid router for the nets that the device placement leaves open.

The grid has one column per device column and fixed rows: li1 rows for the
contact rows, the gate-pad row and one channel row, met1 rows on the template's
met1 tracks. li1 and met1 meet through mcon where a li1 row and a met1 row
share a y. Spacing holds by construction of the grid, with two exceptions
that the router enforces itself: a via landing blocks the eight met1 nodes
around it for other nets, and two vias never sit on neighbouring rows of one
column (ct.2 with margin).

Nets are routed one at a time with Dijkstra from the growing tree to the
nearest terminal. When a net fails, the net order is rotated and the cell is
routed again, up to MAX_ORDERS orders. When no order completes, every order is
tried again with METAL_COST, which makes met1 the cheaper layer for long runs,
so that two nets that must cross can do so over an empty device row. When
that fails too, the nets are negotiated for up to NEGOTIATIONS rounds.
"""

import heapq
import itertools

LI1, MET1 = "li1", "met1"
VSS_RAIL, VDD_RAIL = "VSS", "VDD"
MAX_ORDERS = 120
NEGOTIATIONS = 200         # rounds of negotiated congestion after the net orders
NEGOTIATION_START = 1.0    # price of a shared resource in the first round
NEGOTIATION_GROWTH = 1.5   # its growth each round
NEGOTIATION_HISTORY = 2.0  # lasting price added to a resource each round it is shared

COST = {
    ("li1", "h"): 1.0,
    ("li1", "v"): 1.0,
    ("met1", "h"): 1.2,
    ("met1", "v"): 1.6,
    "via": 2.5,
    "rail": 0.5,
}

METAL_COST = {
    ("li1", "h"): 1.6,
    ("li1", "v"): 1.0,
    ("met1", "h"): 0.8,
    ("met1", "v"): 1.6,
    "via": 2.5,
    "rail": 0.5,
}


class RoutingError(RuntimeError):
    pass


class Grid:
    def __init__(self, columns, li1_rows, met1_rows, costs=COST):
        self.columns = columns
        self.costs = costs
        self.li1_rows = list(li1_rows)
        self.met1_rows = list(met1_rows)
        self.via_pairs = {}
        for r, y in enumerate(self.li1_rows):
            for m, y_met in enumerate(self.met1_rows):
                if abs(y - y_met) < 1e-6:
                    self.via_pairs[r] = m
        self.via_rows_met1 = {m: r for r, m in self.via_pairs.items()}

    def nodes(self):
        for c in range(self.columns):
            for r in range(len(self.li1_rows)):
                yield (LI1, c, r)
            for m in range(len(self.met1_rows)):
                yield (MET1, c, m)

    def neighbours(self, node):
        """(next node, cost, kind) for each grid step out of node."""
        layer = node[0]
        if layer in (VSS_RAIL, VDD_RAIL):
            row = 0 if layer == VSS_RAIL else len(self.li1_rows) - 1
            for c in range(self.columns):
                yield (LI1, c, row), self.costs["rail"], "rail"
            return
        _, c, r = node
        rows = self.li1_rows if layer == LI1 else self.met1_rows
        if c > 0:
            yield (layer, c - 1, r), self.costs[(layer, "h")], "h"
        if c < self.columns - 1:
            yield (layer, c + 1, r), self.costs[(layer, "h")], "h"
        if r > 0:
            yield (layer, c, r - 1), self.costs[(layer, "v")], "v"
        if r < len(rows) - 1:
            yield (layer, c, r + 1), self.costs[(layer, "v")], "v"
        if layer == LI1:
            if r in self.via_pairs:
                yield (MET1, c, self.via_pairs[r]), self.costs["via"], "via"
            if r == 0:
                yield (VSS_RAIL,), self.costs["rail"], "rail"
            if r == len(self.li1_rows) - 1:
                yield (VDD_RAIL,), self.costs["rail"], "rail"
        elif r in self.via_rows_met1:
            yield (LI1, c, self.via_rows_met1[r]), self.costs["via"], "via"


class Router:
    def __init__(self, grid, terminals, blocked=(), reserved=None):
        """terminals: {net: [set of nodes, ...]}; blocked: nodes no net may use.

        reserved: {node: net} keeps pin access free. A reserved li1 node is
        left to its net; a reserved met1 node is left to no net, and no via
        may land beside it.
        """
        self.grid = grid
        self.terminals = terminals
        self.blocked = set(blocked)
        self.reserved = dict(reserved or {})
        for net, groups in terminals.items():
            if not groups:
                raise RoutingError(f"net {net} has no terminal")

    # ------------------------------------------------------------------
    # occupancy
    # ------------------------------------------------------------------

    def _reset(self):
        self.owner = {}
        self.edges = {}
        self.vias = {}
        for net, groups in self.terminals.items():
            for group in groups:
                for node in group:
                    if node[0] in (LI1, MET1):
                        if self.owner.get(node, net) != net:
                            raise RoutingError(f"terminal {node} is claimed by {self.owner[node]} and {net}")
                        self.owner[node] = net

    def _via_zone(self, c, m):
        for dc in (-1, 0, 1):
            for dm in (-1, 0, 1):
                yield (MET1, c + dc, m + dm)

    def _met1_free(self, node, net):
        """A met1 node is usable when no other net owns it or has a via beside it."""
        if self.owner.get(node, net) != net:
            return False
        _, c, m = node
        for other in self._via_zone(c, m):
            via_net = self.vias.get(other)
            if via_net is not None and via_net != net:
                return False
        return True

    def _via_allowed(self, c, m, net):
        for other in self._via_zone(c, m):
            if other[1] < 0 or other[1] >= self.grid.columns:
                continue
            if other[2] < 0 or other[2] >= len(self.grid.met1_rows):
                continue
            if self.owner.get(other, net) != net or other in self.reserved:
                return False
        for dm in (-1, 1):
            if (MET1, c, m + dm) in self.vias:
                return False
        return True

    def usable(self, node, net):
        if not self._open_to(node, net, self.owner):
            return False
        return node[0] != MET1 or self._met1_free(node, net)

    # ------------------------------------------------------------------
    # one net
    # ------------------------------------------------------------------

    def _route_net(self, net):
        def commit(path):
            for a, b in zip(path, path[1:]):
                self._commit(net, a, b)

        return self._grow(net, self._plain_step(net), commit) is not None

    def _plain_step(self, net):
        """Path cost after a grid step for net where other nets' wiring forbids, or None."""
        def cost(reached, node, step, weight, kind, previous):
            if not self.usable(step, net):
                return None
            if kind == "via":
                met1 = node if node[0] == MET1 else step
                if met1 not in self.vias and not self._via_allowed(met1[1], met1[2], net):
                    return None
                if self._via_stacked(met1, node, previous):
                    return None
            return reached + weight
        return cost

    def _grow(self, net, step_cost, on_path):
        """Tree of net joining its terminal groups one path at a time, or None where one cannot be reached."""
        groups = [set(group) for group in self.terminals[net]]
        tree = set(groups.pop(0))
        while groups:
            path = self._search(tree, set().union(*groups), step_cost)
            if path is None:
                return None
            for group in groups:
                if path[-1] in group:
                    tree |= group
                    groups.remove(group)
                    break
            on_path(path)
            tree |= set(path)
        return tree

    def _search(self, tree, targets, step_cost):
        """Cheapest path from the tree to a target; step_cost gives the path cost after each step, or None."""
        counter = itertools.count()
        queue = [(0.0, next(counter), node) for node in sorted(tree, key=repr)]
        heapq.heapify(queue)
        best = {node: 0.0 for node in tree}
        previous = {}
        while queue:
            cost, _, node = heapq.heappop(queue)
            if cost > best.get(node, float("inf")):
                continue
            if node in targets and node not in tree:
                path = [node]
                while path[-1] in previous:
                    path.append(previous[path[-1]])
                return path[::-1]
            for step, weight, kind in self.grid.neighbours(node):
                new_cost = step_cost(cost, node, step, weight, kind, previous)
                if new_cost is None:
                    continue
                if new_cost < best.get(step, float("inf")) - 1e-12:
                    best[step] = new_cost
                    previous[step] = node
                    heapq.heappush(queue, (new_cost, next(counter), step))
        return None

    def _via_stacked(self, met1, node, previous):
        """True when the path so far holds a via next to this one in the column."""
        walk = node
        while walk in previous:
            parent = previous[walk]
            if {walk[0], parent[0]} == {LI1, MET1}:
                other = walk if walk[0] == MET1 else parent
                if other[1] == met1[1] and abs(other[2] - met1[2]) == 1:
                    return True
            walk = parent
        return False

    def _commit(self, net, a, b):
        for node in (a, b):
            if node[0] in (LI1, MET1):
                self.owner[node] = net
        key = tuple(sorted((a, b), key=repr))
        self.edges[key] = net
        if {a[0], b[0]} == {LI1, MET1}:
            met1 = a if a[0] == MET1 else b
            self.vias[met1] = net

    # ------------------------------------------------------------------
    # whole cell
    # ------------------------------------------------------------------

    def route(self, order):
        """Route the nets in order; the first net order that completes wins.

        Nets left out of order keep their terminals, which no other net may use.
        """
        order = list(order)
        if not order:
            self._reset()
            return self
        failures = []
        first = self.grid.costs
        for costs in (first, METAL_COST):
            self.grid.costs = costs
            for attempt, permutation in enumerate(_orders(order)):
                if attempt >= MAX_ORDERS:
                    break
                self._reset()
                failed = None
                for net in permutation:
                    if not self._route_net(net):
                        failed = net
                        break
                if failed is None:
                    return self
                failures.append(failed)
            if costs is METAL_COST:
                break
        self.grid.costs = first
        if self.negotiate(order):
            return self
        worst = max(sorted(set(failures)), key=failures.count)
        raise RoutingError(f"net {worst} cannot be routed in {MAX_ORDERS} net orders "
                           f"under either cost table, nor in {NEGOTIATIONS} rounds of negotiation")

    # ------------------------------------------------------------------
    # negotiated congestion
    # ------------------------------------------------------------------
    # Where no net order completes, every net is routed again each round
    # with the others' wires and vias priced instead of forbidden (PathFinder).
    # A resource that two nets hold costs more in the next round, and more for
    # good, so nets settle where they do not meet. A via holds its node, the
    # met1 nodes above and below it in its column (its landing is too close
    # to a wire there) and the four squares of the grid around it (no other
    # net's via may share one).

    def _claims(self, net_nodes, net_vias):
        claims = {("n", node) for node in net_nodes if node[0] in (LI1, MET1)}
        for _, c, m in net_vias:
            claims |= {("z", (MET1, c, m + dm)) for dm in (-1, 1)}
            claims |= {("s", c + dc, m + dm) for dc in (-1, 0) for dm in (-1, 0)}
        return claims

    def _step_price(self, net, node, held, history, factor):
        if node[0] not in (LI1, MET1):
            return 1.0
        others = len(held.get(("n", node), set()) - {net})
        if node[0] == MET1:
            others += len(held.get(("z", node), set()) - {net})
        return (1.0 + history.get(("n", node), 0.0)) * (1.0 + factor * others)

    def _via_price(self, net, met1, held, history, factor):
        _, c, m = met1
        price = 0.0
        for dm in (-1, 1):
            key = ("n", (MET1, c, m + dm))
            price += len(held.get(key, set()) - {net}) * (1.0 + history.get(key, 0.0))
        for dc in (-1, 0):
            for dm in (-1, 0):
                key = ("s", c + dc, m + dm)
                price += len(held.get(key, set()) - {net}) * (1.0 + history.get(key, 0.0))
        return factor * price

    def _priced_net(self, net, held, history, factor):
        """Nodes, edges and vias of one net routed against priced resources, or None."""
        edges, vias = [], set()

        def cost(reached, node, step, weight, kind, previous):
            if not self._open_to(step, net, self.fixed):
                return None
            extra = 0.0
            if kind == "via":
                met1 = node if node[0] == MET1 else step
                if met1 in self.reserved or any(other in self.reserved
                                                for other in self._via_zone(met1[1], met1[2])):
                    return None
                if any((MET1, met1[1], met1[2] + dm) in vias for dm in (-1, 1)):
                    return None
                if self._via_stacked(met1, node, previous):
                    return None
                extra = self._via_price(net, met1, held, history, factor)
            return reached + weight * self._step_price(net, step, held, history, factor) + extra

        def keep(path):
            for a, b in zip(path, path[1:]):
                edges.append((a, b))
                if {a[0], b[0]} == {LI1, MET1}:
                    vias.add(a if a[0] == MET1 else b)

        tree = self._grow(net, cost, keep)
        return None if tree is None else (tree, edges, vias)

    def _open_to(self, node, net, owners):
        """False for a blocked node, another net's reserved node or rail, and a node that owners give another net."""
        if node in self.blocked:
            return False
        if node in self.reserved and (node[0] == MET1 or self.reserved[node] != net):
            return False
        if node[0] in (VSS_RAIL, VDD_RAIL):
            return node[0] == net
        return owners.get(node, net) == net

    def negotiate(self, order):
        """Route every net in rounds of negotiated congestion; True when a round leaves no conflict."""
        self._reset()
        self.fixed = dict(self.owner)
        history = {}
        factor = NEGOTIATION_START
        routes = {}
        for _ in range(NEGOTIATIONS):
            for net in order:
                routes.pop(net, None)
                held = {}
                for other, (nodes, _, vias) in routes.items():
                    for claim in self._claims(nodes, vias):
                        held.setdefault(claim, set()).add(other)
                routed = self._priced_net(net, held, history, factor)
                if routed is None:
                    return False
                routes[net] = routed
            held = {}
            for net, (nodes, _, vias) in routes.items():
                for claim in self._claims(nodes, vias):
                    held.setdefault(claim, set()).add(net)
            conflicts = [claim for claim, nets in held.items() if len(nets) > 1 and claim[0] != "z"]
            for claim, nets in held.items():
                wires = held.get(("n", claim[1]), set()) if claim[0] == "z" else set()
                if wires and len(nets | wires) > 1:
                    conflicts.append(("n", claim[1]))
            if not conflicts:
                self._reset()
                for net in order:
                    _, edges, _ = routes[net]
                    for a, b in edges:
                        self._commit(net, a, b)
                return True
            for claim in conflicts:
                history[claim] = history.get(claim, 0.0) + NEGOTIATION_HISTORY
            factor *= NEGOTIATION_GROWTH
        return False

    # ------------------------------------------------------------------
    # pin access
    # ------------------------------------------------------------------

    def free_met1(self, c, r):
        """True when the met1 track over li1 node (c, r) is free of every net."""
        if r not in self.grid.via_pairs:
            return False
        node = (MET1, c, self.grid.via_pairs[r])
        if node in self.owner:
            return False
        _, _, m = node
        for other in self._via_zone(c, m):
            if other in self.vias:
                return False
        return True

    def pin_nodes(self, net):
        return sorted(node for node, owner in self.owner.items()
                      if owner == net and node[0] == LI1)

    def grow_pin(self, net, wanted=2):
        """Extend a pin's li1 until it covers `wanted` crossings with free met1."""
        def access(nodes):
            return [node for node in nodes if self.free_met1(node[1], node[2])]

        nodes = set(self.pin_nodes(net))
        while len(access(nodes)) < wanted:
            best = None
            frontier = sorted(nodes)
            seen = set(nodes)
            queue = [(0, node, None) for node in frontier]
            previous = {}
            while queue and best is None:
                depth, node, _ = queue.pop(0)
                for step, _, kind in self.grid.neighbours(node):
                    if step[0] != LI1 or step in seen or kind not in ("h", "v"):
                        continue
                    if step in self.blocked or step in self.owner:
                        continue
                    if self.reserved.get(step, net) != net:
                        continue
                    seen.add(step)
                    previous[step] = node
                    if self.free_met1(step[1], step[2]):
                        best = step
                        break
                    queue.append((depth + 1, step, node))
            if best is None:
                raise RoutingError(f"pin {net} cannot reach {wanted} free met1 tracks")
            walk = best
            while walk not in nodes:
                parent = previous[walk]
                self._commit(net, parent, walk)
                nodes.add(walk)
                walk = parent
        return access(nodes)


def _orders(nets):
    """Net orders: the given one, then rotations, then swaps of neighbours."""
    seen = set()
    count = len(nets)
    for shift in range(count):
        order = tuple(nets[shift:] + nets[:shift])
        if order not in seen:
            seen.add(order)
            yield order
    for first in range(count):
        for second in range(first + 1, count):
            order = list(nets)
            order[first], order[second] = order[second], order[first]
            order = tuple(order)
            if order not in seen:
                seen.add(order)
                yield order
