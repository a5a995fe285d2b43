CI time
=======

CI runs ``.ci/run`` on machines that may have only two cores, and it must end within 60 minutes there.
The budget is counted in wall minutes on 2 cores:

.. list-table::
   :header-rows: 1

   * - part
     - wall minutes on 2 cores
   * - ``make`` (environment, kit tables, sizing, drawing)
     - 8
   * - pytest, on two workers
     - 6
   * - drc, lvs and pex of every cell and the core
     - 6
   * - every bench and fault of the sign-off, 70 core-minutes
     - 35
   * - margin
     - 5

Of the 70 core-minutes the core's benches will take about 40 and the faults about 8, so the benches of
the cells get about 22. At commit 62e0ffe they took about 100 core-minutes by the count below, and at the
plan's review of that commit the whole run took 75 minutes on 2 cores.

Stage times
-----------

``make test`` writes a time stamp into build/stamps as the kit step, pytest and the sign-off start, and
``.ci/run`` prints the wall time of each stage at its end. A stage whose stamp is missing is reported by
name, never as zero.

The run below is ``.ci/run`` on a clean clone of commit bf20153 under ``taskset -c 0,1`` with an empty
HOME, on 2026-12-20, while the other cores ran only one short test file. It passed and ended SIGNOFF OPEN, with the pending
rows of signoff/pending open and lock, drc, lvs, pex and faults passing.

.. list-table::
   :header-rows: 1

   * - stage
     - wall s
     - budget, minutes
   * - install (apt packages, environment)
     - 35
     - 8 with make
   * - make (kit tables, sizing, drawing)
     - 237
     -
   * - pytest (566 tests, one listed miss)
     - 136
     - 6
   * - sign-off
     - 735
     - 6 for drc, lvs and pex, 35 for the benches and faults
   * - all
     - 1143
     - 60

The sign-off's own lines give drc 79 s, lvs 66 s and pex 66 s, the benches (spec) 634 s and the faults
100 s. The benches' 634 s on two cores are about 21 core-minutes, near the 22.5 of the table below. An earlier
run of the same kind on commit 44b4dcf took 1124 s.

Bench costs
-----------

Each bench was priced alone with ``signoff sim signoff/sar10.toml BENCH`` on the extracted cells, over
every corner or sample the bench runs, under ``/usr/bin/time``. The figure is the CPU time (user and
system) of the whole process with every ngspice run under it, so it does not depend on how many runs go
at once. It includes the sign-off's own set-up of the bench, about 2 s a run, which is nearly all of
fixed_point. Both forms were priced on 2026-12-20 on this 8-core machine with no other work running: the
present forms at commit 44b4dcf held to two cores with taskset, the old forms at commit 62e0ffe on the
other six at the same time.

.. list-table::
   :header-rows: 1

   * - bench
     - cell
     - runs
     - CPU s a run, 62e0ffe
     - core-minutes, 62e0ffe
     - CPU s a run, now
     - core-minutes, now
   * - cdac_alpha
     - cdac
     - 5 corners
     - 2.7
     - 0.22
     - 2.1
     - 0.17
   * - fixed_point
     - cdac
     - 5 corners
     - 2.0
     - 0.16
     - 1.8
     - 0.15
   * - decision
     - comparator
     - 5 corners
     - 162
     - 13.50
     - 5.2
     - 0.43
   * - preamp
     - comparator
     - 5 corners
     - 217
     - 18.05
     - 7.0
     - 0.59
   * - offset
     - comparator
     - 40 samples at tt
     - 20.4
     - 13.63
     - 2.9
     - 1.94
   * - noise
     - comparator
     - 5 corners
     - 319
     - 26.57
     - 60.3
     - 5.02
   * - noise_hand
     - comparator
     - 5 corners
     - 4.9
     - 0.41
     - 4.8
     - 0.40
   * - trnoise
     - comparator
     - ss_hot
     - 317
     - 5.29
     - 254
     - 4.23
   * - stress
     - bootstrap
     - 5 corners
     - 121
     - 10.09
     - 40.4
     - 3.37
   * - tracking
     - bootstrap
     - 5 corners
     - 50.5
     - 4.21
     - 40.8
     - 3.40
   * - driver_settling
     - drivers
     - 5 corners
     - 63.5
     - 5.29
     - 31.8
     - 2.65
   * - leakage
     - bootstrap
     - ff_hot
     - 159
     - 2.65
     - 10.2
     - 0.17
   * - all
     -
     -
     -
     - 100.1
     -
     - 22.5

The benches were made cheaper without moving their figures, each old and new form run once at the
bench's worst corner. The two had to agree within a tenth of the row's margin or 2% of the figure,
whichever is larger, and every one did:

- decision and preamp run their decks as commands on the extraction with its identical fingers joined by
  m, which is exact, and stop after their last reading (Comparator, Decision bench and
  Preamplifier settling bench);
- offset sweeps in 2 mV steps and then in 0.05 mV steps around the crossing, its fingers apart because
  the mismatch draws follow them (Comparator, Offset bench);
- noise takes its latch share from 256 decisions in place of 1024, and noise and trnoise hold the step
  under 50 ps only inside the noise windows and search the transition in two passes (Comparator,
  Run time of the noise benches);
- stress leaves its step to truncation error control, tracking and driver_settling set their cases with
  alter and driver_settling runs 8 ns bit cycles, and leakage is a command on the joined bootstrap
  (Front end, Bench costs).

A new bench is priced the same way before it lands, and its row is added here.

pytest
------

``make test`` runs pytest on two workers that split the tests by file. The characterise tests rewrite
build/kit and so stay on one worker, and each layout fixture is drawn once. The test that sizes the whole
design again (test_committed_design_is_what_size_writes, marked ``sizing``) is left out of ``make test``,
because ``make`` has just sized the design and ``.ci/run`` compares that file with the committed one
byte for byte. ``make unit`` runs every test.
