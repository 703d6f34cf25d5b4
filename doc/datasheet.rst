.. ---------------------------------------------------------------------------
.. datasheet.rst    uxel5v library datasheet
.. ---------------------------------------------------------------------------

=================
uxel5v datasheet
=================

1 Design
========

uxel5v is a differential cascode voltage switch logic (DCVSL) library for the
SKY130 5 V thick-oxide devices. Every logic cell is one DCVSL stage. Two
complementary NMOS trees discharge the internal nodes X_N and X, the
cross-coupled PMOS pair P1 and P2 restores the other node to VDD, and one
inverter on each internal node drives the output rails Y and Y_N. The only
devices are sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 with
L = 0.5 um, and the supply is 5.0 V.

Every input arrives as a true and a complement pin, which must be driven with
opposite levels (the logic check of the sign-off runs with that condition).
The true tree conducts when the function f is 1 and the complement tree, its
series-parallel dual on the complement pins, when f is 0. Each tree has its own
unit width Wn and length in the catalogue, and a device in a series stack of
depth k is drawn k times Wn.

Two converters join the library to single-ended logic. uxel5v__s2d_1 takes one
single-ended input, makes its complement with an inverter inside the cell and
feeds one DCVSL stage, so Y and Y_N leave one latch. uxel5v__d2s_1 is a DCVSL
stage without the Y_N inverter, whose X_N node drives the single output Y. The
tie cell uxel5v__tie_1 holds Y at VDD through a PMOS whose gate is Y_N, and Y_N
at VSS through an NMOS whose gate is Y, so no gate that it feeds sits on a rail
directly.

2 Row template
==============

Every cell, the tap and the fill are drawn on the template below. Values are
in um, with y measured from the cell's lower edge and x from its left edge
(W is the cell width).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Row height, site
     - 4.07, site uxelhv 0.48 by 4.07, CLASS CORE, SYMMETRY Y
   * - VSS rail
     - met1 y -0.24 to 0.24, li1 -0.17 to 0.17, one mcon at the centre of every site
   * - VDD rail
     - met1 y 3.83 to 4.31, li1 3.90 to 4.24, one mcon at the centre of every site
   * - met1 tracks
     - horizontal, pitch 0.37, offset 0.185, 11 per row (the first and last under the rails)
   * - li1 tracks
     - vertical, pitch 0.48, offset 0 (on the site edges)
   * - met2 tracks
     - vertical, pitch 0.48, offset 0.24
   * - N-well
     - y 1.97 to 4.65, x -0.36 to W + 0.36
   * - hvi
     - y -0.48 to 4.70, x -0.39 to W + 0.39
   * - psdm, tap strip
     - y -0.345 to 0.345
   * - nsdm, NMOS band
     - y 0.345 to 2.175
   * - hvntm
     - y 0.385 to 1.665
   * - psdm, PMOS band
     - y 2.175 to 3.725
   * - nsdm, tap strip
     - y 3.725 to 4.415
   * - NMOS diffusion
     - top edge at 1.45, widths up to 0.85
   * - PMOS diffusion
     - top edge at 3.47, widths up to 1.14
   * - Device columns
     - x = 0.48 (k + 1), source, drain and gate columns alternating
   * - Gate pads
     - licon y 1.67 to 1.84 (window 1.67 to 2.035), npc 0.13 around the licon
   * - PMOS gate straps
     - poly y 3.58 to 3.76
   * - Boundary
     - areaid.standardc (81/4) over the outline

Every implant and hvntm band spans the full width of every cell, so abutted
cells merge them. Logic cells carry no taps. The tap cell uxel5v__tap_1 is two
sites wide and holds a P+ tap under VSS (y -0.17 to 0.17) and an N+ tap under
VDD (y 3.90 to 4.24), each over the full cell width with two licons side by
side. Its implant strips reach 0.155 beyond each side edge, so a tap at the end
of a row keeps its implant enclosure, and two taps side by side merge. Tap
columns must be placed at most 28 um apart.

The template differs from its starting values in the places below. Each value
was changed because the first drawn cells or the second design review showed
the starting value to be wrong, and none falls below the kit's minimum plus
0.03 um.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 35

   * - Item
     - Start
     - Built
     - Reason
   * - psdm PMOS band start
     - 1.97
     - 2.175
     - licon.9: 0.14 from the highest poly licon
   * - nsdm NMOS band end
     - 1.97
     - 2.175
     - meets the psdm band
   * - Poly licon window top
     - 2.065
     - 2.035
     - licon.9 against the psdm band
   * - P+ tap
     - y -0.21 to 0.21, 0.155 in from the sides
     - y -0.17 to 0.17, full width
     - hvntm.6a (0.215 to hvntm) and licon.7 (two licons side by side)
   * - N+ tap
     - y 3.86 to 4.28, 0.155 in from the sides
     - y 3.90 to 4.24, full width
     - matches the P+ tap
   * - N-well, hvi past the side edges
     - 0.33, 0.33
     - 0.36, 0.39
     - difftap.19 with margin for a full-width N+ tap, hvi covering the N-well
   * - li1 track offset
     - 0.24
     - 0
     - device columns sit on multiples of 0.48

3 Rule table
============

The generator reads one rule table (uxel_sizer.rules). Each entry holds the
rule name as the kit's decks spell it, the kit's minimum for MV devices and the
drawn value, which is the minimum plus 0.03 um. The cuts (licon.1, ct.1) are
drawn at exactly their one legal size. A test checks every entry and every
template distance against the drawn values, and the build stops when one falls
short. The entries that set the cell pitch are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 50 15 15

   * - Rule
     - Meaning
     - Kit minimum
     - Drawn
   * - poly.13
     - MV gate length
     - 0.50
     - 0.50 (device L)
   * - licon.11
     - diffusion licon to gate
     - 0.055
     - 0.085 (0.145 at the 0.48 column pitch)
   * - poly.7
     - diffusion beyond gate
     - 0.25
     - 0.28 (0.40 drawn)
   * - poly.2
     - poly spacing
     - 0.21
     - 0.24
   * - licon.14
     - poly licon to diffusion
     - 0.19
     - 0.22
   * - licon.9
     - poly licon to psdm
     - 0.11
     - 0.14
   * - hvntm.6a
     - hvntm to P+ diffusion or tap
     - 0.185
     - 0.215
   * - li.3
     - li1 spacing
     - 0.17
     - 0.20
   * - m1.2
     - met1 spacing
     - 0.14
     - 0.17

Magic reads the implants back from the diffusion, so its rules never meet the
drawn psdm and hvntm. The generator therefore measures licon.9 and hvntm.6a on
the drawn shapes of every cell (uxel_sizer.implants) and stops the build on a
violation.

4 Cells
=======

4.1 Catalogue
-------------

The first release holds the cells below. Areas and wiring capacitance are those
that signoff measured in the run named in section 9.2 (figures CELL.area_um2 and
CELL.wiring_fF), except the wiring of d2s_1, which comes from the run of
section 6.3 at its present sizes. The budget is the locked area goal, in sites.

.. list-table::
   :header-rows: 1
   :widths: 20 14 8 10 12 12 24

   * - Cell
     - Y
     - Sites
     - Budget
     - Area (um2)
     - Wiring (fF)
     - Single-licon nodes
   * - uxel5v__dbuf_1
     - A
     - 12
     - 12
     - 23.4432
     - 6.24
     - 4 diffusion, 4 pads
   * - uxel5v__and2_1
     - A & B
     - 16
     - 16
     - 31.2576
     - 8.12
     - 4 diffusion, 7 pads
   * - uxel5v__ao21_1
     - (A1 & A2) | B1
     - 20
     - 20
     - 39.0720
     - 10.04
     - 10 diffusion, 9 pads
   * - uxel5v__s2d_1
     - A (single-ended)
     - 16
     - 16
     - 31.2576
     - 9.22
     - 6 diffusion, 6 pads
   * - uxel5v__d2s_1
     - A (no Y_N)
     - 10
     - 10
     - 19.5360
     - 5.41
     - 6 diffusion, 4 pads
   * - uxel5v__tie_1
     - 1 (Y_N is 0)
     - 6
     - 10
     - 11.7216
     - 2.43
     - 4 diffusion, 2 pads
   * - uxel5v__tap_1
     - well taps
     - 2
     - 2
     - 3.9072
     - 0.71
     - none
   * - uxel5v__fill_1
     - filler
     - 1
     - exactly 1
     - 1.9536
     - 0.68
     - none

The trees and loads of the five DCVSL cells carry the sizes chosen by the
sizing loop (section 8), each from the table row that the catalogue names.
The output inverters and the input inverter of s2d_1 keep the sizes of the
first release. Every device of the shipped cells has L = 0.5 um.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 26

   * - Cell
     - Wn true / complement
     - Wp (load)
     - Output N
     - Output P
     - Tree widths
   * - uxel5v__dbuf_1
     - 0.825 / 0.825
     - 0.55
     - 0.68
     - 0.85
     - A, A_N: 0.825
   * - uxel5v__and2_1
     - 0.42 / 0.72
     - 0.48
     - 0.68
     - 0.85
     - A, B: 0.84 (stack of 2), A_N, B_N: 0.72
   * - uxel5v__ao21_1
     - 0.42 / 0.3
     - 0.48
     - 0.68
     - 0.85
     - A1, A2: 0.84 (stack of 2), B1: 0.42, A1_N, A2_N, B1_N: 0.6 (stack of 2)
   * - uxel5v__s2d_1
     - 0.8 / 1.4
     - 0.80
     - 0.68
     - 0.85
     - A: 0.8, internal A_N: two fingers of 0.7, input inverter N 0.42, P 0.85
   * - uxel5v__d2s_1
     - 0.825 / 0.55
     - 0.55
     - 0.68
     - 0.85
     - A: 0.825, A_N: 0.55, no Y_N inverter

The tie has one NMOS of 0.42 um (Y_N to VSS, gate Y) and one PMOS of 0.48 um
(Y to VDD, gate Y_N). Both conduct in the only stable state, Y high and Y_N
low, where no channel joins VDD to VSS, so the tie's leakage is that of its
junctions alone. In the other state (Y low, Y_N high) both are off and the
nodes float until leakage returns them, and while the pair is in that state
every gate that it feeds takes the opposite constant.

X_N of d2s_1 carries the output inverter, which X does not. A full dummy
inverter on X would need 11 device columns a row and 12 sites, against the
goal of 10, so the first release balanced the two nodes by sizing, with the
true tree at 0.85 um and the complement tree at 0.52 um, and their falling
edges lay within 6.4 percent of each other at every corner. The sizing loop
measures that skew for every d2s_1 candidate at tt_025C_5v00, and at every
corner of the skew bench for a candidate that is feasible at tt. A candidate
over the project's aim of 10 percent at any corner is not feasible. The
chosen point again puts the wider tree on X_N (0.825 um against 0.55 um,
section 8.2), and the skew of the two falling edges is 4.4 to 8.8 percent
over the five corners (section 6.3).

Device columns sit 0.48 um apart. A gate longer than 0.57 um moves its two
diffusion columns out to L/2 + 0.195 um, rounded up to 5 nm, so that the
shared licon keeps licon.11 from the gate and the wider of two neighbouring
fingers still reaches poly.7 past it. The cell then grows to the next whole
site.

A node whose diffusion is narrower than 0.68 um holds one licon, and every gate
pad holds one. The build lists each such node in build/gds/CELL.contacts.txt,
for every cell of the table above.

4.2 Ports
---------

Every logic cell has its ports in one order in the CDL, the Verilog, the LEF and
the Magic netlist: the inputs in catalogue order, each true pin before its
complement, then Y, Y_N, VDD and VSS. The flip-flop follows the same order
with its data pair and clock, then Q and Q_N. Signal pins are on li1 and the
rails on met1. The pins of every cell are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 50

   * - Pin
     - Direction
     - Layer
     - Function
   * - A, B, A1, A2, B1
     - input
     - li1
     - true inputs
   * - A_N, B_N, A1_N, A2_N, B1_N
     - input
     - li1
     - complement inputs, driven opposite to their true pins
   * - Y
     - output
     - li1
     - f of the true inputs
   * - Y_N
     - output
     - li1
     - complement of Y
   * - D, D_N, CLK
     - input
     - li1
     - flip-flop data pair and clock
   * - Q, Q_N
     - output
     - li1
     - flip-flop outputs
   * - VDD
     - inout
     - met1
     - 5.0 V supply, N-well through the tap cell
   * - VSS
     - inout
     - met1
     - ground, substrate through the tap cell

Every signal pin covers at least two crossings of an li1 track with a met1 track
that is free in the cell. The port lists of the cells are given below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Cell
     - Ports
   * - uxel5v__dbuf_1
     - A A_N Y Y_N VDD VSS
   * - uxel5v__and2_1
     - A A_N B B_N Y Y_N VDD VSS
   * - uxel5v__ao21_1
     - A1 A1_N A2 A2_N B1 B1_N Y Y_N VDD VSS
   * - uxel5v__s2d_1
     - A Y Y_N VDD VSS (A is single-ended)
   * - uxel5v__d2s_1
     - A A_N Y VDD VSS
   * - uxel5v__tie_1
     - Y Y_N VDD VSS
   * - uxel5v__dff_1
     - D D_N CLK Q Q_N VDD VSS (CLK is single-ended, section 10)
   * - uxel5v__tap_1, uxel5v__fill_1
     - VDD VSS

Each LEF abstract gives its cell's drawn geometry to the router. The tap is a
CLASS CORE WELLTAP macro and the fill a CLASS CORE SPACER macro, so a placer
treats them as well taps and fillers, and every logic cell is CLASS CORE.
Every input pin carries ANTENNAGATEAREA, the drawn poly over diffusion of the
gates that it reaches, and every output pin ANTENNADIFFAREA, the drawn
diffusion of its source and drain islands (uxel_sizer.antenna). An output that
also drives a gate, as both tie pins do, carries both. The values of dbuf_1
are 0.3400 um2 on A and A_N and 0.5891 um2 on Y and Y_N, and
tests/test_lef.py compares the Y figure with the same area written out as
arithmetic on the template and rule values.

4.3 Placement and routing
-------------------------

The device columns of both rows are derived from the topology by
uxel_sizer.placement. The fingers of a row are edges between diffusion nets,
each labelled with its gate net, and the placer covers them with the fewest
diffusion runs (Euler trails), allowing each row one run more and the shorter
row two, so that a PMOS gate can sit over an NMOS gap and both ends of the
shorter row can reach the row ends. Fingers of one gate net follow each other
in a run, so parallel fingers and copied stacks lie side by side. The rows are
then spaced to one length, and every pair is held to the rules below. The
survivors are ranked by column count, by the gate columns that both rows
share, by the straps they need, by the most signal nets that cross one column
boundary and by the columns that those nets spread over, with the text of the
rows as the last tie-break, so a topology always gives the same list. The
generator draws the first that routes and tries up to six in that order. When
none routes, the build stops with the cell and each placement's failing net.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Rule
     - Use
   * - Row ends
     - The output inverters are the devices of role output. The complement
       output's inverter (Y_N, Q_N) starts both rows and the true output's
       (Y, Q) ends them, so their gates are shared between the rows. A cell
       with one output starts both rows with it.
   * - Load pairing
     - Each load shares a VDD column with a finger of the output inverter
       driven by its gate net.
   * - PMOS strap
     - A PMOS gate whose column holds an NMOS gate of another net is strapped
       above the PMOS row to a gate of its own net two columns away in the
       same run, and on along such gates to one that has a pad.
   * - Gap-column pad
     - A PMOS gate with no strap partner is strapped to an empty column beside
       it, where both rows are empty, and an empty column serves one gate
       only. A poly stub of 0.18 um (poly.1a plus margin) runs down between
       the two PMOS runs to a pad of its own, 0.235 um from each diffusion.
       d2s_1 reaches the gate of P1 (net X) this way at column 5.
   * - met1 cost table
     - When no net order completes with li1 as the cheaper layer, the router
       tries every order again with met1 cheaper for long horizontal runs, so
       two nets that must cross do so over an empty device row. ao21_1 is
       routed this way.
   * - Negotiated routing
     - When no order completes under either table, every net is routed again
       in rounds in which the wires and vias of the other nets are priced
       rather than forbidden. A node, a via landing's column neighbours or a
       grid square beside a via that two nets hold costs more in the next
       round and gains a lasting price, so the nets settle apart. The limit
       is 200 rounds. dff_1 is routed this way, after 114 rounds on its first
       placement.

The table below compares the sites of each cell from the placer with the
hand placement of the first release (tests/cases/hand_placements.txt). No cell
keeps a written placement.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Placer (sites)
     - Hand (sites)
     - Goal (sites)
   * - uxel5v__dbuf_1
     - 12
     - 12
     - 12
   * - uxel5v__and2_1
     - 16
     - 16
     - 16
   * - uxel5v__ao21_1
     - 20
     - 20
     - 20
   * - uxel5v__s2d_1
     - 16
     - 16
     - 16
   * - uxel5v__d2s_1
     - 10
     - 10
     - 10
   * - uxel5v__tie_1
     - 6
     - 6
     - 10
   * - uxel5v__dff_1
     - 44
     - none
     - 56

4.4 Fingers
-----------

A device wider than its band (0.85 um NMOS, 1.14 um PMOS) is drawn as the
fewest equal fingers that fit, each rounded to 0.005 um. A series stack whose
devices need fingers becomes that many parallel copies of the whole stack,
each with its own inner nodes (n1_0, n1_1), so that every inner node stays one
diffusion column with no contact. Each top-level branch of a tree is fingered
on its own. The schematic writes the same fingers and copies, and signoff's
lvs merges the parallel devices on both sides. The minimum width of 0.42 um
applies to every drawn device, so a stacked tree may have a unit width under
0.42 um. A PMOS under 0.48 um is refused, because the highest PMOS licon row
lies at y = 3.145 um.

``make variants`` builds the fingered cells below under build/variants/ with a
signoff configuration of their own, and ``make check`` runs signoff's drc,
lvs, lef and abutment on them.

.. list-table::
   :header-rows: 1
   :widths: 30 30 15 25

   * - Variant
     - Sizes
     - Sites
     - Fingers
   * - uxel5v__dbuf_1_w170
     - trees 1.70 um
     - 14
     - two a tree device
   * - uxel5v__and2_1_w085
     - trees 0.85 um
     - 18
     - two stack copies
   * - uxel5v__ao21_1_w085_p150
     - trees 0.85 um, loads 1.50 um
     - 32
     - two stack copies, two a load
   * - uxel5v__dbuf_1_w255
     - trees 2.55 um
     - 20
     - three a tree device

ao21_1 with both trees at a unit width of 1.2 um and loads of 1.2 um (three
copies of each stack) does not route in any of its six placements. It is
not among the variants, and its refusal is a known limit of the in-cell
router.

5 Characterisation
==================

5.1 Conditions
--------------

Every logic cell and the flip-flop are characterised with ngspice on the
netlist that ``signoff extract signoff/uxel5v.toml`` writes to
build/extracted/, with the kit's combined models (sky130.lib.spice). The
flip-flop's arcs, searches and power are described in section 10.6. The
Liberty corners are given below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 30

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - Liberty file
   * - tt_025C_5v00
     - tt
     - 5.0
     - 25
     - lib/uxel5v__tt_025C_5v00.lib
   * - ss_125C_4v50
     - ss
     - 4.5
     - 125
     - lib/uxel5v__ss_125C_4v50.lib
   * - ff_n40C_5v50
     - ff
     - 5.5
     - -40
     - lib/uxel5v__ff_n40C_5v50.lib

The corners sf_025C_4v50 and fs_025C_4v50 carry no Liberty. They serve the
write margin of section 6.

A true input and its complement pin switch together, driven by straight ramps
of equal length that cross 50 percent at the same instant. The ramp runs from
0 to 100 percent in the table slew divided by 0.6, so the slew between the
20 and 80 percent thresholds equals the index value. Both outputs carry the
index load. The first load index point is 0 fF, which the deck sets as a
capacitor of zero value, so an output rail that drives nothing in a block is
still inside the tables. The measurement conditions are listed below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Input slew index
     - 0.05, 0.1, 0.2, 0.5, 1, 2, 5 ns
   * - Load index
     - 0, 3, 8, 20, 50, 100, 200 fF
   * - Delay threshold
     - 50 percent of VDD at input and output
   * - Slew thresholds
     - 20 and 80 percent of VDD, slew derate 1.0
   * - Side states
     - every state of the other inputs under which the switching pair controls
       the outputs, each over the whole grid, the slowest delay and slew tabled
   * - Output limit
     - max_capacitance 0.2 pF on every output, max_transition 5 ns on inputs
   * - Transient
     - gear integration, reltol 1e-4, a step of at most 1/200 of each half period

Every complement pin has timing arcs of its own to every output, with the
tables of its true pin and the opposite timing sense. s2d_1 has a single-ended
input, so A alone has arcs, to Y and to Y_N. The tie has no arc and is
characterised for leakage alone; its Liberty functions are 1 on Y and 0 on
Y_N. A pin with capacitance
only would let OpenSTA time an edge from the true rail alone, and a heavily
loaded complement net would give a path too short by the difference between
the two rails. tests/test_sta.py times uxel5v__dbuf_1 driving
uxel5v__and2_1 with 5 fF on Y and 200 fF on Y_N, and requires the reported
path to pass through the Y_N net and to be longer than the one with 5 fF on
both by at least the dbuf_1 table difference between the two loads. The same
test shows that a copy of the library without the complement arcs misses that
net.

Internal energy is the energy from the supplies over one input edge, less
leakage over the same time and less CV2 of every output that the edge charges.
It is split equally between the outputs of the cell, so an OpenSTA power
report counts it once. The rise_power and fall_power tables of an output give its share for the
output edge, from either pin of the pair. Pin capacitance is charge over swing
at the first grid point (0.05 ns and 0 fF), with the outputs switching.
Leakage is the power from all sources at the DC operating point of each legal
input state, solved at gmin and abstol of 1e-15, and cell_leakage_power is the
mean of the states.

One ngspice job runs one cell at one corner and loads the models once. Jobs run
side by side on every core (JOBS=N sets the count). The build prints the
core-minutes of each corner, for a budget of 15 core-minutes a corner.

5.2 Typical figures
-------------------

The delays and slews below are read from lib/uxel5v__tt_025C_5v00.lib at an
input slew of 0.5 ns and a load of 10 fF, by bilinear interpolation. The
complement pin of each input has the same figures. They come from
``make library`` at commit 3ba8867, whose trees and loads carry the sizes
chosen by the sizing loop, and those of d2s_1 from ``make library`` at commit
b860f42, after it was sized again. Each Verilog model in verilog/ carries one
specify path for every arc, with the rise and fall delays of this table
rounded to 1 ps. Their function is described in section 5.3.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 14 14 15 15

   * - Cell
     - Input
     - Output
     - Rise delay (ps)
     - Fall delay (ps)
     - Rise slew (ps)
     - Fall slew (ps)
   * - uxel5v__dbuf_1
     - A
     - Y
     - 257
     - 365
     - 171
     - 110
   * - uxel5v__dbuf_1
     - A
     - Y_N
     - 253
     - 363
     - 171
     - 109
   * - uxel5v__and2_1
     - A
     - Y
     - 339
     - 398
     - 184
     - 115
   * - uxel5v__and2_1
     - A
     - Y_N
     - 276
     - 442
     - 173
     - 117
   * - uxel5v__and2_1
     - B
     - Y
     - 287
     - 435
     - 187
     - 123
   * - uxel5v__and2_1
     - B
     - Y_N
     - 276
     - 408
     - 175
     - 117
   * - uxel5v__ao21_1
     - A1
     - Y
     - 343
     - 547
     - 183
     - 121
   * - uxel5v__ao21_1
     - A1
     - Y_N
     - 465
     - 444
     - 190
     - 118
   * - uxel5v__ao21_1
     - A2
     - Y
     - 289
     - 591
     - 185
     - 130
   * - uxel5v__ao21_1
     - A2
     - Y_N
     - 470
     - 404
     - 197
     - 118
   * - uxel5v__ao21_1
     - B1
     - Y
     - 479
     - 535
     - 186
     - 130
   * - uxel5v__ao21_1
     - B1
     - Y_N
     - 407
     - 601
     - 200
     - 131
   * - uxel5v__s2d_1
     - A
     - Y
     - 359
     - 412
     - 168
     - 104
   * - uxel5v__s2d_1
     - A
     - Y_N
     - 343
     - 408
     - 160
     - 104
   * - uxel5v__d2s_1
     - A
     - Y
     - 252
     - 404
     - 166
     - 110

The output that rises follows the internal node that a pull-down tree
discharges. The output that falls waits for the cross-coupled PMOS to restore
the other internal node, so its delay is the longer of the two in dbuf_1. The
B1 arcs of ao21_1 are tabled at the slowest of the three states of A1 and A2
that let B1 control the output (A1 A2 = 00, 01, 10). In s2d_1 the Y_N path
runs through the input inverter, which adds its delay to the rising edge of
Y_N.

The pin capacitance and mean leakage of the same run are given below. That
run read the pin capacitance at 1 fF. ``PYTHONPATH=$PWD JOBS=3 make library``
at commit 542198a read it again at 0 fF, and every value agrees with the table
to the two decimals given.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Cell
     - Pin capacitance (fF)
     - Leakage, tt (pW)
     - Leakage, ss (pW)
   * - uxel5v__dbuf_1
     - A 1.95, A_N 2.00
     - 62.7
     - 1994
   * - uxel5v__and2_1
     - A 1.95, A_N 1.89, B 1.91, B_N 1.79
     - 61.0
     - 1949
   * - uxel5v__ao21_1
     - A1 2.04, A1_N 1.66, A2 1.94, A2_N 1.57, B1 1.32, B1_N 1.49
     - 66.3
     - 1975
   * - uxel5v__s2d_1
     - A 5.36
     - 93.2
     - 2755
   * - uxel5v__d2s_1
     - A 2.03, A_N 1.43
     - 46.3
     - 1406
   * - uxel5v__tie_1
     - none
     - below 0.001
     - below 0.001

5.3 Verilog models
------------------

The model of a logic cell reads each input pair as one value, from the levels
of its two rails as given below. A pair at one level is no legal dual-rail
state and is read as X. A complement pin wired to the wrong rail therefore
shows as X wherever that input can change an output, where a model that read
only the true pins would simulate it as correct. The single-ended input of
s2d_1 is read as it is driven (0, 1 or X).

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - True pin (A)
     - Complement pin (A_N)
     - Value read
   * - 0
     - 1
     - 0
   * - 1
     - 0
     - 1
   * - 0
     - 0
     - X
   * - 1
     - 1
     - X
   * - X or Z
     - any
     - X
   * - any
     - X or Z
     - X

Y is the sum of every prime implicant of the cell's function, and Y_N is the
complement of Y. Under Verilog's X rules that form is exact. Y is 1 when the
known inputs alone make the function 1, 0 when they alone make it 0, and X
only where an unknown input can change it. The circuit behaves the same way.
With B at 0, the complement tree of and2_1 conducts through B_N whatever A and
A_N do, and the model gives Y = 0 for A at X. A form in which an input appears
twice is not exact in general. The mux form (A1 & S) | (A0 & !S) gives X for
A0 = A1 = 1 with S at X, where the prime implicant A1 & A0 gives 1. signoff's
logic check drives only legal pairs and is not affected. The flip-flop stores
X when D equals D_N at the CLK edge (section 10.4).

tests/test_verilog.py simulates the model of every logic cell in Icarus Verilog
over every combination of six pair states (0, 1, X on both rails, X on the
complement rail alone, 00 and 11), and of 0, 1 and X on a single-ended input. Y
and Y_N must equal the function evaluated over every completion of the unknown
inputs, a known value where all completions agree and X where they differ. The
same comparison is run on the forms of or2 (A | B), xor2 ((A & !B) | (!A & B))
and mux2 ((A1 & S) | (A0 & !S)), which are not in the catalogue yet. The
comparison fails on the models written from two patched copies of
uxel_sizer/verilog.py. tests/faults/pessimistic_model.patch gives X whenever
any pair is X or at one level, as the first models did, and
tests/faults/unchecked_pair.patch reads each pair from its true rail alone.

6 Benches and reference flow
============================

6.1 dc bench
------------

The dc bench (benches/dc.sp) is a signoff bench, run at all five corners on
the netlists that signoff extracts. It is written from the catalogue by
uxel_sizer.benches, and benches/post.py reads the sweeps that it leaves in the
run folder. For every input of every logic cell, and for every state of the
other inputs under which that input controls the outputs, the true pin is
swept from 0 to VDD and back in 10 mV steps with its complement pin at VDD
minus the input. Y and Y_N each carry a 1 MOhm pull-up to VDD, as in the
reference document's testbench. The single-ended input of s2d_1 is swept
alone, and d2s_1 has Y alone to measure. The tie has no input, so its row is
an operating point with the same pull-ups, and its swing is V(Y) minus V(Y_N)
over VDD, since the swing of one rail that never moves would be zero.

The deck holds one copy of each logic cell. Each logical input has its own
source, the complement pin follows as VDD minus the true pin, and each case
sets its side inputs with ``alter`` before its two sweeps, so a sweep solves
six cells (the five logic cells and the tie) instead of eleven (a copy for
each of the ten cases and the tie). Run by the project's own runner at
fs_025C_4v50 on the same extracted netlists, the deck of commit bd6b3c0 took
50 core-s and the deck before it 213 core-s, and signoff's spec check of the
CI run at 56e0032 gave the same 85 values at the five corners, to the third
decimal, as a run of the earlier deck at ee00301.

VOL and VOH of a rail are read at the two ends of the sweep, each where the
function puts the rail low or high, so a rail that switches the wrong way gives
a negative swing. VIL and VIH are the lowest and highest inputs at which the
magnitude of the slope is 1, interpolated between the midpoints of neighbouring
steps. The figures below are reported for each cell as the least over its
inputs, side states, rails and both sweep directions. Because the latch holds
its state, the two directions give different curves.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - NAME_swing_pct
     - (VOH - VOL) / VDD x 100
   * - tie_1_swing_pct
     - (V(Y) - V(Y_N)) / VDD x 100
   * - NAME_nm_pct
     - min(VIL - VOL, VOH - VIH) / VDD x 100

6.2 flip bench
--------------

The flip bench (benches/flip.sp, read by benches/post.py) measures the write
margin of every pull-down path. Each input is switched up and down under each
of its controlling side states, so both trees of every cell are written, each
from the opposite latched state. At 1 ns the pin that rises goes from 0 to the
level under test in 0.1 ns and its partner pin falls from VDD to VDD minus that
level. The path flips when both outputs stand on their new side of VDD/2 at
11 ns, 10 ns after the step.

Every path is first run with the level at VDD. A path that does not flip there
gives a margin of -100. The search then halves the interval from 0 to VDD ten
times, with all paths of all cells in the same transient, each under its own
level parameter. The level reported is the lowest seen to flip, within VDD/1024
(4.4 to 5.4 mV) of the highest seen not to flip. The margin is
(VDD - level) / VDD x 100, least over the paths of the cell. The search reads
end values only and uses no measure that can fail, so the bench lists nothing
in may_fail.

The complement tree of s2d_1 has no input pin of its own. Its path is written
by moving A from VDD down to VDD minus the level under test, so that the
cell's own inverter raises the complement gate, and the margin of that path is
the lowest level of A that still flips the latch, over VDD. In the notation
above it is the same (VDD - level) / VDD x 100 with the level counted down
from VDD, and the bench's detail lines give the voltage that A reached. d2s_1
flips when Y alone stands on its new side of VDD/2. tests/test_benches.py repeats the search at fs_025C_4v50 with the
project's own ngspice runner and confirms every path with two plain
transients, 10 mV above its level (flips) and 10 mV below (holds).

6.3 skew bench
--------------

The skew bench (benches/skew.sp) times the two internal falling edges of
d2s_1, whose X_N alone carries the output inverter. A and A_N switch in 0.1 ns
at 1 ns and back at 11 ns, Y carries 10 fF, and benches/post.py reads the
input and both internal nodes from the run folder. X_N falls after the input
rises and X after it falls, each delay taken between crossings of VDD/2. The
skew is the difference of the two over the slower one. The own row d2s_1_skew
in signoff/uxel5v.toml prints it at every corner against the project's aim of
10 percent, and gates nothing.

The sizing loop measures the skew of every d2s_1 candidate at tt_025C_5v00.
Each candidate that is feasible there is also run through this bench's deck
at the other four corners, and one over the aim at any corner is not
feasible (section 8.1). The sizes of the first release gave 1.5 to
6.4 percent. The sizes chosen while the loop measured tt alone gave
7.14 percent there and 10.06 percent at sf_025C_4v50, over the aim, and they
were replaced by the present ones. The table below comes from ``signoff run
signoff/uxel5v.toml -j 3`` at commit b860f42, after ``make library`` and
``make block``, in which the row met the aim at every corner with
8.8 percent at worst (sf_025C_4v50).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - X_N fall (ps)
     - X fall (ps)
     - Skew (%)
   * - tt_025C_5v00
     - 53.0
     - 50.0
     - 5.7
   * - ss_125C_4v50
     - 66.5
     - 61.7
     - 7.2
   * - ff_n40C_5v50
     - 46.4
     - 44.3
     - 4.4
   * - sf_025C_4v50
     - 50.5
     - 46.0
     - 8.8
   * - fs_025C_4v50
     - 59.8
     - 56.5
     - 5.5

tests/test_benches.py times the same transient at tt with ngspice's own
measure statements and requires both delays within 0.5 ps of the bench's.

6.4 Results
-----------

The table below gives every row of the five logic stages at every corner, from
``signoff run signoff/uxel5v.toml`` at commit 3ba8867
(build/signoff/uxel5v/spec/values.csv). The rows of d2s_1 come from the run
of section 6.3 at commit b860f42, after d2s_1 was sized again, and that run
gave the same values as the table for the other cells. The limits are 95, 25
and 20 percent, and every value meets its limit.

.. list-table::
   :header-rows: 1
   :widths: 22 24 18 18 18

   * - Cell
     - Corner
     - Swing (%)
     - Noise margin (%)
     - Write margin (%)
   * - uxel5v__dbuf_1
     - tt_025C_5v00
     - 99.742
     - 43.563
     - 47.070
   * - uxel5v__dbuf_1
     - ss_125C_4v50
     - 99.607
     - 44.190
     - 48.633
   * - uxel5v__dbuf_1
     - ff_n40C_5v50
     - 99.805
     - 43.167
     - 46.289
   * - uxel5v__dbuf_1
     - sf_025C_4v50
     - 99.738
     - 40.829
     - 44.238
   * - uxel5v__dbuf_1
     - fs_025C_4v50
     - 99.719
     - 47.830
     - 48.242
   * - uxel5v__and2_1
     - tt_025C_5v00
     - 99.742
     - 41.064
     - 44.727
   * - uxel5v__and2_1
     - ss_125C_4v50
     - 99.607
     - 42.030
     - 46.094
   * - uxel5v__and2_1
     - ff_n40C_5v50
     - 99.805
     - 40.402
     - 43.555
   * - uxel5v__and2_1
     - sf_025C_4v50
     - 99.738
     - 38.531
     - 41.992
   * - uxel5v__and2_1
     - fs_025C_4v50
     - 99.719
     - 44.334
     - 44.434
   * - uxel5v__ao21_1
     - tt_025C_5v00
     - 99.742
     - 39.242
     - 39.453
   * - uxel5v__ao21_1
     - ss_125C_4v50
     - 99.607
     - 37.497
     - 37.793
   * - uxel5v__ao21_1
     - ff_n40C_5v50
     - 99.805
     - 39.518
     - 40.039
   * - uxel5v__ao21_1
     - sf_025C_4v50
     - 99.738
     - 37.912
     - 40.039
   * - uxel5v__ao21_1
     - fs_025C_4v50
     - 99.719
     - 36.275
     - 36.719
   * - uxel5v__s2d_1
     - tt_025C_5v00
     - 99.742
     - 47.042
     - 47.363
   * - uxel5v__s2d_1
     - ss_125C_4v50
     - 99.607
     - 48.163
     - 48.633
   * - uxel5v__s2d_1
     - ff_n40C_5v50
     - 99.805
     - 47.169
     - 47.461
   * - uxel5v__s2d_1
     - sf_025C_4v50
     - 99.738
     - 43.406
     - 43.750
   * - uxel5v__s2d_1
     - fs_025C_4v50
     - 99.719
     - 49.170
     - 48.340
   * - uxel5v__d2s_1
     - tt_025C_5v00
     - 99.742
     - 42.242
     - 42.676
   * - uxel5v__d2s_1
     - ss_125C_4v50
     - 99.607
     - 41.052
     - 41.602
   * - uxel5v__d2s_1
     - ff_n40C_5v50
     - 99.805
     - 42.441
     - 42.773
   * - uxel5v__d2s_1
     - sf_025C_4v50
     - 99.738
     - 40.486
     - 43.262
   * - uxel5v__d2s_1
     - fs_025C_4v50
     - 99.719
     - 39.608
     - 40.039

The worst write path of and2_1 at every corner is B falling with A at 1, where
the complement tree writes X through one 0.42 um device. Its true tree, a
two-high stack of 0.84 um devices, flips with 46.9 percent margin at
fs_025C_4v50 (A rising with B at 1). In ao21_1 the worst path is B1 rising with
A1 and A2 at 0, where the true tree writes X_N through the single 0.42 um B1
device. In s2d_1 the complement path is the worse one at sf_025C_4v50
(A falling), and at fs_025C_4v50 both paths flip at the same level. In d2s_1
the complement path, whose tree is the narrower at 0.55 um, is the worse one
at every corner.

The tie row, V(Y) minus V(Y_N) over VDD with the pull-ups, is given below
against its limit of 95 percent.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Corner
     - tie_1 swing (%)
   * - tt_025C_5v00
     - 99.594
   * - ss_125C_4v50
     - 99.383
   * - ff_n40C_5v50
     - 99.690
   * - sf_025C_4v50
     - 99.589
   * - fs_025C_4v50
     - 99.556

6.5 Reference flow
------------------

magic/extract.tcl reproduces the extraction of the reference document in Magic
batch mode with the kit's magicrc. It loads the cell's own GDS cell, places
uxel5v__tap_1 at x = -0.96 um and at the cell width, and flattens each tap into
the cell with ``flatten -doinplace``, so the cell keeps its name and its labels
stay ports. It then sets every port's index in the CDL's order with
``port NAME index N``. Magic reports a port that is not found only with a
message, so the script asks for each port first and stops with an error when
one is missing. After ``extract all`` the netlist is written by ext2spice in
ngspice format with hierarchy and subcircuit on, scale off and no cthresh or
rthresh, to build/magic/CELL.spice.

``make reference`` runs the script for every logic cell (``CELL=NAME`` for
one), and ``make reference-check`` requires the subcircuit's port list to equal
the CDL's, or fails with the words "port order", the cell and both lists. Both
run in ``make check``. In this Magic version a cell extracted without taps does
not gain its N-well and substrate as ports. The device bodies then land on an
internal well net and VSUBS instead, so the taps are kept for correct bodies,
and the script refuses a run in which they were not flattened.

The reference DC sweep runs the dc bench on the Magic netlists, instantiated
by position, at tt_025C_5v00 with the project's own runner
(``python -m uxel_sizer reference-dc``). It is the second simulation of the dc
figures. At commit 3ba8867, run on the Magic netlists of the CI clone, it gave
the same values as signoff's dc bench at
tt_025C_5v00 to the third decimal for all six logic cells (the swing rows
99.742 percent, the tie 99.594 percent, and the noise margins 43.563 for
dbuf_1, 41.064 for and2_1, 39.242 for ao21_1, 47.042 for s2d_1 and 40.181
percent for d2s_1), and tests/test_benches.py requires agreement within one
percentage point. At commit b860f42, with d2s_1 sized again, the reference
sweep and signoff's dc bench both gave 42.242 percent for d2s_1 and the
values above for the other cells. Magic's netlists of s2d_1, d2s_1 and tie_1
carry the same ports as their CDL (A Y Y_N, A A_N Y and Y Y_N, each with VDD and VSS).

6.6 Planted faults
------------------

Three faults are planted by signoff in a copy of the project, and all three
were caught in the run named in section 6.4.

.. list-table::
   :header-rows: 1
   :widths: 18 42 20 20

   * - Fault
     - Patch
     - Build
     - Caught by
   * - port_order
     - magic/extract.tcl gives A and A_N of and2_1 each other's index
     - make reference CELL=uxel5v__and2_1
     - make reference-check, "port order"
   * - pulldown_shrunk
     - the true tree of and2_1 at L = 3.2 um, unit width 0.42 um
     - make cell CELL=uxel5v__and2_1
     - spec:and2_1_flip, -100 to 15.43 percent over the five corners
   * - ao21_inputs_swapped
     - the gate nets of the A1 and B1 fingers of ao21_1 exchanged in the layout
       after the placement match
     - make cell CELL=uxel5v__ao21_1
     - lvs, the A1 and B1 devices wired differently

The length of pulldown_shrunk was calibrated on the extracted and2_1 at the
sizes chosen from its sizing table (true tree 0.42 um, complement tree
0.72 um, load 0.48 um). The unit width is already the least that is drawable,
so only the length was raised, in steps of 0.1 um from 3.0 um. A script
outside the project built each length with the generator, extracted it with
``signoff extract`` and ran the flip bench deck at fs_025C_4v50 and
sf_025C_4v50, on the working tree of commit b50cb78 with the chosen sizes in
the catalogue. The table below gives the write margin that it printed, -100
where no rising level up to vdd flips the load.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - True tree L (um)
     - fs_025C_4v50 (%)
     - sf_025C_4v50 (%)
   * - 0.5
     - 44.43
     - 41.99
   * - 2.0
     - 21.97
     - 17.97
   * - 2.5
     - 12.89
     - 12.01
   * - 3.0
     - 2.64
     - -100
   * - 3.1
     - 0.68
     - -100
   * - 3.2
     - -100
     - -100

L = 3.2 um is the shortest length of that series at which the flip bench
prints -100 at fs_025C_4v50, and the patch draws it.
tests/test_reference.py runs the port_order build and command on an
unpatched copy, where the check passes.

A placement string with A1 and B1 exchanged cannot pass the generator's match
with the schematic, so the build would stop without a GDS and the fault would
count as not caught. The patch of ao21_inputs_swapped therefore exchanges the
two gate nets after the match, so the router wires pin A1 to the gate of the
B1 device and B1 to the gate of A1, the GDS is written and lvs fails.
tests/test_layout.py keeps the refusal of the exchanged placement string.

6.7 capture bench
-----------------

uxel5v__dff_1 has no transfer curve to sweep, so the capture bench
(benches/capture.sp, read by ``benches/post.py capture``) and the late bench
(benches/late.sp, read by ``benches/post.py late``) give its rows in place of
the dc and flip benches. Each case drives copies of the cell of its own, one
for each case but the late case, which has fourteen. The late case has a deck
of its own because every transient of a deck solves every copy in it. D_N
follows D as VDD minus D, CLK edges take 0.1 ns except where the table
says otherwise, and every clock phase ahead of a reading or a capture lasts
10 ns. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 52 36

   * - Case
     - Stimulus
     - Figure
   * - swing
     - Q and Q_N each carry a 1 MOhm pull-up to VDD. D = 0 is captured at
       1 ns and D = 1 at 21.2 ns. Each state is read at the end of CLK high
       and again at the end of CLK low, after D has moved to the other level.
     - dff_1_swing_pct: (VOH - VOL) / VDD x 100, where VOH is the lowest high
       rail and VOL the highest low rail of the four readings
   * - margin
     - An edge at 1 ns writes the opposite state with D at full levels. At
       12.2 ns, with CLK low, the rising rail of the pair (D to capture 1,
       D_N to capture 0) moves to the level under test and its partner to
       VDD minus that level. The capture edge follows at 22.3 ns.
     - dff_1_margin_pct: (VDD - level) / VDD x 100 for the lowest level
       captured, the worse of the two directions, and -100 where VDD is not
       captured
   * - droop
     - 1 is captured, D moves to 0 halfway through CLK high, and CLK then falls
       over 8.33 ns (5 ns between 20 and 80 percent, the slowest slew of the
       Liberty grid). The same follows from 0.
     - dff_1_droop_pct: the largest departure of Q and Q_N from their rails,
       from the start of the fall to 10 ns after its end, over VDD x 100
   * - late
     - Q and Q_N each carry 1 fF. The opposite value is captured at 1 ns and
       D moves to the value under test at 12.2 ns. CLK then rises over
       0.83 ns (0.5 ns between 20 and 80 percent) at 22.3 ns, and D leaves
       the value with the same ramp 0.1, 0.2, 0.3, 0.4, 0.5 or 0.6 ns after
       CLK's 50 percent point, or 3 ns after it in the settled copy. Both
       values are run.
     - dff_1_late_push_pct: the largest growth of CLK to Q or CLK to Q_N
       (50 percent points) over the settled copy's delay, as a share of that
       delay, and 100 where a copy ends in the old state

A level is captured when Q and Q_N both stand on their new side of VDD/2 at
10 ns after the capture edge starts. The search runs at VDD first and then
halves the interval from 0 to VDD ten times, with both directions in the same
transient, so the level reported lies within VDD/1024 of the highest level
seen not to be captured. Every run also requires Q and Q_N to keep the
written state from the move of D to the capture edge, and a direction in which
either leaves it in any run gives -100 as well. A master that D cannot write
even at full levels shows that way, since the first edge then writes no
opposite state. As in the
flip bench, the search reads end values only and uses no measure that can
fail, so the bench lists nothing in may_fail.

The swing and margin transients print every 0.1 ns. The droop and late
transients are held to 10 ps steps, so that a short glitch on Q or Q_N or a
few picoseconds of delay are not lost between time points. The largest droop
is a glitch while the falling CLK passes 1.6 to 1.9 V, and on the extracted
cell at tt_025C_5v00 50 ps steps give 0.120 against 0.119 percent. The
generator gives the netlist and control lines of any subset of the cases for
any subcircuit and node prefix (``capture_body``), and
``capture_figures`` reads the files that they write, so the flip-flop's
sizing sessions run the same cases.

The table below gives ``signoff sim signoff/uxel5v.toml capture --corner
CORNER`` and the same command with ``late`` on the extracted netlist at commit
0a9c9cd, with the core time of each command (ngspice with its model load, and
post.py). Every value meets its row. The level is the lowest D level
captured, which was the same in both directions at every corner.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 12 12 12 22

   * - Corner
     - Swing (%)
     - Level (V)
     - Margin (%)
     - Droop (%)
     - Late (%)
     - Core, capture and late (s)
   * - tt_025C_5v00
     - 99.742
     - 2.642
     - 47.168
     - 0.119
     - 0.846
     - 16.0 and 22.7
   * - ss_125C_4v50
     - 99.607
     - 2.470
     - 45.117
     - 0.121
     - 0.861
     - 17.0 and 21.7
   * - ff_n40C_5v50
     - 99.805
     - 2.841
     - 48.340
     - 0.127
     - 0.898
     - 17.4 and 24.5
   * - sf_025C_4v50
     - 99.738
     - 2.263
     - 49.707
     - 0.118
     - 0.798
     - 16.4 and 21.4
   * - fs_025C_4v50
     - 99.719
     - 2.558
     - 43.164
     - 0.118
     - 0.445
     - 15.0 and 21.1

At every corner the late figure is the growth of CLK to Q while D leaves 1
0.1 ns after CLK's 50 percent point, and no later D edge slows the capture by
as much. With 10 ps steps in the swing and margin transients and 5 ps in the
droop transient, the project's own runner gave the same swing and margin at
tt_025C_5v00, ss_125C_4v50 and fs_025C_4v50 on the same netlist, and a droop
within 0.001 percentage points.
The level at fs_025C_4v50 moved little when every clock phase of the margin
case lasted 2, 5 or 20 ns in place of 10 ns (2.602, 2.566 and 2.558 V against
2.558 V). The table was measured with the catalogue's sizes (master 0.28 um,
loads 0.48 um) on the layout that the library ships.

tests/test_capture.py repeats the search at fs_025C_4v50 on the extracted
netlist and confirms both directions with two plain transients, at the
reported level (captured) and one search step below it (not captured). It
also runs the late bench at tt_025C_5v00 and repeats the delays of D leaving
0 and 1 at 0.3 and 3 ns with the characteriser's own hold trials, which start
from nodesets instead of a first capture, and requires each delay to agree
within 3 ps. Both held on the netlist of commit 0a9c9cd.

7 Routed blocks
===============

7.1 Function
------------

The routed block is a registered six-step commutation decoder for a
three-phase motor driver, written as a structural netlist of uxel5v cells in
block/commutation.v. Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Port
     - Direction
     - Function
   * - H1, H2, H3
     - input
     - Hall sensor levels, asynchronous to CLK
   * - DIR
     - input
     - direction of rotation, asynchronous to CLK
   * - EN
     - input
     - enable, asynchronous to CLK, turning every output off at once when low
   * - CLK
     - input
     - clock, rising edge, 50 ns period (20 MHz)
   * - AH, AL, BH, BL, CH, CL
     - output
     - gate enables of the high and low side of phases A, B and C

Two rising CLK edges after the inputs change, the enables follow the table
below. DIR = 1 exchanges the high and low sides, EN = 0 turns every enable
off, and the invalid Hall states 000 and 111 turn every enable off.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - H1 H2 H3
     - On when DIR = 0
     - On when DIR = 1
   * - 101
     - AH, BL
     - BH, AL
   * - 100
     - AH, CL
     - CH, AL
   * - 110
     - BH, CL
     - CH, BL
   * - 010
     - BH, AL
     - AH, BL
   * - 011
     - CH, AL
     - AH, CL
   * - 001
     - CH, BL
     - BH, CL

Every input enters through one s2d_1, and the five converted inputs pass one
uxel5v__dff_1 each (u_reg_h1 to u_reg_en). The decoder therefore sees one
legal state for a whole period, even when an input changes close to a CLK
edge. Six and2_1 cells form the high-side terms for DIR = 0 (H1 & !H2,
H2 & !H3 and H3 & !H1) and the low-side terms (H2 & !H1, H3 & !H2 and
H1 & !H3), each from the rails of two registers, since inversion in dual rail
is an exchange of rails. One ao21_1 with B1 held low by tie_1 forms EN & DIR,
one and2_1 forms EN & !DIR, and each enable is one and2_1 and one ao21_1 that
select its term for either direction. A dbuf_1 buffers the registered EN ahead
of both.

The six decoded enables pass one dff_1 each (u_reg_ah to u_reg_cl), so they
change together at the second rising edge after the inputs change. The input
registers are needed as well, because after a change of DIR the high-side
enable of a phase falls and its low-side enable rises through different cells,
and an edge between the two would capture both on for a whole period.

Each registered enable passes an and2_1 (u_gate_ah to u_gate_cl) with the
converted EN taken ahead of its register, and leaves through one d2s_1. EN = 0
turns every enable off within the delay of three cells, with no CLK edge. When
EN rises, the enables come on two edges later, once the registers hold the
decoded state. The flip-flops have no reset and power up in any state, so EN
must stay low for two CLK periods after power-up. The EN register and then
the six enable registers hold known values by then.

The decoder's design clock is 50 ns (20 MHz). Internal nets carry names that
differ from every port beyond case (hall1, sel_ah, reg_ah), because SPICE
folds case and an internal net ah would merge with the port AH in the block's
LVS.

tests/test_block.py simulates the netlist with Icarus Verilog on the models in
verilog/ with a 50 ns CLK. The flip-flops power up at X, and the first state
holds every input low, EN included, for two edges. Then 44 input states are
applied for two edges each. These are all 32 states, each entered with EN
high and left with EN low, and the six valid Hall states with EN high and DIR
changing. Each state is checked 10 ns after it is applied and 10 ns after each
of the next two rising edges. Until the second edge the enables must show the
row of the state before (all off when EN is low), and after it the row of the
new state.

The same test fails on four copies of the netlist: AH and AL exchanged, one
complement pin wired to the true rail (where the models give X), u_gate_ah fed
by the registered EN (AH then turns off one edge late), and u_gate_ah fed by
the decoder ahead of u_reg_ah (AH then changes one edge early).

The power-up state is checked on its own as well. All 11 registers must hold
X before the first edge, the five input registers must be known after it and
the six enable registers after the second edge, and every register must stay
known to the end of the run. The enables must be off (0, not X) from power-up
on, because each gating and2_1 sees EN low and gives 0 whatever its register
holds (section 5.3).

7.2 Flow
--------

``make block`` runs the steps below on the netlist NETLIST with its top
module TOP under the constraints in SDC, which are block/commutation.v,
commutation and block/commutation.sdc unless given on the command line. The
decoder is written into build/block and every other TOP into build/block-TOP.
Each step stops the target with its name when it fails, and the flow runs
with seed 42, two OpenROAD threads and no time limit of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 22 72

   * - No.
     - Step
     - Action
   * - 1
     - Read
     - sky130hd technology LEF from $FLOW_HOME/platforms/sky130hd, the site
       and cell LEFs from build/lef/, the tt_025C_5v00 and ss_125C_4v50
       Liberty files as two OpenSTA corners, the netlist, the SDC
   * - 2
     - Floorplan
     - rows of site uxelhv at 55 percent utilisation and at least 60 sites
       by 3 rows, the core corner on the 0.48 um site grid and on the
       0.37 um met1 grid; li1 and met1 tracks x 0.48 from 0 and y 0.37 from
       0.185, met2 x 0.48 from 0.24, met3 to met5 from the technology LEF;
       uxel5v__tap_1 at a distance of 14 um
   * - 3
     - Power
     - met1 follow-pins 0.48 um wide on the rails, met4 straps 1.6 um wide at a
       27.14 um pitch, VDD and VSS pins on met4
   * - 4
     - Place
     - pins on met2 and met3, global and detailed placement, uxel5v__fill_1 in
       every gap
   * - 5
     - Route
     - global and detailed routing of every net, CLK included, on met1 to
       met4; any violation in route_drc.rpt or an unrouted net stops the flow
   * - 6
     - Write
     - final.odb, final.def and final.v, straight after routing
   * - 7
     - Timing
     - OpenRCX extraction with the platform's rcx_patterns.rules and the SPEF,
       the clock propagated through its extracted wire, the pin report at tt,
       the worst setup and hold path at each corner (slack.rpt), the
       input-to-output report (timing.rpt) and the summary
   * - 8
     - Slack
     - a setup or hold slack of zero or less at either corner stops the
       flow, naming the check, the corner and the path
   * - 9
     - Stream
     - block/stream.py writes final.gds with KLayout from the DEF and the
       GDS of the placed cells
   * - 10
     - Grid range
     - ``python -m uxel_sizer grid-range`` on the pin report

The routed views are written before the extraction, because
extract_parasitics drops the detailed router's patches and a layout written
after it can hold metal pieces under the minimum area.

The core is made at least 60 sites wide and 3 rows high. OpenROAD places the
inner-row taps 58 sites apart and the boundary-row taps 28 apart, so a small
block would otherwise get a core with no room for a 56-site cell, and the
floorplan stops with IFP-0002. tests/test_block.py routes a registered AND of
five cells with one dff_1 (tests/cases/registered_and.v under its own SDC)
with ``make block`` and requires positive setup and hold slack at both
corners, and its core comes out at 3 rows of 60 sites. The same netlist under
tests/cases/registered_and_tight.sdc, with a 1 ns period and inputs that
change 2 ns before the edge, must stop the flow at the slack step with setup
and hold named at both corners.

No clock tree is built. The eleven flip-flops need none, so CLK is routed as a
signal net, and OpenSTA propagates the clock through its extracted wire, which
puts the skew between the CLK pins into the slack.

block/commutation.sdc sets the constraints below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Constraint
     - Value
   * - Clock on port CLK
     - 50 ns period (20 MHz)
   * - Input delay of H1 to H3, DIR and EN
     - 10 ns maximum and 0 ns minimum, against the rising edge of CLK
   * - Input transition
     - 0.5 ns on every input, CLK included
   * - Output load
     - 20 fF on every output
   * - Output delay
     - none

The inputs are asynchronous to CLK. Their input delays leave 10 ns of the
period to the source and check hold for an input that changes with the clock
edge. No output delay is set, because the gate driver does not sample the
enables on CLK, and its dead time is far longer than the few nanoseconds from
the clock edge to the six pins. The 0.5 ns transition suits slowly switching
Hall inputs, and 20 fF is one gate-driver input. block/multiplier.sdc sets the
same transition and load and no clock, as the multiplier holds no register,
so its flow reports no setup or hold check. A netlist with registers under an
SDC with no clock stops the flow.

timing.rpt is OpenSTA's input-to-output report at tt_025C_5v00, written after
the SDC's input delays are removed, so that its arrival is the path's own
delay. In the registered decoder only EN reaches an output with no register
between, through u_in_en, its gate and its d2s_1, and those six paths make
up the report.

The timing figures use parasitics that OpenRCX extracts from the routed wires,
with the extraction rules of the sky130hd platform. Those rules describe the
same metal stack above li1 as this library uses, and they are not calibrated
against a sign-off extractor here.

The pin report holds the tt slew of every instance input and the load of every
instance output. The grid-range check compares each slew with the slew axis of
the arcs from that pin and each load with the load axis of the arcs to that
pin. For dff_1, CLK is judged against the CLK to Q and Q_N arcs, D and D_N
against the constrained_pin_transition axis of their setup and hold tables,
and Q and Q_N against the load axis of the CLK to Q and Q_N arcs. The tie's
two outputs drive no arc, so the four pins on its nets (u_tie/Y, u_tie/Y_N,
u_ed/B1 and u_ed/B1_N) are listed as constant and not judged.

An output rail that drives nothing, such as the unused rail of a cell whose
other polarity alone is read or either rail of a spare cell, is reported at
0 fF. The load axis starts at 0 fF, so such a pin is inside the grid, and
only a negative load fails at that end. The rail may be a net that nothing
reads or a pin left open in the Verilog (``.Y_N()``), which has no net and is
reported at 0 fF as well. An input pin without a net stops the flow in its
timing step. tests/test_block.py routes tests/cases/open_rail.v, an and2_1
that drives its output port from Y alone beside a tied-off spare dbuf_1 whose
Y_N is left open, with ``make block``, and requires its three open rails to
pass the grid-range check at 0 fF.

7.3 Figures
-----------

The figures below are those that ``make block STAGED=1`` printed at commit
66307d2, with the flip-flop of section 10 (build/block/summary.rpt and
build/block/grid_range.rpt).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Die
     - 70.08 um by 81.40 um
   * - Core
     - 3875.94 um2 in 16 rows of 124 sites
   * - Logic cells
     - 2121.61 um2, 54.7 percent of the core
   * - Worst input-to-output delay at tt_025C_5v00
     - 1.238 ns, EN to AL
   * - Worst register-to-register delay at tt_025C_5v00
     - 2.329 ns, u_reg_en (CLK) to u_reg_bl (D_N)
   * - Worst setup slack at tt_025C_5v00
     - 39.289 ns, EN to u_reg_en/D_N
   * - Worst hold slack at tt_025C_5v00
     - 0.427 ns, H2 to u_reg_h2/D_N
   * - Worst setup slack at ss_125C_4v50
     - 38.974 ns, EN to u_reg_en/D_N
   * - Worst hold slack at ss_125C_4v50
     - 0.585 ns, H2 to u_reg_h2/D_N
   * - Grid range
     - 260 of 260 judged pins inside the Liberty grid, 4 pins on constant nets
   * - Flow time
     - 22 s in OpenROAD, 25 s with the stream and the grid-range check

The block holds the cells below. The eleven flip-flops take 945.54 um2, 44.6
percent of the logic area.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Cell
     - Count
     - Use
   * - uxel5v__s2d_1
     - 5
     - input converters
   * - uxel5v__dff_1
     - 11
     - input registers and enable registers
   * - uxel5v__dbuf_1
     - 1
     - buffer of the registered EN
   * - uxel5v__tie_1
     - 1
     - constant for u_ed
   * - uxel5v__and2_1
     - 19
     - Hall terms, EN & !DIR, term selection, enable gates
   * - uxel5v__ao21_1
     - 7
     - EN & DIR, term selection
   * - uxel5v__d2s_1
     - 6
     - output buffers
   * - uxel5v__tap_1
     - 36
     - well taps
   * - uxel5v__fill_1
     - 826
     - filler

``signoff run signoff/uxel5v.toml`` on the same build passed all 12 items of
the routed check: every row cell, dff_1 included, is used as now drawn, LVS
matched 661 devices, and Magic's and KLayout's DRC of final.gds found no
fault. That check does not judge the block's timing, antennas or density.

7.4 Multiplier
--------------

The second block is an unsigned 8 by 8 array multiplier, written as a
structural netlist of uxel5v cells in block/multiplier.v by the generator
block/multiplier.py. The tests fail when the committed netlist differs from
the generator's output. Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Direction
     - Function
   * - A[7:0]
     - input
     - multiplicand, single-ended
   * - B[7:0]
     - input
     - multiplier, single-ended
   * - P[15:0]
     - output
     - product A times B, single-ended

Every input bit enters through one s2d_1, which drives the partial products of
the low four columns (or rows) and one dbuf_1, and the dbuf_1 drives those of
the high four. The 64 partial products are one and2_1 each. Seven rows of
adders follow, each a half adder and seven full adders with a ripple carry,
and the low sum bit of each row leaves as one product bit. An exclusive OR is
one and2_1 forming a & !b and one ao21_1 forming (!a & b) | (a & !b), since
inversion in dual rail is an exchange of rails. A full adder is two
exclusive ORs, one and2_1 for a & b and one ao21_1 for the carry
(c & (a ^ b)) | (a & b), six cells in all, and a half adder is one exclusive
OR and one and2_1. The first row has no bit of weight 8, so the zero of
tie_1 stands in for it and every row has the same chain. Each product bit
leaves through one d2s_1.

tests/test_multiplier.py simulates the netlist with Icarus Verilog on the
models in verilog/ and compares P with A times B on 288 fixed vectors: 32
corner vectors (zero, 255, walking ones against 255, alternating bits) and
256 drawn by Python's random with seed 20. The same test fails on a copy with
P[3] and P[4] exchanged, on a copy with the sum and carry of one full adder
(r3_4) exchanged, and on a copy with one complement pin wired to the true
rail, where the models give X. A missing iverilog fails the test.

``make multiplier`` routes the netlist with the flow of section 7.2 under
block/multiplier.sdc into build/block-multiplier and runs
``signoff run signoff/uxel5v_multiplier.toml --only routed``, a configuration
of its own that lists the eight cells and points its routed check at that
folder, and then the path check of section 7.5 on the multiplier's worst
path. ``make check`` runs it after ``make block``. The figures below are
those that ``make multiplier`` printed in the run named in section 9.2
(commit 3ba8867), on the flow's 2 OpenROAD threads. On the working tree at
commit affdca9, with the constraints read from block/multiplier.sdc, it printed
the same die, core, logic area, worst delay, grid range and cell counts in
134 s of OpenROAD, and the routed check again passed 11 of 11 items.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Die
     - 169.92 um by 179.08 um
   * - Core
     - 25943.81 um2 in 40 rows of 332 sites
   * - Logic cells
     - 14249.56 um2, 54.9 percent of the core
   * - Worst delay at tt_025C_5v00
     - 17.559 ns, A[1] to P[14] (17.556 ns at commit 16ede46, with the load
       index from 0 fF and d2s_1 at its sizes of section 8.2)
   * - Grid range
     - 2736 of 2736 judged pins inside the Liberty grid, 8 pins on constant nets
   * - Routing violations
     - none (route_drc.rpt empty)
   * - Flow time
     - 150 s in OpenROAD, 155 s with the stream and the grid-range check
   * - signoff routed check
     - 11 of 11 items passed in 34 s

The block holds the cells below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Cell
     - Count
     - Use
   * - uxel5v__s2d_1
     - 16
     - input converters
   * - uxel5v__dbuf_1
     - 16
     - input buffers for the high four partial products
   * - uxel5v__tie_1
     - 1
     - zero of weight 8 in the first row
   * - uxel5v__and2_1
     - 225
     - 64 partial products, 105 in exclusive ORs, 49 a & b of the full adders, 7 half-adder carries
   * - uxel5v__ao21_1
     - 154
     - 105 in exclusive ORs, 49 full-adder carries
   * - uxel5v__d2s_1
     - 16
     - output converters
   * - uxel5v__tap_1
     - 231
     - well taps
   * - uxel5v__fill_1
     - 5524
     - filler

The routed check's 11 items are the use of each of the eight cells as now
drawn, LVS (4500 devices matched), and Magic's and KLayout's DRC, and every
one passed. The run ends in SIGNOFF PARTIAL, because ``--only`` leaves the
other checks out, as in ``make variants``. At commit c9dc965 a copy of the
flow outside the project wrote the routed views after the extraction, as the
flow did before. The same multiplier then kept 34 of the 42 met1 patches in
its DEF and still passed all 11 routed items, so this block does not
reproduce the met3.6 failure for which the write step was moved, and
tests/test_block.py holds the order of the flow's commands instead.

7.5 Worst paths in ngspice
--------------------------

The worst delays above come from OpenSTA on the tt Liberty and the OpenRCX
parasitics. ``make path-check`` (``python -m uxel_sizer path-check``) runs the
worst paths of the routed block once more in ngspice at tt_025C_5v00 and
fails when a path delay differs by more than 10 percent of OpenSTA's, unless
signoff/pending lists the block under release:aim:worst_path:TOP. A listed
block whose paths all agree fails as well, so the row leaves the list with
the difference. The flow writes the two path reports below, and the check
takes the first path of each report that holds one.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Report
     - Path
     - Arrival counted from
   * - timing.rpt
     - the worst path from an input port to an output port
     - the input port, with the SDC's input delays removed
   * - register.rpt
     - the worst path from a register's CLK to a register's D or D_N, or
       where there is none, the worst path into or out of a register
     - the clock port, the clock propagated along its net

A report in which OpenSTA found no path is passed over with a line that says
so, and a block whose two reports hold no path fails. The decoder has both
paths. The multiplier has no register, and ``make multiplier`` checks its
input-to-output path. The registered AND of tests/cases has only a path from
its register to the output Y, which tests/test_block.py checks.

The deck chains the extracted netlists of the cells on the path, and each
cell's output rails drive the input pair of the next cell. The input port,
or the clock port of a register path, is driven by the straight ramp of the
characterisation, 0.833 ns from 0 to 100 percent for the SDC's 0.5 ns
transition. Delays are taken between the 50 percent crossings of the nets, as
in the Liberty. The other inputs of each cell are set as follows.

- A side input on a net that the path drives, or on the path's input port,
  is connected to that net, as in the block. This is reconvergent fanout,
  which every adder of the multiplier has, where a carry or sum cell takes a
  partial product or an earlier result that also lies on the path. Such an
  input switches before the path reaches the cell, so a level of the held
  inputs is used only if the output keeps its old value after the side input
  has moved and changes when the path's own input moves.
- Every other side input is held by an ideal source at a level under which
  the arc makes the edges that OpenSTA reports. Where several levels qualify,
  each combination is one transient and the slowest path is compared. Over
  16 combinations, each cell takes its levels in turn, in as many transients
  as the cell with the most levels has, and the levels under which each cell
  was slowest are then run together once. That transient is the one compared.
- A flip-flop on the path has D held at the value that its CLK edge
  captures, and nodesets on its latch nodes start it holding the other value
  with the master following D.

Every net that a simulated cell drives is one node with one capacitor to
ground, whose value is the sum of the items below.

- the ``*D_NET`` total capacitance of final.spef, which holds the wire's
  capacitance to ground and its coupling to other nets, counted as to ground
- the rise or fall capacitance in the tt Liberty, for the edge of the net, of
  every pin on the net whose cell is not simulated (a pin with a single
  capacitance has it for both edges)
- the output port's set_load of 20 fF

The pins of the simulated cells are left out because their own devices and
extracted parasitics load the net. Wire resistance is left out, so OpenSTA's
wire delays have no counterpart in the deck. They are 1 ps or less on every
path below, and 5 ps from u_out_p14/Y to the port P[14].

Before it simulates, the check adds the Liberty capacitance of the simulated
pins as well and requires the sum to equal the Cap that OpenSTA reports for
each path pin within that column's rounding of 0.5 fF. This confirms the
SPEF's units and the net connections.

The decoder's paths below were run by ``make path-check STAGED=1`` at commit
66307d2 and the multiplier's by ``make multiplier STAGED=1`` at commit
16ede46, with the blocks of sections 7.3 and 7.4. The STA delay of a stage
runs from the arrival on its input net to the arrival on its output net, so it
holds the wire delay of the input net, and the last stage holds that of the
output port or data pin as well. The other rail column gives the time by which
the second output rail of the stage crosses 50 percent after the path's net
(negative where it crosses first). The decoder's input-to-output path, EN to
AL, is given first.

.. list-table::
   :header-rows: 1
   :widths: 7 13 11 20 17 9 10 13

   * - Stage
     - Instance
     - Cell
     - Arc
     - Side inputs
     - STA (ns)
     - ngspice (ns)
     - Other rail (ns)
   * - 1
     - u_in_en
     - s2d_1
     - A fall to Y_N rise
     - -
     - 0.481
     - 0.479
     - +0.010
   * - 2
     - u_gate_al
     - and2_1
     - B_N rise to Y fall
     - A=1
     - 0.380
     - 0.373
     - -0.175
   * - 3
     - u_out_al
     - d2s_1
     - A fall to Y fall
     - -
     - 0.377
     - 0.292
     - one output

ngspice gives 1.144 ns against OpenSTA's 1.238 ns, 7.6 percent less, which is
inside the 10 percent limit. The decoder's register path runs from the CLK
port through u_reg_en, whose CLK to Q_N arc is the first stage, to the D_N
pin of u_reg_bl, and is given below. Its three runs are the levels of u_bl's
A1 and A2 under which B1_N controls Y_N, and the table shows the slowest.

.. list-table::
   :header-rows: 1
   :widths: 7 13 11 20 17 9 10 13

   * - Stage
     - Instance
     - Cell
     - Arc
     - Side inputs
     - STA (ns)
     - ngspice (ns)
     - Other rail (ns)
   * - 1
     - u_reg_en
     - dff_1
     - CLK rise to Q_N fall
     - D=1
     - 0.810
     - 0.811
     - -0.250
   * - 2
     - u_en_buf
     - dbuf_1
     - A_N fall to Y_N fall
     - -
     - 0.270
     - 0.181
     - -0.263
   * - 3
     - u_edn
     - and2_1
     - A_N fall to Y_N fall
     - B=1
     - 0.468
     - 0.343
     - -0.181
   * - 4
     - u_tbl
     - and2_1
     - A_N fall to Y_N fall
     - B=1
     - 0.360
     - 0.264
     - -0.185
   * - 5
     - u_bl
     - ao21_1
     - B1_N fall to Y_N fall
     - A1=1 A2=0
     - 0.421
     - 0.262
     - -0.165

ngspice gives 1.862 ns against OpenSTA's 2.329 ns, 20.0 percent less, which
misses the limit. signoff/pending lists the decoder under
release:aim:worst_path:commutation. The multiplier's worst path, A[1] to
P[14] through 43 cells, gives 12.475 ns against OpenSTA's 17.556 ns, 28.9
percent less, and stands in the list as release:aim:worst_path:multiplier.
Its stages are given in the last table of this section. Fourteen of its
cells take a side input from a net of the path, a partial product or an
earlier sum or carry, and each of its cells has one level of its held side
inputs that gives the path's edges, so it takes one run.

In all three paths the first stage, driven by the ideal ramp or by CLK, agrees
with OpenSTA within 4 ps, and every later stage is faster in ngspice. At every
such stage but two the other rail of its input pair crossed 50 percent up to
0.26 ns before the rail that OpenSTA follows (the other rail column of the
stage before). At the multiplier's u_pp1_1 and the decoder's u_gate_al it
crossed 15 and 10 ps after it. The Liberty tables are characterised with both
rails of a pair switching together, so they cannot show a cell that starts to
switch on the earlier rail.

``--apart`` takes the difference apart on the path of a block with the most
stages. Each stage is run alone on its extracted netlist, its output rails
loaded as OpenSTA loads the nets (the pins of the next chained cell
included), in two runs: (a) both rails of the input pair driven together by
the characterisation's straight ramp at the slew that OpenSTA reports on the
net before, and (b) the same ramps with the rail that crossed first in the
chain leading by the lead measured there. Held side inputs stand at their
levels in the compared run, and a side input that the path drives stands at
its level after the path has passed. ``make multiplier`` runs it on the
multiplier's path, the longest of the three, whose stages are given below.
The lead column is the other rail's crossing after the path rail's in the
chain, and the last column the running sum of the STA delay less the chain's.

.. csv-table::
   :header: Stage, Instance, Cell, Slew (ns), Lead (ns), STA (ns), Run a (ns), Run b (ns), Chain (ns), STA - chain (ns)
   :widths: 6 12 9 8 8 8 8 8 8 10

   1, u_in_a1, s2d_1, 0.500, -, 0.485, 0.486, 0.486, 0.482, 0.003
   2, u_pp1_1, and2_1, 0.344, +0.015, 0.413, 0.411, 0.414, 0.403, 0.013
   3, u_r1_1_pt, and2_1, 0.115, -0.089, 0.302, 0.302, 0.222, 0.232, 0.083
   4, u_r1_1_p, ao21_1, 0.066, -0.156, 0.488, 0.444, 0.291, 0.290, 0.282
   5, u_r1_1_c, ao21_1, 0.129, -0.127, 0.485, 0.485, 0.363, 0.382, 0.385
   6, u_r1_2_c, ao21_1, 0.124, -0.145, 0.450, 0.450, 0.320, 0.339, 0.496
   7, u_r1_3_st, and2_1, 0.131, -0.096, 0.305, 0.304, 0.222, 0.226, 0.574
   8, u_r1_3_s, ao21_1, 0.066, -0.139, 0.459, 0.452, 0.313, 0.312, 0.722
   9, u_r2_2_pt, and2_1, 0.116, -0.149, 0.311, 0.311, 0.202, 0.210, 0.823
   10, u_r2_2_p, ao21_1, 0.067, -0.156, 0.465, 0.459, 0.310, 0.316, 0.972
   11, u_r2_2_c, ao21_1, 0.121, -0.174, 0.373, 0.372, 0.243, 0.240, 1.105
   12, u_r2_3_st, and2_1, 0.128, -0.150, 0.315, 0.315, 0.210, 0.210, 1.210
   13, u_r2_3_s, ao21_1, 0.075, -0.198, 0.490, 0.446, 0.274, 0.265, 1.436
   14, u_r3_2_pt, and2_1, 0.131, -0.140, 0.278, 0.277, 0.180, 0.181, 1.533
   15, u_r3_2_p, ao21_1, 0.070, -0.153, 0.487, 0.490, 0.338, 0.332, 1.688
   16, u_r3_2_c, ao21_1, 0.128, -0.180, 0.491, 0.492, 0.340, 0.351, 1.828
   17, u_r3_3_c, ao21_1, 0.131, -0.162, 0.448, 0.447, 0.309, 0.328, 1.947
   18, u_r3_4_c, ao21_1, 0.128, -0.100, 0.445, 0.444, 0.345, 0.373, 2.019
   19, u_r3_5_st, and2_1, 0.125, -0.083, 0.300, 0.299, 0.225, 0.229, 2.090
   20, u_r3_5_s, ao21_1, 0.062, -0.132, 0.468, 0.462, 0.328, 0.327, 2.231
   21, u_r4_4_pt, and2_1, 0.125, -0.147, 0.307, 0.308, 0.201, 0.209, 2.329
   22, u_r4_4_p, ao21_1, 0.062, -0.159, 0.459, 0.451, 0.300, 0.294, 2.494
   23, u_r4_4_st, and2_1, 0.117, -0.143, 0.305, 0.306, 0.199, 0.209, 2.590
   24, u_r4_4_s, ao21_1, 0.062, -0.145, 0.471, 0.466, 0.323, 0.321, 2.740
   25, u_r5_3_pt, and2_1, 0.127, -0.169, 0.323, 0.323, 0.211, 0.214, 2.849
   26, u_r5_3_p, ao21_1, 0.074, -0.176, 0.460, 0.453, 0.294, 0.288, 3.020
   27, u_r5_3_st, and2_1, 0.116, -0.161, 0.302, 0.303, 0.191, 0.197, 3.125
   28, u_r5_3_s, ao21_1, 0.060, -0.163, 0.472, 0.466, 0.312, 0.307, 3.290
   29, u_r6_2_pt, and2_1, 0.128, -0.169, 0.314, 0.314, 0.202, 0.206, 3.398
   30, u_r6_2_p, ao21_1, 0.068, -0.169, 0.463, 0.457, 0.301, 0.306, 3.556
   31, u_r6_2_c, ao21_1, 0.120, -0.176, 0.373, 0.373, 0.242, 0.239, 3.689
   32, u_r6_3_st, and2_1, 0.128, -0.142, 0.316, 0.315, 0.212, 0.215, 3.791
   33, u_r6_3_s, ao21_1, 0.075, -0.187, 0.487, 0.442, 0.275, 0.266, 4.011
   34, u_r7_2_pt, and2_1, 0.128, -0.140, 0.269, 0.270, 0.172, 0.173, 4.107
   35, u_r7_2_p, ao21_1, 0.064, -0.156, 0.484, 0.487, 0.331, 0.324, 4.267
   36, u_r7_2_c, ao21_1, 0.125, -0.172, 0.485, 0.485, 0.337, 0.351, 4.401
   37, u_r7_3_c, ao21_1, 0.125, -0.146, 0.446, 0.445, 0.315, 0.339, 4.508
   38, u_r7_4_c, ao21_1, 0.127, -0.103, 0.441, 0.440, 0.339, 0.365, 4.584
   39, u_r7_5_c, ao21_1, 0.122, -0.091, 0.439, 0.439, 0.346, 0.375, 4.649
   40, u_r7_6_c, ao21_1, 0.121, -0.100, 0.453, 0.452, 0.352, 0.375, 4.727
   41, u_r7_7_st, and2_1, 0.134, -0.084, 0.297, 0.297, 0.223, 0.228, 4.796
   42, u_r7_7_s, ao21_1, 0.060, -0.132, 0.398, 0.390, 0.256, 0.264, 4.931
   43, u_out_p14, d2s_1, 0.071, -0.165, 0.534, 0.532, 0.374, 0.384, 5.081
   Sum, , , , , 17.556, 17.361, 12.242, 12.475, 5.081

Run a sums to 17.361 ns, 1.1 percent under OpenSTA's 17.556 ns, and run b to
12.242 ns, 1.9 percent under the chain's 12.475 ns. Every stage of run a is
within 45 ps of OpenSTA's delay and every stage of run b within 29 ps of the
chain's. The largest differences of run a, about 44 ps, lie at three cells
whose side input follows the path, where the Liberty takes the slowest side
level and the run the one that the path leaves. The difference between
ngspice and OpenSTA is therefore the rail lead, and the deck has no fault.
The decoder's register path, run the same way by ``make path-check``, gives
2.331 ns in run a against OpenSTA's 2.329 ns and 1.847 ns in run b against
the chain's 1.862 ns.

OpenSTA thus over-estimates a dual-rail path on this library by about
0.12 ns for each stage whose input pair comes from a cell (0.01 to 0.23 ns,
30 percent of the stage's delay on average over the multiplier's 42 such
stages), while a stage driven from a port or from CLK gets none. The
over-estimate grows in step with the number of stages, and its share of the
path rises towards 30 percent, as the running sum of the multiplier's path
shows below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Stages
     - OpenSTA (ns)
     - Chain (ns)
     - Over-estimate (ns)
     - Share (percent)
   * - 1
     - 0.485
     - 0.482
     - 0.003
     - 0.6
   * - 5
     - 2.173
     - 1.789
     - 0.384
     - 17.7
   * - 10
     - 4.163
     - 3.192
     - 0.971
     - 23.3
   * - 20
     - 8.258
     - 6.028
     - 2.230
     - 27.0
   * - 30
     - 12.134
     - 8.579
     - 3.555
     - 29.3
   * - 43
     - 17.556
     - 12.477
     - 5.079
     - 28.9

The decoder's register path, five stages from CLK, is over-estimated by
0.467 ns (20.0 percent). OpenSTA's arrival on this library is an upper bound
of the path's delay, and its slack a lower bound.

tests/test_path.py also compares one deck with the Liberty. A single dbuf_1
driven on both rails at 0.5 ns with 20 fF on each output, a point of the
characterisation grid, must meet the Liberty's A rise to Y rise delay within
2 percent, in the chain and in run a alone, while the fall delay at that
point lies 23 percent away. At commit 77d150b the chain gave 0.3470 ns
against the Liberty's 0.3467 ns.

8 Sizing loop
=============

8.1 Method
----------

The sizing loop sizes the two pull-down trees of each DCVSL cell against its
cross-coupled load. For one cell it sweeps the load width Wp of both load
PMOS (L = 0.5 um) and, for each tree, the ratio r = Wn / Wp of its unit width
to the load. A device in a stack of depth k is drawn k times Wn, rounded to
0.005 um, in fingers where it is over its band. The output inverters and the
converters' input inverter keep their catalogue sizes, because they set the
drive strength and not the latch. Each candidate is a cell of its own name
(and2_1_p048_t150_c100 has Wp = 0.48 um and ratios 1.50 and 1.00), drawn by
the generator, extracted by ``signoff extract`` from a configuration written
beside it under build/sizing/, and measured after extraction by the
characterisation engine and the bench decks.

The grid has Wp in 0.48, 0.55, 0.65, 0.80, 1.00 and 1.20 um and r in 0.75,
1.0, 1.25, 1.5, 1.75 and 2.0 for each tree, 216 candidates a cell. For every
Wp the sweep adds the ratios in steps of 0.125 that keep every NMOS device
between 0.42 um and the band, where an extra finger would cost two sites. Where
no such ratio exists for a tree the narrowest unit width that keeps its devices
inside the band is taken, which for the true tree of ao21_1 is 0.42 um (its
devices sit at depths one and two). A candidate with a device under 0.42 um,
or one that the generator refuses, stays in the table with the message and no
figures. The placer refuses a cell wider than 56 sites, the widest that fits
between the taps of a routed block. Its search for the device order of a row
stops after 200000 steps, because with many copies of a stack the number of
orders grows factorially. Two ao21_1 candidates with five copies of the
complement stack (ao21_1_p100_t075_c175 and _c200) ran for over 20 minutes
without that count. Every other candidate of the five cells finishes its
search within 64000 steps, which a script outside the project measured over
all 1530 candidates, so the count changes no row of the tables written before
it.

One point outside the grid is measured by the same engine with::

    python -m uxel_sizer measure CELL --wp WP --true WN --complement WN

which prints the figures of that point and whether it is feasible.

The figures of each candidate are defined below.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Figure
     - Condition
     - Definition
   * - delay
     - tt_025C_5v00, 0.5 ns input slew, 10 fF on each output
     - the worst delay over every input, both edges and every side state
   * - energy
     - same
     - supply energy of one full input cycle, the loads' charge included, for the costliest input and side state
   * - area
     -
     - the cell outline
   * - flip margin
     - fs_025C_4v50 and sf_025C_4v50
     - as the flip bench, worst path and corner
   * - noise margin
     - fs_025C_4v50 and sf_025C_4v50
     - as the dc bench, worst rail, direction and corner
   * - skew (d2s_1 only)
     - tt_025C_5v00
     - as the skew bench, the two falling internal edges' difference over the slower one
   * - worst skew (d2s_1 only)
     - the five corners of the skew bench, for a candidate feasible at tt_025C_5v00
     - the greatest of the five skews, and its corner

A candidate is feasible when both margins meet the specification's limits
(20 and 25 percent), and for d2s_1 when its skew also meets the aim of the
own row d2s_1_skew in signoff/uxel5v.toml (10 percent) at every corner of
the skew bench. The skew at tt_025C_5v00 is measured for every d2s_1
candidate, and the other four corners only for one that the tt skew and
both margins leave feasible, because a candidate already refused needs no
more runs. The table keeps the tt figure in its skew_pct column and the
worst of the five in skew_worst_pct, with its corner in skew_corner. One over
the cell's area goal is kept and flagged. The
Pareto set holds the feasible candidates within the goal that no other such
candidate beats in delay, energy and area at once, and the chosen point is
the one with the least product of area and delay, the least energy breaking a
tie.

Each worker measures one candidate at a time, in one ngspice session a
corner, so that a candidate loads the models three times
(``uxel_sizer.candidate``). A d2s_1 candidate that is feasible after those
sessions then gets one session at each other corner of the skew bench, seven
model loads in all.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Session
     - Runs
   * - tt_025C_5v00
     - the skew transient of a single-output cell, with the simulator's
       defaults as in the skew bench, then one delay transient for each input
       and side state, each setting the characteriser's options after its
       reset
   * - fs_025C_4v50, sf_025C_4v50
     - the dc sweeps of every case, up and down, then the flip search of
       every path: one transient at the full level and ten halvings
   * - ss_125C_4v50, ff_n40C_5v50, sf_025C_4v50, fs_025C_4v50
     - for a d2s_1 candidate feasible at tt only, the skew bench's own deck
       (benches/skew.sp as ``uxel_sizer.benches`` writes it) on the
       candidate's netlist

The dc sweeps and the flip searches use one copy of the cell. Each logical
input has its own source, the complement rail follows as vdd minus the true
rail, and each case sets its side inputs and its stepping pin with ``alter``,
so the circuit is read once. The dc bench's 1 MOhm pull-ups are conductances
set to 0 for the flip runs, where the flip bench has none. One copy serves
every case because a circuit with a copy for each case costs far more than the
sum of its cases: in ao21_1's dc sweeps at the two margin corners, a copy a
case took 77.4 core-s and one copy 9.3 core-s for the same 20 sweeps, and one
transient of its ten flip paths together took 1.64 s on average against 0.12 s
for one path alone (section 8.2). So each path is searched in transients of
its own, ten paths times eleven transients a corner for ao21_1, instead of all
paths bisected together in one transient a step. The earlier engine, up to
commit 740f948, ran a delay deck, a dc deck and a flip deck at each margin
corner and a skew deck, each loading the models, and its dc deck held one copy
for each case. The tables in sizing/ but that of d2s_1 were measured with it,
dbuf_1, and2_1 and s2d_1 with up to eight candidates side by side in each
deck. ``make sizing-check`` re-runs every chosen point and four dbuf_1
candidates with the present engine against those rows (section 8.2).

8.2 Results
-----------

Each table below names the run behind it. The first gives the candidates of
each sweep and the count that passed each filter, from the tables in sizing/
(the first line of each names the command and commit that wrote it).

.. list-table::
   :header-rows: 1
   :widths: 14 16 12 10 12 12 12

   * - Cell
     - Commit
     - Candidates
     - Drawn
     - Feasible
     - Over goal
     - Pareto set
   * - dbuf_1
     - 3e8deec+changes
     - 336
     - 314
     - 311
     - 164
     - 8
   * - and2_1
     - bb09eec
     - 291
     - 279
     - 277
     - 197
     - 6
   * - ao21_1
     - 7be34f5
     - 231
     - 116
     - 115
     - 101
     - 1
   * - s2d_1
     - 47afa0c
     - 336
     - 314
     - 314
     - 104
     - 28
   * - d2s_1
     - b28dcc4
     - 336
     - 314
     - 25
     - 164
     - 3

The fingers column of a table counts the drawn devices of the true tree, the
complement tree and one load (t2 c2 p1 is and2_1 with no device in fingers).
The table of dbuf_1 names commit 3e8deec with changes, which were the
Makefile's check target and two README paragraphs of the next commit, and
which the sweep does not read. The tables written before the skew columns
(all but d2s_1) leave them out, and ``uxel_sizer.sizing`` reads them with the
columns empty. A table with the tt skew alone, as that of d2s_1 was written
at commit 958e06b, is read with the worst skew and its corner empty. A
candidate of dbuf_1, and2_1, s2d_1 and d2s_1 is refused only for a device
under 0.42 um. Of the 115 refused candidates of
ao21_1, 12 have a device under 0.42 um, 35 need more than 56
sites and 68 do not route in any of their six placements.

The chosen point of each table is given below, and the catalogue carries its
sizes and names its row.

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 12 12 12 12

   * - Chosen point
     - Sites
     - Wn true / complement (um)
     - Delay (ps)
     - Energy (fJ)
     - Flip (%)
     - Noise (%)
   * - dbuf_1_p055_t150_c150
     - 12
     - 0.825 / 0.825
     - 365.5
     - 1588.6
     - 44.24
     - 40.83
   * - and2_1_p048_t088_c150
     - 16
     - 0.42 / 0.72
     - 443.0
     - 1624.9
     - 41.99
     - 38.53
   * - ao21_1_p048_t088_c062
     - 20
     - 0.42 / 0.3
     - 602.0
     - 1780.2
     - 36.72
     - 36.28
   * - s2d_1_p080_t100_c175
     - 16
     - 0.8 / 1.4
     - 413.0
     - 1924.4
     - 43.75
     - 43.41
   * - d2s_1_p055_t150_c100
     - 10
     - 0.825 / 0.55
     - 405.4
     - 1118.8
     - 40.04
     - 39.61

d2s_1 was swept on the present engine at commit b28dcc4, with its skew at
every corner of the skew bench. Its skews at tt_025C_5v00 run from 0.266 to
76.945 percent, and 38 of its 314 drawn candidates meet the aim there. One of
those, d2s_1_p120_t038_c038, misses the noise margin with 23.18 percent, and
the other 37 were measured at the four other corners. Their worst skews run
from 3.02 to 14.36 percent, at sf_025C_4v50 for 15 of them, ff_n40C_5v50 for
12, ss_125C_4v50 for 7 and fs_025C_4v50 for 3. Twelve are over the aim at one
corner or more, which leaves 25 feasible, 11 of them within the area goal.
Every delay and energy of the table lies within 0.07 percent of the row that
the earlier engine wrote at commit 958e06b, and every margin is the same.

The point chosen at 958e06b, d2s_1_p048_t175_c112 (Wp 0.48 um, true tree
0.84 um, complement 0.54 um), has 7.14 percent at tt_025C_5v00 and
10.06 percent at sf_025C_4v50, so it is no longer feasible. The point chosen
now, d2s_1_p055_t150_c100, has 5.73 percent at tt_025C_5v00 and 8.80 percent
at worst, at sf_025C_4v50. Its true tree is the wider one, as in the first
release, and against the point it replaces it is 0.8 percent slower and takes
4.3 percent more energy, because its load PMOS are wider (0.55 um against
0.48 um). The point chosen before the skew column, d2s_1_p048_t125_c175 (true
tree 0.6 um, complement 0.84 um), has a skew of 50.85 percent at
tt_025C_5v00.

The sizes that the chosen points replace were measured by the same engine,
one point a command, with ``python -m uxel_sizer measure CELL --wp 0.48
--true WN --complement WN`` at commit bc9ace1. The table below sets them
against the chosen points. Every chosen point keeps its cell's width, and
each is faster than the size it replaces, by 1 percent (d2s_1) to
20 percent (and2_1). The energy of dbuf_1, s2d_1 and d2s_1 rises, because
their wider trees and loads carry more charge, and that of and2_1 and ao21_1
stays within 1 percent.

.. list-table::
   :header-rows: 1
   :widths: 12 22 10 14 14 14 14

   * - Cell
     - Wp, Wn true / complement (um)
     - Sites
     - Delay (ps)
     - Energy (fJ)
     - Flip (%)
     - Noise (%)
   * - dbuf_1
     - first release 0.48, 0.68 / 0.68
     - 12
     - 388.7
     - 1513.4
     - 45.41
     - 42.03
   * -
     - chosen 0.55, 0.825 / 0.825
     - 12
     - 365.5
     - 1588.6
     - 44.24
     - 40.83
   * - and2_1
     - first release 0.48, 0.42 / 0.42
     - 16
     - 556.4
     - 1622.3
     - 37.30
     - 38.12
   * -
     - chosen 0.48, 0.42 / 0.72
     - 16
     - 443.0
     - 1624.9
     - 41.99
     - 38.53
   * - ao21_1
     - first release 0.48, 0.42 / 0.42
     - 20
     - 627.5
     - 1787.7
     - 37.01
     - 37.22
   * -
     - chosen 0.48, 0.42 / 0.3
     - 20
     - 602.0
     - 1780.2
     - 36.72
     - 36.28
   * - s2d_1
     - first release 0.48, 0.68 / 0.68
     - 16
     - 467.8
     - 1652.7
     - 43.26
     - 41.91
   * -
     - chosen 0.80, 0.8 / 1.4
     - 16
     - 413.0
     - 1924.4
     - 43.75
     - 43.41
   * - d2s_1
     - first release 0.48, 0.85 / 0.52
     - 10
     - 409.4
     - 1069.9
     - 40.53
     - 37.55
   * -
     - chosen 0.55, 0.825 / 0.55
     - 10
     - 405.4
     - 1118.8
     - 40.04
     - 39.61

The plots below show delay against energy for every drawn candidate, the
marker area following the cell area, with the Pareto front drawn and the
chosen point starred.

.. image:: ../sizing/dbuf_1.png
   :width: 48%
.. image:: ../sizing/and2_1.png
   :width: 48%
.. image:: ../sizing/ao21_1.png
   :width: 48%
.. image:: ../sizing/s2d_1.png
   :width: 48%
.. image:: ../sizing/d2s_1.png
   :width: 48%

``make sizing-check`` compares each chosen point with its cell's own tt
Liberty at 0.5 ns and 10 fF, the second simulation of the sweep's delay and
energy. The Liberty delay is the worst of the tabled arcs interpolated at
that point, and the Liberty energy the internal energy of both edges on every
output plus the loads' charge of 0.25 pJ a rail. The tolerance is 5 percent
for delay, as the Liberty tables are interpolated between the 8 and 20 fF
grid points and tabled from a deck of the cell alone, which still catches a
factor of 2 or a rise delay read as a fall delay (30 percent apart in dbuf_1).
The Liberty energy is the mean over side states where the sweep takes the
costliest, so it is held to 10 percent. The table below is the output of
``make sizing-check STAGED=1 JOBS=3`` at commit b860f42, in which the four
dbuf_1 candidates, the refused one and the five chosen points all matched
their rows, the worst skew of d2s_1 and its corner included. The run named in
section 9.2 (commit 3ba8867) gave the same rows for the other four cells. The
energy of ao21_1, whose B1 input has three side states, lies 3 percent above
its Liberty, the widest gap, as the sweep takes the costliest side state and
the Liberty the mean.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Cell
     - Delay, sweep (ps)
     - Delay, Liberty (ps)
     - Energy, sweep (fJ)
     - Energy, Liberty (fJ)
   * - uxel5v__dbuf_1
     - 365.5
     - 364.7
     - 1588.6
     - 1591.0
   * - uxel5v__and2_1
     - 443.0
     - 442.1
     - 1624.9
     - 1627.9
   * - uxel5v__ao21_1
     - 602.0
     - 600.6
     - 1780.2
     - 1728.1
   * - uxel5v__s2d_1
     - 413.0
     - 412.3
     - 1924.4
     - 1926.0
   * - uxel5v__d2s_1
     - 405.4
     - 404.3
     - 1118.8
     - 1119.5

The cost of each sweep, as ``make pareto`` printed it, is given below. The
core-seconds cover the whole sweep over its drawn candidates, with the drawing
of the refused ones. The sweeps of dbuf_1, and2_1, ao21_1 and s2d_1 ran on
the earlier engine, with the model loads of five decks a group, about 10 s a
load. For dbuf_1, and2_1 and s2d_1 a group held up to eight candidates, about
6 s of loads a candidate, and for ao21_1 one, about 50 s. The 68 candidates
of ao21_1 that do not route each try all six placements in the router before
they are refused. The budget of 10 s a candidate on one core once the models
are loaded was missed by each of these four sweeps, where the noise-margin
sweeps and the flip searches at two corners cost the most. The sweep of
d2s_1 ran on the present engine, with three sessions a candidate and four
more for each of the 37 candidates measured at every corner. The cost of one
candidate on the present engine follows the table.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Cell
     - Commit
     - Core-minutes
     - Core-seconds a drawn candidate
     - Wall (s)
     - Workers
   * - dbuf_1
     - 3e8deec+changes
     - 109.0
     - 20.8
     - 923
     - 8
   * - and2_1
     - bb09eec
     - 392.6
     - 84.4
     - 3395
     - 8
   * - ao21_1
     - 7be34f5
     - 598.6
     - 309.6
     - 5060
     - 8
   * - s2d_1
     - 47afa0c
     - 130.6
     - 24.9
     - 1144
     - 8
   * - d2s_1
     - b28dcc4
     - 129.1
     - 24.7
     - 2601
     - 3


The cost of one candidate is taken apart below by ``make sizing-cost``, which
draws, extracts and measures the chosen point of each cell alone, one part
after another, on one core. A session's core time is shared among its model
load and its analyses in proportion to the wall times that ngspice's
``rusage`` marks print after each of them, and the bracket gives the count of
loads or analyses. The first table is the engine before this rework
(sizing/cost_before.csv, ``make sizing-cost`` at commit e8377f0, measured while
a CI run used the other cores) and the second the present one
(sizing/cost.csv, ``make sizing-cost`` at commit 56e0032, measured while a
CI run used two other cores). The second counts the flip runs of each path
alone, so its counts are the paths times those of the first.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Part
     - dbuf_1
     - and2_1
     - ao21_1
     - s2d_1
     - d2s_1
   * - model loads
     - 29.4 (5)
     - 32.1 (5)
     - 30.5 (5)
     - 29.7 (5)
     - 44.4 (6)
   * - drawing
     - 0.0 (1)
     - 0.1 (1)
     - 0.3 (1)
     - 0.1 (1)
     - 0.0 (1)
   * - extraction (signoff extract)
     - 2.3 (1)
     - 2.0 (1)
     - 2.1 (1)
     - 2.3 (1)
     - 2.8 (1)
   * - delay transients
     - 0.1 (1)
     - 0.2 (2)
     - 0.6 (5)
     - 0.1 (1)
     - 0.1 (1)
   * - skew transient
     - -
     - -
     - -
     - -
     - 0.8 (1)
   * - dc sweeps
     - 0.3 (4)
     - 6.1 (8)
     - 77.4 (20)
     - 0.5 (4)
     - 0.6 (4)
   * - flip runs at the full level
     - 0.4 (2)
     - 1.0 (2)
     - 3.4 (2)
     - 0.4 (2)
     - 0.4 (2)
   * - flip search steps
     - 4.0 (20)
     - 8.9 (20)
     - 32.8 (20)
     - 4.0 (20)
     - 3.2 (20)
   * - reading and measuring (Python)
     - 0.1 (1)
     - 0.1 (1)
     - 0.3 (1)
     - 0.1 (1)
     - 0.2 (1)
   * - total
     - 36.6
     - 50.5
     - 147.4
     - 37.2
     - 52.6
   * - total less the model loads
     - 7.2
     - 18.4
     - 116.9
     - 7.5
     - 8.1

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Part
     - dbuf_1
     - and2_1
     - ao21_1
     - s2d_1
     - d2s_1
   * - model loads
     - 17.3 (3)
     - 19.5 (3)
     - 18.9 (3)
     - 24.1 (3)
     - 19.5 (3)
   * - drawing
     - 0.0 (1)
     - 0.0 (1)
     - 0.3 (1)
     - 0.1 (1)
     - 0.0 (1)
   * - extraction (signoff extract)
     - 1.6 (1)
     - 1.4 (1)
     - 1.7 (1)
     - 1.6 (1)
     - 2.1 (1)
   * - delay transients
     - 0.1 (1)
     - 0.2 (2)
     - 0.7 (5)
     - 0.1 (1)
     - 0.1 (1)
   * - skew transient
     - -
     - -
     - -
     - -
     - 1.7 (1)
   * - dc sweeps
     - 0.3 (4)
     - 2.1 (8)
     - 9.3 (20)
     - 0.6 (4)
     - 0.6 (4)
   * - flip runs at the full level
     - 0.3 (4)
     - 0.8 (8)
     - 2.3 (20)
     - 0.5 (4)
     - 0.2 (4)
   * - flip search steps
     - 2.5 (40)
     - 7.7 (80)
     - 23.7 (200)
     - 4.4 (40)
     - 2.0 (40)
   * - reading and measuring (Python)
     - 0.1 (1)
     - 0.1 (1)
     - 0.4 (1)
     - 0.1 (1)
     - 0.1 (1)
   * - total
     - 22.1
     - 31.7
     - 57.3
     - 31.5
     - 26.2
   * - total less the model loads
     - 4.8
     - 12.2
     - 38.4
     - 7.3
     - 6.8

The model loads took 17 to 24 core-s a candidate in three sessions, against
29 to 44 core-s in five or six decks, and the largest part before, ao21_1's
dc sweeps at 77.4 core-s, fell to 9.3 core-s with one copy of the cell for
its ten cases instead of one copy a case. A drawn ao21_1 candidate now costs
57.3 core-s against the aim of 60. Less its model loads, a candidate costs
4.8 (dbuf_1) to 38.4 core-s (ao21_1): dbuf_1, s2d_1 and d2s_1 meet the
budget of 10 s a candidate once the models are loaded, and and2_1 (12.2 s)
and ao21_1 (38.4 s) miss it, which signoff/pending lists. ao21_1's flip
searches at two corners, 200 transients of 10 ns, are now its largest part.
Each path is searched in transients of its own, because in the deck before,
one transient of ao21_1's ten paths together took 1.64 s on average
(32.8 core-s for 20 transients), and now a transient of one path takes
0.12 s (23.7 core-s for 200), 1.2 s for the ten. Both cost tables predate
the skew sessions at the other corners, which add four model loads and four
skew transients to a d2s_1 candidate feasible at tt, and they time
d2s_1_p048_t175_c112, the point chosen before. The sizing tables in sizing/
but that of d2s_1 were not measured again: ``make sizing-check`` re-runs
every chosen point and four dbuf_1 candidates with the present engine and
matches each to its committed row within 2 percent. In the 8-core CI run of
section 9.1 the largest difference of any row was 0.063 percent (the delay
of dbuf_1_p100_t175_c175), and the refused candidate was refused again.

8.3 Flip-flop series
--------------------

The flip-flop is sized from a series of the master and slave pull-down unit
widths against their load PMOS. Master devices are drawn 3 w and slave
devices 2 w, and the keepers, clock inverters and output inverters keep their
catalogue sizes. Each point is a cell of its own name (dff_1_m028_s042_pm048_ps048
has master 0.28 um, slave 0.42 um and both loads 0.48 um), drawn by the
generator, extracted by ``signoff extract`` and measured on the extracted
netlist in one ngspice session a corner. The clock bench at tt_025C_5v00
drives CLK with the characteriser's straight ramp for a 0.5 ns slew and loads
Q and Q_N with 10 fF each. D moves 5 ns ahead of each capturing edge, and the
delay is the worst clk-to-Q of both outputs while capturing 1 and 0. The
energy is the VDD supply energy of the costlier of the two CLK periods in
which D and Q change, the loads' charge included. The margin at fs_025C_4v50
and sf_025C_4v50 is the capture bench's margin search. A point is feasible
when both margins are at least 20 percent and the outline is within 56 sites.

Every drawn point has the same outline, so the area-delay product follows the
delay alone, and the delays of the faster points lie within 1.5 percent of
each other. The choice therefore counts every Pareto point whose product is
within 2 percent of the least (the share to which a re-run must match its
committed row) as equal to it and takes the least energy among them. The
logic cells keep the plain least product of section 8.1.

The grid has master widths of 0.23, 0.25 and 0.28 um, slave widths of 0.35
and 0.42 um and loads of 0.48 and 0.64 um for each latch, 24 points, every
device inside its band. Two narrow points one step below the grid (master
0.21 um, slave 0.32 um) and two wide points that draw one latch as two copies
of its stack (master 0.40 um, slave 0.60 um) complete the series. The table
below gives the chosen point and its neighbours from sizing/dff_1.csv, which
``make pareto CELL=dff_1`` wrote at commit 9227595. The master of that commit
had its data devices at the latch nodes over a foot of clkn and clkd, every
drawn point took 40 sites, the router refused both narrow points and the
generator both wide ones.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 14 13 13

   * - Point
     - Sites
     - Delay (ps)
     - Energy (fJ)
     - fs (%)
     - sf (%)
   * - dff_1_m028_s042_pm048_ps048 (chosen)
     - 40
     - 886.7
     - 2387.8
     - 39.06
     - 46.78
   * - dff_1_m028_s042_pm048_ps064
     - 40
     - 878.4
     - 2483.8
     - 39.06
     - 46.78
   * - dff_1_m025_s042_pm064_ps064 (least product)
     - 40
     - 873.1
     - 2742.6
     - 21.88
     - 36.91
   * - dff_1_m025_s035_pm048_ps048
     - 40
     - 945.9
     - 2461.4
     - 33.69
     - 44.43

The delay is set by the slave width (871 to 887 ps at 0.42 um against 942 to
963 ps at 0.35 um), and at every point the worst edge is the falling Q output
while capturing 0, which waits for the slave load PMOS to raise S_N. The
master width and both loads move the delay by 2.3 percent at most. A 0.64 um
master load lowers the fs margin by 11 to 13 points and adds 180 to 260 fJ,
and the four points with master 0.23 um and a 0.64 um master load fall under
20 percent at fs. The least product (873.1 ps) is 1.5 percent faster than the
chosen point, and costs 15 percent more energy with 21.9 percent margin at fs
against 39.1 percent. The chosen point is the catalogue's first sizes.

On the present master, with the clkn devices at the latch nodes (section
10.1), ``make pareto CELL=dff_1`` at commit a23d114 drew the 24 grid points
and both narrow points in 44 sites, all feasible, and the generator refused
both wide points. It chose dff_1_m025_s042_pm048_ps048 (836.9 ps, 2350.6 fJ,
40.14 percent at fs and 47.66 at sf). The catalogue's point,
dff_1_m028_s042_pm048_ps048, gave 840.5 ps, 2325.0 fJ, 43.16 and 49.71
percent, 2.3 percent over the least delay of 821.4 ps and so just outside the
2 percent within which points count as equal. The series weighs neither setup
nor pulse width. Characterised at master 0.25 um (``make library`` at commit
a23d114), the cell's setup at tt_025C_5v00 is 0.318 ns and its least CLK low
width 0.678 ns, against 0.242 and 0.629 ns at 0.28 um (section 10.6). The
catalogue therefore keeps the sizes of the committed table, which is not
replaced, and signoff/pending lists the series on the present master as
release:sizing:dff_1_series.

The series took 48.3 core-minutes on 7 workers (747 s). A drawn point cost
70 to 90 core-s: the drawing, mostly the router's negotiation, with its share
of ``signoff extract``, and three ngspice sessions of which about 25 core-s
are model loads. Each refused point took about 250 core-s in the router
before it was refused. CI does not re-simulate the flip-flop's chosen point,
because ``make sizing-check`` covers the logic cells only
(release:sizing:dff_1_check).

9 Sign-off status and CI time
=============================

9.1 CI time
-----------

.ci/run was run twice on a fresh clone of commit 56e0032 with an empty HOME:
on 8 cores, where ``make check`` runs its stages in three lanes after the
library, and on 2 cores (``taskset -c 0,1`` with ``JOBS=2``), where they run
one after another, each on both cores. The whole of .ci/run took 437 s on
8 cores, within the aim of 10 minutes, and 1307 s (21 min 47 s) on 2 cores,
within the aim of 30 minutes and the budget of 60. The run at 3ba8867 before
the lanes took 26 min 28 s on 8 cores. The table gives the time of each stage
as ``make check`` printed it; on 8 cores the stages of one lane follow each
other and the lanes overlap.

.. list-table::
   :header-rows: 1
   :widths: 22 10 18 18

   * - Stage
     - Lane
     - 8 cores (s)
     - 2 cores (s)
   * - install
     - 
     - 26
     - 26
   * - library and reference
     - 
     - 65
     - 165
   * - block
     - a
     - 20
     - 24
   * - signoff
     - a
     - 325
     - 455
   * - test
     - b
     - 195
     - 229
   * - sizing-check
     - c
     - 155
     - 198
   * - multiplier
     - c
     - 124
     - 163
   * - path-check
     - c
     - 19
     - 24
   * - variants
     - c
     - 20
     - 23
   * - reference-check
     - c
     - 0
     - 0
   * - make check
     - 
     - 411
     - 1281
   * - .ci/run
     - 
     - 437
     - 1307

On 8 cores lane a, the block and signoff on 4 cores, is the longest at 345 s,
and lane c follows at 318 s. Three later clean-clone runs on 8 cores, whose
changes touched the sizing engine's decks, the tests and the documents but no
stage's work, took 448 s (commit 14db28d), 568 s (commit 776d8f8) and 601 s
(commit b8f2d83). In the run at 776d8f8 signoff took 445 s, its faults check
265 s against 177 s, and the multiplier 182 s against 124 s; in the run at
b8f2d83 the library took 108 s against 65 to 72 s for the same work. The
8-core time varies from run to run by more than a third, and the last run
missed the aim of 10 minutes by 1 s, so signoff/pending keeps
release:budget:ci_time with these four times.

With the flip-flop, a clean-clone run at commit 5c28c6a with an empty HOME
took 638 s on 8 cores, over the aim, with ``make check`` at 598 s. Its stages
took 134 s (library and reference, which now draws, extracts and
Magic-extracts dff_1), 21 and 443 s (block and signoff, lane a), 265 s
(test, lane b) and 200, 176, 26, 18 and 0 s (sizing-check, multiplier,
path-check, variants and reference-check, lane c). Within signoff the
capture bench adds about 15 core-s a corner and the logic check now
simulates dff_1 at every corner. In the run at 56e0032 signoff's
spec check took 147 s against 247 s in the baseline run of commit ee00301
before the dc bench kept one copy a cell, and its faults check 177 s.

With the flip-flop's sequential characterisation and the registered block, a
clean-clone run at commit 4740234 with an empty HOME took 746 s on 8 cores,
over the aim, with ``make check`` at 712 s. The library and reference took
203 s, of which characterisation took 159 s, most of it the three dff_1 jobs
that start first (section 10.6). Lane a took 50 s (block) and 459 s
(signoff), lane b 326 s (test, now with two routed runs of the second
netlist of section 7.2), and lane c 218, 162, 10, 20 and 1 s (sizing-check,
multiplier, path-check, variants and reference-check). The characterisation
of the whole library took 4.41, 4.48 and 4.67 core-minutes at tt, ss and ff.

With the path check on both of the decoder's paths and on the multiplier's,
the load index from 0 fF and d2s_1 at its new sizes, a clean-clone run at
commit 8f462cc with an empty HOME took 611 s on 8 cores, with ``make check``
at 587 s. Lane c was then the longest: library and reference 137 s, then
sizing-check 156 s, the multiplier 258 s (its route, its routed check and
the path check of its 43 stages with each stage run alone), path-check 23 s,
variants 13 s and reference-check 0 s, while lane a took 27 and 303 s (block
and signoff) and lane b 207 s (test). sizing-check was therefore moved behind
the test in lane b, and the same run at commit ed29b2f took 487 s, within the
aim, with ``make check`` at 466 s. The stages took the times below in that
run.

.. list-table::
   :header-rows: 1
   :widths: 40 10 20

   * - Stage
     - Lane
     - 8 cores (s)
   * - install
     -
     - 21
   * - library and reference
     -
     - 115
   * - block
     - a
     - 22
   * - signoff
     - a
     - 283
   * - test
     - b
     - 216
   * - sizing-check
     - b
     - 135
   * - multiplier
     - c
     - 268
   * - path-check
     - c
     - 23
   * - variants
     - c
     - 9
   * - reference-check
     - c
     - 0
   * - make check
     -
     - 466
   * - .ci/run
     -
     - 487

In that run lane b was the longest at 351 s after the library, lane a took
305 s and lane c 300 s. With the late bench and the flip-flop's present
master, the same clean-clone run took 857 s at commit d955fad and 798 s at
commit 5381c89, over the aim. At 5381c89 ``make check`` took 763 s: the
library 218 s, then lane a 512 s (block and signoff), lane b 545 s (test and
sizing-check) and lane c 460 s. The runs vary by more than a third on the
same work, and release step 9 will add three cells to every stage, so
release:budget:ci_time stays in signoff/pending with these times.

9.2 Sign-off
------------

The figures of sections 4 to 8 that name the run of this section come from
.ci/run in a fresh clone with an empty HOME at commit 3ba8867, where
``make check`` took 1557 s on 8 cores with its stages one after another. The
multiplier's flow and routed check took 189 s of it (section 7.4). The runs
at 56e0032 of section 9.1 gave the same verdict, with the same items open
and every other check passing.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Command
     - ``signoff run signoff/uxel5v.toml``
   * - Commit
     - 3ba8867
   * - Verdict
     - SIGNOFF OPEN

The table below gives each check's result on the eight cells and the routed
block in that run. In the same ``make check``, ``make variants`` passed
signoff's drc, lvs, lef and abutment on the four fingered variants of
section 4.4, ``make sizing-check`` matched every re-run candidate to its
committed row and every chosen point to its cell's Liberty (section 8.2),
``make multiplier`` passed signoff's routed check on the multiplier
(section 7.4), and ``make path-check`` printed the worst path's difference as
the miss that signoff/pending lists (section 7.5).
The checks spec and goals are open, each only on items that signoff/pending
lists. The lock check had nothing to compare in the clone, and
``signoff lock`` in the working copy found the limits file equal to the
locked copy. Every other check passed.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Result
   * - lock
     - the limits file equals the locked copy
   * - drc
     - zero errors in the kit's KLayout deck and Magic's full rules, each cell between taps
   * - abutment
     - every pair of cells in every flip, rows sharing rails
   * - lvs
     - layout against the CDL, ports in order
   * - pex
     - extracted netlists written
   * - lef
     - size, site, rails, pins and cover true to the layout
   * - original
     - no cell equals a kit cell
   * - routed
     - the commutation decoder uses every row cell as now drawn, Magic's and KLayout's DRC and LVS of its GDS are clean (section 7)
   * - logic
     - extracted netlists of the six logic cells follow the Verilog at every corner, with complementary inputs where a cell has them, and the tie holds 1 and 0
   * - liberty
     - OpenSTA and Yosys read the three Liberty files, pins, area and senses agree, every specify delay lies in its tables
   * - arcs
     - delays and slews within 5 percent or 2 ps of fresh ngspice runs, capacitance, energy and leakage within a factor of 1.35, at tt, ss and ff
   * - rebuilt
     - committed CDL, LEF, Verilog, Liberty and bench decks equal the rebuilt ones
   * - spec
     - every row of dbuf_1, and2_1, ao21_1, s2d_1, d2s_1 and tie_1 met at all five corners (section 6.4), the stretch row d2s_1_skew met at four corners (5.8 to 7.9 percent) and missed at sf_025C_4v50 with 10.06 percent (signoff/pending)
   * - goals
     - the eight cells meet their area goals
   * - faults
     - port_order, pulldown_shrunk and ao21_inputs_swapped caught (section 6.6)

The clean-clone run at commit 5c28c6a of section 9.1, with dff_1 in the
library, gave SIGNOFF OPEN as well. lock had nothing to compare, and drc,
abutment, lvs, pex, lef, original, logic, rebuilt and faults passed on all
nine cells, dff_1 included. spec met the three capture rows of dff_1 at
every corner (section 6.7), and goals met its area goal of 56 sites with 40.
The items still open (the rows and goals of or2_1, xor2_1 and mux2_1, which
are not drawn yet, and the liberty, arcs and routed items of dff_1, which
wait for its sequential Liberty and the registered block) stand in
signoff/pending with their reasons.

The clean-clone run at commit 4740234, with the flip-flop's Liberty and the
registered block, gave SIGNOFF OPEN. liberty (123 items), arcs (544 items)
and routed (12 items) now pass with dff_1, and every check that passed
before still passes. spec and goals are open on the rows and goals of
or2_1, xor2_1 and mux2_1 alone, which signoff/pending lists.

The clean-clone run at commit ed29b2f, with the load index from 0 fF and
d2s_1 at its new sizes, gave SIGNOFF OPEN with the same checks passing and
the same items open. The stretch row d2s_1_skew is now met at every corner,
4.44 to 8.8 percent with the largest at sf_025C_4v50 (section 6.3), and
liberty (123 items), arcs (544 items) and rebuilt (35 items) pass on the
Liberty files rebuilt with the new load index.

10 Flip-flop
============

10.1 Circuit
------------

uxel5v__dff_1 is a master-slave flip-flop built from two clocked DCVSL
latches. It samples the dual-rail input D, D_N at the rising edge of the
single-ended CLK and drives Q and its complement Q_N. A chain of three
inverters inside the cell makes clkn (CLK inverted), clkp (clkn inverted)
and clkd (clkp inverted).

The master latch holds the nodes M and M_N. D pulls M_N low and D_N pulls M
low. Each node reaches its data device through a device gated by clkn, and
both data devices share a foot device gated by clkd, so the master is open
only while clkn and clkd are both high (CLK low). The clkn devices sit at the
latch nodes, so that once clkn has fallen a D edge moves only the inner nodes
of the stacks and shares no charge with M or M_N while the slave evaluates
from them. The slave latch holds S and S_N. M pulls S_N low and M_N pulls S
low through one foot device gated by clkp, so the slave is open while CLK is
high. Each latch node carries a load PMOS and an NMOS keeper whose gates are
the opposite node, so each latch is a pair of cross-coupled inverters. A write
fights only the load PMOS of the node that is pulled low, because the keeper
on that node is gated by the node that is still low. Q is the inverter of S_N
and Q_N the inverter of S.

The ports follow the order of section 4.2.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - D
     - input
     - data, sampled at the rising edge of CLK
   * - D_N
     - input
     - complement of D, driven with the opposite level
   * - CLK
     - input
     - clock, single ended
   * - Q
     - output
     - D as sampled at the last rising edge
   * - Q_N
     - output
     - complement of Q
   * - VDD, VSS
     - inout
     - supply, on the met1 rails

10.2 Clock edges
----------------

The three clock inverters put the edges of the two latches in a fixed order
at both edges of CLK, whatever its slew.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - CLK edge
     - First
     - Then
   * - rising
     - clkn falls and the master closes
     - clkp rises one inverter later and the slave opens
   * - falling
     - clkn rises, clkp falls and the slave closes
     - clkd rises one inverter after clkp and the master opens

Every master stack holds a clkn and a clkd device in series, so the master
opens only when both are high. clkn rises first at a falling CLK edge, but
clkd rises only after clkp has fallen, so the slave is closed before the
master opens. A master gated by clkn alone would open while a slowly falling
CLK still holds the slave open, and both latches would conduct together. clkp
and clkd are internal edges, so the order holds for every CLK slew of the
Liberty grid. The capture bench keeps the falling edge at the slowest grid
slew (5 ns) as its droop case (section 10.5).

10.3 Devices and sizes
----------------------

The table below lists the 26 devices of dff_1 as the topology builds them
(uxel_sizer.topology.flop) and the CDL and the layout draw them. Every device
has L = 0.5 um. The master devices are drawn at three times the master unit
width and the slave devices at twice the slave unit width, as series stacks
of depth three and two. The sizes are the row of sizing/dff_1.csv that the
catalogue names (section 8.3).

.. list-table::
   :header-rows: 1
   :widths: 12 8 14 14 14 14 12

   * - Device
     - Type
     - Role
     - Drain
     - Gate
     - Source
     - W (um)
   * - mnc1
     - N
     - clock
     - clkn
     - CLK
     - VSS
     - 0.42
   * - mpc1
     - P
     - clock
     - clkn
     - CLK
     - VDD
     - 0.85
   * - mnc2
     - N
     - clock
     - clkp
     - clkn
     - VSS
     - 0.42
   * - mpc2
     - P
     - clock
     - clkp
     - clkn
     - VDD
     - 0.85
   * - mnc3
     - N
     - clock
     - clkd
     - clkp
     - VSS
     - 0.42
   * - mpc3
     - P
     - clock
     - clkd
     - clkp
     - VDD
     - 0.85
   * - mnm1
     - N
     - master
     - M_N
     - clkn
     - n1
     - 0.84
   * - mnm2
     - N
     - master
     - M
     - clkn
     - n2
     - 0.84
   * - mnm3
     - N
     - master
     - n1
     - D
     - n4
     - 0.84
   * - mnm4
     - N
     - master
     - n2
     - D_N
     - n4
     - 0.84
   * - mnm5
     - N
     - master
     - n4
     - clkd
     - VSS
     - 0.84
   * - mns1
     - N
     - slave
     - S_N
     - M
     - n3
     - 0.84
   * - mns2
     - N
     - slave
     - S
     - M_N
     - n3
     - 0.84
   * - mns3
     - N
     - slave
     - n3
     - clkp
     - VSS
     - 0.84
   * - mnk1
     - N
     - keeper
     - M_N
     - M
     - VSS
     - 0.42
   * - mpl1
     - P
     - load
     - M_N
     - M
     - VDD
     - 0.48
   * - mnk2
     - N
     - keeper
     - M
     - M_N
     - VSS
     - 0.42
   * - mpl2
     - P
     - load
     - M
     - M_N
     - VDD
     - 0.48
   * - mnk3
     - N
     - keeper
     - S_N
     - S
     - VSS
     - 0.42
   * - mpl3
     - P
     - load
     - S_N
     - S
     - VDD
     - 0.48
   * - mnk4
     - N
     - keeper
     - S
     - S_N
     - VSS
     - 0.42
   * - mpl4
     - P
     - load
     - S
     - S_N
     - VDD
     - 0.48
   * - mnq
     - N
     - output
     - Q
     - S_N
     - VSS
     - 0.68
   * - mpq
     - P
     - output
     - Q
     - S_N
     - VDD
     - 0.85
   * - mnqn
     - N
     - output
     - Q_N
     - S
     - VSS
     - 0.68
   * - mpqn
     - P
     - output
     - Q_N
     - S
     - VDD
     - 0.85

The NMOS keepers (0.42 um) hold the low node of each latch while its foot is
off. The clock inverters (N 0.42 um, P 0.85 um) and the output inverters
(N 0.68 um, P 0.85 um) keep the sizes of the other cells' inverters.

10.4 Layout
-----------

The placer and router draw dff_1 as every other cell, with no written
placement. The output inverters end both rows (Q_N at the left, Q at the
right), the slave loads pair at VDD with the output inverters that share their
gates, and the two master loads, whose gate nets drive no output, share a VDD
column with each other. The cell is 44 sites wide (85.9584 um2), against its
area goal of 56 sites (109.4016 um2). The rows are given below as the column
strings that the layout reads, one token a column.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Row
     - Columns
   * - NMOS
     - ``Q_N S VSS S S_N M n3 M_N S S_N VSS CLK clkn . n4 D_N n2 clkn M M_N VSS M M_N clkn n1 D n4 clkd VSS clkp n3 . clkp clkn VSS clkp clkd . . . VSS S_N Q``
   * - PMOS
     - ``Q_N S VDD S S_N . . . . . . . . . . . . . M M_N VDD M M_N . . . . . VDD CLK clkn . clkp clkn VDD clkp clkd . S S_N VDD S_N Q``

No order of its nets completes under either cost table of the router, so
the cell is routed by the negotiated stage of section 4.3. Its extracted
wiring is 32.19 fF. Thirty-seven nodes hold one licon, listed in
build/gds/uxel5v__dff_1.contacts.txt: the diffusion columns beside the
0.42 um keepers and clock NMOS and beside the 0.48 um loads, which are too
narrow for two licons, and every gate pad, which holds one by the template.
signoff's drc, lvs, lef, abutment (with every other row cell, in every flip)
and original checks pass on it, and its logic check passes the extracted
netlist against the Verilog model at every corner (section 9.2).

The Verilog model (verilog/uxel5v__dff_1.v) is a behavioural rising-edge
flip-flop. Q and Q_N go to X when D equals D_N at the edge or when CLK is X,
and its specify block holds the tt Liberty's figures (section 10.6).
tests/test_verilog.py runs it in Icarus Verilog through a capture of each
level, an edge with D equal to D_N, a CLK at X and the recovery after it.

10.5 Capture figures
--------------------

A DC sweep through an edge-triggered cell has no transfer curve to read, so
the capture and late benches of section 6.7 give the flip-flop's rows: the
output swing in both stored states, the capture margin and, as rows of the
project's own, the droop of Q and Q_N while CLK falls over the slowest slew
of the Liberty grid and the growth of CLK to Q and Q_N when D leaves the
captured value after the edge. The figures at each corner are in section 6.7.

10.6 Timing and power
---------------------

uxel_sizer/sequential.py characterises dff_1 on its extracted netlist at the
three Liberty corners, with the thresholds, ramps and transient options of
section 5.1. D and D_N move together with one straight ramp. One job runs a
corner in one ngspice process, which is kept open in pipe mode, so that each
step of a search is decided from the waves of the step before while the
models are loaded once. Each transient starts from a static state that
nodesets on the latch nodes pick, and the state before every edge under test
is checked.

The Liberty cell holds the groups below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Group
     - Content
   * - ff (IQ, IQN)
     - next_state D, clocked_on CLK; Q is IQ and Q_N is IQN
   * - CLK to Q and Q_N
     - rising_edge arcs, cell_rise, cell_fall and both transitions over the
       7 by 7 grid of CLK slew and load, from a transient that captures 1
       and then 0 with D settled long before each edge
   * - setup_rising, hold_rising
     - on D and D_N, rise_constraint and fall_constraint over CLK slew and D
       slew at 0.05, 0.5 and 5 ns; D_N's tables are D's with rise and fall
       exchanged, because D_N rises when D falls
   * - min_pulse_width
     - on CLK, the least high (rise_constraint) and low (fall_constraint)
       width over the same three CLK slews, the greater of capturing 1
       and 0
   * - internal_power
     - on Q and Q_N from CLK, split equally as in section 5.1; on CLK with
       D held at the stored value, the mean of both stored values; on D and
       D_N with CLK held low (the master follows D) and held high
   * - leakage_power
     - the eight states of CLK, D and the stored value, each picked by
       nodesets at the DC operating point

Setup, hold and pulse widths are searched by bisection on the D edge time or
the CLK pulse width with 1 fF on each output. A trial passes when the
flip-flop ends in the new state and the CLK to Q and CLK to Q_N delays each
grow by no more than 10 percent of the settled delay's magnitude or 20 ps,
whichever is larger. The settled run is the bracket's safe end (D 0.3 times
the sum of both ramps plus 1.5 ns early for setup, and so on), and its other
end must fail. Each search takes the fewest steps that bring the bracket
under 5 ps, at most 12, and a wider bracket stops the job. The Liberty header
states the same criterion. A hold of value v starts with D at v and moves D
away after the edge, so D rising after the edge is the hold search of v = 0.

The figures below are those that ``python -m uxel_sizer flop-table`` printed
from the results of ``python -m uxel_sizer characterise`` at commit 66307d2.
Delays and widths are at 0.5 ns and 10 fF, and setup and hold at a CLK and D
slew of 0.5 ns, the greater of D and D_N and of both D edges.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_025C_5v00
     - ss_125C_4v50
     - ff_n40C_5v50
   * - CLK to Q (ns), slower of capturing 1 and 0
     - 0.839
     - 1.192
     - 0.659
   * - CLK to Q_N (ns)
     - 0.837
     - 1.186
     - 0.659
   * - Setup (ns)
     - 0.242
     - 0.386
     - 0.172
   * - Hold (ns)
     - -0.188
     - -0.290
     - -0.132
   * - Least CLK high (ns)
     - 0.345
     - 0.487
     - 0.285
   * - Least CLK low (ns)
     - 0.629
     - 0.869
     - 0.513
   * - CLK capacitance (fF)
     - 5.91
     - 5.86
     - 5.96
   * - D and D_N capacitance (fF)
     - 1.85 and 1.90
     - 1.81 and 1.87
     - 1.89 and 1.94
   * - CLK energy a cycle from VDD at 0.05 ns (fJ), D held
     - 614
     - 493
     - 760
   * - Leakage (pW), range of the eight states
     - 160 to 227
     - 4335 to 6341
     - 24 to 26

A negative hold means that D may change that long before CLK's 50 percent
point without disturbing the capture. A D edge can write the master only once
it passes the master's write level, which lies above VDD/2 (the level of
section 6.7), so with a slow D the hold at a D slew of 5 ns is -0.48 to -1.21
ns over the three corners' tables and the setup grows to 0.63 to 1.25 ns. The
Verilog model's $setuphold and $width values are the tt tables at 0.5 ns, and
Icarus Verilog warns that it does not run timing checks, so the model's
notifier path is tested by toggling it from the testbench
(tests/test_verilog.py).

A corner's job runs 681 analyses: 8 leakage states, 49 clock transients, 28
pin-power transients and 48 searches of 11 to 14 transients (the settled run,
the failing end and 9 to 12 steps). In that run the jobs took 1.88 (tt), 1.79
(ss) and 1.95 (ff) core-minutes, which with the logic cells' 2.4 core-minutes
a corner is within the characterisation budget of 15. signoff's arcs check
passes dff_1 at every corner: at its grid point (CLK 50 ps, D 500 ps) the cell
works at each setup, hold and pulse width and is disturbed 30 percent short of
it, and its delays, slews, capacitances, energies and leakage agree with its
own runs.

The bisection assumes one boundary between failing and passing offsets.
``python -m uxel_sizer hold-scan`` checks that assumption for the hold tables.
At each Liberty corner and each of the 18 hold points it runs the hold trial
at every offset of the bracket, no more than 25 ps apart, takes the least
offset after which every later offset passes, refines it to 1 ps by bisection
and compares it with the Liberty's hold, which must lie within 5 percent of it
or 2 ps, the larger, with no failing offset after the tabled value. At commit
66307d2 all 54 points agreed. The Liberty's holds lay from 0.6 ps before to
4.5 ps after the scanned ones, and every scan held a single run of failing
offsets, so no failing window follows the tabled hold at any grid point. The
scan took 12.4 minutes on three workers (33.7 core-minutes), so CI does not
run it. The late bench's row dff_1_late (section 6.7) holds the middle grid
point at every corner in CI.
