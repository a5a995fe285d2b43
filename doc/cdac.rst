Bridge DAC array (cdac)
=======================

The cell ``cdac`` holds both sides of the 5+5 bridge capacitor DAC of the SAR10 core. Every capacitor
is a cap_cmim drawn by ``ciel-bridge draw`` with gdstk, and the schematic netlist is written from the
design file by separate code. Each side has

- an MSB array of 31 units on node A (bits 9 to 5 with 16, 8, 4, 2 and 1 units),
- an LSB array of 31 units and one termination unit on node B (bits 4 to 0, termination to VCM),
- the attenuation capacitor Ca, one MIM with its top plate on node B and its bottom plate on node A.

The unit and Ca come from ``ciel-bridge size`` (doc/sizing.rst). The unit is 9.25 x 9.25 um (129.8 fF
at the typical corner), and Ca is 9.25 x 9.56 um (134.15 fF), the fixed point of sizing from the
extraction of the array itself.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - TOPP, TOPN
     - node A of each side, the MSB top plates and Ca's bottom plate
   * - BRP, BRN
     - node B of each side, the LSB top plates and Ca's top plate
   * - DP9 to DP0, DN9 to DN0
     - bottom plates of each bit, from the drivers
   * - TERMP, TERMN
     - bottom plates of the termination units, held at VCM
   * - VSS
     - dummy plates, shield lines and substrate taps

Every port is labelled on metal in the top cell: the top-plate nets and VSS on TopMetal1, the bottom-plate
nets on their Metal3 buses.

Placement
---------

The active sites form an 8 x 16 grid inside a ring of 52 dummy units whose plates are both on VSS.
Each of the four top-plate nets takes one quadrant. Node A of the P side is the upper left quadrant and
node B the lower left one; the N side is the P side turned by 180 degrees about the array centre. Within
a quadrant the units of each bit are placed in pairs that are point-symmetric about the quadrant centre,
from the centre out (bit 6 or 1 innermost, bit 9 or 4 outermost). The lone unit of bit 5 pairs with Ca
and that of bit 0 with the termination.

The result is that the P and N units of every bit together have their centroid exactly on the array
centre, so a linear gradient cancels in the differential weight. The units of one side are centred on
their own quadrant, not on the array. We accepted this because it lets the four top-plate nets be
joined on TopMetal1 alone with only two shield lines.

Ca sits in the lower left corner of the node-A quadrant. Its neighbours are a dummy, two MSB units,
and, across the shield gap, the termination unit. The termination's plate is held at VCM and never
steps, so its coupling into node A (0.28 fF, see below) adds nothing to any bit weight. No switching
LSB plate is next to Ca.

Layers and routing
------------------

- Bottom plates are Metal5, 0.6 um around each MIM. Each plate drops two Via4 onto its bit's Metal4
  track under the same row, and each track runs under the dummy column to a Metal3 bus, one bus a bit.
- Top plates are reached through Vmim arrays under TopMetal1 pads drawn 0.8 um inside each MIM. Pads of
  neighbouring units on one net are joined by 3 um TopMetal1 bridges.
- Two grounded TopMetal1 shield lines, 1.64 um wide, run in the middle column gap and the middle row
  gap, between node A and node B of each side and between the sides. Each of these two gaps is
  widened by 1.52 um, so that the line keeps 1.64 um from the pads on both sides (TM1.b). The row line
  stops short of the two bridges that join Ca to the termination.
- Ca's bottom plate reaches node A through a row of TopVia1 on a Metal5 extension beside the MIM, under
  a TopMetal1 strip that joins the pad of the MSB unit above Ca. This column gap is widened by 1.56 um.
- The dummy pads are bridged into a TopMetal1 ring and joined to the Metal5 ring through TopVia1 in the
  gaps. A substrate tap under every dummy of the top and bottom rows is stacked up to the VSS plate.

The pitch is the unit plus 1.8 um (MIM.c and Mn.f), 11.05 um, and the array measures 203.68 x 111.42
um. ``bridge.array_area_um2`` gives the same area from the pitch without drawing, for the sizing tool.

Figures
-------

All figures below come from ``signoff run signoff/sar10.toml`` of this commit (``make test``, on
2026-12-19), its tt extraction (lumped capacitance) and ``ciel-bridge annotate`` on that extraction with
the tt MIM fit.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - note
   * - DRC, LVS, extraction
     - pass
     - 180 cap_cmim, the 52 shorted dummies dropped by LVS
   * - area
     - 22,681 um2
     - the dac_area stretch row asks for 15,000 um2 and stays unmet (finding R12)
   * - unit fringe, top to own bottom plate
     - 0.96 fF (LSB units), 1.14 fF (MSB units)
     - mean per unit beyond the MIM
   * - A-to-B capacitance besides Ca's MIM
     - 1.89 fF
     - Ca's own plate fringe, its landing strip and the pads around it
   * - CPB
     - 26.94 fF
     - 26.85 fF of it to VSS
   * - CPA (node A besides the MSB array and Ca)
     - 29.10 fF
     - a gain term only
   * - switching LSB plate to node A
     - 0.025 fF (bit 2) and 0.002 fF (bit 3)
     - worth about 0.2/1024 of alpha together
   * - MSB plate to node B
     - 0.087 fF (bit 9), 0.003 fF (bits 7 and 8)
     - counts through Ca
   * - termination plate to node A
     - 0.26 fF
     - static, no effect on the weights

The own bench ``cdac_alpha`` holds node A at VCM and node B at its reset reference through bench switches,
releases them, and steps the bottom plates of each bit of both sides in turn by VREFP - VREFN. The weight
of a bit is the top-plate step divided by that step, and alpha = (sum of MSB weights)/(32 x sum of LSB
weights) for each side. The row own_cdac_alpha holds |1 - alpha| of each side to 1/64. A post script
(benches/cdac_alpha.py) reduces the same extracted netlist with the corner's MIM fit, predicts alpha and
prints the difference, which own_cdac_alpha_model holds to 1/1024.

.. list-table::
   :header-rows: 1

   * - corner
     - alpha, P side
     - alpha, N side
   * - tt
     - 0.999941
     - 0.999949
   * - ss_hot
     - 0.999845
     - 0.999845
   * - ss_cold
     - 0.999845
     - 0.999841
   * - ff_hot
     - 1.000068
     - 1.000068
   * - ff_cold
     - 1.000068
     - 1.000068

Alpha moves by 2.2e-4 over the cap corners, because the wiring part of CPB does not follow the MIM
density. The prediction error is at most 5.1e-6 at any corner (doc/sizing.rst).

On the schematic netlist the bench agrees with the ideal relation (32C + Ca)/(32Ca) of the model card's
capacitances within 5e-6 (tests/test_cdac_bench.py), and Ca 5% small raises alpha above 1.04. The
planted fault cdac_ca_small draws Ca 5% small through the design file (l 9.08 um) and is caught by
own_cdac_alpha at 0.050.
