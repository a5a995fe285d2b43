Comparator
==========

The comparator is a static preamplifier followed by a StrongARM latch with a PMOS input pair and a NOR
SR latch. The preamplifier stays on, so .noise sees its input-referred noise, and the latch sees an input
that the preamplifier has already amplified by 8 or more. Every device is sg13_lv, drawn with the kit's
SG13_dev PCells. The schematic is the template design/cells/comparator.spice, which ``ciel-bridge draw``
fills from design/sar10.toml into build/netlist/comparator.spice, and the layout is drawn by the KLayout
script layout/comparator.py from the same file.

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
     - rail to rail, both low in reset; COMPP rises when INP is above INN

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

The preamplifier's output common mode is 0.41 V to 0.55 V at ss_cold and ss_hot, where an NMOS latch
pair would barely conduct. The StrongARM therefore has a PMOS input pair (XL1, XL2) on a clocked PMOS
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
gain of 8 at ss_hot and 50 mV of tail headroom at ss_cold. The tail headroom binds: without it the
search reaches 0.31 ns, with it the least is 0.49 ns, because a faster pair needs more gate drive and
lifts the tail's saturation voltage past the pair's source. The tool therefore says so in the design
file and takes the least current within 10% of the fastest candidate. The figure that the time constant
serves is the preamplifier's error at the next CLKC edge, which the own row own_preamp_settling holds to
0.25 LSB at every corner.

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
