Kit characterisation
====================

The sizing tool takes its device data from tables that ngspice makes from the IHP SG13G2 models, at
every corner of the sign-off limits. The MIM capacitor cap_cmim is reduced to an area term, a perimeter
term and a Pelgrom coefficient. The sg13_lv nmos and pmos become operating-point tables for 1 um of
width, looked up by bias and length. ``characterise`` in ``ciel_bridge.characterise`` makes the tables
and ``load`` reads them back. Every run uses the corner libraries of the kit under ``$PDK_ROOT``
(cornerMOSlv.lib and cornerCAP.lib), one thread per ngspice process and a fixed seed, and at most two
ngspice processes run at once.

MIM capacitors
--------------

At each corner we take the cap level and temperature of the corner and measure eight cap_cmim sizes in
one deck: squares of 4, 6, 10, 14 and 20 um and the rectangles 5 x 20, 10 x 14 and 4 x 25 um. Each
capacitor has its own AC source of 1 V at 1 MHz, and C = -Im(I)/(2 pi f). A least-squares fit to
C = a w l + p 2(w + l) gives the area term a in fF/um2 and the perimeter term p in fF/um, and we keep
the worst residual of the fit with them. The 55 mOhm series resistor of the model changes C by far less
than the printed precision at this frequency.

Mismatch is measured once, with cap_typ_mismatch at 27 C and seed 7. The deck holds 400 squares of each
of 16, 36, 100, 196 and 400 um2, each with its own source, so every instance draws its own mismatch. The
relative sigma at each area is fitted to sigma = A/sqrt(area), weighting each area by its sample count,
which makes A the mean of sigma times sqrt(area). With 2000 samples the standard error of A is 1.6% of A.

MOS tables
----------

Each table holds one device at one corner (the process and temperature of the corner) for a device of
w = 1 um and ng = 1. The eight lengths are separate devices on the same nodes in one deck, because only
operating-point values are read. One nested DC sweep runs for each source-bulk step, so a table takes
11 sweeps of 1540 points each.

.. list-table::
   :header-rows: 1

   * - axis
     - range
     - step
     - points
   * - gate-source voltage
     - 0 to 1.35 V
     - 25 mV
     - 55
   * - drain-source voltage
     - 0 to 1.35 V
     - 50 mV
     - 28
   * - source-bulk voltage
     - 0 to 1.0 V
     - 0.1 V
     - 11
   * - length
     - 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0 um
     -
     - 8

The quantities are the PSP operating-point values ids, gm, gmb, gds, cgg, cgsol, cgdol, cjd, cjs, sid,
vth and vdss, stored per um of width (vth and vdss as they are). PMOS tables are swept with source-gate, source-drain and
bulk-source voltages, so both devices are looked up with positive voltages and give positive current.
PSP already reports the pmos current and transconductance as positive numbers, and the reader refuses a
table whose current or gm is not positive at full drive.

``MosTable.value`` interpolates multilinearly on the grid. A point outside the grid, even by one step,
raises ``KitError``, as does an unknown quantity. ``gm_over_id`` divides the two interpolated values, and
``on_resistance_ohm(vgs, vsb, l_um, w_um)`` returns 1/(gds at zero drain-source voltage) for w_um of
width.

Note that the width scaling holds for devices drawn as 1 um fingers (ng equal to the width in um). The
threshold of sg13_lv falls as the finger gets wider, so a single wide finger carries more current per um
than the table. At ss_cold with 0.88 V of gate drive and 0.2 V of source-bulk bias, one 13 um finger has
93.8 Ohm where the table gives 135.9 Ohm for 13 um.

Cache
-----

Every table is keyed by a sha256 over the table format, the generated deck and the model files it reads:
the corner library, every file its section includes (for the MOS tables sg13g2_moslv_mod.lib and
sg13g2_moslv_parm.lib, for the capacitors capacitors_mod.lib or capacitors_mod_mismatch.lib) and, for the
MOS tables, psp103.osdi. The keys, the sha256 of each table file and the time each table was made are
kept in ``manifest.json`` in the build folder (``build/kit`` by default). A table whose key and file
digest match is not simulated again, so a second run with nothing changed starts no ngspice and prints
that the tables are current. A damaged table file is made again.

``load`` reads the manifest and opens the tables on first use without simulating anything. A missing
manifest, an old format, a missing table or a table file that does not match its digest raises
``KitError``, which asks for ``ciel-bridge characterise``.

Bad input raises ``KitError`` before any ngspice run: a limits file with a missing or non-numeric corner
field, a kit other than ihp-sg13g2, a process or cap level without its section in the corner library,
and a model file missing under ``$PDK_ROOT``. A sweep file that ngspice did not write, a line the reader
can't parse, a value that is not a number and a sweep with fewer points than the deck asked for fail the
same way. ngspice errors raise ``SpiceError``.

Results
-------

The tables below were made on 2026-12-19 by ``characterise`` on the sign-off limits, called from Python
with two workers. The first run took 31 s (each MOS table 5 to 7.5 s, the mismatch deck 2 s, each MIM
deck under 0.1 s) and a second run took under 1 s with no ngspice run. The test session then found the
tables current. The key column gives the first 12 digits of each table's key.

.. list-table:: MIM terms (test_mim_terms_follow_the_model_card)
   :header-rows: 1

   * - corner
     - cap level
     - temperature
     - area term
     - perimeter term
     - worst residual
     - key
   * - tt
     - typ
     - 27 C
     - 1.50000 fF/um2
     - 0.04000 fF/um
     - 5e-7 fF
     - 37a50ebfb434
   * - ss_hot
     - wcs
     - 125 C
     - 1.65061 fF/um2
     - 0.04001 fF/um
     - 6e-7 fF
     - d8afb72e35e5
   * - ss_cold
     - wcs
     - -40 C
     - 1.64962 fF/um2
     - 0.03999 fF/um
     - 4e-7 fF
     - 30f88759b672
   * - ff_hot
     - bcs
     - 125 C
     - 1.35050 fF/um2
     - 0.04001 fF/um
     - 6e-7 fF
     - ab0f9f118151
   * - ff_cold
     - bcs
     - -40 C
     - 1.34969 fF/um2
     - 0.03999 fF/um
     - 4e-7 fF
     - 45f6dff3dcc2

The model card gives cap_carea of 1.5, 1.65 and 1.35 fF/um2 for typ, wcs and bcs and CJSW of 0.04 fF/um,
both scaled by 1 + TC1 (T - TNOM) + TC2 (T - TNOM)^2 with TC1 = 3.6e-6, TC2 = 2e-9 and TNOM = 27 C. The test holds the area term
to 0.3% and the perimeter term to 5% of these values, so a factor of 2 or a swapped cap level fails.

.. list-table:: MIM mismatch, seed 7 (test_pelgrom_coefficient_is_the_kit_formula, key 0d2a31ee7ec5)
   :header-rows: 1

   * - area
     - samples
     - sigma(C)/C
     - 1%/sqrt(area)
   * - 16 um2
     - 400
     - 0.267%
     - 0.250%
   * - 36 um2
     - 400
     - 0.171%
     - 0.167%
   * - 100 um2
     - 400
     - 0.098%
     - 0.100%
   * - 196 um2
     - 400
     - 0.068%
     - 0.071%
   * - 400 um2
     - 400
     - 0.049%
     - 0.050%

The fitted Pelgrom coefficient is 1.003% um with a standard error of 0.016% um. The kit's formula gives
1% um. The test allows three standard errors on A (4.7%) and on each area's sigma.

The direct points below are single operating points of the device in its own deck, at the same corner,
with the on-resistance taken as Vds/Ids at Vds = 10 mV. The devices are drawn as 1 um fingers. The
figures were printed by a script that calls the tests' own deck helper on the same tables, and the tests
named assert the tolerances given below.

.. list-table:: MOS tables against direct points
   :header-rows: 1

   * - case
     - table
     - direct
     - test
   * - nmos Ron at ss_cold, vgs 0.88 V, vsb 0.2 V, 13 x 1 um, l 0.13 um
     - 135.86 Ohm
     - 139.45 Ohm (-2.6%)
     - test_nmos_on_resistance_matches_a_direct_point_at_ss_cold, key ab27e80eb1c4
   * - the same device, 1/gds at Vds = 0
     - 135.86 Ohm
     - 135.89 Ohm
     - the same test
   * - pmos Ron at ss_cold, vsg 0.88 V, vbs 0.2 V, 13 x 1 um, l 0.13 um
     - 325.03 Ohm
     - 331.75 Ohm (-2.0%)
     - test_pmos_on_resistance_matches_a_direct_point_at_ss_cold, key 3cbeb02e6f44
   * - nmos ids per um at tt, vgs 0.5625 V, vds 0.6125 V, vsb 0.15 V, 4 x 1 um, l 0.5 um
     - 20.82 uA
     - 20.75 uA
     - test_values_between_grid_points_match_a_direct_point, key 3f49fd33d5ac
   * - gm/ID at the same point
     - 7.193 1/V
     - 7.216 1/V
     - the same test
   * - nmos Ron at ss_cold as in the first row, one 13 um finger
     - 135.86 Ohm
     - 93.81 Ohm
     - test_one_wide_finger_conducts_more_than_the_table

The table agrees with 1/gds from the direct point to 0.02%, so the 2 to 3% against Vds/Ids comes from
the curvature of the triode characteristic between 0 and 10 mV. The tests hold the on-resistance to 5%
of Vds/Ids and to 0.5% of 1/gds, the current to 1% and gm/ID to 2%. Swapping the gate and drain
voltages changes gm/ID at this point by 14%, and leaving out the width scaling changes Ron 13 times, so
both faults fail.
