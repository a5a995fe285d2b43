SAR10 core
==========

The core converts a differential input of 1.6 V peak to peak to 10 bits at 10 MS/s from a 1.2 V supply.
It contains the bridge DAC array (doc/cdac.rst), a bottom-plate driver for every bit, a bootstrapped
sampling switch and a node-B reset switch on each side, and a comparator made of a static preamplifier,
a StrongARM latch and an SR latch. The SAR logic is outside the core. Of these parts only the array is
built so far. The rules below are the ones the other parts are built to, and each has its row on the
pending list until its bench runs.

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
     - high to track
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

The code returns to midscale in two steps around the rising edge of SAMPLE:

1. The LSB bits D[4:0] return to midscale while SAMPLE is still low and both node-B resets are open.
   Node B then falls back along the path it rose on, and node A moves by at most 25 mV.
2. SAMPLE rises. The node-B resets close, and an unboosted transmission gate on each side brings node A
   close to the input.
3. The bootstrapped switch closes, and the MSB bits D[9:5] return to midscale.

Step 1 keeps the reset switches within their limits. If D[4:0] = 31 returned after the reset had closed,
the 31 LSB units falling by 0.8 V would push node B below VSS faster than the reset can hold it. In a
short run at ff_hot (``make probes``, build/probes/node_b_return) with a 10/0.13 um reset, node B of the P
side fell to -0.05 V with driver edges of 1 ns and to -0.27 V with edges of 0.2 ns, and the reset's Vgd
reached 1.37 V and 1.59 V. With the LSB code returned first, node B stayed at 0.197 V and Vgd at 1.12 V.

Step 2 keeps the sampling switch within its limits. An ideally boosted switch has Vgd = VDD + VIN - VA
when it closes, 1.72 V at ff with the input at 1.0 V and node A at VCM. In the same kind of run
(build/probes/boost_turn_on) the peak was 1.63 V without the transmission gate and 1.32 V with it. The
boost voltage must therefore stay below VDD at ff, which a bootstrap capacitor sharing its charge with the
switch gate gives.

Stress rule
-----------

Every device keeps |Vgs|, |Vgd| and |Vds| at or below 1.32 V at all times, transient peaks included, and
no junction is forward biased by more than 0.3 V. Gate-to-bulk voltage is judged only where no channel
forms. The stress bench runs at ff_hot and ff_cold, starts in hold with the boost capacitor charged, and
applies full-scale steps and steps 5% beyond full scale in both directions. It also returns the code
from D[4:0] = 31 and from D = 1023 and D = 0 through the whole sequence above (rows own_stress_voltage and
own_stress_junction). The tracking bench runs both sampling phases, the transmission gate and then the
boosted switch, within the 25 ns track phase (row own_tracking).

Comparator noise
----------------

The comparator_noise row judges the noise of the whole comparator, 0.3 LSB at most. Its figure
noise.input_lsb is the root sum of squares of the preamplifier's input-referred noise from .noise
(preamp_lsb) and the latch's share from a transient at the bit cycle (latch_lsb), both from one run of
benches/noise.py at the same corner. The .noise run alone leaves the latch out: with the budget's own
figures (0.22 LSB for the preamplifier, 0.27 LSB in all) the latch is 0.157 LSB, and a preamplifier at
0.29 LSB would pass a .noise-only row while the comparator sits at 0.33 LSB.

The bench finds its devices by their nets, so it reads an extraction with renumbered or split devices
too: the NMOS with its gate on INP, the PMOS loads on its drain, and the StrongARM PMOS with its gate on
PP or PN and its source on LTAIL.

The preamplifier runs with CLKC low, both inputs at vcm, a differential AC input of 1, 10 uA into IBIAS
and 10 fF on COMPP and COMPN. Its output noise on v(PP) - v(PN) is integrated from 1 kHz to 100 GHz and
divided by the gain A at 1 kHz.

The hand figure is 2kT gamma (1 + L)/(A CL). gamma is sid/(4kT gm) of the INP device, L is the drain
noise of the loads on its drain over its own, and CL = gm/(2 pi A f3dB) from the same .ac. A diode load
alone gives L = 1/A. The cross-coupled pair adds its own noise while it cancels part of the diodes'
conductance, so L is near 1 here, and the form with (1 + 1/A) misses .noise by a factor of about 2.
own_noise_hand holds the ratio of the two mean squares between 0.7 and 1.3. It runs as its own bench
(noise_hand, the same script with --preamp), so the fault noise_single_ended, which integrates v(PP)
alone, costs seconds.

The latch share comes from 64 comparators at eight input offsets, 0.03 to 0.32 LSB either side of the
noiseless transition, on one CLKC at the 7.5 ns bit cycle for 17 cycles. The first cycle is a warm-up, so
1024 decisions count. Each decision is read from COMPP and COMPN at the end of its cycle, where the SR
latch holds it. Each StrongARM input device carries a drain-source noise current whose one-sided density
is the device's sid where its current peaks after the CLKC edge, in a noiseless run at the transition.
The noise is on from the CLKC edge until a comparator 0.1 LSB from the transition has swung QA - QB by
VDD/2. The offset and sigma of the transition are fitted by maximum likelihood (probit), and sigma is
latch_lsb.

The noise currents are Gaussian values drawn with the sign-off seed and held for 10 ps. ngspice's
trrandom sources would repeat as well, but they set a breakpoint at every step of the whole run, and 32
comparators took 0.27 s a decision for 0.6 ns of evaluation alone. Each current reaches the circuit as
the current of a 1 fF capacitor driven by its charge waveform and copied by an F source, so the charge is
exact whatever the time step. The latch decks use Gear's method, because trapezoidal steps ring in that
capacitor. With trapezoidal steps of up to 0.1 ns the ringing doubled the latch share at ff_hot, while up
to 50 ps or 25 ps, trapezoidal or Gear, the results agreed within their standard errors.

At the bit cycle the previous decision moves the threshold by 0.02 to 0.04 LSB. The SR latch, which
holds the previous decision on the gates that QA and QB drive, is the likely cause; it was not isolated.
latch_lsb keeps this memory in. A second fit with the previous decision as a
term splits it out (latch_noise_lsb and latch_memory_lsb below). At ss_cold 36 of the 1088 decisions had
not settled COMPP and COMPN 2.0 ns after the CLKC edge (latch_late). They count with the value the SR
latch holds, and the decision-time bench must cover them.

The comparator layout is not drawn yet, so the row runs on the schematic. The sign-off run of this change
(``signoff run signoff/sar10.toml``) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - gain
     - preamp_lsb
     - latch_lsb
     - latch_noise_lsb
     - latch_memory_lsb
     - input_lsb
     - hand_ratio
   * - tt
     - 8.46
     - 0.125
     - 0.061
     - 0.043
     - 0.025
     - 0.139
     - 1.17
   * - ss_hot
     - 6.86
     - 0.167
     - 0.085
     - 0.067
     - 0.027
     - 0.187
     - 1.18
   * - ss_cold
     - 8.86
     - 0.105
     - 0.048
     - 0.032
     - 0.022
     - 0.116
     - 1.17
   * - ff_hot
     - 7.61
     - 0.160
     - 0.079
     - 0.053
     - 0.038
     - 0.179
     - 1.18
   * - ff_cold
     - 9.76
     - 0.100
     - 0.056
     - 0.027
     - 0.037
     - 0.114
     - 1.16

The transient cross-check benches/trnoise.py (own_trnoise, a stretch row at ss_hot only) puts
drain-source noise on the preamplifier's input pair as well and fits the whole transition. Each of its
two sources carries vo^2/(2 integral of |Z|^2 df), with vo^2 the .noise output total and Z the .ac
transimpedance from its drain current to v(PP) - v(PN), so the two alone give the .noise total. The
voltage gain can't stand in for Z, because capacitive feedthrough from the inputs flattens it above the
pole: at ss_hot it gave a noise bandwidth of 3.5 GHz against 0.62 GHz for Z. The same sign-off run gave
sigma_lsb = 0.168 (standard error 0.010), against 0.187 from noise.input_lsb.
