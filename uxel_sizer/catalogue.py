# ----------------------------------------------------------------------------
# catalogue.py    Cells of the uxel5v library
# ----------------------------------------------------------------------------
"""Function, sizes, budget and device placement of every cell.

A placement gives one token for each device column of a row, left to right.
Columns alternate diffusion and gate within a run of devices; a token names
the diffusion net or the gate net, and "." leaves the column empty. Every run
starts on an even column.
"""

from dataclasses import dataclass

from . import topology
from .topology import Sizes, Tree

LIBRARY = "uxel5v"


@dataclass
class Entry:
    name: str
    kind: str                 # dcvsl, tap or fill
    budget_sites: int
    group: str
    function: str = ""
    inputs: tuple = ()
    sizes: Sizes = None
    nmos: str = ""
    pmos: str = ""

    @property
    def short(self):
        return self.name.split("__", 1)[1]

    def topology(self):
        if self.kind != "dcvsl":
            raise ValueError(f"{self.name} has no DCVSL topology")
        return topology.build(self.name, self.function, self.sizes, self.inputs)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

CELLS = [
    Entry("uxel5v__tap_1", "tap", 2, "row"),
    Entry("uxel5v__fill_1", "fill", 1, "row"),
    Entry(
        "uxel5v__dbuf_1", "dcvsl", 12, "central",
        function="A", inputs=("A",),
        sizes=Sizes(true=Tree(0.68), complement=Tree(0.68),
                    wp=0.48, wn_out=0.68, wp_out=0.85),
        nmos="Y_N X   VSS A_N X  . X_N A    VSS X_N Y",
        pmos="Y_N X   VDD X   X_N . X  X_N  VDD X_N Y",
    ),
    Entry(
        "uxel5v__and2_1", "dcvsl", 16, "central",
        function="A & B", inputs=("A", "B"),
        sizes=Sizes(true=Tree(0.42), complement=Tree(0.42),
                    wp=0.48, wn_out=0.68, wp_out=0.85),
        nmos="Y_N X VSS A_N X   B_N VSS B n1 A X_N . VSS X_N Y",
        pmos="Y_N X VDD X   X_N .   .   . .  . X   X_N VDD X_N Y",
    ),
]

BY_NAME = {entry.name: entry for entry in CELLS}

# Cells, benches and faults of the plan that are not built yet, with the
# pending key each one stands under.
NOT_BUILT = [
    ("uxel5v__ao21_1", "cell"),
    ("uxel5v__s2d_1", "cell"),
    ("uxel5v__d2s_1", "cell"),
    ("uxel5v__tie_1", "cell"),
    ("uxel5v__or2_1", "cell"),
    ("uxel5v__xor2_1", "cell"),
    ("uxel5v__mux2_1", "cell"),
]


def get(name):
    if name in BY_NAME:
        return BY_NAME[name]
    full = f"{LIBRARY}__{name}"
    if full in BY_NAME:
        return BY_NAME[full]
    known = ", ".join(entry.name for entry in CELLS)
    raise KeyError(f"no cell {name!r} in the catalogue (known: {known})")
