Comparator
==========

The comparator is a static preamplifier followed by a StrongARM latch with a PMOS input pair and a NOR
SR latch. The preamplifier stays on, so .noise sees its input-referred noise, and the latch sees an input
that the preamplifier has already amplified by 8 or more. Every device is sg13_lv, drawn with the kit's
SG13_dev PCells. The schematic is the template design/cells/comparator.spice, which ``ciel-bridge draw``
fills from design/sar10.toml into build/netlist/comparator.spice, and the layout is drawn in KLayout by
the generator src/ciel_bridge/layout/comparator.py from the same file.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V over the corners
   * - INP, INN
     - input
     - the P and N top plates, common mode 0.6 V
   * - CLKC
     - input
     - high to evaluate, low to reset the latch
   * - IBIAS
     - input
     - 10 uA sunk into the diode-connected NMOS XMB
   * - COMPP, COMPN
     - output
     - rail to rail; the SR latch holds the last decision while CLKC is low; COMPP rises when INP is above INN

Circuit
-------

The preamplifier is an NMOS pair (XM1, XM2) on a wide tail (XMT) that mirrors the bias diode XMB. Its
load on each side is a PMOS diode (XM3, XM4) with a cross-coupled PMOS (XM5, XM6) in parallel. For a
differential signal the cross pair subtracts from the diode's transconductance, so the output conductance
is gm3 - gm5 + gds and the gain is about (gm/ID of the pair)/(gm/ID of the load) times (1 + k)/(1 - k)
for a cross-to-diode ratio k. For the common mode both devices add, which holds the output common mode
near VDD - |Vgs| of the load.

The input common mode is 0.6 V. At ss_cold the pair needs about 0.45 V of gate drive, so the tail sits
near 0.15 V and must stay saturated. It is therefore wide and runs in weak inversion, and the sizing
keeps its drain-source voltage 50 mV above the model's saturation voltage (vdss).

The preamplifier's output common mode is near 0.5 V at ss_cold and ss_hot (0.472 V and 0.512 V from
the tables), where an NMOS latch pair would barely conduct. The StrongARM therefore has a PMOS input pair (XL1, XL2) on a clocked PMOS
tail (XL0), PMOS (XL3, XL4) and NMOS (XL5, XL6) cross-coupled inverters, and four NMOS resets (XR1 to
XR4) that hold XA, XB, QA and QB low while CLKC is low. The inverter XCP/XCN makes CLKB. QA wins when PP
is below PN. The NOR latch (XS1 to XS8) holds the decision through the reset phase, with COMPP = NOR(QA,
COMPN) and COMPN = NOR(QB, COMPP).

Sizing
------

``ciel-bridge size`` sizes the preamplifier from the MOS tables of ``ciel-bridge characterise`` and writes
it, with the gm/ID, current, gain, time constant and noise share at every corner, into the
[comparator] part of design/sar10.toml. The target is the [comparator] table of specs/sar10.toml.

Every preamplifier device is drawn in 1 um fingers, as the tables are. A candidate is set by the lengths
of the pair, tail and load, the current density of each, the cross ratio and the current of one side.
For fixed densities the operating point does not depend on the current, so the tool solves it once per
corner for each set of lengths and densities (bias diode, tail, load and pair by nested bisection on the
tables) and then scales every figure to each current and cross ratio:

- gain A = gm1/(gm3 - gm5 + gds1 + gds3 + gds5);
- load on each output: the pair's gate-drain overlap and drain junction, the diode's gate and junction,
  the cross pair's gate with its two gate-drain overlaps counted twice (PP and PN move in opposite senses),
  the latch input's gate and the wiring;
- time constant CL/(gm3 - gm5 + gds);
- input-referred noise S/(2 G CL A^2), with S the drain current noise of pair, diode and cross device
  from the tables' sid, integrated over the single pole.

Drain junctions are scaled from the tables' single fingers to the drain area that the kit's model gives
a device of ng fingers. A candidate must meet the gain and the noise at every corner and the tail and
pair headroom at every corner, where the worst of each is picked, and the time constant at ss_cold. Of
those, the tool takes the least current, then the least gate area, rounds every count to whole fingers
and checks the result again at every corner.

The target's time constant of 0.4 ns at ss_cold (design review, finding R8) can't be met together with a
gain of 8 at ss_hot and 50 mV of tail headroom at ss_cold. With the 22 fF of extracted wiring the least
that any searched preamplifier reaches at ss_cold is 0.620 ns, and the chosen one has 0.655 ns
(design/sar10.toml). The tail headroom binds: in a search made while the sizing was written, with 3 fF
of wiring, the least was 0.31 ns without the headroom and 0.45 ns with it, because a faster pair needs
more gate drive and lifts the pair's source above what the tail leaves. The tool says so in the design
file and takes the least current within 10% of the fastest candidate. The figure that the time constant
serves is the preamplifier's error at the next CLKC edge, which own_preamp_settling holds to 0.25 LSB at
every corner.

The chosen preamplifier has 45 fingers of 1 um at 0.5 um in each input device, 2.0 uA/um, a tail of
180 fingers at 1.0 uA/um, and 8 diode and 7 cross-coupled fingers of 1 um at 0.25 um in each load. It
draws 135 uA at ss_cold to 206 uA at ff_hot from 10 uA of bias. The tables give a gain of 8.20 at ss_hot
and 10.80 at ss_cold, an output common mode of 0.512 V and 0.472 V, gm/ID of the pair of 13.5 and 22.1,
and 0.076 V and 0.061 V of tail headroom.

The latch devices are fixed in the target, because the decision bench, not a table, decides them.

The sizing model was compared with ngspice on the committed preamplifier
(tests/test_comparator_size.py, test_sizing_model_agrees_with_ngspice_at_ss_hot, with the wiring left
out on both sides):

.. list-table::
   :header-rows: 1

   * - corner
     - figure
     - tables
     - ngspice
   * - ss_hot
     - gain
     - 8.20
     - 8.23
   * - ss_hot
     - time constant
     - 0.482 ns
     - 0.505 ns
   * - ss_hot
     - noise from 1 MHz
     - 0.115 LSB
     - 0.118 LSB
   * - ss_cold
     - gain
     - 10.80
     - 10.84
   * - ss_cold
     - time constant
     - 0.487 ns
     - 0.512 ns

The test holds the gain to 3%, the time constant to 10% and the noise to 10%. Flicker noise, which the
tables carry no term for, adds 2% between 1 kHz and 1 MHz at ss_hot.

Layout
------

The generator draws the cell in KLayout with the kit's SG13_dev PCells (``klayout -zz -r``), from the same
design file, and ``ciel-bridge draw`` runs it. Its layers, rules, devices and searches are the shared ones
of the note Layout generators. The tail and bias diode fold into rows at the
bottom, with the bias diode in the middle. The input pair is a cross-coupled quad, common-centroid in
both directions. The diode and cross-coupled loads sit on the pair's PP and PN columns, and the
StrongARM, its clock inverter and the NOR latch stack above them as a narrow block of their own. Each
net and its twin (PP and PN, QA and QB, COMPP and COMPN) see the same neighbours. VDD and VSS run on
Metal1 over the ntap and ptap ties, VSS is the only ground, and every port is labelled on metal in the
top cell. The cell is 26.38 x 47.04 um (1241 um2).

The extraction (``signoff extract signoff/sar10.toml comparator``) puts 18.8 fF of wiring on each of PP
and PN, 3.1 fF of it between them, 6.6 fF on QA and QB and 5.1 fF on COMPP and COMPN. 11.3 fF of PP's
comes from the drain columns and gate bars of the pair and loads alone. Half-circuit, PP and PN see
15.6 fF to ground and twice the 3.1 fF between them, so the target carries 22 fF of wiring for the
sizing. The first layout spread the latch over the cell's width, with 13.7 fF on QA and QB, and
decided in 2.37 ns at ss_cold.

Benches
-------

Every bench runs on the extracted cell at the five corners, with 10 uA into IBIAS and 10 fF on COMPP
and COMPN.

.. list-table::
   :header-rows: 1

   * - bench
     - row
     - limit
     - what it does
   * - noise (benches/noise.py)
     - comparator_noise
     - 0.3 LSB
     - .noise of the preamplifier with the latch in reset and the latch's share from 256 decisions,
       added as a root sum of squares
   * - noise_hand (benches/noise.py --preamp)
     - own_noise_hand
     - 0.7 to 1.3
     - the .noise mean square over the hand figure 2kT gamma (1 + L)/(A CL)
   * - decision (benches/comparator_decision.sp)
     - own_decision_time
     - 2.0 ns
     - CLKC edge to COMPP or COMPN at VDD/2 for 0.5 LSB right after a full-scale input of the other sign,
       worse sign
   * - preamp (benches/comparator_preamp.sp)
     - own_preamp_settling
     - 0.25 LSB
     - v(PP) - v(PN) at the CLKC edge 4.5 ns after a step from 255.5 to -0.5 LSB, against its settled
       value, over the .ac gain, latch clocked, worse sign
   * - offset (benches/comparator_offset.sp)
     - own_offset (stretch)
     - 1.5625 mV sigma
     - the preamplifier's offset in a DC sweep, 40 mismatch samples at tt
   * - trnoise (benches/trnoise.py)
     - own_trnoise (stretch, ss_hot)
     - 0.3 LSB
     - the whole comparator's sigma from 1024 decisions with noise on both input pairs

Noise bench
-----------

The bench finds its devices by their nets, so it reads an extraction with renumbered or split devices
too: the NMOS with its gate on INP, the PMOS loads on its drain, and the StrongARM PMOS with its gate on
PP or PN and its source on LTAIL.

The preamplifier runs with CLKC low, both inputs at vcm, a differential AC input of 1, 10 uA into IBIAS
and 10 fF on COMPP and COMPN. Its output noise on v(PP) - v(PN) is integrated from 1 kHz to 100 GHz and
divided by the gain A at 1 kHz.

The hand figure is 2kT gamma (1 + L)/(A CL), a single pole integrated over all frequencies. gamma is sid/(4kT gm) of the INP device, L is the drain
noise of the loads on its drain over its own, and CL = gm/(2 pi A f3dB) from the same .ac. A diode load
alone gives L = 1/A. The cross-coupled pair adds its own noise while it cancels part of the diodes'
conductance, so L is near 1 here, and the form with (1 + 1/A) misses .noise by a factor of about 2.
own_noise_hand holds the ratio of the two mean squares between 0.7 and 1.3. It runs as its own bench
(noise_hand, the same script with --preamp), so the fault noise_single_ended, which integrates v(PP)
alone, costs seconds.

The latch share comes from 16 comparators, two at each of eight input offsets 0.01 to 0.1 LSB either side
of the noiseless transition, on one CLKC at the 7.5 ns bit cycle for 17 cycles. The first cycle is a
warm-up, so 256 decisions count, and the fit refuses fewer. Each decision is read from COMPP and COMPN at
the end of its cycle, where the SR latch holds it. Each StrongARM input device carries a drain-source noise
current whose one-sided density is the device's sid where its current peaks after the CLKC edge, in a
noiseless run at the transition. The noise is on from the CLKC edge until a comparator 0.1 LSB from the
transition has swung QA - QB by VDD/2. The offset and sigma of the transition are fitted by maximum
likelihood (probit), and sigma is latch_lsb.

The noiseless transition is found in two passes of 16 comparators, each read in the third cycle. The
first pass spans 0.5 LSB either side of zero, and every corner's transition on the drawn cell lies within
0.06 LSB of zero. Near the transition the third decision turns with the time steps of the run, and at
ff_hot the turn once left the bracket of the pass before, so each bracket is widened by one grid step on
either side before the second pass. The transition is then known to about 0.007 LSB.

The latch runs join the fingers of every device of the extraction into one device each, which makes
them seven times faster (175 s against 1276 s for the whole bench at ss_hot). The .noise run joins only
the bias diode and the tail, which leaves the preamplifier as it was (test_joined_tail_leaves_the_preamplifier_as_it_was).
PSP does not treat a device of many fingers exactly as its fingers apart: joining the signal devices
keeps the gain but moved the preamplifier's bandwidth by 17% on the first layout's extraction. On the
drawn cell at ss_hot (``signoff sim signoff/sar10.toml noise --corner ss_hot``, and a scratch copy of
the bench without the join) the latch share was 0.0379 LSB (standard error 0.0027) joined and 0.0338 LSB
(0.0025) apart, and input_lsb 0.1119 against 0.1106 LSB.

The noise currents are Gaussian values drawn with the sign-off seed and held for 10 ps. ngspice's trrandom
sources would repeat as well, but they set a breakpoint at every step of the whole run, and 32 comparators
took 0.27 s a decision for 0.6 ns of evaluation alone. Each current reaches the circuit as the current of a
1 fF capacitor driven by its charge waveform and copied by an F source, so the charge is exact whatever the
time step. Each waveform ends on a flat point, because a B-source pwl carries its last segment on. Before
that was added, every noise current stayed at its last value after the last window. The latch decks use
Gear's method, because trapezoidal steps ring in that capacitor. With trapezoidal steps of up to 0.1 ns the
ringing doubled the latch share at ff_hot, while up to 50 ps or 25 ps, trapezoidal or Gear, the results
agreed within their standard errors.

Steps of 50 ps are needed only where noise is injected. In a scratch run with 100 ps throughout, the latch
share at ss_hot rose from 0.0345 to 0.0406 LSB (Run time of the noise benches). ngspice takes one maximum
step per run, and each breakpoint cuts the next step to a tenth, so the decision runs allow 500 ps and hold
the step under 50 ps inside the noise windows in another way. Three dummy capacitors carry a sine of 200 ps
period in three phases on an offset of 10 V, switched on in each window. Their truncation error keeps the
step between about 35 and 48 ps there, and the offset keeps that error nearly even, so that few steps are
rejected. Each burst starts 200 ps ahead of its window on a breakpoint, because a long step can jump over
its start and the steps just after a breakpoint are not yet held. The raw time points of every search and
decision run are read back, and a step over 50 ps that overlaps a window fails the run. The windows are the
latch noise windows (CLKC edge to latch_window_ns) in the noise bench and the CLKC edge to the 2.0 ns
deadline in the search. The noise point run keeps 50 ps throughout, so that latch_window_ns is read as
before.

At the bit cycle the previous decision moves the threshold by 0.02 to 0.04 LSB. The SR latch, which
holds the previous decision on the gates that QA and QB drive, is the likely cause; it was not isolated.
latch_lsb keeps this memory in. A second fit with the previous decision as a term splits it out
(latch_noise_lsb and latch_memory_lsb). Decisions whose COMPP and COMPN have not settled 2.0 ns after the CLKC edge are counted as latch_late
and taken with the value the SR latch holds; the decision-time bench holds the time itself.

The transient cross-check benches/trnoise.py (own_trnoise, a stretch row at ss_hot only) puts
drain-source noise on the preamplifier's input pair as well and fits the whole transition. Each of its
two sources carries vo^2/(2 integral of |Z|^2 df), with vo^2 the .noise output total and Z the .ac
transimpedance from its drain current to v(PP) - v(PN), so the two alone give the .noise total. The
voltage gain can't stand in for Z, because capacitive feedthrough from the inputs flattens it above the
pole: at ss_hot it gave a noise bandwidth of 3.5 GHz against 0.62 GHz for Z. Its decision run keeps the
step under 50 ps from 1 ns before each CLKC edge to the end of the latch noise window. In a single-pole
model of the preamplifier (0.67 ns at ss_hot) with the same charge sources and Gear steps, steps of
500 ps leave the output noise 7% low in mean square, and 1 ns of fine steps (1.5 time constants) reduces
that to under 0.5% at the edge.

Decision bench
--------------

The decision bench clocks two comparators on one CLKC at the 7.5 ns bit cycle. Xup sees -0.8 V through
the first cycle and +0.5 LSB from the DAC control edge 3 ns after the first CLKC rise, so COMPP must rise
after the second CLKC edge. Xdown sees the mirror, and COMPN must rise. The figure is the time from that
edge to the rising output at VDD/2, the slower of the two. A comparator that decides the full-scale input
wrongly, or the half LSB wrongly or not before CLKC falls, reads 1000 ns.

The deck benches/comparator_decision.sp is run by benches/comparator_decision.py as a command bench. The
command joins the identical fingers of the extraction with m, 380 devices into 51, and includes the
corner's header and the joined netlist under the deck's title line. The kit hands m to PSP as its
multiplier, so the join is exact. Fingers whose drain and source areas differ stay apart. The run ends at
11.5 ns, just after the last reading 2.9 ns after the second CLKC edge, with steps of at most 10 ps.

We chose the step in scratch copies of the deck at ss_cold, on the extraction that signoff made for the
old form's run below.
The joined netlist gave the same crossings as the fingered one to 0.01 ps (16 ns at 2 ps steps). With
the joined netlist, steps of up to 10 ps moved the time by 0.55 ps and steps of up to 20 ps by 3.2 ps,
against 2 ps.

The old form is the deck on every finger, run to 16 ns with steps of at most 2 ps. Both forms were run
on 2026-12-20 with ``taskset -c 0,1 signoff sim signoff/sar10.toml decision``: the old one on an export
of commit 62e0ffe with this branch's build tree, the new one on commit e113d6e. The tolerance is a tenth
of the margin to 2.0 ns or 2% of the figure, the larger.

.. list-table::
   :header-rows: 1

   * - corner
     - old form (ns)
     - new form (ns)
     - tolerance (ns)
   * - tt
     - 0.91388
     - 0.91314
     - 0.109
   * - ss_hot
     - 1.0747
     - 1.0742
     - 0.093
   * - ss_cold
     - 1.8150
     - 1.81445
     - 0.036
   * - ff_hot
     - 0.59516
     - 0.59484
     - 0.140
   * - ff_cold
     - 0.84710
     - 0.84614
     - 0.115

The worst corner is ss_cold, where the time moved by 0.0006 ns.

Preamplifier settling bench
---------------------------

The settling bench steps the input of Xdown from +255.5 LSB, held for a whole bit cycle, to -0.5 LSB at
the DAC control edge of the second cycle, and Xup sees the mirror. The latch is clocked throughout, so its
kickback is in both readings. v(PP) - v(PN) is read at the third CLKC edge, 4.5 ns after the step, and at
the fourth edge as the settled value. The difference is referred to the input by the .ac gain at the
final input, and the worse sign is the figure.

benches/comparator_preamp.py runs the deck benches/comparator_preamp.sp on the joined extraction, as the
decision bench does. The run ends at 24 ns with steps of at most 10 ps. The old form read the settled
value at the seventh edge, 30 ns after the third, and ran to 46.5 ns with steps of at most 5 ps.

In scratch copies of the deck at ss_cold the joined netlist gave the same readings as the fingered one
within 1 nV. The fourth, fifth and sixth edges read 1.3 uV, 0.04 uV and 0.002 uV from the seventh, and
1.3 uV at PP and PN is 8e-5 LSB at the input. With the reading at the fourth edge, steps of up to 10 ps
moved the error by 5e-6 LSB and steps of up to 20 ps by 1e-4 LSB, against 5 ps.

Both forms were run on 2026-12-20 with ``taskset -c 0,1 signoff sim signoff/sar10.toml preamp``, the old
one on an export of commit 62e0ffe with this branch's build tree and the new one on commit e113d6e. The
tolerance is a tenth of the margin to 0.25 LSB or 2% of the figure, the larger.

.. list-table::
   :header-rows: 1

   * - corner
     - old form (LSB)
     - new form (LSB)
     - tolerance (LSB)
   * - tt
     - 0.13418
     - 0.13411
     - 0.0116
   * - ss_hot
     - 0.09503
     - 0.09498
     - 0.0155
   * - ss_cold
     - 0.203291
     - 0.203211
     - 0.0047
   * - ff_hot
     - 0.07899
     - 0.07880
     - 0.0171
   * - ff_cold
     - 0.11205
     - 0.11207
     - 0.0138

The worst corner is ss_cold, where the error moved by 0.00008 LSB.

Offset bench
------------

The offset bench sweeps the differential input of one comparator with CLKC low, so the latch is in reset
and draws no current from PP and PN, and reads the input at which v(PP) = v(PN). It runs 40 mismatch
samples at tt. The mismatch draws follow the devices, so the bench stays a deck and its fingers stay
apart.

The sweep runs in two passes in one run. A coarse sweep in 2 mV steps finds the crossing, and a fine sweep
in 0.05 mV steps over 2.5 mV either side of it reads the figure. meas interpolates linearly between points
in both. The true crossing lies within one coarse step of the coarse one, so the fine sweep always holds
it. The old form swept -50 mV to 50 mV in 0.05 mV steps in one pass (2001 points).

ngspice's meas never finds a crossing in the first step of a sweep, so the old sweep accepted crossings
from -49.95 mV to 50 mV. The coarse sweep starts at -52 mV to accept -50 mV to 50 mV. A sample outside that
span has no coarse crossing, and its failed measure voids the run as before.

Both forms were run on 2026-12-20, the old one with ``taskset -c 0,1 signoff sim signoff/sar10.toml
offset --corner tt`` on commit 62e0ffe and the new one with the same command without ``--corner`` on commit
e113d6e. The sigma of the 40 samples is 1.353029 mV in
both, against a tolerance of 0.027 mV, and no sample's offset moved by more than 1e-6 mV, the precision
that ngspice prints.

======  ============  ============
sample  old (mV)      new (mV)
======  ============  ============
     1     0.9939097     0.9939097
     2     -3.452012     -3.452012
     3     0.1483696     0.1483695
     4    -0.4929506    -0.4929507
     5    -0.8621931    -0.8621933
     6     -1.075729     -1.075729
     7      2.464815      2.464816
     8    -0.9370889    -0.9370889
     9    0.05468884    0.05468889
    10    -0.1014225    -0.1014225
    11     0.9654272     0.9654272
    12     -1.600007     -1.600007
    13    -0.5857488    -0.5857487
    14      1.124241      1.124241
    15   -0.02431826    -0.0243184
    16      2.072592      2.072592
    17     -2.024955     -2.024955
    18     -1.575591     -1.575591
    19     0.4082253     0.4082256
    20      1.777983      1.777983
    21     -2.143655     -2.143655
    22     -1.710345     -1.710346
    23       0.86515     0.8651501
    24    -0.6564123    -0.6564122
    25      1.213392      1.213391
    26       1.44138       1.44138
    27     0.5178929     0.5178932
    28    -0.6609504    -0.6609506
    29     0.8572057     0.8572057
    30     -1.926848     -1.926848
    31    -0.9052125    -0.9052125
    32     0.1830309     0.1830309
    33     0.8206136     0.8206135
    34      1.942831      1.942832
    35    -0.5189787    -0.5189789
    36     -2.172333     -2.172333
    37     0.3575469     0.3575467
    38        1.2957        1.2957
    39    -0.8461404    -0.8461405
    40     0.5362015     0.5362016
======  ============  ============

Bench cost
----------

The prices of the decision, preamp and offset benches, old and new forms, are in the table of bench costs
(CI time, Bench costs). In a scratch run of one offset sample, 1.3 s of its 2.5 s went to reading the 380
devices with their mismatch draws and 0.2 s to the first operating point, so the two sweeps are no longer
what the bench costs.

Results
-------

The figures below are from the sign-off inside ``.ci/run`` on a clean clone of commit bf20153, on the
extracted cell, on 2026-12-20. The power column is from ``make power`` on commit a5dbfb4, whose comparator
is the same.

.. list-table::
   :header-rows: 1

   * - corner
     - gain
     - preamp_lsb
     - latch_lsb
     - input_lsb
     - hand_ratio
     - decision (ns)
     - settling (LSB)
     - power (uW)
   * - tt
     - 10.26
     - 0.079
     - 0.029
     - 0.085
     - 1.16
     - 0.913
     - 0.134
     - 229
   * - ss_hot
     - 8.23
     - 0.105
     - 0.035
     - 0.111
     - 1.17
     - 1.074
     - 0.095
     - 208
   * - ss_cold
     - 10.84
     - 0.067
     - 0.021
     - 0.070
     - 1.16
     - 1.814
     - 0.203
     - 170
   * - ff_hot
     - 9.24
     - 0.100
     - 0.036
     - 0.106
     - 1.16
     - 0.595
     - 0.079
     - 308
   * - ff_cold
     - 12.25
     - 0.063
     - 0.028
     - 0.068
     - 1.15
     - 0.846
     - 0.112
     - 259

comparator_noise is met at every corner with 0.111 LSB at most, against 0.3 LSB. The latch share is
0.021 to 0.036 LSB from 256 decisions, with a standard error of 0.0026 to 0.0042 LSB, and the previous
decision moves the threshold by 0.008 to 0.018 LSB of it. At ss_cold 41 of the 272 decisions near the
transition, the warm-up included, had not settled 2.0 ns after the edge (latch_late). Decisions of
0.5 LSB and more settle within the time above when the input has settled 4.5 ns before the CLKC edge, as
in the decision bench. Right after a large input of the other sign, half an LSB that reaches its final
value later still reads as the previous decision 2.0 ns after the edge at tt, ss_hot and ss_cold (SAR10
core, Conversion cycle).
The power is the average supply current at the bit cycle with 10 uA into IBIAS, times VDD, from
``make power`` on the extraction (benches/probes/comparator_power.sp, not part of the sign-off).

The hand ratio of 1.15 to 1.17 is the .noise mean square over the single-pole figure with the loads'
noise, from the same runs. With the plan's (1 + 1/A) in place of (1 + L) the hand figure would be about
half as large, because L is 0.96 to 1.16 here against 1/A of 0.08 to 0.12. The fault noise_single_ended,
which integrates v(PP) alone, reads 0.357 to 0.376 in the same sign-off and is caught.

The preamplifier's offset from 40 mismatch samples at tt (own_offset, a stretch row) has a sigma of
1.353 mV, against 1.5625 mV. The transient-noise score own_trnoise at ss_hot is 0.104 LSB, against
0.111 LSB from the noise bench at the same corner.

The target's time constant of 0.4 ns is missed, as the sizing says, and own_preamp_settling is met with
the figures above. The first transition search read one decision from the operating point, and on the
drawn cell the threshold of the following cycles lay more than 0.1 LSB away from it at tt; the search now
reads the third cycle.

Run time of the noise benches
-----------------------------

The three noise benches took about 31 core-minutes of CI on this machine, and now take 8.4. We made the
changes below and compared them at ss_hot, the corner nearest the limit of all three rows:

- The latch share of the noise bench comes from 256 decisions in place of 1024.
- Every search and decision run takes steps of up to 500 ps, and under 50 ps only inside the paced
  windows (Noise bench).
- The transition search runs two passes from 0.5 LSB either side of zero in place of three from 4 LSB.
- Each noise current ends with its last window (Noise bench).

trnoise keeps its 1024 decisions, and noise_hand runs the same preamplifier deck as before.

With 256 decisions the latch share at ss_hot has a standard error of 0.0042 LSB, twice that of 1024
decisions. It enters input_lsb as a root sum of squares, so its error in input_lsb is smaller by
latch_lsb/input_lsb (0.31), which gives 0.0013 LSB against a margin of 0.19 LSB. The fit keeps its guards:
at least 256 decisions, two offsets with both decisions and a standard error of sigma under 20% of it.
The largest relative error at any corner was 13% (ss_cold).

The old and new forms at ss_hot are compared below. The old figures are from ``signoff sim
signoff/sar10.toml noise --corner ss_hot`` (and noise_hand, trnoise) on the files of commit 62e0ffe, the
new ones from the same commands at commit a8bad1c, all on 2026-12-20. The allowed difference is a tenth
of the row's margin or 2% of the figure, whichever is larger.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - old
     - new
     - difference
     - allowed
   * - comparator_noise
     - noise.input_lsb
     - 0.11079
     - 0.11083
     - +0.00004
     - 0.019
   * - (latch share)
     - noise.latch_lsb
     - 0.0345 (0.0021)
     - 0.0347 (0.0042)
     - +0.0001
     - (no row)
   * - own_noise_hand
     - noise_hand.hand_ratio
     - 1.1687
     - 1.1687
     - 0
     - 0.023
   * - own_trnoise
     - trnoise.sigma_lsb
     - 0.1038 (0.0084)
     - 0.1039 (0.0084)
     - +0.0001
     - 0.020

Standard errors are in parentheses. Scratch runs of the bench's functions at ss_hot, with the old
transition, noise point and noise draws, separate the steps from the count. With all 1024 decisions and
the paced steps the latch share was 0.0342 LSB (0.0021), against 0.0345 with 50 ps throughout, and with
100 ps throughout it was 0.0406. The new steps in trnoise, with the old transition, gave 0.1031 LSB.

The new noise bench at every corner, from the timed runs of commit a8bad1c below:

.. list-table::
   :header-rows: 1

   * - corner
     - latch_lsb
     - standard error
     - input_lsb
     - latch_late
   * - tt
     - 0.0293
     - 0.0036
     - 0.0846
     - 0
   * - ss_hot
     - 0.0347
     - 0.0042
     - 0.1108
     - 0
   * - ss_cold
     - 0.0210
     - 0.0026
     - 0.0701
     - 41
   * - ff_hot
     - 0.0355
     - 0.0042
     - 0.1063
     - 0
   * - ff_cold
     - 0.0277
     - 0.0034
     - 0.0685
     - 0

The prices of the three benches are in the table of bench costs (CI time, Bench costs).

On a search deck at ss_hot the paced steps took 944 Newton iterations against 1592 at 50 ps throughout,
and 5.6 s of analysis against 7.1 s. In trnoise the fine steps also cover 1 ns before each CLKC edge, so
its decision run gained less, and trnoise now takes the largest share of the three.

The fault noise_single_ended, run as a patched noise_hand command at ss_hot, gave hand_ratio 0.376
against the row's 0.7, and the sign-off's fault check of the CI runs in CI time caught it.


gm/ID study
-----------

``ciel-bridge study`` plots gm/ID against current density and ft against gm/ID for both devices at tt and
ss_cold, at 0.6 V of drain-source voltage and no body bias, from the tables. The plots in doc/figures
were made by that command on the tables of this commit's ``ciel-bridge characterise``.

.. image:: figures/nmos_gm_id_density.svg
.. image:: figures/nmos_ft_gm_id.svg
.. image:: figures/pmos_gm_id_density.svg
.. image:: figures/pmos_ft_gm_id.svg

The threshold falls as the length grows from 0.13 um to 0.75 um (reverse short-channel effect), so the
longer pair needs less gate drive for the same current density, which is what leaves the tail its
headroom at ss_cold.
