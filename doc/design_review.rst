Design review findings
======================

The findings below come from the design reviews of the SAR10 plan. The first, made before design work,
hunted three kinds of fault (ordinary operation, limits and mode changes, budgets). The second read the
plan against the specification and simulated nothing. Two later reviews took the revised sampling
sequence and the core assembly, each from the requirements and the plan alone. This table keeps each
finding with its failing case, its severity, the fix, and the test or run that covers it. Where that part
is not built yet the table says so and names the pending row that keeps it open.

Severity A blocks a binding row or the sign-off, B degrades a margin or blocks an own row, C is
cosmetic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 4 28 28

   * - no.
     - failing case
     - sev.
     - fix
     - covered by
   * - R1
     - Drivers sized by Ron x C slew at ss_cold and leave 32 to 83 LSB at tsettle. The NMOS has only
       0.88 V of drive with 0.2 V of source-bulk bias.
     - A
     - Size the drivers from a large-signal transient of the MSB/2 step at ss_cold and ss_hot, cap wcs.
       The MOS tables carry a source-bulk axis and the triode resistance.
     - The MOS tables carry the source-bulk axis and the triode resistance; at ss_cold, 0.88 V of drive
       and 0.2 V of source-bulk bias the table is 2.6% below a direct operating point for 1 um fingers
       (Kit characterisation). ``ciel-bridge size`` sizes the drivers from transients of the trial steps of bits 8
       to 3 on the schematic array at ss_cold and ss_hot, with the extracted wiring on each driver's gate,
       and test_driver_sizing_agrees_with_one_transient_at_ss_cold holds its figure against separate
       decks. A sizing from the MSB/2 step alone left 8.2 LSB on bit 8 at ss_cold. own_driver_settling reads the worst transition of every
       bit cycle at tsettle on the extracted drivers and array at five corners (Front end).
       dac_settling waits for the core.
   * - R2
     - The alpha prediction misses Ca's own plate fringe and couplings from LSB plates into node A, each
       counted 32 times. The clean design would miss alpha_model by 5.3/1024.
     - A
     - Reduce the extracted network of each side to nodes A and B and apply the gain relation to the
       effective values. Ca's neighbours are dummies or MSB units.
     - ``annotate`` reduces each side to nodes A and B, and the same code sizes Ca. On a hand netlist
       with 0.84 fF from A to B and 0.3 fF from an LSB plate into A the prediction is within 1/4096 of
       ngspice, and a copy without the coupling term misses (tests/test_annotate.py). On the extracted
       array own_cdac_alpha_model holds the prediction within 5.1e-6 at five corners, and the fault
       cdac_drop_cpb fails it (Sizing the bridge DAC). The placement keeps switching LSB plates away from Ca
       and node A (tests/test_placement.py). alpha_model on the core waits for the core
       (sar10:spec:alpha_model).
   * - R3
     - The node-B reset junctions (4 to 7 fF) reach the extraction only as device geometry, worth 0.11%
       of alpha.
     - A
     - Take the junction capacitance from the MOS tables at the node-B bias and add it per side.
     - Not built. The MOS tables hold cjd and cjs, but the reset switches do not exist, and annotate
       refuses a MOS device on node A or B until it reads their junction term (unbuilt:tool:annotate,
       sar10:spec:alpha_model).
   * - R4
     - The bootstrapped switch sees a Vgd of 1.83 to 1.96 V at ff_hot when it closes on an old sample.
       Gate-to-bulk sits near 2.25 V while it tracks 1.0 V.
     - A
     - Node A near the input when the switch closes, a stress rule per device pair, gate-to-bulk judged
       only where no channel forms. The second review (S1, S2) changed the sequence.
     - The stress bench (benches/stress.py) judges every device of the extracted sampler and the
       schematic drivers at five corners over full-scale and 5% over-range steps, the code returns and
       the skew (own_stress_voltage, own_stress_junction). The reader's tests hold a planted 2.5 V boost
       to a failure. Figures in the note Front end.
   * - R5
     - At 0.2 LSB of comparator noise the MCOP detector flags 41% of searches at alpha = 1, so the trim
       found does not depend on alpha.
     - A
     - Count a jump only where the outputs straddle a multiple of 32, and apply the votes to each
       comparison.
     - Not built. A test at the typical noise with alpha = 1 - 8/1024, 1 and 1 + 8/1024
       (unbuilt:tool:mcop, sar10:spec:alpha_mcop).
   * - R6
     - The Ca fixed-point test needs an extraction that no step writes before pytest, and the mcop step
       reads other benches' folders.
     - A
     - The fixed-point check is a sign-off bench command on $SIGNOFF_NETLIST that fails without it; the
       mcop bench measures its own inputs.
     - The command bench ``fixed_point`` annotates $SIGNOFF_NETLIST in the sign-off and fails without it
       (own_ca_fixed_point, 0.109 steps; tests/test_annotate.py and tests/test_bench_scripts.py for the
       missing netlist). The fault ca_off_fixed_point draws Ca four steps off and fails it. The cdac_alpha
       bench and its post script measure their own weights. The mcop bench is not built
       (unbuilt:tool:mcop).
   * - R7
     - The transient-noise cross-check is circular and leaves the latch out. At ss_hot a gain of 4 and a
       5 fF latch put the total at 0.30 LSB.
     - B
     - Preamplifier at 0.22 LSB with a gain of 8 or more; .noise against a hand figure within 30%;
       repeatable transient sources on the latch devices.
     - The sizing holds the preamplifier to 0.22 LSB and a gain of 8 at every corner (Comparator).
       own_noise_hand holds the .noise mean square within 0.7 to 1.3 of 2kT gamma (1 + L)/(A CL), L the
       loads' drain noise over the input device's; the plan's (1 + 1/A) is for a diode load and misses the
       cross-coupled load by a factor of about 2. The fault noise_single_ended integrates v(PP) alone and
       fails it. The latch sources repeat under the sign-off seed; tests/test_noise_bench.py checks their
       density on an RC, the probit fit and the hand figure on a linear pair. trnoise (own_trnoise) is the
       whole-comparator score at ss_hot. Figures in the note Comparator.
   * - R8
     - With a 0.7 ns preamplifier time constant the output is 1.26 LSB off at the CLKC edge, and
       dac_settling reads only the top plate.
     - B
     - Time constant at most 0.4 ns at ss_cold, and an own bench on the preamplifier output.
     - own_preamp_settling reads v(PP) - v(PN) at the CLKC edge 4.5 ns after a 256 LSB step, latch
       clocked, at five corners (benches/comparator_preamp.sp). The 0.4 ns target is not met: with a gain
       of 8 at ss_hot and 50 mV of tail headroom at ss_cold no searched preamplifier is faster than 0.62 ns
       at ss_cold with the extracted wiring, and the sizing says so in design/sar10.toml. The settling row
       is what the time constant serves (Comparator). own_preamp_settling steps the input at the DAC
       control edge, and behind the built drivers and array half an LSB after a full-scale step is decided
       late at ss_cold, so dnl is not met (sar10:spec:dnl).
   * - R9
     - A plain diode load gives a gain of 3.9 at ss_hot and an output common mode near 0.3 V at ss_cold,
       too low for an NMOS-input StrongARM to decide in 2.0 ns.
     - B
     - Cross-coupled PMOS load and a PMOS-input StrongARM.
     - Built so, with the gain held to 8 at every corner by the sizing. own_decision_time runs 0.5 LSB
       right after a full-scale input of the other sign at five corners (benches/comparator_decision.sp).
       The first layout spread the latch across the cell and took 2.37 ns at ss_cold; the drawn one keeps
       the latch compact (Comparator).
   * - R10
     - The sampler sized to 500 ohm without body effect is 708 ohm at an input of 1.0 V, 0.33 LSB after
       25 ns.
     - B
     - Size the switch at its worst source voltage with the 5.4 pF of a side at cap wcs.
     - The switch is sized from transients of both samplers at ss_cold over final inputs up to 1.0 V,
       with the body effect of the model, and own_tracking runs the same inputs on the extraction at
       five corners (Front end).
   * - R11
     - RC extraction made one weight transient take over 16 minutes, and the CI budget counted
       wall time on 8 cores.
     - B
     - Lumped-C extraction for the core, 110 core-minutes, CI timed on 2 cores at each issue.
     - The array is extracted with lumped capacitance. .ci/run prints the wall time of each stage, the
       2-core CI time of each issue is recorded in its closing note, and the note CI time keeps the budget
       and the table of bench costs.
   * - R12
     - The MIM and Metal5 rules give an 11.8 um pitch, so the 15,000 um2 DAC area stretch target would
       need units that fail dnl.
     - C
     - The area model uses the generator's pitch; shields only where needed. The stretch rows stay as
       written.
     - tests/test_area.py holds the area model to the drawn bounding box, and sizing ranks its unit
       candidates by that model. The smallest unit that meets dnl, 9.25 um, gives 22,681 um2, printed
       against dac_area as a missed stretch row.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 4 28 28

   * - no.
     - failing case
     - sev.
     - fix
     - covered by
   * - S1
     - With D[4:0] = 31 at the end of a conversion, returning the code after the node-B reset closes
       drives node B below VSS (N side above VDD). A run at ff_hot gave -0.05 V and a reset Vgd of 1.37 V
       with 1 ns edges, -0.27 V and 1.59 V with 0.2 ns edges.
     - A
     - Return D[4:0] to midscale before SAMPLE rises (SAR10 core). The same run then gave
       0.197 V and 1.12 V.
     - build/probes/node_b_return (``make probes``). The stress bench returns the code from D[4:0] = 31,
       D = 1023 and D = 0 with 0.2 ns and 1 ns edges at five corners (own_stress_junction,
       own_stress_voltage, Front end).
   * - S2
     - A boosted switch closing on node A at VCM with the input at 1.0 V sees Vgd = VDD + 0.4 V, above
       1.32 V at ff whatever the sequence. A run with an ideal boost gave 1.63 V.
     - A
     - An unboosted transmission gate brings node A to the input first, and the boost stays below VDD
       (SAR10 core). The same run gave 1.32 V with an ideal boost of VDD.
     - build/probes/boost_turn_on. The drawn sampler has the transmission gate and the charge-shared
       boost; own_tracking runs both phases and own_stress_voltage the turn-on at five corners. The fault
       boost_without_precharge closes the boosted switch with SAMPLE and fails own_switch_stress
       (Front end).
   * - S3
     - The noise row reads .noise of the preamplifier with the latch in reset, so a latch of 0.157 LSB
       is not seen, and a row at 0.29 LSB passes a comparator at 0.33 LSB.
     - B
     - noise.input_lsb is the root sum of squares of the .noise result and the latch's share from the
       repeatable transient-noise bench at the same corner.
     - noise.input_lsb is the root sum of squares of preamp_lsb and latch_lsb, the latch share from 256
       decisions at the 7.5 ns bit cycle, at five corners on the extraction. The whole comparator's
       transient-noise sigma (own_trnoise) keeps 1024 decisions (Comparator).
   * - S4
     - The plan did not state the loop's sense. A set bit raises the P top plate, so a trial bit is kept
       when COMPP is low and the output code is NOT D.
     - B
     - Stated in the port table of SAR10 core.
     - ``sar_model.convert`` at one DC input and the opposite keep rule running to a rail
       (tests/test_sar_model.py). The check on the core is not built (sar10:spec:own_code_sense).

Review of the revised sampling sequence
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 4 28 28

   * - no.
     - failing case
     - sev.
     - fix
     - covered by
   * - T1
     - Grounded capacitance on the boosted node charges from 0 V, so the gate drive at ss_cold and a
       1.0 V input is 0.83 to 0.87 V, not 0.92 V, and a switch sized from VDD Cb/(Cb + Cg) is too small.
     - B
     - Cb from the ff_cold peak at the lowest input, and the switch from a transient of the whole sampler
       at ss_cold.
     - The tool fits Cgnd and Cg of Vgs = (Cb VDD - Cgnd VIN)/(Cb + Cg) to two transients at ff_cold, adds
       the extracted wiring of the boosted node, and sizes the switch from transients of both samplers at
       ss_cold.
       test_gate_drive_formula_agrees_with_a_transient_at_ss_cold holds the fitted formula within 5% of
       a transient at ss_cold and 1.0 V (tests/test_frontend_size.py).
   * - T2
     - The worst tracking case is a mid input, where the transmission gate leaves about 0.2 V.
     - B
     - Final inputs from 0.3 V to 1.0 V from both 0.18 V and 1.02 V, and the switch sized at the worst.
     - The sizing runs nine final inputs (0.76 V and 0.82 V among them) from both starts, and own_tracking
       runs 0.3 V to 1.0 V in 0.1 V steps from both starts with the skew both ways (Front end).
   * - T3
     - A transmission gate gated by SAMPLE and BOOST alone conducts again when BOOST falls first, and
       defines the sample.
     - B
     - The gate is driven by a latch that SAMPLE arms and BOOST clears.
     - The latch is in the template and the drawn cell. own_skew compares the held sample after both edges
       between 0.2 ns of skew each way, and the fault tg_without_latch, which gates the transmission gate
       with SAMPLE and BOOST alone, fails it. The faulted gate pulls node A toward the input, so it lowers
       own_tracking and could not be caught there (Front end).
   * - T4
     - A boost of 0.85 VDD leaves no margin on Vgd: 0.85 x 1.32 V + 0.2 V = 1.322 V.
     - C
     - Cb ratio at most 0.84 at ff_cold.
     - The design file refuses a Cb whose ratio passes 0.84 at ff_cold (tests/test_frontend_size.py), and
       the stress bench judges Vgd at ff_hot and ff_cold with the other corners.

Review of the core assembly
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 4 28 28

   * - no.
     - failing case
     - sev.
     - fix
     - covered by
   * - C1
     - The weight benches would read the comparator's input charge as DAC weight, about 0.18 LSB at every
       segment boundary but midscale.
     - A
     - The weight benches (alpha, dnl, mcop) run with IBIAS at zero.
     - Not built: the core and its benches are pending (unbuilt:cell:sar10_core, sar10:spec:alpha,
       sar10:spec:dnl, sar10:spec:alpha_mcop).
   * - C2
     - The CI budget mixed wall and core minutes, so it ended at 61.5 minutes with no margin.
     - A
     - Budget in wall minutes on 2 cores: 20 for make, pytest and drc/lvs/pex, 35 (70 core-minutes) for
       every bench and fault, 5 of margin.
     - .ci/run prints the wall time of install, make, pytest and sign-off at its end, and the note CI time
       gives the budget with the stage times of a clean-clone run on 2 cores.
   * - C3
     - The core's benches need more than the 35 core-minutes given, and the cell benches took 121.
     - A
     - alpha and dnl as command benches that join fingers, the sine run in ``make datasheet``, every bench
       priced, and the cell benches cut to about 22 core-minutes.
     - The cell benches were made cheaper without moving their figures (each old and new form compared at
       its worst corner in the notes Comparator and Front end), and the note CI time keeps the table of
       bench costs. The core's benches are not built.
   * - C4
     - 4 ns weight steps carry a driver's tail from bit 5 into the LSB group and read alpha low, up to
       2/1024 at ss_cold.
     - B
     - A 4 ns pause after the last MSB step, the idle drift subtracted, and the short form compared with
       20 ns steps at ss_cold.
     - Not built: the alpha bench is pending (sar10:spec:alpha_model).
   * - C5
     - The plan described the array twice (turned and mirrored).
     - C
     - One description, in Array layout.
     - None needed. The mirrored array is drawn with the core (unbuilt:cell:sar10_core).
