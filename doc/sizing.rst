Sizing the bridge DAC
=====================

``ciel-bridge size specs/sar10.toml`` writes design/sar10.toml, the file that the generators draw from.
It reads the target (resolution, bit split, rate, references, the kT/C share of the noise, the unit
candidates and the corner names), the dnl and alpha rows of the locked limits, the kit tables of
``ciel-bridge characterise`` (doc/kit.rst) and the summary of the last extraction. Nothing in the design
file is written by hand, and sizing the same inputs again gives the same file byte for byte, which CI
checks after ``make``.

The same command sizes the comparator's preamplifier by gm/ID, which doc/comparator.rst describes.

Unit capacitor
--------------

The unit is set by matching. For every square candidate from 7.00 to 12.00 um in 0.25 um steps the tool

- sizes Ca for that unit (below),
- runs a numpy Monte Carlo of the differential bridge with the fitted Pelgrom coefficient, 40 fixed seeds
  (1 to 40) of 40 samples each, one set of samples for every seed, as the dnl row draws them,
- computes the SAR transfer from the 10 differential bit weights and the worst |DNL| of every sample
  over codes 1 to 1022, with the LSB of the end-point line,
- computes the sampled kT/C noise of both top plates at the hottest corner,
- predicts alpha of each side at every corner,
- and takes the area from the generator's pitch (``bridge.array_area_um2``, which equals the drawn
  bounding box, finding R12).

A candidate meets the dnl limit on its bit weights when every sample of all 40 sets is within 0.5 LSB,
kT/C when it is at most 0.1 LSB, and alpha when |1 - alpha| is within 1/64 at every corner. Among the
candidates that meet all three, the one of least area is chosen, and the design file states the reason
together with every candidate's verdict.

The Monte Carlo draws every unit and Ca with sigma(C)/C = A/sqrt(area). Where an extraction of the
candidate exists, its nominal capacitances are those of the reduced network (the LSB unit seen from node
B, the MSB unit seen from node A, the effective Ca and CPB), so that it starts from the alpha that the
extraction predicts. A first version that started from the bare MIM values put alpha 1.2% high at the
extracted 9.25 um unit and failed it in 14 of 40 sets.

The midscale transition is held against the hand figure sigma = 32 sqrt(31) sigma_u/sqrt(2) LSB. At 80
um2 and A = 1% um the Monte Carlo of ``test_midscale_sigma_against_the_hand_figure`` (1600 samples)
gives 0.147 LSB against 0.141 LSB by hand. The 4% between them is the LSB array and Ca, which the hand
figure leaves out, and 2% of statistical error. The median of the worst sample of each set is 0.37 LSB
there, and one set in 40 fails, close to the plan's 0.34 LSB and 4%.

Note that the choice carries little margin. The chosen unit passes all 1600 samples with a worst of
0.490 LSB, and the next smaller candidate fails one set in 40. The sign-off draws its own 40 samples with
ngspice, so a set of those can fail with a chance of the order of a few percent.

Attenuation capacitor
---------------------

Ca is one MIM of the unit's width, with its length on the 5 nm grid. Before the first extraction of a
unit it comes from the gain relation with an estimated CPB of 30 fF, Ca = (32C + CPB)/31. Once an
extraction of that unit exists, the tool rebuilds each side's network from the summary at the sizing
corner (tt) and solves for the total A-to-B capacitance that makes the predicted alpha exactly 1. Ca's
MIM is that total less the wiring between nodes A and B.

The prediction reduces each side's capacitance network to nodes A and B, with every other net held and
each bit stepping its own plate up and the other side's plate down, as the weight bench does. From the
reduction come the effective values

- 2^i C, the LSB units and the termination seen from node B,
- Ca, every capacitance from node A to node B (the MIM, its own fringe and the wiring),
- CPB, the rest of node B,
- the couplings of every bit plate into both nodes.

Alpha is the gain relation of the MCOP paper (section II.A, equations 3 and 4), (2^i C + Ca + CPB)/(2^i Ca),
times the ratio of the MSB to the LSB array, with two corrections. An LSB plate coupling into node A
skips the attenuation of the bridge and counts about 2^i times, and an MSB plate coupling into node B
counts through Ca. This form is exact for one side when the nets of the other side are held, and the
same code sizes Ca, prints the annotate report and predicts alpha in the sign-off.

Extraction and the fixed point
------------------------------

``ciel-bridge annotate EXTRACTED.spice`` reads the MIM devices, the wiring capacitances and any MOS
devices of the extracted netlist. An unknown element, an unknown subcircuit, a value that is not a
number or a missing node A or B stops it with the line in question. A MOS device on node A or B is
refused as well, because its junction term (finding R3) is not read yet. The report gives, for each
side, C, 2^i C, CPB, CPA, the effective Ca and its MIM share, the direct couplings, the predicted alpha
and the next Ca, and then the alpha of the differential pair. ``--write`` stores the part of the
extraction that touches nodes A and B in design/sar10.extraction.toml, which sizing reads.

``make size`` runs characterise and size, then repeats draw, ``signoff run --only pex``, annotate and size
until sizing writes the same design file, at most six times. Ca has then moved by less than one grid
step. The committed design file and summary are that fixed point. In the sign-off, the command bench
``fixed_point`` annotates the extraction of the CI build ($SIGNOFF_NETLIST) and prints how many 5 nm
steps lie between the committed Ca and the one asked for (row own_ca_fixed_point, at most 1). Without
the netlist it fails (finding R6).

Results
-------

The figures below come from ``make size`` and ``make test`` of this commit, on 2026-12-19.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - unit
     - 9.25 x 9.25 um, 129.82 fF at tt
     - ``ciel-bridge size``
   * - dnl
     - all 40 sets of 40 samples, worst 0.490 LSB, median of the samples' worst 0.131 LSB
     - ``ciel-bridge size``
   * - next smaller unit
     - 9.00 um misses dnl in 1 of 40 sets
     - ``ciel-bridge size``
   * - kT/C
     - 0.033 LSB at 125 C
     - ``ciel-bridge size``
   * - Ca, each side
     - 9.25 x 9.56 um, MIM 134.15 fF, 136.04 fF effective
     - ``ciel-bridge annotate`` on the tt extraction
   * - CPB, each side
     - 26.94 fF
     - ``ciel-bridge annotate`` on the tt extraction
   * - direct couplings
     - LSB plates into node A 0.027 fF, MSB plates into node B 0.093 fF
     - ``ciel-bridge annotate`` on the tt extraction
   * - fixed point
     - reached in 3 passes, 0.109 steps between the committed Ca and the one asked for
     - ``make size``, own_ca_fixed_point
   * - DAC area
     - 22,681 um2 (203.68 x 111.42 um)
     - dac_area stretch row, missed (15,000 um2)

Alpha from the ngspice bit weights of the extracted array (own_cdac_alpha) and the error of the
prediction (own_cdac_alpha_model, at most 1/1024), from the sign-off of ``make test``:

.. list-table::
   :header-rows: 1

   * - corner
     - alpha, P
     - alpha, N
     - prediction error, P
     - prediction error, N
   * - tt
     - 0.999941
     - 0.999949
     - 5.1e-6
     - 3.2e-6
   * - ss_cold
     - 0.999845
     - 0.999841
     - 3.9e-7
     - 4.5e-6

At the other corners alpha lies between 0.999845 and 1.000068 and the prediction error is at most
9.1e-7. The planted fault cdac_drop_cpb, which drops CPB from the gain relation, is caught by
own_cdac_alpha_model at 5.6/1024 to 6.9/1024, and ca_off_fixed_point, which draws Ca four steps long,
by own_ca_fixed_point at 4.1 steps.

The prediction is also held against ngspice on a hand netlist of ideal capacitors (unit 150 fF, Ca 155
fF, CPB 30 fF), whose P side carries 0.84 fF from node A to node B and 0.3 fF from the plate of bit 0
into node A. Both sides agree with the bench's weights within 1/4096. A copy of the tool without the
direct-coupling correction misses the P side by more than 1/4096, and one without CPB in the gain
relation misses both sides by more than 1/1024 (tests/test_annotate.py).

Wall times on this machine (2 cores):

.. list-table::
   :header-rows: 1

   * - command
     - first run
     - again
   * - ``ciel-bridge characterise``
     - 34 s, 16 tables
     - 1.3 s, no ngspice run
   * - ``ciel-bridge size specs/sar10.toml``
     - 6.0 s
     - 6.0 s, nothing is cached
   * - ``make size``, three passes
     - 33 s
     -
