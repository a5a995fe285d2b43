SAR10 core
==========

The core converts a differential input of 1.6 V peak to peak to 10 bits at 10 MS/s from a 1.2 V supply.
It contains the bridge DAC array (doc/cdac.rst), a bottom-plate driver for every bit, a sampler of a
transmission gate and a bootstrapped switch on each side, a node-B reset switch on each side
(doc/frontend.rst), and a comparator made of a static preamplifier, a StrongARM latch and an SR latch
(doc/comparator.rst). The SAR logic is outside the core. The parts are drawn and signed off as cells; the
core that joins them is not assembled yet, and its rows stay on the pending list.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.2 V, 1.08 V to 1.32 V over the corners
   * - VREFP, VREFN
     - supply
     - DAC references, 1.0 V and 0.2 V
   * - VCM
     - input
     - 0.6 V, input common mode and termination bias
   * - IBIAS
     - input
     - preamplifier bias current, sunk into a diode-connected NMOS
   * - VINP, VINN
     - input
     - analog input, 0.2 V to 1.0 V on each pin
   * - SAMPLE
     - input
     - high to track (25 ns); closes the node-B resets and, until BOOST rises, the transmission gates
   * - BOOST
     - input
     - high for the boosted part of the track phase; rises 8 ns after SAMPLE and falls with it
   * - CLKC
     - input
     - comparator clock, high to evaluate
   * - D[9:0]
     - input
     - DAC code of the P side; a set bit drives its P bottom plate to VREFP and its N bottom plate to VREFN
   * - COMPP, COMPN
     - output
     - latched decision, rail to rail; COMPP is high when the P top plate is above the N top plate

The input is sampled on the top plates, and a set bit raises the P top plate. A trial bit is therefore
kept when COMPP is low, and the final D falls as VINP - VINN rises. The output code is NOT D. With
VINP - VINN half an LSB above 0.4 V (a quarter of the full scale above midscale) the conversion ends at
D = 255 and the output code is 768 (``sar_model.convert``, tests/test_sar_model.py). The behavioural model keeps
to this rule, and the own row own_code_sense checks it on the core with one DC input.

Conversion cycle
----------------

During tracking the DAC holds the midscale code, so the P side has bit 9 at VREFP and every other bit at
VREFN, and the N side holds the complement. Node B of the P side is held at VREFN and node B of the N
side at VREFP. When SAMPLE falls the first comparison decides bit 9 with no DAC switching. Each later bit
cycle lasts 7.5 ns: 2.0 ns for the comparator, 1.0 ns for the logic and drivers, 4.0 ns of DAC settling
and 0.5 ns of margin.

These slots hold only for an input that has settled well before the CLKC edge. The preamplifier's time
constant at ss_cold is above its 0.4 ns target and nothing equalises PP and PN between cycles, so after a
full-scale step the preamplifier is still recovering while the drivers and the array settle. Behind the
built drivers and array at ss_cold, half an LSB right after a full-scale step is therefore decided later
than 2.0 ns after the CLKC edge. The transitions that follow a full-scale step move, and the dnl row is
not met by these cells.

The code returns to midscale in three steps around the track phase, so that no switch closes on a node
far from the level it will hold:

1. While SAMPLE is still low and both node-B resets are open, the logic returns D[4:0] to midscale in the
   free settling slot of the last bit cycle. Node B falls back along the path it rose on, and node A moves
   by at most 25 mV.
2. SAMPLE rises. The node-B resets and the transmission gates close, and the logic returns D[9:5] to
   midscale. The transmission gate brings node A within 0.2 V of the input in 8 ns at ss_cold.
3. BOOST rises 8 ns after SAMPLE. The transmission gate opens and the bootstrapped switch tracks the input
   for the remaining 17 ns. SAMPLE and BOOST fall together, and the sample is taken when BOOST falls.

The transmission gate is driven by a latch that is armed while SAMPLE is low and cleared by BOOST, so it
conducts only from SAMPLE rising to BOOST rising. It stays open whichever of SAMPLE and BOOST falls first,
because a gate that closed again for the skew would define the sample.

Step 1 keeps the reset switches within their limits. If D[4:0] = 31 returned after the reset had closed,
the 31 LSB units falling by 0.8 V would push node B below VSS faster than the reset can hold it. In a
short run at ff_hot (``make probes``, build/probes/node_b_return) with a 10/0.13 um reset, node B of the P
side fell to -0.05 V with driver edges of 1 ns and to -0.27 V with edges of 0.2 ns, and the reset's Vgd
reached 1.37 V and 1.59 V. With the LSB code returned first, node B stayed at 0.197 V and Vgd at 1.12 V.

Steps 2 and 3 keep the sampling switch within its limits. An ideally boosted switch has
Vgd = VDD + VIN - VA when it closes, 1.72 V at ff with the input at 1.0 V and node A at VCM. In the same
kind of run (build/probes/boost_turn_on) the peak was 1.63 V without the transmission gate and 1.32 V with
it. The boost must therefore also stay below VDD at ff, which the boost capacitor sharing its charge with
the switch gate gives (doc/frontend.rst).

Stress rule
-----------

Every device keeps |Vgs|, |Vgd| and |Vds| at or below 1.32 V at all times, transient peaks included, and
no junction is forward biased by more than 0.3 V. Gate-to-bulk voltage is judged only where no channel
forms. The stress bench starts in hold with the boost capacitor charged and applies full-scale steps and
steps 5% beyond full scale in both directions. It also returns the code from D[4:0] = 31 and from D = 1023
and D = 0 through the whole sequence above (rows own_stress_voltage and own_stress_junction). The tracking
bench runs both sampling phases, the transmission gate and then the boosted switch, within the 25 ns track
phase (row own_tracking). Both are described in doc/frontend.rst.

Comparator noise
----------------

The comparator_noise row judges the noise of the whole comparator, 0.3 LSB at most. Its figure
noise.input_lsb is the root sum of squares of the preamplifier's input-referred noise from .noise
(preamp_lsb) and the latch's share from a transient at the bit cycle (latch_lsb), both from one run of
benches/noise.py at the same corner. The .noise run alone leaves the latch out: with the budget's own
figures (0.22 LSB for the preamplifier, 0.27 LSB in all) the latch is 0.157 LSB, and a preamplifier at
0.29 LSB would pass a .noise-only row while the comparator sits at 0.33 LSB.

The bench, its hand comparison and its figures are in doc/comparator.rst.
