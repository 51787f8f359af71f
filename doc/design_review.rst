=======================
assuredgates: review
=======================

1. Sources
==========

This is the project's own table of the review findings on the plan. The
findings R1 to R13 are those of the design review; S1 and
S2 are the two cases of the second review of the plan, which was made by
reading the plan and the specification, with nothing simulated. T1 to T6
are the findings of the review of placement by stages and pin access, and
U1 to U4 those of the review of the flop targets, horizontal Metal2 and the
budget, and V1 to V4 those of the review of hdffor's clocking and the stage
model's lanes. Each
row gives the failing case in short, the fix that the plan or the project
takes (or why there is none), and the test or run that covers it.

Severity is high where the case stores wrong data, or stops release 1 from
signing off or CI from ending in time; medium where a figure or a check would
be wrong or miss a fault; low where a bench could not start.

2. Findings
===========

Table 1 lists every finding. A row that says "not yet run" names the issue
or stage (the architecture, Section 1, Figure 1) whose run will cover it.

.. list-table:: Table 1. Review findings and their coverage
   :header-rows: 1
   :widths: 6 7 29 30 28

   * - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - high
     - Synthesis maps accum16 to hdffg alone, so the routed block lacks
       hdffor, hai22_1 and hnor4_1.
     - accum16 gets a two-channel operand select (hai22_1) and a registered
       zero flag (hnor4_1, hdffor); the RTL instantiates both gates by name.
     - Not yet run: the blocks issue (stage 5, ``asg block``) counts each
       central cell in accum16 right after synthesis.
   * - R2
     - high
     - About 3,900 core-seconds of ngspice overrun the budget for
       characterisation and study.
     - One ngspice process per table row, rise and fall in one run, five
       bisection steps from a seeded bracket, study benches run once.
     - For the two gates and hdffg at both corners, ``asg char`` makes 1343
       ngspice runs in 1064.6 s held to 2 cores (the cells datasheet,
       Section 13.5), with constraint tables 4 by 4. hdffor's runs are not
       made yet, and the first CI run that holds every step resets the
       budget from the times that .ci/run prints.
   * - R3
     - high
     - signoff's logic check moves A while CLK is high, so a correct hdffg
       fails every logic item.
     - hdffg gets a ``vectors`` sequence that moves A only while CLK is low;
       its constraint arcs carry 'tool:' rows and an own check stands in.
     - hdffg's [[cell]] vectors move A only while CLK is low, and logic
       passes at typ and slow on them (17 steps each) in ``signoff run``;
       tests/test_flop_vectors.py holds the sequence to R3. hdffg's nine
       constraint and pulse-width tables stand on signoff/pending with
       'tool:' reasons, and ``python3 -m assuredgates.char.standin``
       stands in for them at typ and slow in tests/test_flop_standin.py
       (the cells datasheet, Section 13.5).
   * - R4
     - high
     - signoff refuses hdffor's leading-edge D setup, and hdffg's A fall hold
       is never disturbed.
     - Table 4 rewritten: trailing-edge D setup and hold for hdffor; for
       hdffg's A, a leading-edge fall setup, a trailing rise setup and a
       rise hold only.
     - ``asg char`` writes hdffg's arcs of Table 4 at typ and slow, and
       signoff's liberty check passes them. Its arcs check simulates none,
       since hdffg has vectors, so the stand-in of R3 covers them. hdffor's
       D arcs and its race wait for its layout (plan:char:hdffor).
   * - R5
     - high
     - A transmission gate puts two storage-node drains 0.13 um apart, which
       no storage spacing can hold.
     - The flops use clocked inverters between stages; the spacing is a
       straight-line distance across rows, between pairs named in
       hard.yaml.
     - hdffg uses clocked inverters only. ``asg harden hdffg`` measures
       its nearest storage pair, mb and s, 1.500 um apart, and the locked
       storage_spacing row passes in ``signoff run``. hdffor is not drawn
       yet.
   * - R6
     - high
     - Four full block flows on 2 cores take up to 36 minutes against 14 in
       the budget.
     - The four comparison runs stop at global routing and say so; only
       accum16 kit+asg is routed to GDS.
     - Not yet run: the blocks issue (stage 5), timed by .ci/run.
   * - R7
     - medium
     - ``asg check`` ran logic before any Liberty existed, and ``--only``
       judged every cell, placed or not.
     - ``asg check`` runs signoff/cell.toml for one cell (``-D cell=CELL``)
       and adds logic only once the cell has Liberty.
     - Not yet run: ``asg check`` (stage 2); this issue writes
       signoff/cell.toml.
   * - R8
     - medium
     - OpenSTA charges hdffor's clock energy in 75 % of cycles where bit 15
       of sample16 is clocked in 50 %.
     - The block report adds a power figure from the fitted energy model and
       counted events, checked by an ngspice run of bit 15.
     - Not yet run: the study (the architecture, Section 7) with the blocks
       (stage 5).
   * - R9
     - medium
     - One clock edge for both libraries adds a clock inverter per flop to
       one of them.
     - The clock edge is an RTL parameter; each library is synthesised on
       its own edge.
     - Not yet run: the blocks issue (stage 5).
   * - R10
     - medium
     - Dropping the tap constraint may return the same layout, so the fault
       is caught only by chance.
     - The objective pulls the PMOS and NMOS rows together, so a clean cell
       sits at the tap limit and a patched one beyond it.
     - tests/test_tap_tight.py shows that hai22_1 and hnor4_1 both move
       0.01 um without the tap rule. In ``signoff run
       signoff/assuredgates.toml --only faults`` the fault
       drop_tap_constraint is caught by the tap_distance row at -0.01 um.
   * - R11
     - medium
     - Critical-charge bisection has no upper bracket in states that never
       upset.
     - A probe at the charge ceiling first; 'no upset up to the ceiling' is
       reported as such; nodes are struck only in their holding phase.
     - Not yet run: the study's critical-charge part (the
       architecture, Section 7).
   * - R12
     - medium
     - Six Metal1 tracks and a horizontal Metal2 leave pins that miss every
       Metal2 track, and the flop's routing model is large.
     - Metal1 on a 0.21 um grid with poly jumpers, Metal2 vertical at
       0.48 um, two Via1 access points per pin, model sizes reported.
     - ``asg place`` on hai22_1 and hnor4_1, model sizes in doc/cells.rst;
       two access points on every pin, counted by
       tests/test_cell_views.py and reached by OpenROAD in
       tests/test_pin_access.py (T4). The flops' model sizes are not yet
       run.
   * - R13
     - low
     - accum16 has no reset, so its Icarus run stays at X, and no clock
       period is given.
     - Both blocks get a clear input that forces A = 1 and D = 0; benches
       run at 20 ns and the study reports the shortest period.
     - Not yet run: the blocks issue (stage 5).
   * - S1 (second review)
     - high
     - A leading-edge flop drives hdffg's A, A falls just after CLK rises,
       and hdffg stores D while timing shows over 19 ns of slack.
     - Rule for hdffg's description: A is launched at the trailing edge
       only; ``asg block`` fails on any path to A launched at the leading
       edge, block inputs included, and the datasheet states it as a
       condition of use. On signoff/pending as plan:review:S1.
     - The cells datasheet, Section 6, states trailing-edge launch of A as
       a condition of use of hdffg. ``asg block`` is not built yet (stage
       5).
   * - S2 (second review)
     - high
     - hdffor loses the race to a falling D, Q rises for up to half a cycle
       and falls back, and a test of the stored value passes.
     - Rule for hdffor's description: the race test fails if Q leaves its
       low level at any time before the trailing edge, at the fastest and
       slowest D slews, at both corners. On signoff/pending as
       plan:review:S2.
     - Not yet run: hdffor is not built; the hdffor issue, in its
       characterisation (stage 4).
   * - T1
     - high
     - Each stage chose its own row offsets, so n-p spacing and a cross-row
       storage pair fall short at stage boundaries.
     - The NMOS top and PMOS bottom edges are fixed once a cell and passed
       to every stage.
     - ``asg place hdffg`` places every stage at 0.49 and 3.30 um, the
       edges set from hdffg's widest fingers, and the joined rows pass drc
       and abutment in ``signoff run`` (the cells datasheet, Section 10).
   * - T2
     - high
     - A free stage order lets the clock nets cross the output stage, and
       hdffg's routing is UNSAT.
     - The stage order is fixed in cells/CELL.yaml, hdffg's with the clock
       gate first. An output pin of the last stage counts as reaching the
       cell's edge, so no net crosses Q. The second model chooses only
       flips and shared diffusion, and keeps a stage whose ports face one
       side.
     - Master, clock gate, slave left two Metal1 lanes at each of A and CLK
       where ck, ckb and m need three, and was proved unroutable whole in
       76 s. Clock gate, master, slave routes, and hdffg passes drc and lvs
       (the cells datasheet, Section 10). tests/test_stages.py covers the
       sides, the join taking the flip that shares and keeping a sided
       stage.
   * - T3
     - high
     - A routing split found only after a whole-model time-out costs at
       least 17 CPU minutes a flop.
     - The split is fixed in the cell's source, every limit is fatal, and
       no whole-model probe runs in CI.
     - The stages of cells/hdffg.yaml are each proved optimal on one
       worker, and hdffg's routing, one model as the same file says, is
       solved and its contact pass proved (the cells datasheet, Table 9).
       Routed in passes, a later pass was proved unroutable or left no
       track, so the file names the whole cell.
   * - T4
     - medium
     - An access count that looks only at the via's Metal2 passes a
       0.16 um pin strip with another net's Metal1 0.18 um away, and one
       that ignores the cell's Metal2 passed hai22_1's A1 and B1.
     - ``assuredgates.views.access`` places the kit's narrowest Via1 of
       the tech LEF and keeps its Metal1, cut and Metal2 clear of the
       cell's other Metal1, Via1 and Metal2 by M1.b, V1.b and M2.b.
       OpenROAD's own pin access on a row of every cell in every flip is
       the final test.
     - tests/test_access.py counts a strip beside Metal1, Metal2 and Via1
       just inside and at the spacing, and gives A1 and B1 of the
       first-landing hai22_1 LEF no point. tests/test_pin_access.py runs
       OpenROAD on the committed LEFs and on that LEF.
   * - T5
     - medium
     - Metal2 on pin nets contradicts pins on Metal1, and hai22_1's own
       Metal2 straps blocked A1 and B1.
     - The routing model offers Metal2 and Via1 to inner nets alone, the
       drawing refuses a pin in two Metal1 pieces, and the access count
       refuses a pin with metal off Metal1. hai22_1 then took a seventh
       site until its strap contacts were set against the routing rows
       (the cells datasheet, Section 3).
     - tests/test_generator.py checks the routing grid. Neither committed
       LEF has Metal2, and the access count and OpenROAD test above pass
       on both.
   * - T6
     - low
     - The row limits left out pSD.j from the tap's pSD and NW.d, so a
       placement at 0.40 um would be optimal and fail DRC.
     - ``row_limits`` reads pSD.j and NW.d from the kit, so the NMOS runs
       from 0.48 to 1.44 um. Table 2 of the hardening datasheet is
       recomputed.
     - tests/test_generator.py moves each bound with its rule and places a
       0.96 um NMOS at both bounds. That cell passed drc and lvs in one
       ``signoff run signoff/cell.toml --only drc,lvs``, and failed pSD.j
       when placed by the earlier bounds.

   * - U1
     - high
     - A D edge 30 ps after CLK still reaches m through the master's input
       stack, and clocks free of overlap leave the hold at about +44 ps.
       Every um of clocked gate costs about 2.2 fJ a cycle at typ.
     - The hold is met on the data side, and speed is bought on nodes
       that the clock does not switch. hdffor's Q is measured with its OAI
       load.
     - The flops bench of signoff/assuredgates.toml: hdffg's hold of D is
       -23 and -39 ps at typ and slow and its energy 1.16 of the kit
       flop's, both within their rows, with clock to Q at 1.24 and 1.23 on
       signoff/pending (the cells datasheet, Section 12).
   * - U2
     - high
     - The CI budget rebuilt from its own measured steps passes 60
       minutes on 2 cores.
     - The flops' characterisation is measured first, with 3 by 3
       constraint tables, and three of the four block flows stop after
       placement.
     - plan:ci:budget stays on signoff/pending with the measured total
       (the cells datasheet, Section 7).
   * - U3
     - high
     - An ngspice slice at bit 15 of sample16 sees the bit change 0.006
       times in 200 cycles, so it can't tell OpenSTA's estimate from the
       truth.
     - The slice is taken at bit 0, and bit 15 is checked by hand from
       the counted events.
     - Not yet run. plan:study:benches covers it.
   * - U4
     - medium
     - A cost on each horizontal Metal2 arc makes the routing an
       optimisation whose least count must be proved under the conflict
       limit.
     - The routing stays a feasibility model. Horizontal Metal2 is offered
       only on the rows and spans that a flop's file names, to its inner
       nets, with every Metal1 piece under a used Via1 held at M1.d in the
       model. The pruning after the solve removes every arc that its net
       does not need, and the report gives the count left.
     - tests/test_metal2.py refuses an arc for a pin net, in a gate cell,
       off a Metal1 row and 5 nm inside M2.b, keeps one at M2.b, and
       finds a via with one 0.21 um arc under M1.d by hand count. The
       hdffor trials of the cells datasheet, Section 11, are its runs.

   * - V1
     - high
     - Routing each stage alone before the whole cell costs at least 2.1
       core-minutes a flop, and a stage proved unroutable with its ports at
       its sides does not prove the cell unroutable.
     - The whole cell is routed first. ``asg place CELL --stage NAME``,
       ``--nets-alone`` and ``--least-core`` say why a failed cell blocks,
       draw nothing and are outside CI.
     - tests/test_diagnose.py: a stage that routes names no core, the
       34-device slave names one, an unknown stage exits with 2, and
       deletion keeps each needed net of unequal cores in both orders.
       hdffor's runs are in the cells datasheet, Table 11.
   * - V2
     - high
     - hdffg's slave routes with m, ck and ckb at one edge, and hdffor's
       slave must take sb there too.
     - The levers act inside the slave first. One spare column puts S4's
       NMOS and S3's PMOS in columns of their own, and the slave then
       routes alone with sb on Metal2. hdffor is still not drawn: in
       hdffg's order its master can't let sb pass, and with the clock
       gate between the latches the whole cell fails where every stage
       routes alone.
     - ``asg place hdffor --stage slave`` routes on both orders of the
       cells datasheet, Table 11, and the whole-cell proofs of that table
       fail. plan:cell:hdffor stays on signoff/pending.
   * - V3
     - medium
     - The lane count miscounts a split column either way and rejects
       hdffg's master, which routes.
     - Each net counts once in each column, a split column's heads as
       their own nets' lanes, with three lanes a column.
     - tests/test_stages.py: hdffg's placement passes, the 34-device
       hdffor's fails at S4 with ckb, cks, s and sb, and a stage places at
       the cap and not one under it.
   * - V4
     - low
     - The stated reason for one worker was wrong.
     - One worker stays, for the batch size that follows the worker
       count, and ortools stays pinned, since the committed LEF is derived
       from the GDS.
     - assuredgates/solve.py and the cells datasheet, Section 4, give the
       reason. hai22_1, hnor4_1 and hdffg rebuilt the same GDS, byte for
       byte, in this issue's runs.

3. Runs in this issue
=====================

R12, T4, T5, T6, U1 and V1 to V4 have runs so far. The other rows stay "not yet run"
until the issue named in their last column lands, and the cells, blocks and
study parts that they need are on signoff/pending.
