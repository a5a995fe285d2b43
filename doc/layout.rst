Layout generators
=================

Every cell is drawn by a generator of its own name in src/ciel_bridge/layout. The array (``cdac``) is drawn
with gdstk. The MOS cells (``comparator``, ``bootstrap`` and ``drivers``) are drawn in KLayout with the
kit's SG13_dev PCells, because only KLayout runs the kit's PCell code. ``ciel-bridge draw`` runs all four
from design/sar10.toml into build/gds.

What the generators share is written once in the subpackage.

.. list-table::
   :header-rows: 1

   * - module
     - contents
   * - rules
     - the GDS layer map, the kit's rules by name (M1.d, TM1.b, ...) in nm, and the figures named after them
   * - geometry
     - snapping to the 5 nm grid, span widening, box distance, cut rows and contact rows
   * - mos
     - the device as the SG13_dev PCell draws it (finger pitch, source and drain columns, gates) and the
       row figures common to the MOS cells (rail gap, gate bar, poly bar, ties)
   * - router
     - the clash index of each layer, the free-place searches, the first-fit channel tracks and
       ``CrowdedError``
   * - klayout
     - the KLayout drawing: PCell instances and their check, gate bars and contacts, ties, pins and labels,
       and the GDS writer
   * - run
     - the script that ``klayout -zz -r`` runs; it imports the cell's generator and calls it

Only klayout and the three MOS generators import KLayout's ``pya``, so the tool, the sizing and the array
generator import without it. Sizing reads nothing of a generator: the array's MIM space and gaps come from
the rules table through bridge.py.

Rules
-----

Each rule value in the table carries the kit's rule name, and a test holds every one of them against the
kit's DRC deck (``sg13g2_tech_default.json``), so a value copied wrongly fails before DRC does. Figures
that are choices rather than rules (track pitch, landing pads, spine widths) stay in the cell's generator.
The gdstk array generator reads the same table in um.

MOS cells
---------

A generator builds its devices as ``Fingers`` of the PCell's geometry and checks each PCell instance
against it: a PCell that draws its columns, gates or active elsewhere ends the run with an error. Routing
searches for a free place in the clash index of each layer, which keeps every box of one net at the
layer's space from the boxes of other nets, with the wide-line space beside lines wider than the rule's
width. A wire that finds no room raises ``CrowdedError`` naming its net and the shape in the way, and the
comparator and bootstrap generators try again with that wire placed first.

Each KLayout run gets a temporary folder of its own (``TMPDIR``). The kit's PCell library writes its
preprocessed modules under fixed names in the temporary folder and deletes them once loaded, so KLayout
runs that start together can delete each other's files. With a shared folder, 16 draws of the bootstrap
cell on 8 threads pinned to one core failed 6 times (2026-12-20, ``taskset -c 0``), and the first CI run of
the subpackage lost a drivers draw to it. With a folder for each run, the same 16 draws all passed.

A generator writes no GDS unless every port is labelled exactly once and the layout has a single top
cell. ``ciel-bridge draw`` deletes the old GDS of a cell before drawing it, so a failed run never leaves a
stale file behind.

Moving to the subpackage
------------------------

The three MOS generators were scripts in layout/ until commit f864858, each with its own copy of the
layer map, the rules, the device and row classes and the router. After the move, each cell of the
committed design was compared with the layout drawn at f864858 by XOR of every layer of the flattened
top cell, labels included.

.. list-table:: XOR against the layouts drawn at f864858 (2026-12-20)
   :header-rows: 1

   * - cell
     - designs compared
     - result
   * - cdac
     - committed
     - identical on every layer
   * - comparator
     - committed, and the smallest, odd and large designs of its layout tests
     - identical on every layer, labels included
   * - bootstrap
     - committed, the large design of its layout tests, and three more (Cb of 6 um, devices halved, narrow
       fingers)
     - identical on every layer, labels included
   * - drivers
     - committed (bus centres 4.625 and 197.735 um), and the smallest and large (two tiers) designs of its
       layout tests
     - identical on every layer, labels included

The netlists that ``ciel-bridge draw`` writes are byte for byte the same, so the extraction and every
figure of the sign-off are unchanged by the move. Three things behave differently. A finger width that
is not a whole number of nm now ends the run in every MOS generator, where the comparator and the drivers
rounded it before. The drivers' search for a free place raises ``CrowdedError`` where it raised a plain
layout error. Every label is placed at its pin's centre rounded down to the grid, which moved no label of
the designs above.
