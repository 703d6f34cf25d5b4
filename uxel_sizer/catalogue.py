# ----------------------------------------------------------------------------
# catalogue.py    Cells of the uxel5v library
# ----------------------------------------------------------------------------
"""Function, sizes and budget of every cell.

uxel_sizer.placement derives each cell's device columns from its topology.
An entry may carry a written placement (nmos and pmos) only where the
placer's is wider. A placement gives one token for each device column of a
row, left to right. Columns alternate diffusion and gate within a run of
devices, a token names the diffusion net or the gate net, and "." leaves the
column empty. Every run starts on an even column.
"""

from dataclasses import dataclass

from . import topology
from .topology import FlopSizes, Sizes, TieSizes, Tree

LIBRARY = "uxel5v"


LOGIC_KINDS = ("dcvsl", "tie")
DEVICE_KINDS = ("dcvsl", "tie", "dff")


@dataclass
class Entry:
    name: str
    kind: str                 # dcvsl, tie, dff, tap or fill
    budget_sites: int
    group: str
    function: str = ""
    inputs: tuple = ()
    sizes: Sizes = None
    nmos: str = ""
    pmos: str = ""
    single_ended: bool = False
    outputs: tuple = topology.OUTPUTS
    sized_from: str = ""      # sizing table and row of the chosen point

    @property
    def short(self):
        return self.name.split("__", 1)[1]

    @property
    def is_logic(self):
        """Combinational cells: characterised, benched by dc and flip."""
        return self.kind in LOGIC_KINDS

    @property
    def has_devices(self):
        """Cells with transistors: extracted and drawn from a topology."""
        return self.kind in DEVICE_KINDS

    @property
    def is_flop(self):
        return self.kind == "dff"

    @property
    def is_characterised(self):
        """Cells with Liberty timing: the combinational cells and the flip-flop."""
        return self.is_logic or self.is_flop

    def topology(self):
        if self.kind == "tie":
            return topology.tie(self.name, self.sizes)
        if self.kind == "dff":
            return topology.flop(self.name, self.sizes)
        if self.kind != "dcvsl":
            raise ValueError(f"{self.name} has no transistors")
        return topology.build(self.name, self.function, self.sizes, self.inputs,
                              self.single_ended, self.outputs)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

CELLS = [
    Entry("uxel5v__tap_1", "tap", 2, "row"),
    Entry("uxel5v__fill_1", "fill", 1, "row"),
    Entry(
        "uxel5v__dbuf_1", "dcvsl", 12, "central",
        function="A", inputs=("A",),
        sizes=Sizes(true=Tree(0.825), complement=Tree(0.825),
                    wp=0.55, wn_out=0.68, wp_out=0.85),
        sized_from="sizing/dbuf_1.csv dbuf_1_p055_t150_c150",
    ),
    Entry(
        "uxel5v__and2_1", "dcvsl", 16, "central",
        function="A & B", inputs=("A", "B"),
        sizes=Sizes(true=Tree(0.42), complement=Tree(0.72),
                    wp=0.48, wn_out=0.68, wp_out=0.85),
        sized_from="sizing/and2_1.csv and2_1_p048_t088_c150",
    ),
    Entry(
        "uxel5v__ao21_1", "dcvsl", 20, "central",
        function="(A1 & A2) | B1", inputs=("A1", "A2", "B1"),
        sizes=Sizes(true=Tree(0.42), complement=Tree(0.3),
                    wp=0.48, wn_out=0.68, wp_out=0.85),
        sized_from="sizing/ao21_1.csv ao21_1_p048_t088_c062",
    ),
    Entry(
        "uxel5v__s2d_1", "dcvsl", 16, "central",
        function="A", inputs=("A",), single_ended=True,
        sizes=Sizes(true=Tree(0.8), complement=Tree(1.4),
                    wp=0.8, wn_out=0.68, wp_out=0.85, wn_in=0.42, wp_in=0.85),
        sized_from="sizing/s2d_1.csv s2d_1_p080_t100_c175",
    ),
    Entry(
        "uxel5v__d2s_1", "dcvsl", 10, "central",
        function="A", inputs=("A",), outputs=("Y",),
        sizes=Sizes(true=Tree(0.825), complement=Tree(0.55),
                    wp=0.55, wn_out=0.68, wp_out=0.85),
        sized_from="sizing/d2s_1.csv d2s_1_p055_t150_c100",
    ),
    Entry(
        "uxel5v__tie_1", "tie", 10, "central",
        function="1", sizes=TieSizes(wn=0.42, wp=0.48),
    ),
    Entry(
        "uxel5v__dff_1", "dff", 56, "sequential",
        function="D", inputs=("D", "CLK"), outputs=topology.FLOP_OUTPUTS,
        sizes=FlopSizes(master=Tree(0.28), slave=Tree(0.42), wp_master=0.48, wp_slave=0.48,
                        wn_keeper=0.42, wn_clock=0.42, wp_clock=0.85, wn_out=0.68, wp_out=0.85),
        sized_from="sizing/dff_1.csv dff_1_m028_s042_pm048_ps048",
    ),
]

BY_NAME = {entry.name: entry for entry in CELLS}

def get(name):
    if name in BY_NAME:
        return BY_NAME[name]
    full = f"{LIBRARY}__{name}"
    if full in BY_NAME:
        return BY_NAME[full]
    known = ", ".join(entry.name for entry in CELLS)
    raise KeyError(f"no cell {name!r} in the catalogue (known: {known})")
