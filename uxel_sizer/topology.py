# ----------------------------------------------------------------------------
# topology.py    DCVSL stage built from a Boolean function
# ----------------------------------------------------------------------------
"""Pull-down trees, cross-coupled load and output inverters of one cell.

The true tree conducts when f is 1 and pulls X_N low. The complement tree is
its series-parallel dual on the complement inputs and pulls X low when f is 0.
P1 (drain X_N, gate X) and P2 (drain X, gate X_N) form the load. Y is the
inverter of X_N and Y_N the inverter of X.

A single-ended stage (s2d) makes the complement of its one input with an
inverter of its own; a single-output stage (d2s) drops the Y_N inverter. The
tie holds Y at VDD through a PMOS whose gate is Y_N, and Y_N at VSS through
an NMOS whose gate is Y.
"""

import itertools
import re
from dataclasses import dataclass, field

from .template import TEMPLATE

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIN_LENGTH = 0.5
MIN_WIDTH = 0.42
GRID = 0.005
NMOS_BAND = round(TEMPLATE.nmos_band[1] - TEMPLATE.nmos_band[0], 3)
PMOS_BAND = round(TEMPLATE.pmos_band[1] - TEMPLATE.pmos_band[0], 3)

# The highest PMOS licon row lies at y = 3.145, and its enclosure needs PMOS
# diffusion down to 2.99, so a narrower PMOS cannot be contacted.
MIN_PMOS_WIDTH = 0.48
PMOS_REASON = "the highest PMOS licon row (y = 3.145) needs 0.48 um of diffusion"


class ExpressionError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Expression parser
# ----------------------------------------------------------------------------
# Grammar:  expr := term ('|' term)*   term := factor ('&' factor)*
#           factor := '!' factor | '(' expr ')' | NAME
# A tree node is ('lit', NET), ('ser', [nodes]) or ('par', [nodes]); the net of
# a complemented input is NAME_N.

_TOKEN = re.compile(r"\s*(?:([A-Za-z][A-Za-z0-9_]*)|(.))")


def _tokens(text):
    if not isinstance(text, str) or not text.strip():
        raise ExpressionError("empty expression")
    out = []
    for match in _TOKEN.finditer(text):
        name, symbol = match.groups()
        if name:
            if name.endswith("_N") or name in ("VDD", "VSS", "X", "X_N", "Y", "Y_N"):
                raise ExpressionError(f"{name!r} cannot be an input of a function")
            out.append(("name", name))
        elif symbol is not None and not symbol.isspace():
            if symbol not in "&|!()":
                raise ExpressionError(f"unexpected character {symbol!r} in {text!r}")
            out.append(("op", symbol))
    return out


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise ExpressionError(f"expression {self.text!r} ends too early")
        if expected is not None and token != ("op", expected):
            raise ExpressionError(f"expected {expected!r} in {self.text!r}")
        self.position += 1
        return token

    def parse(self):
        node = self.expr()
        if self.peek() is not None:
            raise ExpressionError(f"unexpected {self.peek()[1]!r} in {self.text!r}")
        return node

    def expr(self):
        parts = [self.term()]
        while self.peek() == ("op", "|"):
            self.take()
            parts.append(self.term())
        return _join("par", parts)

    def term(self):
        parts = [self.factor()]
        while self.peek() == ("op", "&"):
            self.take()
            parts.append(self.factor())
        return _join("ser", parts)

    def factor(self):
        token = self.take()
        if token == ("op", "!"):
            return complement(self.factor())
        if token == ("op", "("):
            node = self.expr()
            self.take(")")
            return node
        if token[0] == "name":
            return ("lit", token[1])
        raise ExpressionError(f"unexpected {token[1]!r} in {self.text!r}")


def _join(kind, parts):
    if len(parts) == 1:
        return parts[0]
    flat = []
    for part in parts:
        flat.extend(part[1] if part[0] == kind else [part])
    return (kind, flat)


def is_constant(function):
    """True for the tie's functions, 1 and 0, which have no tree."""
    return function in ("0", "1")


def parse(text):
    """Series-parallel tree of the true pull-down network of f."""
    return _Parser(text).parse()


def complement_net(net):
    return net[:-2] if net.endswith("_N") else net + "_N"


def complement(node):
    """Series-parallel dual on the complement inputs (De Morgan)."""
    kind = node[0]
    if kind == "lit":
        return ("lit", complement_net(node[1]))
    return ("par" if kind == "ser" else "ser", [complement(child) for child in node[1]])


def inputs_of(node):
    """True input names in order of first appearance."""
    if node[0] == "lit":
        net = node[1]
        return [net[:-2] if net.endswith("_N") else net]
    names = []
    for child in node[1]:
        for name in inputs_of(child):
            if name not in names:
                names.append(name)
    return names


def evaluate(node, levels):
    """Conduction of a tree for input levels {NAME: 0 or 1}."""
    kind = node[0]
    if kind == "lit":
        net = node[1]
        if net.endswith("_N"):
            return not levels[net[:-2]]
        return bool(levels[net])
    results = [evaluate(child, levels) for child in node[1]]
    return all(results) if kind == "ser" else any(results)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float = MIN_LENGTH
    role: str = ""

    @property
    def is_nmos(self):
        return self.model == NFET


@dataclass(frozen=True)
class Tree:
    w: float               # unit width; a device in a stack of depth k is k * w
    l: float = MIN_LENGTH


@dataclass
class Sizes:
    true: Tree             # pulls X_N low
    complement: Tree       # pulls X low
    wp: float              # load width
    wn_out: float          # output inverter NMOS
    wp_out: float          # output inverter PMOS
    l: float = MIN_LENGTH  # load, output and input inverters
    wn_in: float = None    # input inverter NMOS, single-ended stages only
    wp_in: float = None    # input inverter PMOS, single-ended stages only


@dataclass
class TieSizes:
    wn: float              # holds Y_N at VSS
    wp: float              # holds Y at VDD
    l: float = MIN_LENGTH


OUTPUTS = ("Y", "Y_N")


@dataclass
class Topology:
    cell: str
    function: str
    inputs: list
    ports: list
    devices: list = field(default_factory=list)

    def nets(self):
        names = []
        for device in self.devices:
            for net in (device.drain, device.gate, device.source, device.body):
                if net not in names:
                    names.append(net)
        return names


def _network(node, top, bottom, prefix, counter, edges):
    """Append (gate, upper, lower) edges of a tree between two nets."""
    kind = node[0]
    if kind == "lit":
        edges.append((node[1], top, bottom))
    elif kind == "par":
        for child in node[1]:
            _network(child, top, bottom, prefix, counter, edges)
    else:
        upper = top
        for index, child in enumerate(node[1]):
            if index == len(node[1]) - 1:
                lower = bottom
            else:
                counter[0] += 1
                lower = f"n{counter[0]}"
            _network(child, upper, lower, prefix, counter, edges)
            upper = lower


def _stack_depths(edges, top, bottom):
    """Longest top-to-bottom series path through each edge."""
    order = [top]
    for _, upper, lower in edges:
        for net in (upper, lower):
            if net not in order:
                order.append(net)
    from_top = {top: 0}
    changed = True
    while changed:
        changed = False
        for _, upper, lower in edges:
            if upper in from_top and from_top.get(lower, -1) < from_top[upper] + 1:
                from_top[lower] = from_top[upper] + 1
                changed = True
    to_bottom = {bottom: 0}
    changed = True
    while changed:
        changed = False
        for _, upper, lower in edges:
            if lower in to_bottom and to_bottom.get(upper, -1) < to_bottom[lower] + 1:
                to_bottom[upper] = to_bottom[lower] + 1
                changed = True
    return [from_top[upper] + 1 + to_bottom[lower] for _, upper, lower in edges]


RESERVED_NETS = ("VDD", "VSS", "X", "X_N", "Y", "Y_N")


def check_names(cell, inputs):
    """Input names must not meet a port, a complement or an internal net.

    SPICE and Magic fold case, so names are compared in lower case.
    """
    seen = set()
    for name in inputs:
        folded = name.lower()
        if (folded in (net.lower() for net in RESERVED_NETS) or folded.endswith("_n")
                or re.fullmatch(r"n[0-9]+", folded)):
            raise ExpressionError(f"{cell}: input {name!r} clashes with a port or internal net")
        if folded in seen:
            raise ExpressionError(f"{cell}: input {name!r} is listed twice (names fold case)")
        seen.add(folded)


def _check_lengths(cell, lengths):
    for what, length in lengths:
        if length < MIN_LENGTH - 1e-9:
            raise ValueError(f"{cell}: {what} length {length} um is under {MIN_LENGTH} um")


def _check_devices(cell, devices):
    """Every drawn device at least 0.42 um wide, every PMOS at least 0.48 um."""
    for device in devices:
        if device.w < MIN_WIDTH - 1e-9:
            raise ValueError(f"{cell}: {device.name} ({device.role}) width {device.w} um "
                             f"is under {MIN_WIDTH} um")
        if device.model == PFET and device.w < MIN_PMOS_WIDTH - 1e-9:
            raise ValueError(f"{cell}: PMOS {device.name} ({device.role}) width {device.w} um "
                             f"is under {MIN_PMOS_WIDTH} um: {PMOS_REASON}")


def _share(width, count):
    """One of count equal fingers of width, on the 5 nm grid."""
    return round(round(width / count / GRID) * GRID, 3)


def fingers(width, band):
    """(count, finger width): the fewest equal fingers of at most band, on the 5 nm grid."""
    if width <= 0:
        raise ValueError(f"width {width} um is not positive")
    count = max(1, -int(-round(width / band, 9) // 1))
    while _share(width, count) > band + 1e-9:
        count += 1
    return count, _share(width, count)


def _split(device, band):
    """A device over its band as parallel fingers of the same nets."""
    count, width = fingers(device.w, band)
    if count == 1:
        return [device]
    return [Device(f"{device.name}_{index}", device.model, device.drain, device.gate, device.source,
                   device.body, width, device.l, device.role) for index in range(count)]


def build(cell, function, sizes, inputs=None, single_ended=False, outputs=OUTPUTS):
    """Topology of a DCVSL stage: trees, load and output inverters."""
    tree = parse(function)
    found = inputs_of(tree)
    inputs = list(inputs) if inputs is not None else found
    if sorted(found) != sorted(inputs):
        raise ExpressionError(f"{cell}: function uses {found}, the catalogue lists {inputs}")
    check_names(cell, inputs)
    outputs = tuple(outputs)
    if not outputs or outputs[0] != "Y" or any(port not in OUTPUTS for port in outputs) \
            or len(set(outputs)) != len(outputs):
        raise ValueError(f"{cell}: outputs {list(outputs)} must be Y, or Y and Y_N")
    if single_ended and len(inputs) != 1:
        raise ValueError(f"{cell}: a single-ended stage takes one input, not {len(inputs)}")

    if single_ended and (sizes.wn_in is None or sizes.wp_in is None):
        raise ValueError(f"{cell}: a single-ended stage needs input inverter sizes")
    for what, width in (("true tree", sizes.true.w), ("complement tree", sizes.complement.w)):
        if width <= 0:
            raise ValueError(f"{cell}: {what} unit width {width} um is not positive")
    _check_lengths(cell, [("true tree", sizes.true.l), ("complement tree", sizes.complement.l),
                          ("load and inverter", sizes.l)])

    if single_ended:
        ports = list(inputs)
    else:
        ports = [net for name in inputs for net in (name, name + "_N")]
    ports += list(outputs) + ["VDD", "VSS"]
    topology = Topology(cell, function, inputs, ports)
    devices = topology.devices
    counter = [0]

    if single_ended:
        name = inputs[0]
        devices += _split(Device("mni", NFET, name + "_N", name, "VSS", "VSS", sizes.wn_in, sizes.l,
                                 "input"), NMOS_BAND)
        devices += _split(Device("mpi", PFET, name + "_N", name, "VDD", "VDD", sizes.wp_in, sizes.l,
                                 "input"), PMOS_BAND)

    for label, root, top, size, role in (("t", tree, "X_N", sizes.true, "true"),
                                         ("c", complement(tree), "X", sizes.complement, "complement")):
        devices += _tree_devices(label, root, top, size, role, counter)

    for device in (Device("mp1", PFET, "X_N", "X", "VDD", "VDD", sizes.wp, sizes.l, "load"),
                   Device("mp2", PFET, "X", "X_N", "VDD", "VDD", sizes.wp, sizes.l, "load")):
        devices += _split(device, PMOS_BAND)
    devices += _split(Device("mny", NFET, "Y", "X_N", "VSS", "VSS", sizes.wn_out, sizes.l, "output"),
                      NMOS_BAND)
    devices += _split(Device("mpy", PFET, "Y", "X_N", "VDD", "VDD", sizes.wp_out, sizes.l, "output"),
                      PMOS_BAND)
    if "Y_N" in outputs:
        devices += _split(Device("mnyn", NFET, "Y_N", "X", "VSS", "VSS", sizes.wn_out, sizes.l,
                                 "output"), NMOS_BAND)
        devices += _split(Device("mpyn", PFET, "Y_N", "X", "VDD", "VDD", sizes.wp_out, sizes.l,
                                 "output"), PMOS_BAND)
    _check_devices(cell, devices)
    return topology


def _stack(name, edges, unit, role, top_nets):
    """Devices of one pull-down stack, as whole parallel copies where a device is over the band.

    edges: (suffix, drain, gate, source, depth). Nets outside top_nets and
    VSS are inner nodes, which every copy takes for its own.
    """
    widths = [round(unit.w * depth, 3) for *_, depth in edges]
    copies = max(fingers(width, NMOS_BAND)[0] for width in widths)
    devices = []
    for (suffix, drain, gate, source, _), width in zip(edges, widths):
        if copies == 1:
            devices.append(Device(f"{name}{suffix}", NFET, drain, gate, source, "VSS", width, unit.l, role))
            continue
        finger = _share(width, copies)
        for copy in range(copies):
            nets = [net if net in top_nets or net == "VSS" else f"{net}_{copy}" for net in (drain, source)]
            devices.append(Device(f"{name}{suffix}_{copy}", NFET, nets[0], gate, nets[1], "VSS", finger,
                                  unit.l, role))
    return devices


def _tree_devices(label, root, top, size, role, counter):
    """Devices of one pull-down tree, fingered where a device is over the band.

    Each top-level branch is fingered on its own. A single device becomes
    parallel fingers. A series stack becomes that many copies of the whole
    stack, each with its own inner nodes (n1_0, n1_1), so that every inner
    node stays one diffusion column with no contact.
    """
    branches = root[1] if root[0] == "par" else [root]
    devices = []
    index = 0
    for branch in branches:
        edges = []
        _network(branch, top, "VSS", label, counter, edges)
        depths = _stack_depths(edges, top, "VSS")
        stack = [(str(index + number), upper, gate, lower, depth)
                 for number, ((gate, upper, lower), depth) in enumerate(zip(edges, depths), start=1)]
        devices += _stack(f"mn{label}", stack, size, role, (top,))
        index += len(edges)
    return devices


def tie(cell, sizes):
    """Tie cell: Y at VDD and Y_N at VSS, each through one device."""
    _check_lengths(cell, [("tie", sizes.l)])
    topology = Topology(cell, "1", [], ["Y", "Y_N", "VDD", "VSS"])
    topology.devices += _split(Device("mn", NFET, "Y_N", "Y", "VSS", "VSS", sizes.wn, sizes.l, "tie"),
                               NMOS_BAND)
    topology.devices += _split(Device("mp", PFET, "Y", "Y_N", "VDD", "VDD", sizes.wp, sizes.l, "tie"),
                               PMOS_BAND)
    _check_devices(cell, topology.devices)
    return topology


# ----------------------------------------------------------------------------
# Flip-flop
# ----------------------------------------------------------------------------

@dataclass
class FlopSizes:
    master: Tree           # clkn over D and D_N over the clkd foot, depth 3
    slave: Tree            # M and M_N over the clkp foot, depth 2
    wp_master: float       # master load
    wp_slave: float        # slave load
    wn_keeper: float       # NMOS keepers of both latches
    wn_clock: float        # clock inverters
    wp_clock: float
    wn_out: float          # Q and Q_N inverters
    wp_out: float
    l: float = MIN_LENGTH  # loads, keepers and inverters


FLOP_PORTS = ["D", "D_N", "CLK", "Q", "Q_N", "VDD", "VSS"]
FLOP_OUTPUTS = ("Q", "Q_N")


def flop(cell, sizes):
    """Master-slave flip-flop of two clocked DCVSL latches.

    clkn, clkp and clkd are CLK through one, two and three inverters. Each
    master node (M, M_N) is written through a clkn device at the node, its
    data device and a shared clkd foot, so the master is open only while CLK
    is low; the slave (S, S_N) through a foot of clkp, open while CLK is high.
    Each latch node has a load PMOS and an NMOS keeper gated by the opposite
    node. Q is the inverter of S_N, Q_N of S.

    The clkn devices sit at M and M_N, so that a D edge after clkn falls
    moves only the inner nodes n1, n2 and n4, and no charge is shared with the
    master's nodes while the slave evaluates from them.
    """
    for what, width in (("master", sizes.master.w), ("slave", sizes.slave.w)):
        if width <= 0:
            raise ValueError(f"{cell}: {what} unit width {width} um is not positive")
    _check_lengths(cell, [("master", sizes.master.l), ("slave", sizes.slave.l),
                          ("load and inverter", sizes.l)])
    topology = Topology(cell, "D", ["D", "CLK"], list(FLOP_PORTS))
    devices = topology.devices
    l = sizes.l

    for index, (out, source) in enumerate((("clkn", "CLK"), ("clkp", "clkn"), ("clkd", "clkp")), start=1):
        devices += _split(Device(f"mnc{index}", NFET, out, source, "VSS", "VSS", sizes.wn_clock, l, "clock"),
                          NMOS_BAND)
        devices += _split(Device(f"mpc{index}", PFET, out, source, "VDD", "VDD", sizes.wp_clock, l, "clock"),
                          PMOS_BAND)

    devices += _stack("mnm", [("1", "M_N", "clkn", "n1", 3), ("2", "M", "clkn", "n2", 3),
                              ("3", "n1", "D", "n4", 3), ("4", "n2", "D_N", "n4", 3),
                              ("5", "n4", "clkd", "VSS", 3)],
                      sizes.master, "master", ("M", "M_N"))
    devices += _stack("mns", [("1", "S_N", "M", "n3", 2), ("2", "S", "M_N", "n3", 2),
                              ("3", "n3", "clkp", "VSS", 2)],
                      sizes.slave, "slave", ("S", "S_N"))

    for index, (node, gate, wp) in enumerate((("M_N", "M", sizes.wp_master), ("M", "M_N", sizes.wp_master),
                                              ("S_N", "S", sizes.wp_slave), ("S", "S_N", sizes.wp_slave)),
                                             start=1):
        devices += _split(Device(f"mnk{index}", NFET, node, gate, "VSS", "VSS", sizes.wn_keeper, l, "keeper"),
                          NMOS_BAND)
        devices += _split(Device(f"mpl{index}", PFET, node, gate, "VDD", "VDD", wp, l, "load"), PMOS_BAND)

    for name, out, gate in (("q", "Q", "S_N"), ("qn", "Q_N", "S")):
        devices += _split(Device(f"mn{name}", NFET, out, gate, "VSS", "VSS", sizes.wn_out, l, "output"),
                          NMOS_BAND)
        devices += _split(Device(f"mp{name}", PFET, out, gate, "VDD", "VDD", sizes.wp_out, l, "output"),
                          PMOS_BAND)
    _check_devices(cell, devices)
    return topology


# ----------------------------------------------------------------------------
# Switch-level evaluation
# ----------------------------------------------------------------------------

def conducts(devices, top, bottom, on_nets):
    """True when NMOS devices whose gate net is in on_nets join top to bottom."""
    reach = {top}
    changed = True
    while changed:
        changed = False
        for device in devices:
            if not device.is_nmos or device.gate not in on_nets:
                continue
            ends = {device.drain, device.source}
            if ends & reach and not ends <= reach:
                reach |= ends
                changed = True
    return bottom in reach


def input_levels(inputs):
    """Every assignment of the true inputs, as dicts of 0 and 1."""
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def on_nets(levels):
    """Input nets that are high for one assignment, complements included."""
    nets = set()
    for name, level in levels.items():
        nets.add(name if level else name + "_N")
    return nets
