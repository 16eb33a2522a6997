# zisabl

zisabl generates a library of sense-amplifier-based logic (SABL) cells for the SkyWater SKY130 process. Every combinational cell is a dual-rail precharge gate in which exactly one output rail rises in each evaluation, so the energy drawn in a cycle is nearly independent of the data. The cells are row cells on the site unithd (2.72 um high) with the supply pins VPWR, VGND, VPB and VNB. They can be placed in ordinary sky130_fd_sc_hd rows beside the PDK's own cells.

Each cell is built from two sources written apart from each other: an Hdl21 module for the schematic and a stick diagram for the layout. LVS in sign-off holds the two together.

## 1. Requirements

The tools below must be installed on the machine. They are not part of this repository.

| Tool | Use |
|---|---|
| Python 3.11 (`python3.11`) | the virtual environment .venv |
| signoff (on PATH) | sign-off of the library |
| Magic | .mag views and sign-off |
| Netgen | sign-off |
| KLayout | sign-off |
| ngspice | trials, characterisation and sign-off |
| sky130A PDK | models, rule decks and the Magic technology, read from $PDK_ROOT/sky130A |

PDK_ROOT must be set in the environment, because the PDK's Magic start-up file reads it from there.

## 2. Building and testing

The library is built and signed off with two commands:

```
make
make test
```

`make` creates .venv with hdl21 7.0.0, sky130-hdl21 7.0.0, gdstk and liberty-parser, and builds every cell listed in the Makefile's CELLS into build/: schematics, layouts, .mag views, the extraction by `signoff extract`, and the Liberty and Verilog views from the characterisation of the extracted netlists. `make test` runs the unit tests and then `signoff run signoff/zisabl.toml`, which also runs the project's benches and faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

If Hdl21 ever fails to install, the netlists are written as plain Python that emits SPICE.

`make` writes the views below for each cell (CELL).

| View | File |
|---|---|
| Schematic | build/schematic/CELL.spice |
| Layout | build/gds/CELL.gds |
| Abstract | build/lef/CELL.lef |
| Magic view | build/mag/CELL.mag |
| Extracted netlist | build/extracted/CELL.spice |
| Liberty, one file a corner | build/lib/zisabl_tt_025C_1v80.lib, build/lib/zisabl_ss_100C_1v60.lib |
| Verilog model | build/verilog/CELL.v |

The abstracts in lef/, the Liberty files in lib/ and the Verilog models in verilog/ are committed, and `make views` copies fresh ones over them. `make figures` redraws the datasheet's energy chart from the last sign-off run. `make trials` runs the schematic trials of every DPDN on its cell's own frame, each judged by the energy bench's deck and integrator, and `make sizing` the sizing study of the frame for buf and and2 (datasheet section 5.6); neither is part of CI.

Every build prints the CPU time of the cell build from sticks to GDS and LEF and of the characterisation of each cell and corner, and `make test` prints the CPU time of the unit tests and of sign-off. The stick format is described in doc/sticks.rst, the cells in doc/datasheet.rst and the design review in doc/design_review.rst.

CI runs `bash .ci/run` from a fresh clone. It installs the Debian packages it needs, runs `make venv`, `make all` and `make test`, prints the CPU time of each step and ends by printing signoff/pending.

## 3. Repository layout

The repository is laid out as follows.

| Path | Contents |
|---|---|
| zisabl/ | the package: specification loader, stick parser, compactor, layout and LEF writers, characteriser, Liberty and Verilog writers, energy integrator, trials |
| zisabl/cells/ | each cell's schematic (NAME.py) and stick diagram (NAME.stick) side by side |
| zisabl/benches/ | the sign-off benches run by signoff on extracted cells: energy, chain, pairs, dpdn, data arcs (settled and late) and the kit-cell comparison |
| benches/ | ngspice decks of the sign-off benches: drives, and the domino chain of mux2 |
| lef/, lib/, verilog/ | committed abstracts, Liberty files and Verilog models |
| spec/zisabl.toml | the physical specification of the row |
| rules/sky130.toml | the design-rule table used by the compactor |
| lef/ | committed LEF abstracts |
| signoff/ | sign-off configuration, limits and the pending list |
| tests/ | unit tests, with cases/, fixtures/ and faults/ (the patches of the planted faults) |
| doc/ | design documents in reStructuredText, with the generated chart in doc/figures/ |
| magic/ | the Magic script that writes .mag views from GDS |
| trials/ | schematic-level trial decks, run with `make trials` |
| Makefile | build, test and sign-off targets |
| .ci/run | the CI script |
