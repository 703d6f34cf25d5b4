# ----------------------------------------------------------------------------
# reference.py    Port order of Magic netlists against the CDL
# ----------------------------------------------------------------------------
"""The Magic netlist of a cell, build/magic/CELL.spice, is written by
magic/extract.tcl. Its .subckt ports must list the CDL's ports in the CDL's
order, because the testbenches and LVS connect subcircuits by position.
"""

import re
from pathlib import Path

from . import catalogue

NET = re.compile(r"[A-Za-z_][A-Za-z0-9_.\[\]<>#]*")


class ReferenceError(ValueError):
    pass


def subckt_line(path):
    path = Path(path)
    if not path.is_file():
        raise ReferenceError(f"missing netlist {path}")
    line = None
    for raw in path.read_text().splitlines():
        if line is not None:
            if not raw.startswith("+"):
                break
            line += " " + raw[1:]
        elif raw.strip().lower().startswith(".subckt"):
            line = raw.strip()
    if line is None:
        raise ReferenceError(f"no .subckt line in {path}")
    return line


def subckt_ports(path, cell):
    tokens = subckt_line(path).split()
    if tokens[0].lower() != ".subckt":
        raise ReferenceError(f"unreadable .subckt line in {path}: {' '.join(tokens)}")
    if len(tokens) < 2 or tokens[1] != cell:
        name = tokens[1] if len(tokens) > 1 else "no name"
        raise ReferenceError(f"the .subckt line of {path} is for {name}, not {cell}")
    ports = tokens[2:]
    if not ports:
        raise ReferenceError(f"the .subckt line of {path} has no ports")
    for port in ports:
        if not NET.fullmatch(port):
            raise ReferenceError(f"{path}: port {port!r} of {cell} is not a net name")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise ReferenceError(f"{path}: {cell} lists {' '.join(repeated)} more than once")
    return ports


def compare(cell, spice, cdl):
    extracted = subckt_ports(spice, cell)
    drawn = subckt_ports(cdl, cell)
    if extracted != drawn:
        lines = [f"{cell}: port order of {spice} differs from {cdl}",
                 f"  magic: {' '.join(extracted)}",
                 f"  cdl:   {' '.join(drawn)}"]
        extra = [port for port in extracted if port not in drawn]
        missing = [port for port in drawn if port not in extracted]
        if extra:
            lines.append(f"  only in magic: {' '.join(extra)}")
        if missing:
            lines.append(f"  only in cdl:   {' '.join(missing)}")
        raise ReferenceError("\n".join(lines))
    return extracted


def device_cells(names=()):
    if not names:
        return [entry.name for entry in catalogue.CELLS if entry.has_devices]
    cells = []
    for name in names:
        entry = catalogue.get(name)
        if not entry.has_devices:
            raise ReferenceError(f"{entry.name} is a {entry.kind} cell, which has no devices")
        cells.append(entry.name)
    return cells


def check(cell, out):
    out = Path(out)
    spice = out / "magic" / f"{cell}.spice"
    cdl = out / "cells" / f"{cell}.cdl"
    for source in (out / "gds" / f"{cell}.gds", cdl):
        if not source.is_file():
            raise ReferenceError(f"missing {source}")
        if spice.is_file() and spice.stat().st_mtime_ns < source.stat().st_mtime_ns:
            raise ReferenceError(f"{spice} is older than {source}: run make reference")
    return compare(cell, spice, cdl)
