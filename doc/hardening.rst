==========================
assuredgates: hardening
==========================

1. Rules
========

Four layout rules harden the cells. Each is a hard constraint of the
placement model in ``asg place``, and each number is given once, in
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
       0.13 um apart, so one strike can reach both. No flop is drawn yet,
       so no pair is named.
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
By the bounds of Table 2, the NMOS row could go only 0.01 um lower without
the tap constraint, to 0.48 um, and the PMOS row with it, which would put
the PMOS drains 1.41 um from their tap. A patched placement therefore
misses the rule by 0.01 um, which the checker must resolve. No placement
without the constraint has been run (review finding R10). The hardening
checker that measures this on the GDS is not written yet and is on
signoff/pending.
