# axpeak-mcml

A MOS current-mode logic (MCML) cell library for the IHP SG13G2 process, with shunt-peaked active-inductor loads, for a clock-recovery front end. Every cell steers a tail current from an NMOS tail source biased on the VBN track through one or two levels of differential pairs into two loads. Each load is an `sg13_lv_nmos` with its drain on VCC, its source on the output and its gate returned to VCC through an `rhigh` resistor (RBIAS), so that the load behaves as a first-order active inductor. A bleed sink of 20 % of the tail current keeps the off load in strong inversion, and the single-ended swing is 0.24 V. The design follows the shunt-peaked MCML paper ("Analysis and design of shunt-peaked MCML with active-inductor loads", sections III and IV). Every signal is a pair of wires named X and X_N.

The cells run from a separate CML supply VCC of 1.80 V, because a pair, a tail and a load that costs a threshold with body effect do not fit in the 1.2 V of the thin-oxide core supply.

## Building and testing

    make        # layouts, GDS and LEF of every cell into build/, then the extracted netlists
    make test   # the project's own tests, then signoff run signoff/mcml.toml

`make` needs the PDK under `$PDK_ROOT` (default `/opt/pdk`). `make views` copies the rebuilt LEF into `lef/`, and `make limits` rewrites `signoff/mcml.limits.toml` from the specification. Both are run by hand after a change to a layout or to `spec/mcml.tcl`, and signoff checks that the committed files equal the rebuilt ones.

The tables of the sizing document are generated and committed in the same way. `make sizing` rewrites `doc/sizing_table.rst` from the specification (a test requires the committed table to equal the rebuilt one), `make sweep` draws, extracts and simulates the damping sweep into `doc/sweep_table.rst` in about three minutes, and `make servo-table` writes the table of servoed figures `doc/servo_table.rst` from the values of the last signoff run. `make point` runs the design-point study into `doc/point_table.rst` in about 21 minutes on four workers, and `make point-table` writes the table again from the results that the study left in `build/point`.

`.ci/run` installs what is missing, runs `make test` and ends with a line `N passed, N failed` for the project's own tests.

## Tools

| tool | version used | role |
|---|---|---|
| Magic | 8.3.629 | layout scripts with the kit's device generators, GDS and LEF |
| netgen | 1.5.321 | LVS, run by signoff |
| ngspice | 45 | benches, with the kit's `.spiceinit` and the cornerMOSlv and cornerRES libraries |
| KLayout | 0.30 (Python module `klayout`) | adds the rhigh marker layers to the GDS, and the kit's DRC deck run by signoff |
| Tcl | 8.6 with tcltest and tcllib (math::optimize for the step fit) | spec reader, limits writer, sizing, benches and tests |
| GNU make, patch | | build and planted faults |
| signoff | 1.6 | the project's sign-off |

Magic 8.3, netgen and ngspice 45 are the versions that the library is specified for, so no substitute tool is used.

The kit's KLayout DRC deck is run by signoff's drc check on the GDS of every cell, on the abutment arrays of every pair of row cells in every flip, and, once the routed block exists, on the block. The project keeps no DRC runner of its own.

Sign-off is the command `signoff run signoff/mcml.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failing item on `signoff/pending`, which also lists every cell, specification row and planted fault of the library that is not built yet.

## Cells

| cell | function | status |
|---|---|---|
| mcml_bias_1 | replica-bias generator, drives VBN from VREF | drawn, DRC, abutment, LVS, extraction and LEF clean; 258.24 um x 7.56 um; servoes a half-size replica buffer, so that the buffer's swing where a chain has settled lies within 3 % of 0.24 V at every corner and temperature and within 1 % at tt, 27 C; judged by its own benches at three corners and four temperatures, with a start-up path for a missing VREF and a catch on its pull-up |
| mcml_buf_1 | Y = A, Y_N = !A | at the design point (swing 0.24 V, bleed 20 %, load 2.28/0.66 um), drawn, DRC, abutment, LVS, extraction and LEF clean; 24.00 um x 7.56 um; every bench and the logic check run on the generator's VBN |

The inverter is the buffer with its outputs read the other way round. The other cells of the library are listed in `signoff/pending`.

| pin of mcml_bias_1 | layer | direction | description |
|---|---|---|---|
| VBN | Metal3 | output | tail and bleed bias of every cell on the net, on the bias track |
| VREF | Metal2 | input | reference voltage from the chip's bandgap, 0.60 V within 2 %, referenced to VSS |
| VCC | Metal1 | supply | CML supply, top rail |
| VSS | Metal1 | ground | bottom rail and ptap1 strip |

| pin of mcml_buf_1 | layer | direction | description |
|---|---|---|---|
| A, A_N | Metal2 | input | differential input |
| Y, Y_N | Metal2 | output | differential output |
| VBN | Metal3 | input | tail and bleed bias, on its own track |
| VCC | Metal1 | supply | CML supply, top rail |
| VSS | Metal1 | ground | bottom rail and ptap1 strip |

## Template

| item | value |
|---|---|
| site | axp_site, 0.48 um by 7.56 um, symmetry Y |
| rails | VCC at the top, VSS at the bottom, Metal1, 0.44 um wide, centred on the cell edge |
| bias track | VBN on Metal3, 0.50 um wide, centred 1.26 um above the VSS edge, across the full width |
| signal pins | Metal2, on the 0.48 um vertical track grid, inside the outline |
| substrate | ptap1 strip under the VSS rail across the full width |

The numbers are kept in `spec/mcml.tcl`, which every tool reads through `char/spec.tcl`.

## Layout of the repository

| path | contents |
|---|---|
| spec/mcml.tcl | the specification: supply, tail current, swing band, load, damping, limits, corners, template |
| char/ | spec reader, writer of `signoff/mcml.limits.toml`, sizing script, step-response fitter, variant schematic writer, table writer for the design document |
| cells/ | hand-written schematics |
| layout/ | Magic scripts, the template, the buffer's sizes and the rhigh layer step |
| bench/ | ngspice benches run by signoff (generator, loop, supply ramps, operating point, step response), the damping sweep, the toggle-rate bench and the design-point study |
| signoff/ | signoff configuration, generated limits and the pending list |
| lef/ | committed LEF, generated by `make views` |
| doc/ | design, sizing with its generated tables, and design review |
| tests/ | tcltest tests, own cases, fixtures and planted faults |
