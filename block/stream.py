# ----------------------------------------------------------------------------
# stream.py    Routed DEF and cell GDS into one GDS
# ----------------------------------------------------------------------------
# Run as `klayout -zz -r block/stream.py -rd build=build -rd block=build/block
# -rd top=commutation` from the project root, with FLOW_HOME set.

import os
import sys
from pathlib import Path

import klayout.db as db


def fail(message):
    print(f"block: stream failed: {message}", file=sys.stderr)
    sys.exit(1)


build_dir = Path(globals().get("build", "build")).resolve()
block_dir = Path(globals().get("block", build_dir / "block")).resolve()
top_name = globals().get("top", "commutation")
platform = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "sky130hd"
technology_file = platform / "sky130hd.lyt"
routed = block_dir / "final.def"
target = block_dir / "final.gds"

for path in (technology_file, routed, platform / "lef" / "sky130_fd_sc_hd.tlef",
             build_dir / "lef" / "uxelhv_site.lef"):
    if not path.is_file():
        fail(f"missing file {path}")
cell_gds = sorted((build_dir / "gds").glob("uxel5v__*.gds"))
cell_lefs = sorted((build_dir / "lef").glob("uxel5v__*.lef"))
if not cell_gds or len(cell_gds) != len(cell_lefs):
    fail(f"{len(cell_gds)} cell GDS against {len(cell_lefs)} cell LEF in {build_dir}")

# DEF with the layer map of the flow's platform
technology = db.Technology()
technology.load(str(technology_file))
options = technology.load_layout_options
config = options.lefdef_config
config.lef_files = [str(platform / "lef" / "sky130_fd_sc_hd.tlef"),
                    str(build_dir / "lef" / "uxelhv_site.lef")] + [str(path) for path in cell_lefs]
config.read_lef_with_def = False
# Macros become empty cells of their own name, which the cell GDS then fills.
config.macro_resolution_mode = 2

layout = db.Layout()
layout.read(str(routed), options)
top = layout.top_cell()
if top is None or top.name != top_name:
    fail(f"{routed} holds no {top_name} top cell")

# cell GDS
# A block need not use every cell, and the GDS of an unplaced one would add a
# second top cell, so only the placed cells are read.
placed = {layout.cell(index).name for index in top.called_cells()}
for path in cell_gds:
    if path.stem in placed:
        layout.read(str(path))
for name in sorted(placed):
    cell = layout.cell(name)
    if cell.is_empty():
        fail(f"cell {name} is still empty after reading the cell GDS")

layout.write(str(target))
print(f"block: wrote {target} ({len(placed)} cells)")
