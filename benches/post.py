#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post.py    Figures of the bench decks
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from uxel_sizer import benches, margins  # noqa: E402

FIGURES = {"dc": benches.dc_figures, "flip": benches.flip_figures, "skew": benches.skew_figures,
           "capture": lambda folder, vdd: benches.capture_figures(folder, vdd, cases=benches.CAPTURE_DECK),
           "late": lambda folder, vdd: benches.capture_figures(folder, vdd, cases=benches.LATE_DECK)}


def main(argv):
    if len(argv) != 1 or argv[0] not in FIGURES:
        print(f"usage: post.py {' | '.join(FIGURES)}", file=sys.stderr)
        return 2
    try:
        figures, details = FIGURES[argv[0]](os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except margins.BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(details + figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
