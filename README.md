<!-- ------------------------------------------------------------------------
     README.md    uxel-sizer and the uxel5v library
     ------------------------------------------------------------------------ -->
# uxel-sizer

uxel-sizer generates uxel5v, a differential cascode voltage switch logic (DCVSL)
standard-cell library for the SKY130 5 V thick-oxide devices
(sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5, L of 0.5 um or
more, 5.0 V supply). Every logic cell is one DCVSL stage that gives both output
rails with matched timing. The cells are drawn with gdstk from the project's own
device primitives and in-cell router, on a 4.07 um row with a 0.48 um site.
The datasheet is doc/datasheet.rst and the design review doc/design_review.rst.

## Commands

The library is built with

    make library

which installs the Python dependencies into .venv, writes every cell's GDS,
CDL and LEF into build/, extracts the cells with `signoff extract`,
characterises the combinational cells and the flip-flop dff_1 (its setup,
hold and least pulse widths by bisection) with ngspice at tt, ss and ff, and
writes the Liberty files, the Verilog
models with their specify delays and the dc, flip, skew, capture and late
bench decks. It prints a summary table of
the cells and the core-minutes that each corner took (`JOBS=N` sets the number
of ngspice workers; the default is one for each core). The tests pass with

    make check

which builds the library, extracts every cell with devices with Magic and checks the
port order of those netlists (`make reference`, `make reference-check`), runs
the pytest suite on pytest-xdist workers (`make test`), builds the fingered
variants and runs signoff's drc, lvs, lef and abutment on them
(`make variants`), re-runs part of the sizing loop (`make sizing-check`),
places and routes the commutation decoder block (`make block`) and the 8 by 8
multiplier block, whose routed layout signoff judges through
signoff/uxel5v_multiplier.toml (`make multiplier`), simulates the decoder's
worst path (`make path-check`) and runs the sign-off,
`signoff run signoff/uxel5v.toml`, whole. After the library, with 8 cores or
more, the stages run in three lanes side by side, each held to its share of
the cores (the Makefile's section "make check" gives the lanes); with fewer,
one after another. `JOBS=N` sets the cores that make check and every target
may use (the default is the machine's count). Each stage prints its time, and
the summary at the end names each stage that failed or did not run. CI runs
.ci/run, which installs what it needs, calls `make check` and prints
signoff/pending.

`make pareto CELL=NAME` sweeps one cell's tree-to-load ratios and writes
sizing/NAME.csv and sizing/NAME.png (`JOBS=N` sets the workers).
`make sizing-cost` draws, extracts and measures the chosen point of each swept
cell alone, one part after another, and writes the core time of each part
(the drawing, the extraction, each corner's model load and each kind of
analysis) to sizing/cost.csv.
`make sizing-check` re-runs four dbuf_1 candidates, one refused candidate and
every cell's chosen point against the committed tables, checks that the
catalogue's sizes come from the chosen rows, and compares each chosen point
with its cell's tt Liberty.
`make block` runs block/flow.tcl in OpenROAD on block/commutation.v under
block/commutation.sdc (the default NETLIST and SDC), streams
the routed DEF with the cells' GDS into build/block/final.gds with KLayout
(block/stream.py), prints the block's area, utilisation, worst delay and its
worst setup and hold slack at tt_025C_5v00 and ss_125C_4v50, fails on a
negative slack, and checks the slew and load of every instance pin against the
Liberty grid (`python -m uxel_sizer grid-range`).
`python -m uxel_sizer hold-scan` tries every hold offset of dff_1's
constraint grid 25 ps apart at the three Liberty corners and compares the
least offset after which every later one passes with the Liberty's hold; it
took 33.7 core-minutes at 66307d2 (datasheet 10.6) and is not part of make check.
`make path-check` builds the block, chains the extracted cells of the worst
input-to-output path (build/block/timing.rpt) and of the worst register path
(build/block/register.rpt) in ngspice with the net loads of final.spef, and
fails when a path delay differs from OpenSTA's by more than 10 percent,
unless signoff/pending lists that difference for the block. `make multiplier`
does the same for the multiplier's worst path and also runs each of its
stages alone (`--apart`).

Any structural netlist of uxel5v cells is routed by the same flow
with

    make block NETLIST=path/to/design.v TOP=design SDC=path/to/design.sdc

where TOP names the netlist's top module and SDC its constraints. The SDC
sets the input transition and output loads, and a design with flip-flops also
needs its clock (create_clock on the clock port) and input delays against it.
The clock is routed as a signal net, with no clock tree. The results go into
build/block-design, so the decoder's build/block, which signoff/uxel5v.toml
reads, is left alone. `make multiplier` routes
block/multiplier.v this way, under block/multiplier.sdc, into
build/block-multiplier and runs
`signoff run signoff/uxel5v_multiplier.toml --only routed` on it. The
multiplier netlist is written by `python3 block/multiplier.py`, and the tests
fail when the committed file differs from the generator's output.

Other targets: `make cell CELL=NAME` builds one cell's CDL, GDS and LEF,
`make reference CELL=NAME` extracts one cell with Magic, and `make views`
refreshes the committed views in cells/, lef/, lib/, verilog/ and benches/
from build/. `python -m uxel_sizer reference-dc` runs the dc bench on the
Magic netlists at tt.

## Sign-off

The project needs the command `signoff`, installed on the machine, as its
sign-off. It is configured in signoff/uxel5v.toml, which includes the locked
specification signoff/uxel5v.limits.toml. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands
in signoff/pending with its reason, and no release is cut while that list holds
a row.

## Tools

The tools below are used where they are installed.

| Tool          | Used for                                                |
|---------------|---------------------------------------------------------|
| signoff       | DRC, LVS, extraction, LEF, logic, Liberty, arcs and goals of the cells, DRC and LVS of the routed block |
| OpenROAD      | floorplan, placement, routing, extraction and timing of the block (block/flow.tcl) |
| Magic         | the reference extraction (magic/extract.tcl), and called by signoff |
| Netgen        | called by signoff                                       |
| KLayout       | the block's DEF to GDS (block/stream.py), and called by signoff |
| Icarus Verilog | the function tests of the decoder (all 32 input states) and the multiplier (fixed vectors) |
| ngspice       | characterisation, the bench tests, the block's worst path, and called by signoff |
| OpenSTA (sta) | the complement-rail timing test                         |
| Python 3.11   | the generator, with gdstk, numpy and matplotlib (pinned in pyproject.toml) |

The PDK is read from $PDK_ROOT (sky130A). The block flow reads the sky130hd
technology LEF, layer map and extraction rules from the OpenROAD flow
installation in $FLOW_HOME.

## Repository

The folders below hold the sources, the committed views and the checks.

| Path                      | Holds                                          |
|---------------------------|------------------------------------------------|
| uxel_sizer/               | template, rules, primitives, placement, router, topology, catalogue, layout, schematic, lef, antenna, implants, spice, measure, characterise, liberty, verilog, benches, margins, reference, variants, sizing, gridrange, path |
| magic/                    | extract.tcl, the reference extraction script   |
| block/                    | commutation.v and multiplier.v, the block netlists, with their constraints commutation.sdc and multiplier.sdc; multiplier.py, the multiplier's generator; flow.tcl and stream.py, the flow |
| benches/                  | dc, flip, skew and capture bench decks and their post script |
| cells/, lef/, lib/, verilog/ | committed views, refreshed from build/ by make views |
| sizing/                   | Pareto tables and plots of the sizing loop, each naming its command and commit |
| signoff/                  | uxel5v.toml, uxel5v_multiplier.toml, the locked uxel5v.limits.toml, pending |
| tests/                    | pytest suite; tests/cases/ holds the project's own inputs, tests/fixtures/ files taken from flow runs, tests/faults/ the planted fault patches |
| doc/                      | datasheet.rst, design_review.rst               |
