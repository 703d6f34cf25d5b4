# ----------------------------------------------------------------------------
# conftest.py    Test setup for the uxel_sizer package
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

CASES = ROOT / "tests" / "cases"


def hand_placement(name):
    """(nmos, pmos) of the first release's written placement of one cell."""
    rows = _hand_rows(name)
    return rows["nmos"], rows["pmos"]


def _hand_rows(name):
    rows = {}
    for line in (CASES / "hand_placements.txt").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        cell, row, columns = line.split(None, 2)
        if cell == name:
            rows[row] = columns
    return rows


def first_release(name, **rows):
    """Catalogue entry with the first release's placement and the sizes it was
    written for, one row replaced if given."""
    import dataclasses

    from uxel_sizer import catalogue
    from uxel_sizer.topology import Tree

    written = _hand_rows(name)
    entry = catalogue.get(name)
    if "sizes" in written:
        widths = dict(pair.split("=") for pair in written["sizes"].split())
        sizes = dataclasses.replace(entry.sizes, wp=float(widths["wp"]),
                                    true=Tree(float(widths["true"]), entry.sizes.true.l),
                                    complement=Tree(float(widths["complement"]), entry.sizes.complement.l))
        entry = dataclasses.replace(entry, sizes=sizes)
    return dataclasses.replace(entry, nmos=rows.get("nmos", written["nmos"]), pmos=rows.get("pmos", written["pmos"]))
