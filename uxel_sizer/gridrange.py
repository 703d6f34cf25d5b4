# ----------------------------------------------------------------------------
# gridrange.py    Routed block's slews and loads against the Liberty grid
# ----------------------------------------------------------------------------
"""Reads the pin report that block/flow.tcl writes after routing.

Report lines, after the header lines that start with '#':

    corner  tt_025C_5v00
    slew    PIN  CELL  VALUE_NS  DRIVER      (DRIVER is a cell name or 'port')
    load    PIN  CELL  VALUE_FF
    end

A net driven by a constant output with no timing group (the tie) never
switches, so its pins are listed as constant and not judged.
"""

from dataclasses import dataclass
from pathlib import Path

from . import liberty


class GridError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    kind: str          # slew or load
    pin: str
    cell: str
    value: float       # ns or fF
    driver: str = ""


@dataclass(frozen=True)
class Finding:
    pin: Pin
    low: float
    high: float
    factor: float      # how far outside, as a ratio over the nearer end; 1 inside

    @property
    def inside(self):
        return self.factor == 1.0


UNITS = {"slew": "ns", "load": "fF"}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise GridError(f"{where}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise GridError(f"{where}: {text!r} is not a finite number")
    return value


def read_report(path):
    """(corner, pins) of one report; any line that does not parse stops it."""
    path = Path(path)
    if not path.is_file():
        raise GridError(f"no pin report {path}")
    corner, pins, ended = None, [], False
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number}"
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        if ended:
            raise GridError(f"{where}: text after the end line")
        words = line.split()
        if words == ["end"]:
            ended = True
        elif words[0] == "corner" and len(words) == 2 and corner is None:
            corner = words[1]
        elif words[0] == "slew" and len(words) == 5:
            pins.append(Pin("slew", words[1], words[2], _number(words[3], where), words[4]))
        elif words[0] == "load" and len(words) == 4:
            pins.append(Pin("load", words[1], words[2], _number(words[3], where)))
        else:
            raise GridError(f"{where}: cannot read {line!r}")
    if corner is None:
        raise GridError(f"{path}: no corner line")
    if not ended:
        raise GridError(f"{path}: no end line, so the report is cut short")
    if not pins:
        raise GridError(f"{path}: no pins")
    return corner, pins


# ----------------------------------------------------------------------------
# Liberty ranges
# ----------------------------------------------------------------------------

# Delay arcs give the related pin's slew axis and the output's load axis. A
# setup or hold group gives the constrained pin's slew axis. A clock pin is
# judged by its clock-to-output arcs alone, so the related_pin_transition axis
# of the constraint tables and the pulse-width groups are not read.
DELAY_TYPES = {None, "combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge"}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TYPES = {"setup_rising", "setup_falling", "hold_rising", "hold_falling"}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
SKIPPED_TYPES = {"min_pulse_width", "minimum_period"}


def _axes(top, table, where):
    """{variable: values} of one table, its own index ahead of its template's."""
    name = table.args[0] if table.args else None
    templates = [each for each in top.all("lu_table_template") if each.args and each.args[0] == name]
    if len(templates) != 1:
        raise GridError(f"{where}: {len(templates)} templates named {name}")
    template = templates[0]
    axes = {}
    for number in (1, 2, 3):
        variable = template.attributes.get(f"variable_{number}")
        if variable is None:
            continue
        values = table.attributes.get(f"index_{number}", template.attributes.get(f"index_{number}"))
        if values is None:
            raise GridError(f"{where}: no index_{number} for {variable}")
        text = " ".join(values) if isinstance(values, list) else values
        try:
            axes[variable] = [float(word) for word in text.replace(",", " ").split()]
        except ValueError:
            raise GridError(f"{where}: index_{number} {text!r} is not a list of numbers") from None
        if not axes[variable]:
            raise GridError(f"{where}: index_{number} is empty")
    if not axes:
        raise GridError(f"{where}: template {name} has no variable")
    return axes


def _arcs(top, cell):
    """(kind, pin, values) of every grid axis that one cell's timing groups give a pin."""
    found = []
    for pin in top.one("cell", cell).all("pin"):
        owner = pin.args[0]
        for timing in pin.all("timing"):
            related = timing.attributes.get("related_pin")
            kind = timing.attributes.get("timing_type")
            where = f"{cell}/{owner} timing from {related} ({kind or 'combinational'})"
            if kind in SKIPPED_TYPES:
                continue
            if kind in DELAY_TYPES:
                names, wanted = DELAY_TABLES, {"input_net_transition": ("slew", related),
                                               "total_output_net_capacitance": ("load", owner)}
            elif kind in CONSTRAINT_TYPES:
                names, wanted = CONSTRAINT_TABLES, {"constrained_pin_transition": ("slew", owner),
                                                    "related_pin_transition": None}
            else:
                raise GridError(f"{where}: timing type {kind} is not known to the grid-range check")
            tables = [table for name in names for table in timing.all(name)]
            if not tables:
                raise GridError(f"{where}: no {' or '.join(names)} table")
            for table in tables:
                for variable, values in _axes(top, table, f"{where} {table.kind}").items():
                    if variable not in wanted:
                        raise GridError(f"{where} {table.kind}: an axis over {variable} is not expected")
                    if wanted[variable] is None:
                        continue
                    axis_kind, axis_pin = wanted[variable]
                    if axis_pin is None:
                        raise GridError(f"{where}: no related_pin")
                    scale = 1000 if axis_kind == "load" else 1
                    found.append((axis_kind, axis_pin, [value * scale for value in values]))
    return found


def ranges(arcs, kind, pin_name):
    """(low, high) in ns or fF of one pin among its cell's axes, or None where no axis uses it."""
    values = [value for axis_kind, pin, axis in arcs if axis_kind == kind and pin == pin_name for value in axis]
    return (min(values), max(values)) if values else None


def _constant_drivers(top):
    """Cells whose every output is a constant function with no timing group."""
    constant = set()
    for cell in top.all("cell"):
        outputs = [pin for pin in cell.all("pin") if pin.attributes.get("direction") == "output"]
        if outputs and all(pin.attributes.get("function") in ("0", "1") and not pin.all("timing")
                           for pin in outputs):
            constant.add(cell.args[0])
    return constant


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

# The Liberty's pF index is scaled to fF, so an end of the range is met within
# this relative rounding.
ROUNDING = 1e-9


def _factor(value, low, high):
    if value > high * (1 + ROUNDING):
        return value / high
    if value < low * (1 - ROUNDING):
        return float("inf") if value <= 0 else low / value
    return 1.0


def check(pins, top):
    """(findings worst first, constant pins) of every pin against its range."""
    constant = _constant_drivers(top)
    cells = {cell.args[0] for cell in top.all("cell")}
    findings, on_constant_nets, arcs = [], [], {}
    for pin in pins:
        if pin.cell not in cells:
            raise GridError(f"{pin.pin}: cell {pin.cell} is not in the Liberty")
        if pin.kind == "slew" and pin.driver != "port" and pin.driver not in cells:
            raise GridError(f"{pin.pin}: driver cell {pin.driver} is not in the Liberty")
        if pin.cell in constant or (pin.kind == "slew" and pin.driver in constant):
            on_constant_nets.append(pin)
            continue
        if pin.cell not in arcs:
            arcs[pin.cell] = _arcs(top, pin.cell)
        bounds = ranges(arcs[pin.cell], pin.kind, pin.pin.rsplit("/", 1)[-1])
        if bounds is None:
            raise GridError(f"{pin.pin}: {pin.cell} has no timing arc that uses this pin")
        low, high = bounds
        findings.append(Finding(pin, low, high, _factor(pin.value, low, high)))
    findings.sort(key=lambda finding: -finding.factor)
    return findings, on_constant_nets


def run(report, liberty_path):
    """Printed lines and the number of pins outside their range."""
    corner, pins = read_report(report)
    top = liberty.read(liberty_path)
    if top.args and corner not in top.args[0]:
        raise GridError(f"{report} is for {corner}, the Liberty is {top.args[0]}")
    findings, on_constant_nets = check(pins, top)
    outside = [finding for finding in findings if not finding.inside]
    lines = [f"grid range of {report} against {liberty_path}",
             f"{'pin':<16} {'cell':<16} {'kind':<5} {'value':>9} {'low':>8} {'high':>8}  result"]
    for finding in findings:
        pin = finding.pin
        result = "ok" if finding.inside else f"OUTSIDE x{finding.factor:.3g}"
        lines.append(f"{pin.pin:<16} {pin.cell:<16} {pin.kind:<5} {pin.value:>9.4g} "
                     f"{finding.low:>8.4g} {finding.high:>8.4g}  {result}")
    for pin in on_constant_nets:
        lines.append(f"{pin.pin:<16} {pin.cell:<16} {pin.kind:<5} {pin.value:>9.4g} "
                     f"{'':>8} {'':>8}  constant net, not judged")
    judged = len(findings)
    lines.append(f"{judged - len(outside)} of {judged} pins inside the grid, "
                 f"{len(on_constant_nets)} on constant nets not judged")
    return lines, len(outside)
