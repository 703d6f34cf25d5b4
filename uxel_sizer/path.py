# ----------------------------------------------------------------------------
# path.py    Block's worst path simulated against OpenSTA
# ----------------------------------------------------------------------------
"""The worst path of the routed block, run again in ngspice.

The cells of the first path in the flow's timing report are chained on their
extracted netlists. Every net that a chained cell drives is one node, loaded
by its total capacitance from the SPEF, by the Liberty capacitance of the
pins on it whose cells are not chained, and by the output port's set_load.
Wire resistance is left out. Side inputs are held by ideal sources, and when
more than one side state gives the path's edges, every combination is run
and the slowest is compared with the arrival that OpenSTA reports.
"""

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import characterise, liberty, measure, spice, topology

LIMIT_PCT = 10.0
STEP_NS = 0.005
MAX_RUNS = 16
STA_CAP_ROUNDING_FF = 0.5       # the report's caps carry 3 digits in pF
CORNER = "tt_025C_5v00"


class PathError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Timing report
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    name: str          # port, or instance/pin
    cell: str          # in, out, or the cell name
    edge: str          # rise or fall
    cap_pf: float      # None where the report leaves the column empty
    slew_ns: float
    delay_ns: float
    time_ns: float

    @property
    def is_port(self):
        return self.cell in ("in", "out")


@dataclass
class TimingPath:
    start: str
    end: str
    points: list
    arrival_ns: float


COLUMNS = ("Cap", "Slew", "Delay", "Time")
EDGES = {"^": "rise", "v": "fall"}
_POINT = re.compile(r"([\^v])\s+(\S+)\s+\(([^()\s]+)\)$")


def _value(text, where, column):
    text = text.strip()
    if not text:
        return None
    try:
        return float(text)
    except ValueError:
        raise PathError(f"{where}: {column} column holds {text!r}, not a number") from None


def _spans(header, where):
    """(start, end) of each numeric column, and where the description starts."""
    words = [(match.group(), match.start(), match.end()) for match in re.finditer(r"\S+", header)]
    names = [word for word, _, _ in words]
    missing = [name for name in COLUMNS if name not in names]
    if missing or names[-1] != "Description":
        raise PathError(f"{where}: the header {header.strip()!r} lacks {', '.join(missing) or 'Description'} "
                        f"(the flow must run report_checks with -fields {{slew cap}})")
    spans, start = {}, 0
    for word, _, end in words[:-1]:
        spans[word] = (start, end)
        start = end
    return spans, start


def read_timing(path):
    """The first path of a report_checks report, which is the worst."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"no timing report {path}")
    lines = path.read_text().splitlines()
    heading, spans, body, points, arrival = {}, None, None, [], None
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        text = line.strip()
        if spans is None:
            match = re.match(r"(Startpoint|Endpoint|Path Group|Path Type|Corner): (\S+)(?: \((.+)\))?$", text)
            if match:
                if match[1] in heading:
                    raise PathError(f"{where}: a second {match[1]} line before the path")
                heading[match[1]] = (match[2], match[3])
            elif text.endswith("Description"):
                spans, body = _spans(line, where)
            elif re.fullmatch(r"-{10,}", text):
                raise PathError(f"{where}: no column header (Cap Slew Delay Time Description) before the path")
            elif text:
                raise PathError(f"{where}: cannot read {text!r}")
            continue
        if re.fullmatch(r"-{10,}", text):
            if points:
                raise PathError(f"{where}: the first path has no data arrival time line")
            continue
        numbers = {column: _value(line[start:end], where, column) for column, (start, end) in spans.items()}
        description = line[body:].strip()
        if description == "data arrival time":
            arrival = numbers["Time"]
            if arrival is None or any(numbers[column] is not None for column in ("Cap", "Slew", "Delay")):
                raise PathError(f"{where}: cannot read the arrival line {text!r}")
            break
        if re.fullmatch(r"[\^v] input external delay", description):
            continue
        match = _POINT.fullmatch(description)
        if not match or numbers["Time"] is None or numbers["Delay"] is None or numbers["Slew"] is None:
            raise PathError(f"{where}: cannot read {text!r}")
        points.append(Point(match[2], match[3], EDGES[match[1]], numbers["Cap"], numbers["Slew"],
                            numbers["Delay"], numbers["Time"]))

    for key in ("Startpoint", "Endpoint", "Path Type"):
        if key not in heading:
            raise PathError(f"{path}: no {key} line, so the report holds no path")
    if spans is None:
        raise PathError(f"{path}: no column header (Cap Slew Delay Time Description)")
    if arrival is None:
        raise PathError(f"{path}: the first path has no data arrival time line")
    if heading["Path Type"][0] != "max":
        raise PathError(f"{path}: the first path is of type {heading['Path Type'][0]}, not max")
    if "Corner" in heading and heading["Corner"][0] != CORNER:
        raise PathError(f"{path}: the first path is timed at {heading['Corner'][0]}, not {CORNER}")
    start, end = heading["Startpoint"][0], heading["Endpoint"][0]
    if len(points) < 3 or points[0].cell != "in" or points[-1].cell != "out":
        raise PathError(f"{path}: the first path does not run from an input port through a cell to an output port")
    if points[0].name != start or points[-1].name != end:
        raise PathError(f"{path}: the path runs from {points[0].name} to {points[-1].name}, "
                        f"its heading from {start} to {end}")
    if any(point.is_port for point in points[1:-1]):
        raise PathError(f"{path}: a port stands inside the path")
    if abs(points[-1].time_ns - arrival) > 1e-9:
        raise PathError(f"{path}: the last point arrives at {points[-1].time_ns} ns, the path at {arrival} ns")
    return TimingPath(start, end, points, arrival)


def read_summary(path):
    """(delay ns, start, end) of the summary's worst_delay_ns line."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"no summary {path}")
    found = [re.fullmatch(r"worst_delay_ns\s+(\S+)\s+(\S+) to (\S+)", line.strip())
             for line in path.read_text().splitlines() if line.startswith("worst_delay_ns")]
    if len(found) != 1 or not found[0]:
        raise PathError(f"{path}: no single readable worst_delay_ns line")
    return _value(found[0][1], path, "worst_delay_ns"), found[0][2], found[0][3]


def check_summary(timing, summary):
    delay, start, end = summary
    if (start, end) != (timing.start, timing.end) or abs(delay - timing.arrival_ns) > 5e-4:
        raise PathError(f"the summary's worst path is {start} to {end} at {delay} ns, the timing report's first "
                        f"is {timing.start} to {timing.end} at {timing.arrival_ns} ns")


# ----------------------------------------------------------------------------
# SPEF
# ----------------------------------------------------------------------------

@dataclass
class Net:
    name: str
    total_ff: float
    pins: list = field(default_factory=list)       # (instance, pin, direction)
    ports: list = field(default_factory=list)      # (port, direction)


@dataclass
class Parasitics:
    nets: dict           # name: Net
    cells: dict          # instance: cell


C_UNITS = {"FF": 1.0, "PF": 1e3, "NF": 1e6}


def _unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path):
    """Total capacitance in fF and the connections of every D_NET."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"no SPEF {path}")
    scale, delimiter, names = None, ":", {}
    nets, cells = {}, {}
    section, net = None, None
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number}"
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        keyword = words[0]

        if keyword == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in C_UNITS:
                raise PathError(f"{where}: cannot read the capacitance unit {line!r}")
            scale = _value(words[1], where, "*C_UNIT") * C_UNITS[words[2].upper()]
        elif keyword == "*DELIMITER" and len(words) == 2:
            delimiter = words[1]
        elif keyword in ("*NAME_MAP", "*PORTS"):
            section = keyword
        elif keyword == "*D_NET":
            if net is not None:
                raise PathError(f"{where}: *D_NET {net.name} has no *END")
            if len(words) != 3:
                raise PathError(f"{where}: cannot read {line!r}")
            if scale is None:
                raise PathError(f"{where}: a *D_NET before the *C_UNIT line")
            name = _unescape(names.get(words[1], words[1]))
            if name in nets:
                raise PathError(f"{where}: a second *D_NET {name}")
            net = Net(name, _value(words[2], where, "*D_NET total") * scale)
            section = "*D_NET"
        elif keyword == "*END":
            if net is None:
                raise PathError(f"{where}: *END outside a *D_NET")
            nets[net.name] = net
            net, section = None, None
        elif keyword in ("*CONN", "*CAP", "*RES", "*INDUC"):
            if net is None:
                raise PathError(f"{where}: {keyword} outside a *D_NET")
            section = keyword
        elif section == "*CONN" and keyword in ("*I", "*P"):
            if len(words) < 3 or words[2] not in ("I", "O", "B"):
                raise PathError(f"{where}: cannot read {line!r}")
            if keyword == "*P":
                net.ports.append((_unescape(names.get(words[1], words[1])), words[2]))
                continue
            instance, sep, pin = words[1].rpartition(delimiter)
            if not sep or not instance or not pin:
                raise PathError(f"{where}: {words[1]!r} names no instance{delimiter}pin")
            instance = _unescape(names.get(instance, instance))
            net.pins.append((instance, _unescape(pin), words[2]))
            extra = dict(zip(words[3::2], words[4::2]))
            if "*D" in extra:
                if cells.setdefault(instance, extra["*D"]) != extra["*D"]:
                    raise PathError(f"{where}: {instance} is both {cells[instance]} and {extra['*D']}")
        elif section in ("*CAP", "*RES", "*INDUC"):
            if not words[0].isdigit():
                raise PathError(f"{where}: cannot read {line!r}")
        elif section == "*NAME_MAP" and keyword.startswith("*") and len(words) == 2:
            names[keyword] = words[1]
        elif section == "*PORTS" and len(words) >= 2 and not keyword.startswith("*"):
            pass
        elif keyword.startswith("*") and section is None and net is None:
            pass
        else:
            raise PathError(f"{where}: cannot read {line!r}")
    if net is not None:
        raise PathError(f"{path}: *D_NET {net.name} has no *END")
    if scale is None:
        raise PathError(f"{path}: no *C_UNIT line")
    if not nets:
        raise PathError(f"{path}: no *D_NET")
    return Parasitics(nets, cells)


# ----------------------------------------------------------------------------
# Liberty cells
# ----------------------------------------------------------------------------

@dataclass
class CellPins:
    name: str
    inputs: list         # every input pin, complements included
    functions: dict      # output pin: expression
    caps_ff: dict        # input pin: {rise, fall}

    @property
    def trues(self):
        return [pin for pin in self.inputs if not (pin.endswith("_N") and pin[:-2] in self.inputs)]

    def true_of(self, pin):
        """(true input, inverted) of an input pin."""
        if pin.endswith("_N") and pin[:-2] in self.inputs:
            return pin[:-2], True
        if pin in self.inputs:
            return pin, False
        raise PathError(f"{self.name} has no input {pin}")

    def level(self, pin, levels):
        name, inverted = self.true_of(pin)
        return 1 - levels[name] if inverted else levels[name]

    def output(self, pin, levels):
        if pin not in self.functions:
            raise PathError(f"{self.name} has no output {pin}")
        return int(topology.evaluate(topology.parse(self.functions[pin]), levels))


CAP_UNITS = {"pf": 1e3, "ff": 1.0}


def cell_pins(top, name):
    unit = top.attributes.get("capacitive_load_unit")
    if not unit or len(unit) != 2 or unit[1].lower() not in CAP_UNITS:
        raise PathError(f"the Liberty's capacitive_load_unit {unit} is not in pf or ff")
    scale = float(unit[0]) * CAP_UNITS[unit[1].lower()]
    cells = [cell for cell in top.all("cell") if cell.args and cell.args[0] == name]
    if len(cells) != 1:
        raise PathError(f"cell {name} is not in the Liberty")
    inputs, functions, caps = [], {}, {}
    for pin in cells[0].all("pin"):
        direction = pin.attributes.get("direction")
        if direction == "input":
            inputs.append(pin.args[0])
            # A pin with one capacitance has it for both edges.
            plain = pin.attributes.get("capacitance")
            try:
                caps[pin.args[0]] = {edge: float(pin.attributes.get(f"{edge}_capacitance", plain)) * scale
                                     for edge in ("rise", "fall")}
            except (TypeError, ValueError):
                raise PathError(f"{name}/{pin.args[0]} has no readable rise and fall capacitance") from None
        elif direction == "output":
            if "function" not in pin.attributes:
                raise PathError(f"{name}/{pin.args[0]} has no function")
            functions[pin.args[0]] = pin.attributes["function"]
    return CellPins(name, inputs, functions, caps)


# ----------------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------------

@dataclass
class Stage:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_edge: str
    output_edge: str
    output_net: str
    sta_delay_ns: float
    sta_cap_pf: float
    states: list         # side states that give the path's edges, {true input: level}
    nets: dict           # signal pin: net


@dataclass
class Chain:
    path: TimingPath
    stages: list
    pins: dict           # cell: CellPins
    sources: dict        # input port net: edge
    driven: dict         # net: (stage index, output pin)
    edges: dict          # driven net: edge
    held: dict           # net: [(stage index, input pin)]
    loads_ff: dict       # driven net: load outside the chain
    sta_loads_ff: dict   # driven net: load with every pin, as STA counts it

    @property
    def start_net(self):
        return next(iter(self.sources))


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def _net_of(parasitics, instance, pin):
    found = [net.name for net in parasitics.nets.values() if any(i == instance and p == pin for i, p, _ in net.pins)]
    if len(found) != 1:
        raise PathError(f"{len(found)} SPEF nets connect {instance}/{pin}" if found else
                        f"no SPEF net connects {instance}/{pin}")
    return found[0]


def _port_net(parasitics, port):
    found = [net.name for net in parasitics.nets.values() if any(name == port for name, _ in net.ports)]
    if len(found) != 1:
        raise PathError(f"{len(found)} SPEF nets hold port {port}" if found else f"no SPEF net holds port {port}")
    return found[0]


def side_states(cell, input_pin, input_edge, output_pin, output_edge):
    """Levels of the other true inputs under which the arc makes exactly the reported edges."""
    name, inverted = cell.true_of(input_pin)
    rises = (input_edge == "rise") != inverted
    others = [other for other in cell.trues if other != name]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, bits))
        before = cell.output(output_pin, {**state, name: 0 if rises else 1})
        after = cell.output(output_pin, {**state, name: 1 if rises else 0})
        if before != after and after == (output_edge == "rise"):
            states.append(state)
    if not states:
        raise PathError(f"no level of the other inputs of {cell.name} makes {input_pin} {input_edge} "
                        f"give {output_pin} {output_edge}")
    return states


def _rail_edge(cell, output, path_output, edge):
    """Edge of one output of a cell whose path output makes edge."""
    states = [dict(zip(cell.trues, bits)) for bits in itertools.product((0, 1), repeat=len(cell.trues))]
    pairs = {(cell.output(output, state), cell.output(path_output, state)) for state in states}
    if all(mine == theirs for mine, theirs in pairs):
        return edge
    if all(mine != theirs for mine, theirs in pairs):
        return opposite(edge)
    raise PathError(f"{cell.name}/{output} is neither equal nor opposite to {path_output}")


def _stages(timing, parasitics, cells):
    stages, previous = [], timing.points[0]
    net_in = _port_net(parasitics, timing.start)
    for point in timing.points[1:-1]:
        instance, sep, output_pin = point.name.rpartition("/")
        if not sep:
            raise PathError(f"the report's point {point.name} names no instance/pin")
        known = parasitics.cells.get(instance)
        if known != point.cell:
            raise PathError(f"the report has {instance} as {point.cell}, the SPEF as {known}")
        cell = cells(point.cell)
        on_net = [pin for i, pin, direction in parasitics.nets[net_in].pins if i == instance and direction == "I"]
        if len(on_net) != 1:
            raise PathError(f"net {net_in} reaches {len(on_net)} inputs of {instance}, so the arc to "
                            f"{point.name} is not known")
        nets = {pin: _net_of(parasitics, instance, pin) for pin in [*cell.inputs, *cell.functions]}
        states = side_states(cell, on_net[0], previous.edge, output_pin, point.edge)
        stages.append(Stage(instance, point.cell, on_net[0], output_pin, previous.edge, point.edge,
                            nets[output_pin], point.time_ns - previous.time_ns, point.cap_pf, states, nets))
        previous, net_in = point, nets[output_pin]
    if _port_net(parasitics, timing.end) != net_in:
        raise PathError(f"port {timing.end} is not on net {net_in} of {previous.name}")
    stages[-1].sta_delay_ns += timing.points[-1].time_ns - previous.time_ns
    if len({stage.instance for stage in stages}) != len(stages):
        raise PathError("the path passes one instance twice")
    return stages


def chain(timing, parasitics, top, output_load_ff):
    """Cells, nets, side states and loads of the path."""
    pins = {}

    def cells(name):
        if name not in pins:
            pins[name] = cell_pins(top, name)
        return pins[name]

    stages = _stages(timing, parasitics, cells)

    # nets that the chained cells drive, both rails
    driven, edges = {}, {}
    for index, stage in enumerate(stages):
        cell = pins[stage.cell]
        for output in cell.functions:
            net = stage.nets[output]
            if net in driven:
                raise PathError(f"net {net} is driven twice along the path")
            driven[net] = (index, output)
            edges[net] = _rail_edge(cell, output, stage.output_pin, stage.output_edge)

    # the switching pair of each stage comes from the stage before, every other input is held
    start = _port_net(parasitics, timing.start)
    sources, held = {start: timing.points[0].edge}, {}
    for index, stage in enumerate(stages):
        cell = pins[stage.cell]
        switching, _ = cell.true_of(stage.input_pin)
        for pin in cell.inputs:
            net = stage.nets[pin]
            name, _ = cell.true_of(pin)
            if name != switching:
                held.setdefault(net, []).append((index, pin))
                continue
            want = stage.input_edge if pin == stage.input_pin else opposite(stage.input_edge)
            if index == 0:
                if net not in sources:
                    if not any(direction == "I" for _, direction in parasitics.nets[net].ports):
                        raise PathError(f"{stage.instance}/{pin} pairs with {stage.input_pin} but net {net} "
                                        f"is no input port")
                    sources[net] = want
                found = sources[net]
            elif driven.get(net, (None,))[0] == index - 1:
                found = edges[net]
            else:
                raise PathError(f"{stage.instance}/{pin} pairs with {stage.input_pin} but net {net} is not "
                                f"driven by {stages[index - 1].instance}")
            if found != want:
                raise PathError(f"{stage.instance}/{pin} is on net {net}, which makes a {found} where the "
                                f"pair needs a {want}")
    for net, users in held.items():
        if net in driven or net in sources:
            index, pin = users[0]
            raise PathError(f"net {net} switches along the path and also feeds side input "
                            f"{stages[index].instance}/{pin}, which must be held")

    # loads, with the chained cells' own pins left to their transistors
    instances = {stage.instance for stage in stages}
    loads, sta_loads = {}, {}
    for net in driven:
        spef = parasitics.nets[net]
        outside = every = spef.total_ff
        for instance, pin, direction in spef.pins:
            if direction != "I":
                continue
            if instance not in parasitics.cells:
                raise PathError(f"the SPEF names no cell for {instance}, whose pin {pin} is on net {net}")
            cell = cells(parasitics.cells[instance])
            if pin not in cell.caps_ff:
                raise PathError(f"{cell.name} has no input {pin} ({instance} on net {net})")
            every += cell.caps_ff[pin][edges[net]]
            if instance not in instances:
                outside += cell.caps_ff[pin][edges[net]]
        if any(direction == "O" for _, direction in spef.ports):
            outside += output_load_ff
            every += output_load_ff
        loads[net], sta_loads[net] = outside, every
    return Chain(timing, stages, pins, sources, driven, edges, held, loads, sta_loads)


def check_loads(found):
    """Stops where a path net's load differs from the Cap that OpenSTA reports beyond its rounding."""
    for stage in found.stages:
        if stage.sta_cap_pf is None:
            raise PathError(f"the report gives no Cap for {stage.instance}/{stage.output_pin}")
        mine = found.sta_loads_ff[stage.output_net]
        theirs = stage.sta_cap_pf * 1e3
        if abs(mine - theirs) > STA_CAP_ROUNDING_FF * (1 + 1e-6):
            raise PathError(f"{stage.instance}/{stage.output_pin}: net {stage.output_net} holds {mine:.3f} fF "
                            f"from the SPEF, the Liberty and set_load, but OpenSTA reports {theirs:.1f} fF")


def side_runs(found):
    """(side state of each stage, {held net: level}) of every combination."""
    combinations = list(itertools.product(*[stage.states for stage in found.stages]))
    if len(combinations) > MAX_RUNS:
        raise PathError(f"the path has {len(combinations)} side-state combinations, over the {MAX_RUNS} allowed")
    runs = []
    for combination in combinations:
        levels = {}
        for net, users in found.held.items():
            for index, pin in users:
                level = found.pins[found.stages[index].cell].level(pin, combination[index])
                if levels.setdefault(net, level) != level:
                    raise PathError(f"net {net} must be held at both levels at once")
        runs.append((combination, levels))
    return runs


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _node(name):
    return re.sub(r"[^a-z0-9_]", "_", name.lower())


def node_names(found):
    nodes = {}
    for net in [*found.sources, *found.driven, *found.held]:
        node = _node(net)
        if node in ("0", "vdd", "vss", "gnd") or node in nodes.values():
            raise PathError(f"net {net} gives the SPICE node {node}, which is taken")
        nodes[net] = node
    return nodes


def subckt_ports(netlist, cell):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PathError(f"no extracted netlist {netlist}: run signoff extract first")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise PathError(f"{netlist} holds no .subckt {cell}")


def stop_ns(found, slew_ns):
    settle = sum(characterise.SETTLE_NS + characterise.SETTLE_NS_PER_FF * found.loads_ff[stage.output_net]
                 for stage in found.stages)
    return round(characterise.START_NS + characterise.ramp_ns(slew_ns) + settle, 3)


def watched(found):
    """Nets written by every run: the input, the path nets, then the other rails."""
    nets = [found.start_net] + [stage.output_net for stage in found.stages]
    return nets + [net for net in [*found.sources, *found.driven] if net not in nets]


def run_file(index):
    return f"run{index}.txt"


def deck(found, corner, extracted, slew_ns, title):
    """Deck text and the number of runs in it."""
    nodes = node_names(found)
    runs = side_runs(found)
    cells = sorted({stage.cell for stage in found.stages})
    netlists = {cell: Path(extracted) / f"{cell}.spice" for cell in cells}
    lines = [f"* {title}", *spice.model_lines(corner),
             *[f".include {netlists[cell].resolve()}" for cell in cells],
             f".param t1={characterise.START_NS}n ramp={characterise.ramp_ns(slew_ns):.9g}n",
             *[f".param l_{nodes[net]}={level}" for net, level in runs[0][1].items()],
             "vvdd vdd 0 {vdd}", "vvss vss 0 0"]

    lines.append("* input ports")
    for net, edge in found.sources.items():
        low, high = ("0", "{vdd}") if edge == "rise" else ("{vdd}", "0")
        lines.append(f"v{nodes[net]} {nodes[net]} 0 pwl(0 {low} {{t1}} {low} {{t1+ramp}} {high})")
    if found.held:
        lines.append("* side inputs")
    for net in found.held:
        lines.append(f"v{nodes[net]} {nodes[net]} 0 {{l_{nodes[net]}*vdd}}")

    lines.append("* path cells")
    for stage in found.stages:
        ports = subckt_ports(netlists[stage.cell], stage.cell)
        if sorted(ports) != sorted([*stage.nets, "VDD", "VSS"]):
            raise PathError(f"{netlists[stage.cell]} has ports {' '.join(ports)}, the Liberty "
                            f"{' '.join(stage.nets)} VDD VSS")
        connected = [port.lower() if port in ("VDD", "VSS") else nodes[stage.nets[port]] for port in ports]
        lines.append(f"x{_node(stage.instance)} {' '.join(connected)} {stage.cell}")

    lines.append("* loads: SPEF total, pins of cells not simulated, output port load")
    for net in found.driven:
        lines.append(f"c{nodes[net]} {nodes[net]} 0 {found.loads_ff[net]:.6g}f")

    probes = " ".join(f"v({nodes[net]})" for net in watched(found))
    stop = stop_ns(found, slew_ns)
    lines += [f".option {characterise.OPTIONS}", ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (combination, levels) in enumerate(runs):
        states = "; ".join(f"{stage.instance} {_state(state)}" for stage, state in zip(found.stages, combination)
                           if state)
        lines.append(f"* run {index}: {states or 'no side inputs'}")
        lines += [f"alterparam l_{nodes[net]}={level}" for net, level in levels.items()]
        lines += ["reset", f"tran {STEP_NS / 5:.9g}n {stop:.9g}n 0 {STEP_NS:.9g}n",
                  f"wrdata {run_file(index)} {probes}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), len(runs)


def _state(state):
    return " ".join(f"{name}={level}" for name, level in state.items())


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

@dataclass
class Measured:
    index: int
    states: tuple
    delays_ns: list      # each stage, from its input net's crossing to its output net's
    total_ns: float
    skews_ns: list       # each stage's other rail after its path net, None for one output


def _crossing(times, values, level, edge, net):
    right = measure.crossings(times, values, level, edge == "rise")
    wrong = measure.crossings(times, values, level, edge != "rise")
    if len(right) != 1 or wrong:
        raise measure.MeasureError(f"net {net} crosses {level:.3g} V {len(right)} times in a {edge} and "
                                   f"{len(wrong)} times the other way, where one {edge} is expected")
    return right[0]


def measure_run(found, index, waves, vdd, stop):
    """Stage and path delays of one run, between the Liberty's thresholds."""
    times = waves["time"]
    if times[-1] < stop * 1e-9 * (1 - 1e-6):
        raise measure.MeasureError(f"run {index} ends at {times[-1]:.4g} s, before {stop:.4g} ns")
    column = {net: waves[f"v({_node(net)})"] for net in watched(found)}
    edges = {**found.sources, **found.edges}
    for net, values in column.items():
        for at, level in ((times[0], edges[net] == "fall"), (times[-1], edges[net] == "rise")):
            value = measure.value_at(times, values, at)
            if abs(value - vdd * level) > vdd * characterise.SETTLED_PCT / 100:
                raise measure.MeasureError(f"run {index}: net {net} stands at {value:.3f} V at {at * 1e9:.3g} ns, "
                                           f"where its {edges[net]} puts it at {vdd * level:g} V")
    start = found.start_net
    crossed = [_crossing(times, column[start], vdd * characterise.INPUT_PCT / 100, edges[start], start)]
    for stage in found.stages:
        crossed.append(_crossing(times, column[stage.output_net], vdd * characterise.OUTPUT_PCT / 100,
                                 stage.output_edge, stage.output_net))
    delays = [(after - before) * 1e9 for before, after in zip(crossed, crossed[1:])]
    skews = []
    for stage, at in zip(found.stages, crossed[1:]):
        rails = [net for net, (index, _) in found.driven.items()
                 if found.stages[index] is stage and net != stage.output_net]
        if not rails:
            skews.append(None)
            continue
        other = _crossing(times, column[rails[0]], vdd * characterise.OUTPUT_PCT / 100, edges[rails[0]], rails[0])
        skews.append((other - at) * 1e9)
    return Measured(index, (), delays, (crossed[-1] - crossed[0]) * 1e9, skews)


def slowest(measured):
    """The run with the longest path delay; the first of equal ones."""
    if not measured:
        raise PathError("no run to take the slowest of")
    return max(measured, key=lambda each: each.total_ns)


def difference_pct(sta_ns, spice_ns):
    if not sta_ns > 0:
        raise PathError(f"the STA path delay {sta_ns} ns is not positive")
    return 100 * (spice_ns - sta_ns) / sta_ns


def agrees(sta_ns, spice_ns):
    return abs(difference_pct(sta_ns, spice_ns)) <= LIMIT_PCT


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def sdc_settings(sdc):
    """(input slew ns, output load pF) that the block's SDC sets."""
    sdc = Path(sdc)
    if not sdc.is_file():
        raise PathError(f"no SDC {sdc}")
    text = sdc.read_text()
    values = []
    for name in ("set_input_transition", "set_load"):
        found = re.findall(rf"^\s*{name}\s+(\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise PathError(f"{sdc}: {len(found)} {name} lines, where one is expected")
        values.append(_value(found[0], sdc, name))
    return tuple(values)


def check_input_slew(report_ns, sdc_ns, sdc):
    if abs(report_ns - sdc_ns) > 5e-4:
        raise PathError(f"the report's input slew is {report_ns} ns, {sdc} sets {sdc_ns} ns")


def simulate(found, corner, extracted, slew_ns, out):
    """Every run of the path's deck, measured."""
    title = f"{found.path.start} to {found.path.end} at {corner.name}, worst path of the block"
    text, count = deck(found, corner, extracted, slew_ns, title)
    job = spice.Job("path", Path(out), text, tuple(run_file(index) for index in range(count)))
    spice.run(job)
    names = ["time"] + [f"v({_node(net)})" for net in watched(found)]
    stop = stop_ns(found, slew_ns)
    runs = side_runs(found)
    measured = []
    for index in range(count):
        waves = spice.read_columns(job.folder / run_file(index), names)
        try:
            each = measure_run(found, index, waves, corner.vdd, stop)
        except measure.MeasureError as error:
            raise PathError(f"{job.deck_path}: {error}") from None
        each.states = runs[index][0]
        measured.append(each)
    return measured


def table(found, worst, count):
    path = found.path
    lines = [f"worst path {path.start} to {path.end}, {count} run{'s' if count > 1 else ''} of side states",
             f"{'stage':<5} {'instance':<10} {'cell':<16} {'arc':<11} {'edges':<10} {'load fF':>7} "
             f"{'STA ns':>7} {'ngspice ns':>10} {'rail ns':>7}  side inputs"]
    rows = zip(found.stages, worst.delays_ns, worst.skews_ns, worst.states)
    for number, (stage, delay, skew, state) in enumerate(rows, start=1):
        arc = f"{stage.input_pin} to {stage.output_pin}"
        edges = f"{stage.input_edge} {stage.output_edge}"
        rail = "-" if skew is None else f"{skew:+.3f}"
        lines.append(f"{number:<5} {stage.instance:<10} {stage.cell:<16} {arc:<11} {edges:<10} "
                     f"{found.loads_ff[stage.output_net]:>7.2f} {stage.sta_delay_ns:>7.3f} {delay:>10.3f} "
                     f"{rail:>7}  {_state(state) or '-'}")
    difference = difference_pct(path.arrival_ns, worst.total_ns)
    lines.append(f"{'path':<5} {path.start + ' to ' + path.end:<62} {path.arrival_ns:>7.3f} {worst.total_ns:>10.3f}")
    lines.append("rail ns: the other output rail of the stage crosses 50 percent this long after the path net")
    lines.append(f"ngspice {worst.total_ns:.3f} ns against OpenSTA {path.arrival_ns:.3f} ns: "
                 f"{difference:+.1f} percent, limit {LIMIT_PCT:g} percent, "
                 + ("agrees" if agrees(path.arrival_ns, worst.total_ns) else "DIFFERS"))
    return lines


# A difference over the limit fails unless signoff/pending lists it under
# PENDING_KEY, and a listed difference that is gone fails too, so the row
# leaves the list when the two agree.
PENDING_KEY = "release:aim:worst_path"


def pending_reason(path, key=PENDING_KEY):
    """The reason that the pending list gives for key, or None."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"no pending list {path}")
    found = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) != 2:
            raise PathError(f"{path}:{number}: the row {parts[0]!r} gives no reason")
        if parts[0] == key:
            if found is not None:
                raise PathError(f"{path}:{number}: {key} is listed twice")
            found = parts[1]
    return found


def judge(agreed, reason):
    """(verdict line, exit status) of the check, given the pending row's reason or None."""
    if agreed and reason is None:
        return "path check passed", 0
    if agreed:
        return f"path check FAILED: the path agrees, so the pending row {PENDING_KEY} must be removed", 1
    if reason is None:
        return f"path check FAILED: more than {LIMIT_PCT:g} percent apart, and {PENDING_KEY} is not pending", 1
    return f"path check missed, listed in signoff/pending as {PENDING_KEY}: {reason}", 0


def run(block, liberty_path, extracted, sdc, out):
    """Printed lines and whether ngspice agrees with OpenSTA within the limit."""
    block = Path(block)
    timing = read_timing(block / "timing.rpt")
    check_summary(timing, read_summary(block / "summary.rpt"))
    slew_ns, load_pf = sdc_settings(sdc)
    check_input_slew(timing.points[0].slew_ns, slew_ns, sdc)
    top = liberty.read(liberty_path)
    if not top.args or CORNER not in top.args[0]:
        raise PathError(f"{liberty_path} is not the {CORNER} Liberty")
    found = chain(timing, read_spef(block / "final.spef"), top, load_pf * 1e3)
    check_loads(found)
    corner = spice.corner(CORNER)
    measured = simulate(found, corner, extracted, slew_ns, out)
    worst = slowest(measured)
    lines = [f"path check of {block} at {corner.name}: input slew {slew_ns:g} ns, output load {load_pf * 1e3:g} fF"]
    lines += table(found, worst, len(measured))
    return lines, agrees(timing.arrival_ns, worst.total_ns)
