#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flip.py    Write margin from the flip bench search
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from uxel_sizer import benches, margins  # noqa: E402


def main():
    try:
        figures, details = benches.flip_figures(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except margins.BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(details + figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
