==========================
assuredgates: hardening
==========================

1. Rules
========

Four layout rules harden the cells. Each is a hard constraint of the
placement model in ``asg place``, and the hardening checker of Section 4
measures each again on the finished GDS. Each number is given once, in
hard.yaml. Table 1 lists them with the reason for each value. The kit's
rules are named as the SG13G2 layout rules give them.

.. list-table:: Table 1. Hardening rules of hard.yaml
   :header-rows: 1
   :widths: 20 8 72

   * - Rule
     - Value
     - Reason
   * - tap_distance_um
     - 1.40 um
     - Largest distance from any point of a drain diffusion to the tap
       diffusion of its own well. LU.a and LU.b allow 20 um. The kit's own
       cells reach 1.07 to 1.73 um (the architecture, Section 3). 1.40 um
       lies inside that range and still leaves a kit-sized NMOS unfolded.
   * - storage_spacing_um
     - 1.50 um
     - Least straight-line distance, across rows too, between the drain
       diffusions of two storage nodes that hard.yaml pairs in a flop. The
       kit's sg13g2_dfrbpq_1 joins master and slave through one pass gate,
       so one strike can reach both (Section 5).
   * - np_spacing_um
     - 1.00 um
     - Least distance between NMOS and PMOS device diffusion. NW.c plus
       NW.d give 0.62 um, and the kit's cells use about 0.5 to 1.0 um. The
       upper end of the kit's range is taken, since a wider spacing lengthens
       the path of the parasitic thyristor between the wells.
   * - straight_gates
     - true
     - Every gate is one rectangle of GatPoly across its diffusion, with no
       jog within Gat.c of it. The kit's gates bend outside the diffusion;
       a straight gate keeps its width exact and its end caps fixed. A
       contact head is a jog too, so it starts Gat.c or more from any
       device diffusion.

2. Limits that follow in the row
================================

The tap rule and the kit's implant and well rules bound the widest device
that fits unfolded. The tap Activ reaches 0.15 um into the cell. A straight
gate needs Gat.c plus Gat.d, 0.25 um, from its diffusion to the tap. pSD.i
and pSD.j keep a gate 0.30 um inside or outside the kit's pSD edges, which
lie at 0.18 um over the substrate tap and from 1.76 to 3.60 um over the
PMOS row. NW.d keeps the NMOS diffusion 0.31 um below the NWell edge at
1.75 um. Table 2 gives the resulting bounds, as ``row_limits`` in the
placement model computes them from the kit's rule values.

.. list-table:: Table 2. Device bounds in the 3.78 um row
   :header-rows: 1
   :widths: 30 20 50

   * - Bound
     - Value
     - Set by
   * - NMOS lower edge
     - 0.48 um
     - pSD.j from the tap's pSD (Gat.c and Gat.d allow 0.40 um)
   * - NMOS upper edge
     - 1.44 um
     - NW.d (pSD.j allows 1.46 um, the tap rule 1.55 um)
   * - PMOS upper edge
     - 3.30 um
     - pSD.i (Gat.c and Gat.d allow 3.38 um)
   * - PMOS lower edge
     - 2.23 um
     - tap_distance_um
   * - widest unfolded NMOS
     - 0.96 um
     - the two NMOS bounds
   * - widest unfolded PMOS
     - 1.07 um
     - the two PMOS bounds

The architecture, Section 3, gives 1.15 um as the widest unfolded device and
lets the kit's 1.12 um PMOS fit. It leaves out pSD.i, which ends the PMOS
gate at 3.30 um. The cells therefore draw their PMOS at 1.07 um, 4.5 % under
the kit's, rather than fold them into two fingers.

A cell whose NMOS spans both NMOS bounds (tests/cases/row_bounds.py, an
inverter with a 0.96 um NMOS) places at 0.48 to 1.44 um and passes the
kit's DRC and LVS in ``signoff run signoff/cell.toml --only drc,lvs``. The
same cell placed with the earlier lower bound of 0.40 um fails pSD.j.

3. Placement objective
======================

The objective is the cell's width in sites first, then the gap between the
PMOS and NMOS rows, then the summed spans of the nets, and last the NMOS
inner edge, which keeps the NMOS drains as near their tap as the rules
allow. In hai22_1 and hnor4_1 (build/place/CELL.json from ``make cells``)
the row gap settles at np_spacing_um, with the NMOS row from 0.49 to 1.23 um
and the PMOS row from 2.23 to 3.30 um, so the PMOS row sits at its tap limit.

Without the tap constraint both rows drop by 0.01 um, to an NMOS row from
0.48 um and a PMOS row to 3.29 um, which puts the PMOS drains 1.41 um from
their tap (review finding R10). tests/test_tap_tight.py places each cell
with hard.yaml and with a copy whose tap_distance_um is 20 um, and shows
that both cells move, so the tap constraint is tight in both. The planted
fault tests/faults/drop_tap_constraint.patch deletes the constraint from
the placement model. In ``signoff run signoff/assuredgates.toml --only
faults`` the rebuilt cells fail the locked tap_distance row at -0.01 um.

4. Hardening checker
====================

The checker measures the rules on the finished GDS and shares no code
with the generator. It reads the GDS, hard.yaml, the kit's layer map and
the kit's Gat.c, and it finds the devices with klayout.db's own
LayoutToNetlist. ``asg harden CELL`` runs it and writes
build/hard/CELL.json with each rule's worst value and its place. It exits
with 1 on a violation and 2 on an input it can't read, such as a missing
or garbled GDS, a rules file with an unknown key, or a layout with no tap
or no device. ``asg check CELL`` runs it before signoff.

Diffusion is classed by the kit's layers. Activ under pSD is p-type and
the rest n-type. Inside NWell, p-type Activ is PMOS diffusion and n-type
Activ is the n-tap. Outside NWell, n-type Activ is NMOS diffusion and
p-type Activ is the substrate tap. A net that touches a tap is a supply.
A source whose Activ abuts a tap across a pSD edge touches it, since the
kit's LVS joins the two through the salicide. Every other source or drain
net of an extracted device is a drain.

Each rule is measured as follows.

* **Tap distance.** For every drain piece, the farthest point from the
  nearest tap of its own well, the substrate tap for NMOS and the n-tap of
  the same NWell for PMOS. A branch and bound over boxes finds it. The
  corners of a box bound it from below, and the least over taps of the
  farthest corner bounds it from above. The search stops when the bounds
  are within 0.01 nm, and it fails as undecided after 200,000 boxes.
* **n-p spacing.** The least distance between NMOS and PMOS device
  diffusion, the Activ pieces that hold a gate.
* **Straight gates.** A gate is bent if it is not one rectangle, or if its
  GatPoly leaves the gate's straight line closer than Gat.c to the gate's
  own diffusion. The straight line is the widest box of GatPoly that
  carries the gate on in the direction in which it crosses its diffusion.
  GatPoly off every straight line and closer than Gat.c to any other
  device diffusion counts once as stray poly. The figure bent_gates is
  bent gates plus stray poly.
* **Storage spacing.** The least distance between the drain diffusion of
  the two nets of each storage pair that hard.yaml names for the cell. The
  pairs are named by schematic net. The checker reads the cell's schematic
  into a klayout.db netlist, and klayout.db's NetlistComparer matches it to
  the extracted layout, which names the layout's nets. A layout that
  doesn't match its schematic, a pair net that is no net of the schematic,
  and a net with no drain diffusion all fail as unreadable.

The hardening bench of signoff/assuredgates.toml runs the checker on every
cell of [library] and prints the figures of the locked spec rows. It takes
the least margin over the cells and the sum of bent_gates. It also reads
the netlists that signoff extracts, and fails unless the checker finds the
same transistors, by width and length, in every cell.

The storage case of tests/cases/hard_layouts.py puts three NMOS in a row
with their drains labelled, so that the figure is the gap as drawn. A pair
1.495 um apart fails, one at 1.500 um passes, and of two pairs at unequal
distances the nearer is the worst in either order of listing.

Two layouts of tests/cases/hard_layouts.py check the tap distance against
a hand calculation. In the first, a drain corner lies 0.822 um right of the
end of a tap and 1.096 um above it, 1.370 um by the 3-4-5 triangle. In the
second, the farthest point lies midway between two taps at no corner of
the drain, at 1.193 um. The checker gives both within 1 nm.

5. Our cells and the kit's
==========================

Table 3 gives each rule's worst value on our cells and on kit cells of
the same kinds, from ``asg harden hai22_1 hnor4_1 hdffg`` and ``asg harden --kit
sg13g2_a22oi_1 sg13g2_nor4_1 sg13g2_nand4_1 sg13g2_a21oi_1
sg13g2_dfrbpq_1 sg13g2_dlhq_1 sg13g2_lgcp_1``. A bent gate is given
against the cell's gate count.

.. list-table:: Table 3. Worst values of the hardening rules
   :header-rows: 1
   :widths: 24 18 18 20 20

   * - Cell
     - Tap distance (um)
     - n-p spacing (um)
     - Bent gates
     - Stray poly
   * - hai22_1
     - 1.400
     - 1.000
     - 0 of 8
     - 0
   * - hnor4_1
     - 1.400
     - 1.000
     - 0 of 8
     - 0
   * - hdffg
     - 1.400
     - 1.000
     - 0 of 30
     - 0
   * - sg13g2_a22oi_1
     - 1.450
     - 0.960
     - 6 of 8
     - 0
   * - sg13g2_nor4_1
     - 1.570
     - 0.730
     - 4 of 8
     - 0
   * - sg13g2_nand4_1
     - 1.500
     - 0.780
     - 0 of 8
     - 0
   * - sg13g2_a21oi_1
     - 1.570
     - 0.620
     - 6 of 6
     - 0
   * - sg13g2_dfrbpq_1
     - 1.630
     - 0.625
     - 11 of 32
     - 2
   * - sg13g2_dlhq_1
     - 1.725
     - 0.620
     - 4 of 18
     - 5
   * - sg13g2_lgcp_1
     - 1.570
     - 0.625
     - 11 of 20
     - 1

hdffg's storage pairs measure 1.500 um for mb and s, 2.875 um for m and s,
2.915 um for mb and sb and 4.290 um for m and sb in ``asg harden hdffg``,
the same with the committed latches as with the first ones.
The placement report no longer gives its own figures for them, since no
check read those.

``make kit-storage`` measures the kit's sg13g2_dfrbpq_1 with hard.yaml and
the storage pairs of doc/kit_storage_nodes.yaml. Its master holds net6 and
net4 and its slave net5 and net2, which have the polarities of hdffg's m,
mb, s and sb. The pairs measure 0.130 um for net4 and net5, 1.417 um for
net4 and net2, 3.700 um for net6 and net5 and 5.795 um for net6 and net2.
The nearest pair lies across the pass gate from master to slave, one gate
length apart, so the kit's flop fails the storage rule as well.

Every kit cell of Table 3 breaks the tap rule and the n-p rule. Its worst
drain lies 0.05 to 0.325 um past tap_distance_um, and its rows lie 0.04 to
0.38 um closer than np_spacing_um. Every kit cell but sg13g2_nand4_1
breaks the straight-gate rule too. Their gates widen or bend 0.07 to
0.175 um from their diffusion, inside Gat.c. In sg13g2_dfrbpq_1 the worst
drain is an NMOS drain under a notch of the NWell, 1.78 um above the cell's
bottom edge.

6. What each rule costs
=======================

Each cell was placed again by ``asg place CELL --rules FILE`` in a copy of
the project, with one rule of a copy of hard.yaml relaxed. Table 4 gives
the width against the cell's width with every rule, 6 sites for hai22_1
and hnor4_1, 20 sites for hdffg and 23 sites for hdffor. hdffg's column
is of its first latches, before the input inverter of the cells
datasheet, Section 12.2, and was not run again for the committed ones.
hdffor routes in no placement (the cells datasheet, Section 11), so its
column gives the placement step of ``asg place hdffor`` alone, the stage
model's place_stages with a copy of hard.yaml, for the 32-device cell and
its committed stage file.

.. list-table:: Table 4. Width with one rule relaxed
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Rule relaxed
     - hai22_1
     - hnor4_1
     - hdffg
     - hdffor, placed only
   * - tap_distance_um to 20 um
     - 6 sites, no change
     - 6 sites, no change
     - 20 sites, no change
     - 23 sites, no change
   * - np_spacing_um to 0.005 um
     - 6 sites, no change
     - 6 sites, no change
     - 20 sites, not routed
     - 23 sites, no change
   * - straight_gates
     - not measured
     - not measured
     - not measured
     - not measured
   * - storage_spacing_um to 0.005 um
     - no storage pair
     - no storage pair
     - 19 sites, not routed
     - 23 sites, no change

Each placement of hai22_1 and hnor4_1 routed on its first try. With the
tap rule relaxed, both rows of each cell sit 0.01 um lower. With the n-p
rule relaxed, the objective closes the row gap to 0.79 um, where NW.d stops
the NMOS row. Before the strap contacts were set against the routing rows
(the cells datasheet, Section 3), the tap rule's last 0.01 um cost hai22_1
a site, and the narrower channel of the relaxed n-p rule left it at 7 sites.
The generator draws only straight gates and refuses straight_gates: false,
so that rule's cost can't be measured by this method.

hdffg routes with the tap rule relaxed, and its rows sit 0.01 um lower as
in the gates. A flop gets no second placement, so a placement that does not
route ends its run. With the n-p rule relaxed, the NMOS row rises to start
at 0.70 um, and the router finds no route in Metal1 and Metal2. Its
blocking core holds D, ck, ckb and mb. With the storage rule relaxed, the
cell places in 19 sites. Each stage keeps its width in
build/place/hdffg.json, so the site is saved where master and slave meet,
which only the storage rule holds apart. That placement does not route
either, and its blocking core holds A, CLK, D, ck, ckb, m and mb. The
storage rule therefore costs hdffg at most one site, and no relaxed rule
gives a narrower routed cell. No relaxed rule narrows any of hdffor's
three stages, of 6, 8 and 10 sites, and no storage pair stands in
neighbouring stages, since the clock gate lies between the latches. Its
rows move as hdffg's do.
