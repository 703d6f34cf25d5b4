# ----------------------------------------------------------------------------
# path.py    Block's worst path simulated against OpenSTA
# ----------------------------------------------------------------------------
"""The worst paths of the routed block, run again in ngspice.

The cells of the first path in each of the flow's two path reports (input to
output, and register to register or, where none, into or out of a register)
are chained on their extracted netlists. Every net that a chained cell drives
is one node, loaded by its total capacitance from the SPEF, by the Liberty
capacitance of the pins on it whose cells are not chained, and by the output
port's set_load. Wire resistance is left out. A side input on a net of the
path is driven by that net, as in the block. Every other side input is held
by an ideal source, and when more than one side state gives the path's edges,
the slowest is compared with the arrival that OpenSTA reports.
"""

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import characterise, liberty, measure, sequential, spice, topology

LIMIT_PCT = 10.0
STEP_NS = 0.005
MAX_RUNS = 16
STOP_SHARE = 1.5        # of OpenSTA's arrival, before the last net settles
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
    start: str           # input port, or the instance of the launching register
    end: str             # output port, or the instance of the capturing register
    points: list         # the input port, each stage's output, the output port or data pin
    arrival_ns: float
    clock: Point = None  # clock pin of the launching register

    @property
    def kind(self):
        launch = "register" if self.clock else "input"
        capture = "output" if self.points[-1].is_port else "register"
        return f"{launch} to {capture}"

    @property
    def end_pin(self):
        """(instance, pin) of the capturing register's data pin, or None at an output port."""
        if self.points[-1].is_port:
            return None
        instance, _, pin = self.points[-1].name.rpartition("/")
        return instance, pin


COLUMNS = ("Cap", "Slew", "Delay", "Time")
EDGES = {"^": "rise", "v": "fall"}
_POINT = re.compile(r"([\^v])\s+(\S+)\s+\(([^()\s]+)\)$")
_CLOCK_LINES = re.compile(r"[\^v] input external delay|clock \S+ \(rise edge\)|clock source latency")
NO_PATH = "No paths found."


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
    """The first path of a report_checks report, which is the worst, or None where it says no path is found."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"no timing report {path}")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    if [line.strip() for line in lines if line.strip()] == [NO_PATH]:
        return None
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
        if _CLOCK_LINES.fullmatch(description) and not points:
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
    return _checked_path(path, heading, points, arrival)


def _checked_path(path, heading, points, arrival):
    """The path of the report once its points agree with its heading."""
    (start, start_kind), (end, end_kind) = heading["Startpoint"], heading["Endpoint"]
    if len(points) < 3 or points[0].cell != "in":
        raise PathError(f"{path}: the first path does not start at an input port")
    clock = None
    if start_kind != "input port":
        if any(point.is_port or _owner(point.name) != start for point in points[1:3]):
            raise PathError(f"{path}: the path starts at register {start}, but no clock pin of it follows "
                            f"port {points[0].name} (the flow must report with -format full_clock)")
        clock = points.pop(1)
        if clock.edge != "rise":
            raise PathError(f"{path}: register {start} is clocked on a falling edge")
    elif points[0].name != start:
        raise PathError(f"{path}: the path runs from {points[0].name}, its heading from {start}")
    last = points[-1]
    if end_kind is not None and end_kind.startswith("output port"):
        if last.cell != "out" or last.name != end:
            raise PathError(f"{path}: the path runs to {last.name}, its heading to output port {end}")
    elif last.is_port or _owner(last.name) != end:
        raise PathError(f"{path}: the path runs to {last.name}, its heading to register {end}")
    if len(points) < 3:
        raise PathError(f"{path}: the first path passes no cell")
    if any(point.is_port for point in points[1:-1]):
        raise PathError(f"{path}: a port stands inside the path")
    if abs(last.time_ns - arrival) > 1e-9:
        raise PathError(f"{path}: the last point arrives at {last.time_ns} ns, the path at {arrival} ns")
    return TimingPath(start, end, points, arrival, clock)


SUMMARY_KEYS = {"input to output": "worst_delay_ns", "register": "register_ns"}


def read_summary(path, key="worst_delay_ns"):
    """(delay ns, start, end) of the summary's line for key, or None where it names no path."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"no summary {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.split()[:1] == [key]]
    if len(lines) != 1:
        raise PathError(f"{path}: {len(lines)} {key} lines, where one is expected")
    if re.fullmatch(rf"{key}\s+none, .+", lines[0]):
        return None
    found = re.fullmatch(rf"{key}\s+(\S+)\s+(\S+) to (\S+)", lines[0])
    if not found:
        raise PathError(f"{path}: cannot read {lines[0]!r}")
    return _value(found[1], path, key), found[2], found[3]


def _owner(name):
    """The instance of instance/pin, or the port itself."""
    return name.rpartition("/")[0] or name


def check_summary(timing, summary):
    if summary is None:
        raise PathError(f"the summary names no path, the timing report {timing.start} to {timing.end}")
    delay, start, end = summary
    if (_owner(start), _owner(end)) != (timing.start, timing.end) or abs(delay - timing.arrival_ns) > 5e-4:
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
        elif keyword in ("*I", "*P") and section != "*CONN":
            raise PathError(f"{where}: {keyword} outside a *CONN section")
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
    clock: str = None    # clocked_on pin of a flip-flop
    states: dict = field(default_factory=dict)   # flip-flop state variable: (next_state, inverted)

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

    def captured(self, levels):
        """Value that a flip-flop stores at its clock edge."""
        next_state, _ = next(iter(self.states.values()))
        return int(topology.evaluate(topology.parse(next_state), levels))

    def output(self, pin, levels):
        """Level of an output; a flip-flop's is the one that it holds after its clock edge."""
        if pin not in self.functions:
            raise PathError(f"{self.name} has no output {pin}")
        function = self.functions[pin]
        if function in self.states:
            _, inverted = self.states[function]
            return 1 - self.captured(levels) if inverted else self.captured(levels)
        return int(topology.evaluate(topology.parse(function), levels))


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
    clock, states = None, {}
    for flop in cells[0].all("ff"):
        if len(flop.args) != 2 or not {"next_state", "clocked_on"} <= set(flop.attributes):
            raise PathError(f"{name} has an ff group without two states, next_state and clocked_on")
        clock = flop.attributes["clocked_on"]
        if clock not in inputs:
            raise PathError(f"{name} is clocked on {clock}, which is no input pin")
        states = {flop.args[0]: (flop.attributes["next_state"], False),
                  flop.args[1]: (flop.attributes["next_state"], True)}
    return CellPins(name, inputs, functions, caps, clock, states)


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
    sta_slew_ns: float   # slew at the input pin, as OpenSTA reports it for the net before
    nets: dict           # signal pin: net
    states: list = field(default_factory=list)   # held true inputs' levels that give the path's edges
    follows: dict = field(default_factory=dict)  # side input pin: net of the path that drives it
    followed: dict = field(default_factory=dict)  # true side input on the path: (before, after)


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


def side_states(cell, input_pin, input_edge, output_pin, output_edge, follows=None):
    """Levels of the held true inputs under which the arc makes exactly the reported edges.

    follows gives (before, after) of each true input that a net of the path
    drives. Those switch ahead of the path's input, so the output must stay
    put until the path's input moves. A flip-flop's stored value is set
    opposite to the one that its clock edge captures.
    """
    follows = follows or {}
    name, inverted = cell.true_of(input_pin)
    if cell.clock is not None and (name != cell.clock or input_edge != "rise"):
        raise PathError(f"{cell.name} captures on the rise of {cell.clock}, but the path passes {input_pin} "
                        f"{input_edge}")
    if cell.clock is not None and follows:
        raise PathError(f"a side input of flip-flop {cell.name} is driven by the path")
    rises = (input_edge == "rise") != inverted
    others = [other for other in cell.trues if other != name and other not in follows]
    ahead = {other: levels[0] for other, levels in follows.items()}
    behind = {other: levels[1] for other, levels in follows.items()}
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, bits))
        if cell.clock is not None:
            after = cell.output(output_pin, state)
            before = moved = 1 - after
        else:
            old = {**state, name: 0 if rises else 1}
            before = cell.output(output_pin, {**old, **ahead})
            moved = cell.output(output_pin, {**old, **behind})
            after = cell.output(output_pin, {**state, **behind, name: 1 if rises else 0})
        if before == moved != after and after == (output_edge == "rise"):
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
    net_in = _port_net(parasitics, previous.name)
    slew_in = (timing.clock or previous).slew_ns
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
        stages.append(Stage(instance, point.cell, on_net[0], output_pin, previous.edge, point.edge,
                            nets[output_pin], point.time_ns - previous.time_ns, point.cap_pf, slew_in, nets))
        previous, net_in, slew_in = point, nets[output_pin], point.slew_ns

    if timing.clock is not None and timing.clock.name != f"{stages[0].instance}/{stages[0].input_pin}":
        raise PathError(f"the report clocks {timing.clock.name}, but the path leaves "
                        f"{stages[0].instance}/{stages[0].input_pin}")
    if timing.end_pin is None:
        if _port_net(parasitics, timing.end) != net_in:
            raise PathError(f"port {timing.end} is not on net {net_in} of {previous.name}")
    else:
        if _net_of(parasitics, *timing.end_pin) != net_in:
            raise PathError(f"{timing.points[-1].name} is not on net {net_in} of {previous.name}")
        if any(stage.instance == timing.end_pin[0] for stage in stages):
            raise PathError(f"the path ends at {timing.points[-1].name}, whose instance it passes")
    stages[-1].sta_delay_ns += timing.points[-1].time_ns - previous.time_ns
    if len({stage.instance for stage in stages}) != len(stages):
        raise PathError("the path passes one instance twice")
    return stages


def _levels(edge, inverted):
    """(before, after) of a true input whose rail makes edge."""
    levels = (0, 1) if edge == "rise" else (1, 0)
    return tuple(1 - level for level in levels) if inverted else levels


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

    # the switching pair of each stage comes from the stage before
    start = _port_net(parasitics, timing.points[0].name)
    sources, held = {start: timing.points[0].edge}, {}
    for index, stage in enumerate(stages):
        cell = pins[stage.cell]
        switching, _ = cell.true_of(stage.input_pin)
        for pin in cell.inputs:
            net = stage.nets[pin]
            if cell.true_of(pin)[0] != switching:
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

    # side inputs: driven by a net of the path where they sit on one, else held
    for index, stage in enumerate(stages):
        cell = pins[stage.cell]
        switching, _ = cell.true_of(stage.input_pin)
        follows = {}
        for pin in cell.inputs:
            net = stage.nets[pin]
            name, inverted = cell.true_of(pin)
            if name == switching:
                continue
            if net not in sources and net not in driven:
                held.setdefault(net, []).append((index, pin))
                continue
            if net in driven and driven[net][0] >= index:
                raise PathError(f"net {net} feeds side input {stage.instance}/{pin} but is driven by "
                                f"{stages[driven[net][0]].instance}, which is not ahead of it on the path")
            levels = _levels({**sources, **edges}[net], inverted)
            if follows.setdefault(name, levels) != levels:
                raise PathError(f"the pins of {stage.instance}'s input {name} sit on nets of the path that "
                                f"make no complementary pair")
            stage.follows[pin] = net
        for pin in cell.inputs:
            if cell.true_of(pin)[0] in follows and pin not in stage.follows:
                raise PathError(f"{stage.instance}/{pin} would be held while its pair follows the path")
        stage.followed = follows
        stage.states = side_states(cell, stage.input_pin, stage.input_edge, stage.output_pin, stage.output_edge,
                                   follows)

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


def side_combinations(found):
    """(combinations of the stages' side states, whether they are all of them).

    Over MAX_RUNS combinations, each stage takes its states in turn instead,
    in as many runs as the stage with the most states has.
    """
    counts = [len(stage.states) for stage in found.stages]
    if math.prod(counts) <= MAX_RUNS:
        return list(itertools.product(*[stage.states for stage in found.stages])), True
    return [tuple(stage.states[turn % len(stage.states)] for stage in found.stages)
            for turn in range(max(counts))], False


def side_runs(found, combinations=None):
    """(side state of each stage, {held net: level}) of each combination, every one by default."""
    if combinations is None:
        combinations, _ = side_combinations(found)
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


def slowest_states(found, measured):
    """Each stage's side state in the run where that stage was slowest; the first of equal ones."""
    if not measured:
        raise PathError("no run to take the slowest states of")
    chosen = []
    for index in range(len(found.stages)):
        worst = max(measured, key=lambda each: each.delays_ns[index])
        chosen.append(worst.states[index])
    return tuple(chosen)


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


def _connections(netlist, stage, node_of):
    """Subcircuit line's nodes in the netlist's port order."""
    ports = subckt_ports(netlist, stage.cell)
    if sorted(ports) != sorted([*stage.nets, "VDD", "VSS"]):
        raise PathError(f"{netlist} has ports {' '.join(ports)}, the Liberty {' '.join(stage.nets)} VDD VSS")
    return [port.lower() if port in ("VDD", "VSS") else node_of(port) for port in ports]


def nodesets(instance, cell, state):
    """.nodeset line that starts a flip-flop opposite to the value that its clock edge captures."""
    stored = 1 - cell.captured(state)
    return sequential.latch_nodesets(f"x{_node(instance)}", stored, 1 - stored)


def stop_ns(found, slew_ns):
    """The input ramp, OpenSTA's arrival and half as much again, and the settling of the largest load."""
    settle = characterise.SETTLE_NS + characterise.SETTLE_NS_PER_FF * max(found.loads_ff.values())
    return round(characterise.START_NS + characterise.ramp_ns(slew_ns) + STOP_SHARE * found.path.arrival_ns
                 + settle, 3)


def watched(found):
    """Nets written by every run: the input, the path nets, then the other rails."""
    nets = [found.start_net] + [stage.output_net for stage in found.stages]
    return nets + [net for net in [*found.sources, *found.driven] if net not in nets]


def run_file(index):
    return f"run{index}.txt"


def _flop_states(found, runs):
    """(stage, state) of every chained flip-flop, which must be the same in every run."""
    flops = []
    for index, stage in enumerate(found.stages):
        if found.pins[stage.cell].clock is None:
            continue
        states = {tuple(sorted(combination[index].items())) for combination, _ in runs}
        if len(states) != 1:
            raise PathError(f"flip-flop {stage.instance} takes {len(states)} states over the runs")
        flops.append((stage, runs[0][0][index]))
    return flops


def deck(found, corner, extracted, slew_ns, title, runs=None):
    """Deck text and the number of runs in it."""
    nodes = node_names(found)
    runs = side_runs(found) if runs is None else runs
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
        connected = _connections(netlists[stage.cell], stage, lambda port: nodes[stage.nets[port]])
        lines.append(f"x{_node(stage.instance)} {' '.join(connected)} {stage.cell}")
    flops = _flop_states(found, runs)
    if flops:
        lines.append("* flip-flops start opposite to the value that they capture")
    for stage, state in flops:
        lines.append(nodesets(stage.instance, found.pins[stage.cell], state))

    lines.append("* loads: SPEF total, pins of cells not simulated, output port load")
    for net in found.driven:
        lines.append(f"c{nodes[net]} {nodes[net]} 0 {found.loads_ff[net]:.6g}f")

    probes = " ".join(f"v({nodes[net]})" for net in watched(found))
    stop = stop_ns(found, slew_ns)
    lines += [f".option {characterise.OPTIONS}", ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (combination, levels) in enumerate(runs):
        lines.append(f"* run {index}: {_states(found, combination)}")
        lines += [f"alterparam l_{nodes[net]}={level}" for net, level in levels.items()]
        lines += ["reset", f"tran {STEP_NS / 5:.9g}n {stop:.9g}n 0 {STEP_NS:.9g}n",
                  f"wrdata {run_file(index)} {probes}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), len(runs)


def _state(state):
    return " ".join(f"{name}={level}" for name, level in state.items())


def _side(stage, state):
    """Held levels and followed nets of one stage's side inputs."""
    follows = [f"{pin}<{net}" for pin, net in stage.follows.items() if not pin.endswith("_N")]
    return " ".join(part for part in (_state(state), *follows) if part)


def _states(found, combination):
    states = "; ".join(f"{stage.instance} {_side(stage, state)}" for stage, state in zip(found.stages, combination)
                       if _side(stage, state))
    return states or "no side inputs"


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


def simulate(found, corner, extracted, slew_ns, out, runs=None):
    """Every run of the path's deck, measured."""
    runs = side_runs(found) if runs is None else runs
    title = f"{found.path.start} to {found.path.end} at {corner.name}, worst {found.path.kind} path of the block"
    text, count = deck(found, corner, extracted, slew_ns, title, runs)
    job = spice.Job("path", Path(out), text, tuple(run_file(index) for index in range(count)))
    spice.run(job)
    names = ["time"] + [f"v({_node(net)})" for net in watched(found)]
    stop = stop_ns(found, slew_ns)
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


def worst_run(found, corner, extracted, slew_ns, out):
    """(slowest run, runs made). Where the stages took their states in turn, the
    stages' slowest states are run once more together and that run is the one compared."""
    combinations, every = side_combinations(found)
    measured = simulate(found, corner, extracted, slew_ns, out / "runs", side_runs(found, combinations))
    if every:
        return slowest(measured), len(measured)
    final, = simulate(found, corner, extracted, slew_ns, out / "slowest",
                      side_runs(found, [slowest_states(found, measured)]))
    return final, len(measured) + 1


def table(found, worst, count):
    path = found.path
    lines = [f"worst {path.kind} path {path.start} to {path.end}, {count} run{'s' if count > 1 else ''} "
             f"of side states",
             f"{'stage':<5} {'instance':<12} {'cell':<16} {'arc':<11} {'edges':<10} {'load fF':>7} "
             f"{'STA ns':>7} {'ngspice ns':>10} {'rail ns':>7}  side inputs"]
    rows = zip(found.stages, worst.delays_ns, worst.skews_ns, worst.states)
    for number, (stage, delay, skew, state) in enumerate(rows, start=1):
        arc = f"{stage.input_pin} to {stage.output_pin}"
        edges = f"{stage.input_edge} {stage.output_edge}"
        rail = "-" if skew is None else f"{skew:+.3f}"
        lines.append(f"{number:<5} {stage.instance:<12} {stage.cell:<16} {arc:<11} {edges:<10} "
                     f"{found.loads_ff[stage.output_net]:>7.2f} {stage.sta_delay_ns:>7.3f} {delay:>10.3f} "
                     f"{rail:>7}  {_side(stage, state) or '-'}")
    difference = difference_pct(path.arrival_ns, worst.total_ns)
    lines.append(f"{'path':<5} {path.start + ' to ' + path.end:<64} {path.arrival_ns:>7.3f} {worst.total_ns:>10.3f}")
    lines.append("rail ns: the other output rail of the stage crosses 50 percent this long after the path net; "
                 "side inputs: held levels, and PIN<NET where a net of the path drives the pin")
    lines.append(f"ngspice {worst.total_ns:.3f} ns against OpenSTA {path.arrival_ns:.3f} ns: "
                 f"{difference:+.1f} percent, limit {LIMIT_PCT:g} percent, "
                 + ("agrees" if agrees(path.arrival_ns, worst.total_ns) else "DIFFERS"))
    return lines


# ----------------------------------------------------------------------------
# Stages apart
# ----------------------------------------------------------------------------
# Each stage is run alone twice, its input pair driven by straight ramps at
# the slew that OpenSTA reports on the net before it: (a) both rails at once,
# as the Liberty is characterised, and (b) with the rail that crossed first in
# the chain leading by the lead measured there. Every output rail carries the
# net's load as OpenSTA counts it, the next cell's pins included. Side inputs
# stand at their levels in the slowest run, and one that the path drives
# stands at its level after the path has passed.

APART_RUNS = ("a", "b")


@dataclass
class Apart:
    stage: Stage
    lead_ns: float       # the pair's other rail crossed this long after the path rail in the chain
    delays_ns: dict      # run: delay


def leads(found, worst):
    """Each stage's lead in the chain: the other rail's crossing after the path rail's, None without one."""
    found_leads = []
    for index, stage in enumerate(found.stages):
        cell = found.pins[stage.cell]
        name, _ = cell.true_of(stage.input_pin)
        paired = sum(cell.true_of(pin)[0] == name for pin in cell.inputs) == 2
        skew = worst.skews_ns[index - 1] if index else None
        found_leads.append(skew if paired else None)
    return found_leads


def _apart_levels(found, index, state):
    """{pin: level} of the held and followed side inputs of one stage."""
    stage = found.stages[index]
    cell = found.pins[stage.cell]
    switching, _ = cell.true_of(stage.input_pin)
    levels = {**state, **{name: after for name, (_, after) in stage.followed.items()}}
    return {pin: cell.level(pin, levels) for pin in cell.inputs if cell.true_of(pin)[0] != switching}


def apart_deck(found, worst, corner, extracted, title):
    """Deck of every stage alone in runs a and b, and the stop time in ns."""
    cells = sorted({stage.cell for stage in found.stages})
    netlists = {cell: Path(extracted) / f"{cell}.spice" for cell in cells}
    lines = [f"* {title}", *spice.model_lines(corner),
             *[f".include {netlists[cell].resolve()}" for cell in cells],
             "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    stop = 0.0
    for index, (stage, lead) in enumerate(zip(found.stages, leads(found, worst))):
        cell = found.pins[stage.cell]
        ramp = characterise.ramp_ns(stage.sta_slew_ns)
        side = _apart_levels(found, index, worst.states[index])
        for run in APART_RUNS:
            shift = lead if run == "b" and lead is not None else 0.0
            path_at = characterise.START_NS + max(0.0, -shift)
            prefix = f"{run}{index}_"
            lines.append(f"* stage {index + 1} {stage.instance}, run {run}")
            for pin in cell.inputs:
                node = f"{prefix}{pin.lower()}"
                if pin in side:
                    lines.append(f"v{node} {node} 0 {side[pin] * corner.vdd:g}")
                    continue
                edge = stage.input_edge if pin == stage.input_pin else opposite(stage.input_edge)
                at = path_at if pin == stage.input_pin else path_at + shift
                low, high = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
                lines.append(f"v{node} {node} 0 pwl(0 {low:g} {at:.6g}n {low:g} {at + ramp:.6g}n {high:g})")
            connected = _connections(netlists[stage.cell], stage, lambda port: f"{prefix}{port.lower()}")
            lines.append(f"x{prefix}dut {' '.join(connected)} {stage.cell}")
            if cell.clock is not None:
                lines.append(nodesets(f"{prefix}dut", cell, worst.states[index]))
            for output in cell.functions:
                lines.append(f"c{prefix}{output.lower()} {prefix}{output.lower()} 0 "
                             f"{found.sta_loads_ff[stage.nets[output]]:.6g}f")
            stop = max(stop, path_at + abs(shift) + ramp + characterise.SETTLE_NS
                       + characterise.SETTLE_NS_PER_FF * found.sta_loads_ff[stage.output_net])
    stop = round(stop, 3)
    probes = " ".join(f"v({run}{index}_{pin.lower()})" for index, stage in enumerate(found.stages)
                      for run in APART_RUNS for pin in (stage.input_pin, stage.output_pin))
    lines += [f".option {characterise.OPTIONS}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP_NS / 5:.9g}n {stop:.9g}n 0 {STEP_NS:.9g}n", f"wrdata apart.txt {probes}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), stop


def measure_apart(found, worst, waves, vdd, stop):
    """Stage delays of runs a and b between the Liberty's thresholds."""
    times = waves["time"]
    if times[-1] < stop * 1e-9 * (1 - 1e-6):
        raise measure.MeasureError(f"the run ends at {times[-1]:.4g} s, before {stop:.4g} ns")
    results = []
    for index, (stage, lead) in enumerate(zip(found.stages, leads(found, worst))):
        delays = {}
        for run in APART_RUNS:
            prefix = f"{run}{index}_"
            into = _crossing(times, waves[f"v({prefix}{stage.input_pin.lower()})"],
                             vdd * characterise.INPUT_PCT / 100, stage.input_edge, f"{prefix}{stage.input_pin}")
            out = _crossing(times, waves[f"v({prefix}{stage.output_pin.lower()})"],
                            vdd * characterise.OUTPUT_PCT / 100, stage.output_edge, f"{prefix}{stage.output_pin}")
            delays[run] = (out - into) * 1e9
        results.append(Apart(stage, lead, delays))
    return results


def simulate_apart(found, worst, corner, extracted, out):
    title = f"stages of {found.path.start} to {found.path.end} alone at {corner.name}, runs a and b"
    text, stop = apart_deck(found, worst, corner, extracted, title)
    job = spice.Job("apart", Path(out), text, ("apart.txt",))
    spice.run(job)
    names = ["time"] + [f"v({run}{index}_{pin.lower()})" for index, stage in enumerate(found.stages)
                        for run in APART_RUNS for pin in (stage.input_pin, stage.output_pin)]
    waves = spice.read_columns(job.folder / "apart.txt", names)
    try:
        return measure_apart(found, worst, waves, corner.vdd, stop)
    except measure.MeasureError as error:
        raise PathError(f"{job.deck_path}: {error}") from None


def _lead(lead):
    return "-" if lead is None else f"{lead:+.3f}"


def apart_table(found, worst, results):
    lines = [f"stages of {found.path.start} to {found.path.end} alone: (a) both rails of the input pair "
             f"together, (b) the chain's lead",
             f"{'stage':<5} {'instance':<12} {'cell':<16} {'slew ns':>7} {'lead ns':>7} {'STA ns':>7} "
             f"{'run a':>7} {'run b':>7} {'chain':>7} {'STA-chain':>9}"]
    total = {"sta": 0.0, "a": 0.0, "b": 0.0, "chain": 0.0}
    for number, (result, chain_ns) in enumerate(zip(results, worst.delays_ns), start=1):
        stage = result.stage
        for key, value in (("sta", stage.sta_delay_ns), ("a", result.delays_ns["a"]),
                           ("b", result.delays_ns["b"]), ("chain", chain_ns)):
            total[key] += value
        lines.append(f"{number:<5} {stage.instance:<12} {stage.cell:<16} {stage.sta_slew_ns:>7.3f} "
                     f"{_lead(result.lead_ns):>7} {stage.sta_delay_ns:>7.3f} {result.delays_ns['a']:>7.3f} "
                     f"{result.delays_ns['b']:>7.3f} {chain_ns:>7.3f} {total['sta'] - total['chain']:>9.3f}")
    lines.append(f"{'sum':<5} {'':<12} {'':<16} {'':>7} {'':>7} {total['sta']:>7.3f} {total['a']:>7.3f} "
                 f"{total['b']:>7.3f} {total['chain']:>7.3f} {total['sta'] - total['chain']:>9.3f}")
    lines.append("lead ns: the pair's other rail crossed 50 percent this long after the path rail in the chain; "
                 "STA-chain: running sum")
    sta_a = difference_pct(total["sta"], total["a"])
    chain_b = difference_pct(total["chain"], total["b"])
    lines.append(f"run a {total['a']:.3f} ns against OpenSTA {total['sta']:.3f} ns: {sta_a:+.1f} percent; "
                 f"run b {total['b']:.3f} ns against the chain {total['chain']:.3f} ns: {chain_b:+.1f} percent")
    if abs(sta_a) <= LIMIT_PCT and abs(chain_b) <= LIMIT_PCT:
        lines.append(f"both within {LIMIT_PCT:g} percent: the difference is the rail lead")
    else:
        worst_a = max(results, key=lambda each: abs(each.delays_ns["a"] - each.stage.sta_delay_ns))
        lines.append(f"not within {LIMIT_PCT:g} percent: the difference is not the rail lead alone; stage "
                     f"{worst_a.stage.instance} differs most between run a and OpenSTA")
    return lines


# A difference over the limit fails unless signoff/pending lists it under
# the block's key, PENDING_KEY:TOP, and a listed difference that is gone
# fails too, so the row leaves the list when the two agree.
PENDING_KEY = "release:aim:worst_path"


def pending_key(top):
    return f"{PENDING_KEY}:{top}"


def read_top(summary):
    """Top module named by the summary's first line."""
    summary = Path(summary)
    if not summary.is_file():
        raise PathError(f"no summary {summary}")
    lines = summary.read_text().splitlines()
    found = re.match(r"# Written by block/flow.tcl: the routed block (\S+) at ", lines[0] if lines else "")
    if not found:
        raise PathError(f"{summary}: the first line names no routed block")
    return found[1]


def pending_reason(path, key):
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


def judge(agreed, reason, key):
    """(verdict line, exit status) of the check, given the pending row's reason or None."""
    if agreed and reason is None:
        return "path check passed", 0
    if agreed:
        return f"path check FAILED: every path agrees, so the pending row {key} must be removed", 1
    if reason is None:
        return f"path check FAILED: more than {LIMIT_PCT:g} percent apart, and {key} is not pending", 1
    return f"path check missed, listed in signoff/pending as {key}: {reason}", 0


REPORTS = (("input to output", "timing.rpt"), ("register", "register.rpt"))


def block_paths(block):
    """(summary key, path) of each of the block's two reports that holds a path."""
    block = Path(block)
    found = []
    for key, name in REPORTS:
        timing = read_timing(block / name)
        if timing is not None:
            check_summary(timing, read_summary(block / "summary.rpt", SUMMARY_KEYS[key]))
            found.append((key, timing))
    if not found:
        raise PathError(f"neither {block / 'timing.rpt'} nor {block / 'register.rpt'} holds a path, "
                        f"so {block} has no path to check")
    return found


def run(block, liberty_path, extracted, sdc, out, apart=False):
    """Printed lines and whether ngspice agrees with OpenSTA within the limit on every path.

    With apart, the path of the most stages is also taken apart stage by stage.
    """
    block, out = Path(block), Path(out)
    paths = block_paths(block)
    slew_ns, load_pf = sdc_settings(sdc)
    top = liberty.read(liberty_path)
    if not top.args or CORNER not in top.args[0]:
        raise PathError(f"{liberty_path} is not the {CORNER} Liberty")
    parasitics = read_spef(block / "final.spef")
    corner = spice.corner(CORNER)
    lines = [f"path check of {block} at {corner.name}: input slew {slew_ns:g} ns, output load {load_pf * 1e3:g} fF"]
    lines += [f"{name}: no {key} path" for key, name in REPORTS if key not in dict(paths)]
    agreed, chains = [], []
    for key, timing in paths:
        check_input_slew(timing.points[0].slew_ns, slew_ns, sdc)
        found = chain(timing, parasitics, top, load_pf * 1e3)
        check_loads(found)
        worst, count = worst_run(found, corner, extracted, slew_ns, out / key.replace(" ", "_"))
        lines += [""] + table(found, worst, count)
        agreed.append(agrees(timing.arrival_ns, worst.total_ns))
        chains.append((found, worst))
    if apart:
        found, worst = max(chains, key=lambda each: len(each[0].stages))
        results = simulate_apart(found, worst, corner, extracted, out / "apart")
        lines += [""] + apart_table(found, worst, results)
    return lines, all(agreed)
