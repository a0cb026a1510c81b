# SADL

SADL is a Python library of layout primitives for the IHP SG13G2 open PDK. It places the kit's
SG13_dev PCells with klayout.db and draws the contacts, wires and pins between them. The blocks
built with it are signed off with the same flow. The first block is dac8, an 8-bit segmented
current-steering DAC (31 unary cells of 8 LSB and binary cells of 4, 2 and 1 LSB, 10 uA per LSB,
200 MS/s, 1.2 V supply, signed off at 1.08 V).

So far dac8 has its unit current source (dac8_unit), the switch pair of one LSB (dac8_switch),
sized together by sadl.sizing from designs/dac8/targets.toml, the source array of 255 units
(dac8_array) with its dummy ring and guard ring, the two rppd load resistors (dac8_load), the
switch cells of 1, 2, 4 and 8 LSB with their latch and driver (dac8_switch1 to dac8_switch8),
and the bias cell that makes VBIAS and VCAS from IREF (dac8_bias), decoupled by MiM capacitors.
doc/design.md
describes them, doc/design_review.rst holds the review table, and signoff/pending lists what is
still open.

The library's matching primitives (sadl.patterns and sadl.primitives: matched mirror,
interdigitated and common-centroid pairs, guard ring, unit-cell array, rppd array and cap_cmim
array) each have
a demo cell in designs/sadl, signed off on its own in signoff/sadl.toml. doc/primitives.md
describes them.

## Commands

| command | what it does |
| --- | --- |
| `make` | builds every layout and netlist and runs `signoff run signoff/dac8.toml`, then `signoff run signoff/sadl.toml` |
| `make test` | `make lvs-klayout`, `make check-geometry`, `make check-contacts` and `make check-ties`, then the unit tests (pytest) |
| `make lvs-klayout` | the kit's KLayout LVS deck on the layout and LVS netlist of each cell |
| `make check-geometry` | sadl.check on every array (dac8_array, sadl_array): weights, centroids, dummy ring, guard ring |
| `make check-contacts` | sadl.check on every contact of every built cell: squares exactly Cnt_a, bars CntB_a wide and at least CntB_a1 long |
| `make check-ties` | sadl.check on every built cell: each part of N+Activ outside NWell within LU_b (20 um) of a substrate tie |
| `make gradient` | the gradient study of dac8_array, read back from its GDS |
| `make schematics` | rewrites the generated schematics: the demo cells', dac8_array.sch, the four switch cells' and dac8_bias.sch |
| `make window` | the data window of the switch cells at the three corners, written to designs/dac8/bench/window.json (about 17 minutes a corner, one core each) |
| `make pictures` | redraws doc/images from the GDS of the demo cells, dac8_array, dac8_load, the switch cells and dac8_bias |
| `make stack` | the unit cell bench on the schematic netlists at tt, ss_hot and ff_cold |
| `make fit` | rewrites designs/dac8/fit.json, the first-order MOS parameters (about 10 s) |
| `make sizing` | rewrites designs/dac8/sizing.json and the sizes in the schematics (5 min 41 s on 6 workers on 2026-12-20) |
| `make clean` | removes build/ |

Both `make` and `make test` set up everything themselves on a fresh machine. The first target
creates a virtual environment in build/venv with the pinned packages of requirements.txt.
`.ci/run` installs the Debian packages it uses, checks for the tools below and runs `make test`
and then `make`.

## Netlists

designs/dac8/xschem/netlist.sh writes two netlists of each schematic. Both hold the kit's ptap1
(R1) between VSS and the net sub of the device bodies, as the layout draws it.

| netlist | written by | ptap1 line | used by |
| --- | --- | --- | --- |
| build/netlist/CELL.spice | `netlist.sh CELL build/netlist` | `XR1 VSS sub ptap1 R=262.8 w=0.78e-6 l=0.78e-6` | `make stack`, benches, tests |
| build/netlist-lvs/CELL.spice | `netlist.sh --lvs CELL build/netlist-lvs` | `RR1 VSS sub ptap1 A=6.084e-13 P=3.12e-06` | `signoff`'s LVS, `make lvs-klayout` |

The simulation netlist calls the kit's ptap1 subcircuit, a resistor defined in resistors_mod.lib,
so a deck that includes it loads cornerRES.lib as well as cornerMOSlv.lib, and one with MiM
capacitors cornerCAP.lib too. The LVS netlist is
written in xschem's LVS mode, which gives M devices. The kit's deck reads the X lines of the
simulation netlist as subcircuit calls and fails it.

`make lvs-klayout` runs sadl/klayout_lvs.py on each cell, with the deck's outputs in
build/lvs-klayout/CELL/. A cell passes when the deck's log or its .lvsdb report says that the
netlists match and neither says that they do not. A missing input, report or log, a report
that KLayout cannot read, an exit other than 0 and a run over 600 s all fail.

## Sizing

designs/dac8/fit.json and designs/dac8/sizing.json are generated and committed with their
generators (sadl/sizing/fit.py and sadl/sizing/cell.py). The switch cells' device sizes in
sizing.json follow from [switch] of targets.toml and the 1 LSB pair (sadl/sizing/switch.py),
and tests/test_switch_cells.py holds the committed file and the four schematics to them.
Neither `make` nor `make test` reruns
them, because the sizing search takes minutes. Tests hold the committed files to a fresh fit, to
fresh stack runs, to the schematics and to the rows of signoff/dac8.toml, so a stale file fails.
After a change to targets.toml or to the sizing code, run `make sizing` and commit what it wrote.

targets.toml holds the error budget of the stack ([budget]: VCAS, full-scale current, bus drop,
gate level, S dip and the lane drop from S to the farthest cascode drain) and the candidates of
the rppd load ([load]). sizing.json gives per corner the bias, the VCAS window, the margins, and
R_L of the load's segment shape from the kit's rppd model (sadl/sizing/load.py) plus the wiring
allowance at the corner's temperature, so later cells take their row limits from it.

## Wiring at temperature

Magic writes extracted wiring as plain resistors at 27 C, and `signoff` extracts one netlist for
all corners. Every command bench therefore gets its extracted netlist through
sadl.spice.bench_setup, which writes a copy into the run folder with each wiring resistor scaled
by the kit's model of metal (Rparasitic in resistors_mod.lib, its TC1 and TC2, and res_rpara of
the corner's resistor library) to the run's temperature (sadl/wiring.py). The benches of both
configurations are command benches for this reason, the mirror's included.

The unit bench (designs/dac8/bench/unit.py and unit.sp) is a command bench of `signoff`, which
runs it on the extracted cells at the three corners. Its rows (unit_current, unit_rout,
unit_compression, unit_zhalf) are the project's own, with the limits that sizing.json states.

## Tools

| tool | used for |
| --- | --- |
| `signoff` | the sign-off: DRC, LVS, extraction (R and C, capacitance only for the four switch cells), benches and planted faults |
| KLayout Python module (klayout 0.30.12 from PyPI) | layout generation with the kit's PCells |
| xschem | schematics, netlisted in batch mode for simulation and for LVS |
| ngspice | the fit, sizing and the benches, one thread a run |
| Magic, netgen, KLayout | run by `signoff` |
| the kit's KLayout LVS deck (run_lvs.py), run by `$PYTHON_EXE` | `make lvs-klayout` |
| IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` | PCells, rules, models, xschem symbols |

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means
that everything that failed is on signoff/pending. Each configuration has its own verdict: the
demo cells of signoff/sadl.toml can pass while dac8 stays open until its top is built.
`make check-contacts` stands in for the kit's contact width rule CntB.a, which the kit's DRC deck
in `signoff` never applies to a contact narrowed on one axis (signoff/pending row
kit-deck:drc:contbar_width, review R24). `make check-ties` stands in for the kit's latch-up rule
LU.b, which that deck applies to each N+Activ shape whole: a shape with any part within 20 um of
a substrate tie passes, however far its other end lies (signoff/pending row
kit-deck:drc:lu_b_each_part). Every package named in the plan was served by PyPI, so
none had to be replaced.

## Layout of the repository

| path | contents |
| --- | --- |
| sadl/ | the library: tech, devices, route, patterns, primitives, check, gradient, netlist, spice, xschem, klayout_lvs |
| sadl/sizing/ | the thesis method: fit, mismatch, thesis equations, INL scoring, stack, load, cell, Monte Carlo |
| designs/dac8/ | targets.toml, fit.json and sizing.json (generated), layout generators (layout.py, and switch_layout.py for the switch cells), xschem schematics (dac8_array.sch generated by xschem/array.py, dac8_switch1.sch to dac8_switch8.sch by xschem/switch.py), array.toml for sadl.check, unit, array, load and switch benches, the data window (bench/window.json, generated by bench/window.py) |
| designs/sadl/ | the demo cells of the primitives: layout generator, generated schematics, benches, Pelgrom hand figures |
| signoff/ | dac8.toml, sadl.toml, the locked limits and the open items |
| tests/ | pytest tests, own inputs in cases/, planted faults in faults/ |
| doc/ | design notes, the primitives page with its pictures (doc/images, drawn by doc/pictures.py) and the review table |
