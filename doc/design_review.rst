.. ----------------------------------------------------------------------------
.. design_review.rst    Design review findings and their coverage
.. ----------------------------------------------------------------------------

=======================
uxel5v design review
=======================

uxel-sizer generates uxel5v, a DCVSL standard-cell library on the SKY130 5 V
thick-oxide devices, and its plan was read for cases in which the row template,
the rule table, the flow, the benches or the budgets would fail. Each case keeps
one row below with its fix and the test or run that covers it, and a row stays
open until that cover runs in CI.

The nine cells (``uxel5v__tap_1``, ``uxel5v__fill_1``, ``uxel5v__dbuf_1``,
``uxel5v__and2_1``, ``uxel5v__ao21_1``, ``uxel5v__s2d_1``, ``uxel5v__d2s_1``,
``uxel5v__tie_1`` and the flip-flop ``uxel5v__dff_1``) are built through
layout, LEF, CDL, characterisation, Liberty at tt, ss and ff, Verilog with
specify delays and, for the flip-flop, timing checks, the Magic reference
netlist and the dc, flip, skew and capture benches. In CI,
``signoff run signoff/uxel5v.toml`` runs the checks lock, drc, abutment, lvs,
pex, lef, original, routed, logic, liberty, arcs, spec, rebuilt, goals and
faults on them, and the routed check runs once more on the multiplier block.
Lengths are in um.


1 Findings on the plan
======================

The table below gives every finding on the plan, with the state of its cover
after the first cells.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every cell on its own. The N-well reached y = 4.60 but hvi only 4.55,
       so nwell.9 fired on the strip between them.
     - high
     - hvi covers the N-well everywhere (y from -0.48 to 4.70 against 1.97
       to 4.65). As built, hvi reaches 0.39 and the N-well 0.36 past each
       side edge.
     - Exists now. signoff drc and abutment on the four cells, and
       ``tests/test_template.py``.
   * - R2
     - A tap at a row end, and signoff's tap, cell, tap row. With the N-well
       stopping at the outline, a 0.75 wide N+ tap in the 0.96 tap cell kept
       0.105 of N-well against 0.33 for difftap.19, and a PMOS at a row end
       broke difftap.17 the same way.
     - high
     - The N-well reaches 0.36 and hvi 0.39 past each side edge, so a
       full-width N+ tap keeps 0.33 plus margin. The taps run the full cell
       width with their psdm and nsdm strips 0.155 past each side edge, which
       lets two licons sit side by side within the licon.7 enclosure.
     - Exists now for ``uxel5v__tap_1`` (signoff drc and abutment, and
       ``tests/test_template.py``). The first and last cells of the block's
       rows come with the routed block.
   * - R3
     - The write-margin corner. In section sf the kit's combined models make
       the 5 V NMOS faster and the PMOS slower, so sf was the easiest corner
       to flip and no locked corner set a slow NMOS against a fast PMOS.
     - high
     - fs_025C_4v50 joins the locked corners and the flip rows apply at every
       corner. sf stays because the specification names it, and the sizing
       loop screens the margin at fs.
     - Exists now. signoff spec judges every flip row at all five corners
       in CI, the pulldown_shrunk fault is calibrated at fs, and the sizing
       loop takes each candidate's flip and noise margins as the worse of fs
       and sf (datasheet section 8).
   * - R4
     - Reference extraction of a cell without taps. The floating N-well and
       the substrate become two more ports (10 against the CDL's 8 for
       and2_1), so a clean cell fails the port check and the port_order fault
       can never turn a pass into a fail.
     - high
     - ``magic/extract.tcl`` places the cell between two taps and extracts
       it flattened under the cell's own name.
     - Exists now. ``make reference`` extracts both logic cells between two
       taps and ``make reference-check`` passes on both in CI, and signoff
       faults catches port_order. Note that the Magic on this machine adds
       no ports to a cell extracted without taps. The bodies then fall on an
       internal well net and VSUBS, so the taps stay, and the script stops
       when they were not flattened (see R15).
   * - R5
     - The pulldown_shrunk fault on and2_1. At the narrowest legal tree (0.42)
       the latch still flipped with 27 to 50 percent margin at sf, and a
       narrower tree has no model, so ngspice stops instead of failing the
       row. A cell that never flips also left the margin with no value.
     - high
     - The flip bench prints -100 when nothing flips up to vdd, with its
       measures in may_fail. The patch keeps W at 0.42 or more and lengthens
       L instead, at fs, and if no legal size fails the row the miss is
       listed.
     - Exists now. The flip bench prints -100 for a path that does not
       flip at vdd (``tests/test_margins.py``). Its search reads end values
       and has no measure that can fail, so may_fail lists none. The patch
       keeps the unit width at 0.42 and draws L = 3.2, and signoff faults
       catches it in CI (see R27).
   * - R6
     - The benches named their figures with the library prefix
       (uxel5v__and2_1_swing_pct) while the locked rows read
       dc.and2_1_swing_pct, so none of the 25 rows found its figure.
     - medium
     - Benches print the cell name without the library prefix, as the locked
       rows spell it.
     - Exists now. Every row of dbuf_1 and and2_1 finds its figure at all
       five corners in signoff spec.
   * - R7
     - The routed block needed the fill and a tie that arrived one release
       step too late. A one-site gap in the N-well, hvi and hvntm bands breaks
       nwell.2a, hvi.2a and hvntm.2, and the plan also put more cells ahead of
       the flip-flop than the specification's order allows.
     - medium
     - fill_1 moves to release step 1 and tie_1 to step 4. The flip-flop
       comes before or2, xor2 and mux2.
     - Both cells exist now. ``uxel5v__fill_1`` and ``uxel5v__tie_1`` are
       built and pass signoff drc, lvs and abutment, and the fill's LEF is a
       CLASS CORE SPACER macro. signoff routed passes on the commutation
       decoder in CI, whose rows are filled with ``uxel5v__fill_1`` and which
       uses ``uxel5v__tie_1`` (datasheet section 7).
   * - R8
     - The Liberty grid was meant to cover the routed block's slews and
       loads, but the block is built from that Liberty.
     - low
     - The grid is fixed at 7 slews from 0.05 to 5 ns and 7 loads from 1 to
       200 fF, and is compared with the block once the block exists.
     - Exists now. The grid is built into every Liberty file
       (``uxel_sizer.characterise``), and ``make block`` checks the slew and
       load of every switching pin of the routed block against it
       (``uxel_sizer.gridrange``, ``tests/test_block.py``). The load axis
       now starts at 0 fF, so that an output rail that drives nothing is
       inside the grid.
   * - R9
     - Each ngspice start spends about 10 s loading the combined models. A
       sizing candidate cost about 29 s and a CI rebuild of the Pareto tables
       about 31 minutes on 2 cores, which with characterisation, OpenROAD and
       signoff passes the 60-minute CI budget.
     - high
     - Pareto tables are committed results that name their run. CI sweeps
       four candidates and re-simulates every chosen point, and each worker
       loads the models once per corner.
     - Characterisation loads the models once per cell and corner, and its
       core-minutes per corner are printed in CI by ``make library``. The
       sizing tables are committed results that name their run, and a sweep
       gives each candidate one ngspice session a corner. ``make check``
       runs ``make sizing-check``, which sweeps four dbuf_1 candidates and a
       refused one and re-simulates the chosen point of every cell, and runs
       its stages side by side (R39). The candidates of and2_1 and ao21_1
       miss the budget of 10 s once the models are loaded (datasheet
       section 8.2, signoff/pending).
   * - R10
     - The faults patch Python sources, but with no build step the copy keeps
       its old GDS and nothing fails. With ``make library`` as the build,
       every fault would re-characterise the whole library.
     - high
     - ``make cell CELL=NAME`` builds the CDL, GDS and LEF of one cell and is
       the build of every fault.
     - Exists now. pulldown_shrunk rebuilds with
       ``make cell CELL=uxel5v__and2_1`` and port_order with
       ``make reference CELL=uxel5v__and2_1``, and signoff faults runs both
       in CI in about 25 s.
   * - R11
     - With every side state, characterisation runs 22 arc states, 2 edges
       and 49 points, about 2,156 transients or 13 core-minutes a corner
       against 10 budgeted. With one side state only, the ao21 B1 arc would be
       tabled at its fast state and fail the arcs check.
     - medium
     - Every side state is simulated and the slowest is tabled. One job per
       cell and corner loads the models once, and the budget is 15
       core-minutes a corner.
     - Exists now for dbuf_1 and and2_1. Every side state is run over the
       whole grid and the slowest is tabled (``tests/test_characterise.py``
       checks the pick with unequal delays in both orders), signoff arcs
       passes at tt, ss and ff, and CI prints the core-minutes of each
       corner. The ao21 B1 arc, whose three side states this case names,
       comes with ao21_1.
   * - R12
     - The gate channel. A poly contact must keep 0.19 from NMOS diffusion
       (licon.14) and 0.235 from PMOS diffusion, which left 0.285 for a 0.17
       contact and no room for margin. Rail mcon pairs every 0.48 needed
       0.53, and several template values sat at the exact minimum.
     - medium
     - The NMOS band is 0.60 to 1.45, the N-well edge 1.97 and the PMOS band
       2.33 to 3.47, with one rail mcon at each site centre and 0.03 margin on
       every rule. As built, the poly contact window is 1.67 to 2.035 with
       pads at 1.67 to 1.84, and li1 tracks lie on the site edges (offset 0)
       so the device columns at multiples of 0.48 fall on them.
     - Exists now. signoff drc on the four cells, and
       ``tests/test_template.py`` for every template value and rule at or
       above the kit minimum plus 0.03, with a case just past a limit.
   * - R13
     - Generators wrote straight into the committed views, so the CI rebuild
       overwrote them and signoff's rebuilt check compared each file with
       itself.
     - medium
     - Every generator writes into ``build/``, [[rebuilt]] compares the
       committed glob with ``build/``, and ``make views`` refreshes the
       committed copies.
     - Exists now. signoff rebuilt in CI.
   * - R14
     - The tie's swing, taken as VOH minus VOL of one rail, is 0 for an
       output that never changes.
     - low
     - The tie's swing is V(Y) minus V(Y_N).
     - Exists now. The dc bench writes the tie's operating point with the
       pull-ups, and the tie_1_swing row is met at all five corners (99.383
       to 99.690 percent).


2 Cases from a second review of the plan
========================================

A second reading of the plan found two more cases. Both were found by reading,
and nothing was simulated.

The table below gives the two cases in the same columns as section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Case 1
     - Complement pins without timing arcs hide an edge that only the
       complement rail causes. With U1 driving U2 through 5 fF on Y and
       200 fF on Y_N, OpenSTA times the edge from A and misses the slow Y_N
       net.
     - high
     - Every complement pin gets its own arcs to each output, with the
       opposite timing sense. A check requires OpenSTA to report the later
       rail when only the complement net is heavily loaded.
     - Exists now. Every complement pin of dbuf_1 and and2_1 has its own
       arcs (signoff liberty and arcs), and ``tests/test_sta.py`` times
       dbuf_1 into and2_1 with 200 fF on Y_N only. The reported path passes
       through the Y_N net and exceeds the light-load arrival by at least the
       dbuf_1 table difference, while a copy of the library without the
       complement arcs misses that net.
   * - Case 2
     - The implant bands break licon.9 (poly licon to psdm 0.11), with
       contacts up to 2.065 against a psdm edge at 1.97. They also break
       hvntm.6a (hvntm 0.185 from P+ tap), with the tap top at 0.21 and hvntm
       at 0.385, and Magic's DRC does not check drawn implants for either.
     - high
     - The PMOS psdm band starts at 2.175 and poly licons stay at or below
       2.035, which keeps 0.14 (licon.9 plus margin). The P+ tap runs from
       -0.17 to 0.17, so hvntm at 0.385 keeps 0.215 from it (hvntm.6a plus
       margin) and 0.215 from the NMOS diffusion (hvntm.4 plus margin). The
       generator measures the drawn psdm and hvntm of every cell against both
       rules (``uxel_sizer.implants``).
     - Exists now. ``tests/test_template.py`` and ``tests/test_implants.py``,
       and the generator check on every build.


3 Review of release steps 2 to 4
================================

The work items for characterisation, the reference flow and benches, and the
remaining central cells were read against the first cells as built. Each case
below keeps the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - ``magic/extract.tcl``. A plain ``flatten`` of a loaded cell does
       nothing, flattening tap, cell and tap into a new cell turns labels
       into instance paths, and ``port A index 1`` on a missing port only
       prints a message, so ext2spice writes a subcircuit with no ports.
     - high
     - The script loads the cell itself, places a tap at x = -0.96 and at
       the cell width, flattens each with ``flatten -doinplace``, and asks
       for every port before setting its index in CDL order, stopping with an
       error on a missing one.
     - Exists now. ``make reference`` and ``make reference-check`` on both
       logic cells in CI, and ``tests/test_reference.py``, whose Magic runs
       give the CDL order and stop on a port missing from the layout.
   * - R16
     - pulldown_shrunk needs a long gate, but the catalogue had one Wn for
       both trees and one L, and the layout drew every finger at the first
       device's L on a 0.48 pitch.
     - high
     - Each tree has its own W and L in the catalogue, used by the schematic
       and the layout. Every device is drawn at its own L, and its diffusion
       columns move out to L/2 + 0.195 where that is more than 0.48.
     - Exists now. ``tests/test_layout.py`` draws the and2_1 true tree at
       L = 1.5, with each channel at its CDL size, licon.11, poly.7 and the
       implant check held, and refuses a pitch 5 nm too small. The
       pulldown_shrunk build at L = 2.5 passed signoff's drc, lvs,
       abutment and lef in a scratch copy.
   * - R17
     - ao21_inputs_swapped. A placement string with A1 and B1 exchanged is
       refused by the generator's match, so no GDS is written and the
       stopped build is no catch.
     - high
     - The patch goes in after the match, on the nets routed to the two
       gates, so a GDS is written and lvs fails. A unit test keeps the
       refusal of a swapped placement string.
     - Exists now. The patch exchanges the A1 and B1 gate nets after the
       match, the build writes the GDS, and signoff faults catches it by lvs
       in CI. ``tests/test_layout.py`` keeps the refusal of the exchanged
       placement string.
   * - R18
     - d2s_1 with a full dummy inverter on X needs 12 sites against its
       goal of 10.
     - medium
     - X and X_N are balanced by sizing or a gate load that fits 10 sites,
       or the skew is stated. The goal stays.
     - Exists now, with the skew stated. d2s_1 is drawn in 10 sites and
       meets its goal at the sizes chosen from its sizing table under the
       skew aim at every corner of the skew bench (Wp 0.55 um, true tree
       0.825 um, complement tree 0.55 um, R35). The skew bench prints the
       skew of the two falling internal edges at every corner, 4.4 to 8.8
       percent of the slower one, against the project's aim of 10 percent
       (datasheet section 6.3).
   * - R19
     - port_order patched ``magic/extract.tcl`` but nothing reran Magic in
       the copy, so the check read the clean netlists.
     - medium
     - The fault's build reruns ``make reference CELL=NAME``.
     - Exists now. signoff faults catches port_order in CI, and
       ``tests/test_reference.py`` runs the same build and command on an
       unpatched copy, where the check passes.
   * - R50
     - Datasheet 4.1 said the tie holds one state. From Y low and Y_N high,
       both are off and the nodes float until leakage returns them.
     - medium
     - 4.1 names both states.
     - None: no committed bench starts the tie there.


4 Review of release steps 5 to 8
================================

The plan for the routed block, fingered devices with a placer derived from
the topology, the sizing loop and the flip-flop was read against the library
as built, with the generator run over the whole sizing grid and the
flip-flop's clocking probed in ngspice. The rows below were fixed in the plan
before the work items were written. A row whose part is not built yet names
its release step.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - A 0.42 um load leaves no room for the highest PMOS licon row at
       y = 3.145, so 25 sizing candidates a cell stop in the generator.
     - high
     - The sizing grid starts at Wp = 0.48 um, the narrowest PMOS the
       template can contact, and a refused candidate keeps its message.
     - The topology refuses a PMOS under 0.48 um with that reason
       (``tests/test_topology.py``). The sizing grid starts at Wp = 0.48 um,
       and the tables in sizing/ keep every refused candidate with its
       message.
   * - R21
     - Inside the area goals the fixed grid has no candidate for and2_1 and
       ao21_1, and the topology refused unit widths under 0.42 um even where
       every drawn device is wider.
     - high
     - Each sweep adds the ratios in steps of 0.125 that keep the cell's
       width, and the minimum width applies to drawn devices.
     - The minimum width is checked on every drawn device, and a stacked tree
       at a unit width of 0.36 um builds (``tests/test_topology.py``). Each
       sweep adds the band-keeping ratios, whose values for and2_1 and ao21_1
       ``tests/test_sizing.py`` holds.
   * - R22
     - A fingered series stack puts its inner node in several diffusion
       columns that each need a contact, and 39 of ao21_1's candidates stop
       as unroutable.
     - high
     - A fingered stack is drawn as parallel copies of the whole stack, each
       with its own inner nodes.
     - Exists now. ``make variants`` builds and2_1 and ao21_1 with two stack
       copies, and signoff's drc, lvs, lef and abutment pass on them in CI
       (datasheet section 4.4). The sweep of ao21_1 still refuses 68 of its
       231 candidates, 66 of them with three or more copies of the
       complement stack, because none of their six placements routes
       (datasheet section 8.2).
   * - R23
     - Column count, inverters at the row ends and aligned gates are not
       enough for a placer: dbuf_1's loads can take the same gap column, and
       the tie's PMOS gate can lose its pad.
     - high
     - Each load is paired with the output inverter driven by its gate net,
       a PMOS-only gate sits over an NMOS gap or two columns from a gate of
       its net, an empty column serves one gate, and a placement that does
       not route is replaced by the next.
     - Exists now. ``uxel_sizer.placement`` derives every cell's columns, and
       ``tests/test_placement.py`` holds dbuf_1's failing PMOS row, the
       tie's narrowest rows and the replacement of an unroutable placement.
   * - R24
     - Removing the placement strings breaks the pulldown_shrunk and
       ao21_inputs_swapped patches.
     - medium
     - A change of the placer or of a cell's sizes re-cuts the patches that
       it breaks, and no patch's context holds a placement.
     - Exists now. Both patches were re-cut with the placer, and signoff
       faults catches all three in CI.
   * - R25
     - A flip-flop master foot gated by clkn alone conducts together with the
       slave foot for 163 ps at ff_n40C_5v50 under a slowly falling CLK.
     - high
     - Three clock inverters, the master foot clkn and clkd in series and the
       slave foot clkp, with a falling-edge case in the capture bench.
     - Exists now. dff_1 is built so (datasheet section 10), and the capture
       bench's droop case lets CLK fall over the slowest grid slew at every
       corner, with Q and Q_N within 0.3 percent of their rails against the
       own limit of 10 (datasheet section 6.7).
   * - R26
     - Inner-row taps at the block's 14 um distance lie 58 sites apart, so a
       row cell wider than 56 sites cannot be placed.
     - high
     - No row cell is wider than 56 sites, and the flip-flop's goal is locked
       at 56 sites.
     - The block flow places taps at 14 um and routes clean in CI (datasheet
       section 7). dff_1 is drawn in 44 sites, and signoff's goals check
       holds it to 56. The routed decoder places eleven of them (datasheet
       section 7.3).
   * - R27
     - The pulldown_shrunk fault as built still flips at fs with 13.8
       percent margin, against the target of no flip.
     - medium
     - One target: the flip bench prints -100 at fs_025C_4v50.
     - Exists now. On the sized and2_1 the patch draws the true tree at
       L = 3.2 um, the shortest length in 0.1 um steps at which the flip
       bench prints -100 at fs_025C_4v50 (0.7 percent at 3.1 um), and signoff
       faults catches it in CI (datasheet section 6.6).


5 Review of the flip-flop's work items
======================================

The two work items of release step 8 were read against the plan and
signoff's description, with a schematic stand-in of the flip-flop probed in
ngspice and OpenROAD's floorplan, tapcell and placement run on a 56-site
stand-in. Rows R28 to R32 were fixed in the plan before the items were filed.
The cell with its layout and capture bench, its sequential Liberty, the
Verilog checks and the registered block are built, and each row names its
cover.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - A small netlist with one dff_1 gets a square core of 5 rows by 35
       sites at 55 percent utilisation, narrower than the 56-site
       flip-flop, and OpenROAD stops at the floorplan.
     - high
     - The block flow makes the core at least 60 sites wide and 3 rows
       high.
     - Exists now. block/flow.tcl widens a core under 60 sites and raises it
       to 3 rows, and tests/test_block.py routes tests/cases/registered_and.v
       (a few cells and one dff_1) through make block with its own NETLIST,
       TOP and SDC, where the core comes out at 3 rows of 60 sites.
   * - R29
     - Setup and hold with CLK to Q at most 10 percent longer than settled
       have no bracket at the 5 ns CLK slew, where the settled CLK to Q at
       ff_n40C_5v50 and 1 fF is -78 ps.
     - high
     - The push-out is a time difference from the settled run, allowed
       10 percent of the settled delay's magnitude or 20 ps, whichever is
       larger.
     - Exists now. uxel_sizer/sequential.py applies that allowance to Q and
       Q_N; tests/test_sequential.py holds the floor and the share just
       met and just missed, and runs setup and hold searches at
       ff_n40C_5v50 with the 5 ns CLK ramp and 1 fF. dff_1 settles there at
       about 0.49 ns, so the share sets its allowance. signoff's arcs check
       finds the cell working at each setup, hold and pulse width and
       disturbed 30 percent short of it, at every Liberty corner.
   * - R30
     - Output flip-flops sampling a decoder fed by asynchronous inputs can
       capture AH = AL = 1 for a whole period, and power up in any state.
     - medium
     - The five converted inputs are registered too, and each registered
       enable passes an and2_1 with the converted, unregistered EN.
     - Exists now. block/commutation.v holds the eleven dff_1 and six gating
       and2_1, and tests/test_block.py checks in Icarus Verilog that every
       enable follows the table two rising edges after its inputs and that
       EN low turns every enable off with no clock edge. The logic cells'
       models give X only where an unknown or illegal input pair can change
       the output (datasheet section 5.3), so the same test starts from
       flip-flops at X, requires every enable off while EN is low and every
       register known after two edges.
   * - R31
     - Listing dff_1's logic items as pending fails the run, because a
       pending row under which nothing fails is itself a failure.
     - medium
     - Only the dff_1 items that need its Liberty and the routed check stand
       pending, each removed as soon as nothing fails under it.
     - Exists now. signoff's logic check passes dff_1 against its Verilog
       model at every corner, and signoff/pending holds only its liberty,
       arcs and routed items, each with release step 8's second part as the
       reason.
   * - R32
     - A CLK energy hand check from the extracted capacitors alone cannot
       catch a factor of 2 (225 fJ by hand against 579 fJ simulated).
     - medium
     - The hand value adds the gate and junction capacitance on the clock
       nets and must agree within 30 percent.
     - Exists now. tests/test_flop_checks.py compares the tt Liberty's CLK
       energy at the fastest slew plus the CLK pin's C V2 (613.7 and 147.6
       fJ) with the hand value from the kit's toxe, overlap and junction
       parameters (721.7 fJ, 5.2 percent under), and requires the wiring
       alone (298.9 fJ) to fall more than 30 percent short.
   * - R49
     - A D edge after clkn fell shared M_N's charge with the floating foot,
       slowing the slave 13 percent; the hold search missed it.
     - high
     - clkn devices at M and M_N.
     - The late bench's row dff_1_late; the hold scan (datasheet 10.6).


6 Review of the routed block, the placer and the sizing loop
============================================================

The routed block, the placer and the sizing loop were read as built, with a
364-cell combinational block mapped onto the library and routed by the flow,
and 30 single-token mutants of uxel_sizer/sizing.py and
uxel_sizer/gridrange.py drawn with seed 20261222 and run against their
tests.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33
     - block/flow.tcl wrote final.odb and final.def after
       extract_parasitics, which drops the detailed router's patches. The
       364-cell block left detailed routing clean and then failed met3.6
       with two met3 pieces of about 0.14 um2.
     - high
     - The routed views are written straight after routing, and the SPEF,
       timing, pin and summary reports after the extraction.
     - Exists now. Both routed blocks pass signoff's routed check in CI.
       Neither shows the fault with the old order (the multiplier kept 34
       of its 42 patches and still passed), so
       ``tests/test_block.py`` holds the order of the flow's commands.
   * - R34
     - The flow read only the commutation decoder, which is too small to
       show a routing fault of this kind.
     - medium
     - NETLIST and TOP are make variables, every other TOP gets a build
       folder of its own, and a second block of at least 300 logic cells
       uses every row cell.
     - Exists now. ``make multiplier`` routes the 8 by 8 multiplier
       (428 logic cells) in CI and signoff's routed check passes its 11
       items through signoff/uxel5v_multiplier.toml.
       ``tests/test_multiplier.py`` checks its function on 288 fixed
       vectors and fails on three wrong copies (datasheet section 7.4).
   * - R35
     - The chosen sizes of d2s_1 put its falling internal edges about
       50 percent apart against the aim of 10 percent, because the sizing
       loop weighed the delay of Y only.
     - medium
     - The sweep measures the skew of every d2s_1 candidate at tt_025C_5v00
       as the skew bench does, and a candidate over the aim is not
       feasible.
     - Exists now, at every corner. ``make pareto CELL=d2s_1`` at commit
       b28dcc4 measures each candidate that is feasible at tt_025C_5v00 at
       the other four corners of the skew bench, and one over the aim at
       any corner is not feasible. Of 314 drawn candidates 25 are feasible,
       and the chosen point d2s_1_p055_t150_c100 (Wp 0.55 um, true tree
       0.825 um, complement 0.55 um) has a skew of 5.73 percent at
       tt_025C_5v00 and 8.80 percent at sf_025C_4v50, its worst. The point
       chosen before, at 10.06 percent on sf_025C_4v50, is no longer
       feasible. ``tests/test_sizing.py`` and ``tests/test_candidate.py``
       hold the worst corner in both orders, a candidate just past the aim
       at one corner only, and a missing or garbled corner figure.
   * - R36
     - The block's worst delay came from OpenSTA alone, which signoff does
       not simulate again.
     - medium
     - ``make path-check`` chains the extracted cells of the worst path in
       ngspice with the SPEF loads and compares the path delay with
       OpenSTA's, within 10 percent.
     - Exists now, with the differences listed. The check runs the worst
       input-to-output path and the worst register path of each report the
       flow writes, drives a side input that sits on a net of the path from
       that net, and starts a flip-flop on the path opposite to its capture.
       ``make path-check`` checks the decoder's two paths and ``make
       multiplier`` the multiplier's 43-stage path, whose stages are also
       run alone with their rails together and with the chain's rail lead.
       Run a agrees with OpenSTA and run b with the chain within about 2
       percent, so the chain is faster than OpenSTA by the rail lead alone.
       The decoder's register path and the multiplier's path stand in
       signoff/pending under release:aim:worst_path with their block
       (datasheet section 7.5). ``tests/test_path.py`` holds register
       reports, held and followed side inputs, side states in turn, the
       stage runs measured on drawn waves and a dbuf_1 stage against its
       Liberty table, and ``tests/test_block.py`` checks the register path
       of a block with no port-to-port path.
   * - R37
     - Fifteen of the 30 mutants passed every test.
     - medium
     - One short test for each mutant that behaviour can tell apart.
     - Exists now. Each non-equivalent mutant of the list fails a test in
       ``tests/test_sizing.py`` or ``tests/test_block.py``. The mutant
       ``>=`` to ``>`` at the band test of sizing.band_ratios differs only
       for a device exactly 1e-9 um under 0.42 um, which no candidate
       width on the 5 nm grid can reach, so it is equivalent. A second draw,
       on uxel_sizer/path.py with seed 20261224 and on uxel_sizer/sizing.py
       with seed 20261222, left twelve mutants alive. Each fails a test in
       ``tests/test_path.py`` or ``tests/test_sizing.py`` now, and two of
       them (the first ``or`` of the timing line and the Liberty's pF
       factor) already failed the tests named when they were rerun.
   * - R38
     - ``tests/test_liberty.py`` skipped its two tie tests when build/char
       was missing, so the suite passed on a fresh clone without them.
     - low
     - A test that cannot run fails with the command to run first.
     - Exists now. No test in the suite skips.

7 Review of the CI time and the sizing candidate's cost
=======================================================

The CI run at commit 3ba8867 took 26 min 28 s on 8 cores, its stages one after
another, and a sizing candidate cost 21 to 310 core-s against its budget of
10 s once the models are loaded. The stages, the bench decks and the sizing
engine were timed part by part (datasheet sections 8.2 and 9).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R39
     - ``make check`` ran its stages one after another, pytest on one core
       for about 6 minutes, while most stages read only the library.
     - high
     - After the library and the Magic reference, three lanes run side by
       side with 8 cores or more, each stage held to its lane's share of
       JOBS (pytest-xdist workers, ngspice workers, signoff -j); with fewer
       cores the stages run in series. Each stage prints its time, and the
       summary names each stage that failed or did not run.
     - Exists now, with the time listed. .ci/run on a fresh clone took
       437 s on 8 cores at commit 56e0032 and 448 to 601 s in three later
       runs, the last 1 s over the aim of 10 minutes, which
       signoff/pending lists (datasheet section 9.1). ``tests/test_check.py`` runs
       the Makefile's stages as stubs: every stage passes and is timed,
       lane c keeps its order, 7 cores run the stages in series, a failed
       stage fails the check and its dependents are named as not run, and
       a garbled core count fails.
   * - R40
     - The dc bench held one copy of a cell for each case, and a sweep
       solves every copy, so the deck at fs_025C_4v50 took 213 core-s and
       was the longest part of signoff's spec check.
     - medium
     - One copy of each cell, its side inputs set by ``alter`` for each
       case.
     - Exists now. The deck takes 50 core-s at fs_025C_4v50, and the 85
       values of signoff's spec check equal those of the earlier deck
       (datasheet section 6.1). ``tests/test_benches.py`` holds one copy a
       cell and the side inputs set before each case's sweeps.
   * - R41
     - A sizing candidate loaded the models in five or six decks, and its
       dc deck held a copy of the cell for each case; ao21_1's dc sweeps
       alone took 77 core-s.
     - high
     - One ngspice session a candidate and corner, and one copy of the cell
       for every dc case and flip path, set by ``alter``
       (``uxel_sizer.candidate``). Each flip path is searched in
       transients of its own, as ten paths in one transient cost 1.64 s
       against 0.12 s for one.
     - Exists now, with the budget listed. ``make sizing-cost`` gives
       57.3 core-s for a drawn ao21_1 candidate (aim 60) and 4.8 to
       38.4 core-s less the model loads, which and2_1 and ao21_1 miss
       (signoff/pending). ``make sizing-check`` matches the chosen points
       and four dbuf_1 candidates to their rows within 2 percent and prints
       each row's largest difference. ``tests/test_candidate.py`` holds the
       sessions' decks, the skew against a hand calculation and the
       cost shares.
   * - R42
     - The characteriser's options, set once from the .control block, are
       dropped at the next reset, so the delay transients ran with the
       defaults (424 instead of 545 time points, ao21_1 0.06 percent off its
       row).
     - medium
     - Each delay transient sets the options after its reset, which gives
       the same waves as a deck that holds them as .option, and the skew
       transient runs first with the defaults, as the skew bench does.
     - Exists now. ``tests/test_candidate.py`` requires the options after
       every reset and none before the skew transient, and
       ``make sizing-check`` gives ao21_1's committed delay of 602.0 ps.
   * - R43
     - The stage helper ran a stage's command in the recipe's own shell, so
       a command that exits left no status and no line in the summary.
     - low
     - The command runs in a subshell.
     - Exists now. ``tests/test_check.py`` holds a failed library whose
       stub exits.
