# ciel-bridge

ciel-bridge sizes and draws bridge-DAC SAR converters on IHP SG13G2 at 1.2 V, with sg13_lv MOS devices and cap_cmim capacitors. Its first design is the core of a 10-bit differential SAR converter: a 5+5 bridge capacitor DAC on each side with an attenuation capacitor Ca, a static preamplifier with a dynamic comparator, and bootstrapped sampling switches.

The first cell is `cdac`, the differential bridge array. Each side has an MSB array of 31 units on node A, an LSB array of 31 units and a termination unit on node B, and Ca between the two nodes, all drawn from one 10 x 10 um MIM unit. The four top-plate nets each take one quadrant of an 8 x 16 grid, joined on TopMetal1, with grounded TopMetal1 shield lines in the middle row and column gaps and a ring of dummy units around the array. The N side is the P side turned by 180 degrees. doc/cdac.rst describes the cell and gives its figures.

## Set-up

    make
    make test

`make` creates a virtual environment in `.venv`, installs the package and draws every layout and netlist into `build/`. `make test` runs the unit tests and then the sign-off, whole. `make probes` repeats the short ngspice runs behind the second review's cases (doc/design_review.rst).

## Sign-off

The project needs the `signoff` command, with ngspice, Magic, Netgen and KLayout, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/sar10.toml` checks DRC, LVS and extraction of every cell and runs the benches on the extracted netlists at five corners. Only a last line of `SIGNOFF PASS` is signed off. What is not met yet is listed, with its reason, in `signoff/pending`.

## Commands

| command | does |
|---|---|
| `ciel-bridge draw` | reads design/sar10.toml, writes build/gds/cdac.gds and build/netlist/cdac.spice |

## Layout of the repository

| path | contents |
|---|---|
| src/ciel_bridge | the tool |
| design/sar10.toml | the sized design |
| benches | ngspice decks |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest tests, tests/cases (own inputs), tests/fixtures (files from elsewhere), tests/faults (planted bugs) |
| doc | design notes and the design review table |
