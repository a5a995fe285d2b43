Front end
=========

The front end connects the input and the references to the array. On each side a sampler (cell
``bootstrap``) connects the input to node A during the track phase, and the cell ``drivers`` holds a
driver for every bit of both sides and the two node-B resets. Both cells are filled from
design/sar10.toml into the templates design/cells/bootstrap.spice and design/cells/drivers.spice, drawn
by layout/bootstrap.py and layout/drivers.py with the kit's PCells, and signed off on their own
extraction. The conversion sequence they serve is in doc/sar10_core.rst.

Ports
-----

.. list-table:: bootstrap (one side)
   :header-rows: 1

   * - port
     - description
   * - VDD, VSS
     - supply
   * - VIN
     - input of the side (VINP or VINN of the core)
   * - VA
     - node A of the side, the MSB array's top plate (TOPP or TOPN of the array)
   * - SAMPLE
     - high to track; closes the transmission gate until BOOST rises
   * - BOOST
     - high for the boosted part of the track phase

.. list-table:: drivers
   :header-rows: 1

   * - port
     - description
   * - VDD, VSS
     - supply of the pre-inverters, the SAMPLE inverter and the wells
   * - VREFP, VREFN
     - sources of the drivers' PMOS and NMOS and of the resets
   * - SAMPLE
     - closes both node-B resets while high
   * - D9 to D0
     - DAC code of the P side, VSS to VDD
   * - DP9 to DP0, DN9 to DN0
     - bottom plates; a set bit drives DP to VREFP and DN to VREFN
   * - BRP, BRN
     - node B of each side; BRP is reset to VREFN and BRN to VREFP

Sampler
-------

The transmission gate (XTN, XTP) and the bootstrapped NMOS switch (XMS) sit in parallel between VIN and
VA. The transmission gate is unboosted, so no voltage across it exceeds VDD, and it only has to bring node
A within 0.2 V of the input in the 8 ns before BOOST rises. Its gates come from a NOR latch: ARM is set
while SAMPLE is low and cleared by BOOST, and the gate conducts while SAMPLE is high and ARM is set. It
therefore opens when BOOST rises and stays open whichever of SAMPLE and BOOST falls first.

The boost capacitor Cb (XCB, top plate CBP) is charged to VDD in hold through XB1 and XB3. When BOOST
rises, XB7 and its guard XB6 pull Q to the bottom plate, XB4 connects the top plate to the switch gate G,
and XB2 connects the bottom plate to the input. XB5 holds Q at the top plate in hold, and XB6 and XB7 are
four times its width, so that they pull Q down against it before G can rise. XB3, XB4 and XB5 sit in an
n-well of their own on CBP. In hold G is discharged through XD2 behind the guard XD1, whose gate at VDD
keeps the boosted swing off XD2.

The stress bench set the devices around the boosted node:

- XB8 lifts Q from VDD as soon as BOOST falls. Without it XB4 stayed on while G discharged, drained the top
  plate with it and forward biased XB3's source junction into the CBP n-well by up to 0.46 V.
- XB3 is four fingers and XB1 a weak 0.3/0.5 um device, so that XB3 holds the top plate at VDD while the
  bottom plate lets go at the end of the track phase.
- XD1 is four fingers beside a weak XD2 (0.3/0.5 um), and XD3 holds P at VDD in the boosted phase. P can't
  rise above VDD - Vt once XD1 conducts, so XD1 carries G - VDD + Vt while the gate discharges, and a fast
  XD2 made that 1.57 V at ss_cold.
- The design's boost ratio is 0.70 of VDD at ff_cold and 0.18 V in, under the 0.84 limit, because XD1's
  share grows with the boost at ss with a 1.04 V input.

Part of the boosted node's capacitance charges from 0 V, so the switch's gate drive falls with the input:

    Vgs = (Cb VDD - Cgnd VIN) / (Cb + Cg)

with Cg the whole boosted node besides Cb and Cgnd its grounded part. The tool fits Cgnd and Cg to two
transients of the sampler at the boost corner (ff_cold), at 0.18 V and at 1.0 V, adds 8 fF of wiring to
both, and takes the largest square Cb that keeps Vgs at 0.18 V within the design's ratio (0.70 VDD). The
design file refuses a Cb whose ratio passes 0.84 VDD at ff_cold. The extraction of the drawn cell put about
6 fF of wiring from the boosted node to ground and 9 fF in all. The same Cb gives less drive at ss_cold,
so the switch is then sized from transients of both samplers on the schematic array at ss_cold, with the
8 fF on G, over final inputs from 0.3 V to 1.0 V reached from 0.18 V and from 1.02 V.

Drivers and resets
------------------

Each bit has two VDD inverters (DB from D, DD from DB) and a driver per side: the P side's driver takes DB
and the N side's takes DD, so a set bit drives DP to VREFP and DN to VREFN. The drivers' PMOS source is
VREFP and their NMOS source is VREFN, with bulks at VDD and VSS. The NMOS sees only VDD - VREFN of drive
with 0.2 V of source-bulk bias, and both devices slew through most of a large step, so the tool sizes them
from transients on the schematic array at ss_cold and ss_hot. The steps are the trials of bits 8 to 3, each
with the earlier trial rejected at the same edge (a kept trial is the same step on the other side), and each driver's gate carries 50 fF, the
wiring that the extraction of the drawn cell put on those nets. The widths scale with the bit's unit
count, the PMOS at 1.6 times the NMOS and the pre-inverters at half the driver, two fingers at least. A
first sizing from the bit-9 step alone, with pre-inverters at a quarter, left 8.2 LSB at tsettle on the
extraction at ss_cold, on bit 8 falling while bit 7 rose.

The P side's node B is reset to VREFN through an NMOS (XRP) and the N side's to VREFP through a PMOS
(XRN), both closed while SAMPLE is high. Because D[4:0] returns before SAMPLE rises, the resets only have
to remove what node A's move at the start of the track phase couples through the bridge (about 25 mV at
full scale). The tool sizes them from the tables' on-resistance at ss_cold so that this falls to 1 mV
within the 17 ns of boost.
