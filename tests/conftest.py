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
    rows = {}
    for line in (CASES / "hand_placements.txt").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        cell, row, columns = line.split(None, 2)
        if cell == name:
            rows[row] = columns
    return rows["nmos"], rows["pmos"]
