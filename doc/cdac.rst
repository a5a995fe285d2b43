Bridge DAC array (cdac)
=======================

The cell ``cdac`` holds both sides of the 5+5 bridge capacitor DAC of the SAR10 core. Every capacitor
is a cap_cmim drawn by ``ciel-bridge draw`` with gdstk, and the schematic netlist is written from the
design file by separate code. Each side has

- an MSB array of 31 units on node A (bits 9 to 5 with 16, 8, 4, 2 and 1 units),
- an LSB array of 31 units and one termination unit on node B (bits 4 to 0, termination to VCM),
- the attenuation capacitor Ca, one MIM with its top plate on node B and its bottom plate on node A.

The unit is 10 x 10 um (151.6 fF at the typical corner). Ca is (32C + CPB)/31 with CPB estimated at
30 fF for each side, which gives 157.46 fF, drawn as 10 x 10.39 um (157.48 fF). Both values are
provisional until the sizing tool derives them.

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

The pitch is 11.8 um (10 um MIM, MIM.c and Mn.f), and the array measures 217.22 x 118.92 um.
``bridge.array_area_um2`` gives the same area from the pitch without drawing, for the sizing tool.

Figures
-------

All figures below come from ``signoff run signoff/sar10.toml`` of this commit, on 2026-12-19, and
its tt extraction (lumped capacitance).

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - note
   * - DRC, LVS, extraction
     - pass
     - 180 cap_cmim, the 52 shorted dummies dropped by LVS
   * - area
     - 25,832 um2
     - the dac_area stretch row asks for 15,000 um2 and stays unmet (finding R12)
   * - unit fringe, top to own bottom plate
     - 1.70 to 1.90 fF
     - MSB units 1.90 fF, LSB units 1.70 fF
   * - A-to-B capacitance besides Ca
     - 2.50 fF
     - Ca's own plate fringe, its landing strip and the pads around it
   * - CPB (node B to VSS)
     - 28.8 fF
     - against an estimate of 30 fF
   * - node A to VSS
     - 31.0 fF
     - a gain term only
   * - switching LSB plate to node A
     - 0.022 fF (bit 2) and 0.001 fF (bit 3)
     - worth 0.15/1024 of alpha together
   * - termination plate to node A
     - 0.28 fF
     - static, no effect on the weights

The own bench ``cdac_alpha`` holds node A at VCM and node B at its reset reference through bench switches,
releases them, and steps the bottom plates of each bit of both sides in turn by VREFP - VREFN. The weight
of a bit is the top-plate step divided by that step, and alpha = (sum of MSB weights)/(32 x sum of LSB
weights) for each side. The row own_cdac_alpha holds |1 - alpha| of each side to 1/64.

.. list-table::
   :header-rows: 1

   * - corner
     - alpha, P side
     - alpha, N side
   * - tt
     - 0.99624
     - 0.99624
   * - ss_hot
     - 0.99602
     - 0.99602
   * - ss_cold
     - 0.99601
     - 0.99602
   * - ff_hot
     - 0.99651
     - 0.99652
   * - ff_cold
     - 0.99652
     - 0.99651

Alpha sits 0.38% below 1 because the extracted network adds 2.5 fF from node A to node B and 1.7 to
1.9 fF of fringe to every unit, which the hand value of Ca does not carry. The sizing tool will fold
these into the effective Ca from the extraction. A reduction of the tt extraction by hand (the
capacitances listed above, every bit weight from the MSB and LSB totals) gives 0.99639, 1.5e-4 above the
bench. The reduction by the tool is the alpha_model row's task.

On the schematic netlist the bench gives 0.993905 at the typical corner, within 1e-6 of the ideal
relation (32C + Ca)/(32Ca) with the model card's capacitances, and 1.04435 with Ca 5% small
(tests/test_cdac_bench.py). The planted fault cdac_ca_small draws Ca 5% small through the design file
and is caught by own_cdac_alpha at 0.0431.
