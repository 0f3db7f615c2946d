# Oxscan

Oxscan is a library of thick-oxide standard cells and register-bank macros for SKY130. Every cell is built from sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 with gate lengths of 0.5 um or more, and runs from 3.3 V in an always-on domain that holds trim, calibration and configuration bits while the rest of the chip sleeps. Sleep leakage per stored bit ranks every design choice, then area, then delay.

Every view is generated from the Python 3.11 sources here. Layout is drawn with klayout.db through the project's own PCells, schematics (CDL) are written from the sizing table cells/sizing.toml and never from the layout, and LEF abstracts are read back from the layout. Liberty comes from the project's own ngspice runs on the netlist that `signoff extract` writes, and the Verilog models and datasheets are written from the committed Liberty. The template and every kit rule that the generators use are held in one rule table, tech/rules.toml.

## Cells

| Cell | Function | Sites | State |
|---|---|---|---|
| tap | well ties, VPWR to the nwell and VGND to the substrate | 1 | drawn, signed off in the drawn checks |
| fill_1, fill_4 | row fill, wells and bands only | 1, 4 | drawn, signed off in the drawn checks |
| conb_1 | HI = 1, LO = 0 | 3 | drawn, characterised at tt_025C_3v30 and ss_100C_3v00, signed off in the drawn and models checks |
| inv_1 | Y = !A | 4 | drawn, characterised at tt_025C_3v30 and ss_100C_3v00, signed off in the drawn and models checks |
| inv_4 | Y = !A | 13 | drawn, characterised at tt_025C_3v30 and ss_100C_3v00, signed off in the drawn and models checks |
| buf_2 | X = A | 11 | drawn, characterised at tt_025C_3v30 and ss_100C_3v00, signed off in the drawn and models checks |
| nand2_1 | Y = !(A & B) | 7 | drawn, characterised at tt_025C_3v30 and ss_100C_3v00, signed off in the drawn and models checks |
| mux2_1 | X = S ? A1 : A0 | 20 | drawn, characterised at tt_025C_3v30 and ss_100C_3v00, signed off in the drawn and models checks |
| sdff_1 | on CLK rise, Q = SE ? SI : D | 50 | drawn, characterised at tt_025C_3v30 and ss_100C_3v00 with its setup, hold and pulse widths, signed off in the drawn and models checks |
| edff_1 | on CLK rise, Q = DE ? D : Q | 45 | drawn, characterised at tt_025C_3v30 and ss_100C_3v00 with its setup, hold, pulse widths and 16 leakage states, signed off in the drawn and models checks |
| sedff_1 | on CLK rise, Q = SE ? SI : (DE ? D : Q) | 56 | drawn, characterised at tt_025C_3v30 and ss_100C_3v00 with its setup, hold, pulse widths and 64 leakage states, signed off in the drawn and models checks |

Each characterised cell has a datasheet in doc/cells/, and doc/characterisation.rst describes how its views are measured. Every device of inv_1, mux2_1 and sdff_1 is W = 0.42 um and L = 1.05 um, the size that the leakage studies in doc/sizing.rst pick when a longer gate must pay for its area at both 25 C and 100 C. sedff_1 is sized one gate column at a time by the same rule, so its four clocked feedback devices, which never leak alone, are 0.5 um long, and its output and clock inverters and the p side of its select gate have pfets of 0.84 um. inv_1 has an input of 3.75 fF, and at tt_025C_3v30 it rises in 1.22 ns and falls in 0.48 ns into 20 fF. sedff_1, the bit of the bank, leaks 2.889 pW on average over its 64 sleep states at tt_025C_3v30 and 154.9 pW at tt and 100 C, and doc/sleep_leakage.rst sets it beside the kit's scan and enable flip-flops. Every input carries the energy of its edges that switch no output, and the clock pin of each flip-flop the energy of both clock edges with Q holding, so that a power tool such as OpenSTA's report_power sums a flip-flop's energy a cycle to within 10% of ngspice with 0.1 ns clock edges (report "Flip-flop energy a cycle"). With clock edges between the clock pin table's slews of 0.3 and 3.2 ns, such as those of a buf_2 that drives five flip-flops, it can overstate a held cycle of edff_1 and sedff_1 by more than 10%. conb_1 drives each output through a device of its own, so no gate of a block is tied to a rail by metal alone. inv_4 is four inv_1 in parallel, drawn as fingers. buf_2 is a small stage driving a stage of two fingers on each side, and its pfets are 0.84 um wide, so that its rise and fall nearly match in the clock tree (0.757 and 0.825 ns into 20 fF at tt_025C_3v30). buf_2's output carries a max_fanout of 5 (doc/characterisation.rst). nand2_1 has two nfets of inv_1's size in series, and B, whose nfet is next to Y, is its faster input alone on both edges at input slews of 0.3 ns or faster (report "nand2_1 input patterns"), so its datasheet names B for late-arriving signals with fast edges. With slower input edges A pulls Y down sooner, as the Liberty's fall delays show. edff_1 is sedff_1 without its scan devices, sized by the same rule, and is the flip-flop that Yosys maps behavioural registers onto (doc/test_block.rst). At tt_025C_3v30 its worst sleep state leaks 3.642 pW against sedff_1's 4.694 pW (reports/sleep_leakage.md). The bank macro bank_4x8 is not built yet, and signoff/pending lists it with its reason.

Rows are 4.07 um high (11 met1 tracks of 0.37 um) on the site oxscan_core of 0.48 um. Adjacent rows are flipped and share their rails, so the nwell, thick oxide and implant bands lie at the same heights in every cell. Taps must be placed no more than 28 um apart along a row, and each row must be filled end to end with fill_1 and fill_4.

## Tools

You need these tools on the PATH, with the SKY130 PDK (sky130A) under $PDK_ROOT:

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: DRC, abutment, LVS, extraction, LEF, Liberty and model checks |
| Magic, Netgen | run by signoff for DRC, extraction and LVS |
| ngspice 45 | characterisation and the studies |
| Icarus Verilog, Yosys, OpenSTA | run by signoff to read the Verilog models and Liberty; Yosys and OpenSTA also synthesise and time the test block, and Icarus Verilog simulates it |
| OpenROAD, and OpenROAD-flow-scripts in $FLOW_HOME | placing and routing the test block (`make block`) |
| KLayout (the klayout Python module, and the klayout program for `make pictures`) | layout generation and the layout pictures |
| GNU make, Python 3.11 with NumPy, SciPy, Jinja2 and liberty-parser | the build; liberty-parser reads the Liberty for the Verilog models and datasheets |

Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list signoff/pending, and no release is cut while that list holds a row.

## Set-up on a fresh machine

Build the library:

    python3 -m pip install -e '.[test]' && make

Pass the tests:

    make test

`make` writes the views into build/: the site LEF and track file (build/tech), the CDL (build/cdl), the GDS (build/gds), the LEF (build/lef), the extracted netlists (build/extracted), the Liberty (build/lib), the Verilog models and datasheets written from the committed Liberty (build/verilog, build/doc/cells), and the routed test block (build/block, with its report in build/reports/test_block.md). doc/test_block.rst describes the block and how a new cell joins it. The tests read the extracted netlists, so `make` must run before `make test`. After a change, `make views` copies the rebuilt views over the committed ones and writes the Verilog models and datasheets again from the new Liberty. `make signoff` judges the build with `signoff run signoff/oxscan.toml`.

While you work on one cell, `make char CELLS=mux2_1 CORNERS=tt_025C_3v30` (or `python3 -m oxscan.char mux2_1 --corner tt_025C_3v30`) characterises only that cell at that corner. The Liberty that it writes into build/lib then holds only that cell and the cells without outputs, so run `make char` with no names before `make views`.

`make pictures` draws a PNG picture of each cell's layout, and of a test row in which the cells are placed abutted and one of them is flipped, into build/pictures. It reads the GDS in build/gds, so you must run `make gds` first, and it fails with the cell's name when a generated cell or a cell of the row has no GDS there. The pictures are drawn by the klayout program without a display (`klayout -zz`), so it must be on the PATH as well as the Python module. The same GDS always gives the same picture. `make doc-pictures` copies the pictures into doc/cells/pictures for the datasheets, and refuses any picture over 200 kB (200,000 bytes).

## Build and CI

.ci/run installs the Debian and PyPI packages that the build uses, rebuilds every layout view, extracts the cells, characterises them on that extraction, writes the Verilog models and datasheets, places and routes the test block (`make block`), reruns the gate-length, sizing, sleep-leakage, clock-energy and input-pattern studies (`make study`), draws the layout pictures (`make pictures`), runs `make test`, runs `signoff run signoff/oxscan.toml` on what it has just built, and prints signoff/pending. It prints each stage's elapsed time and the core count.

| Run | Whole CI | Characterisation stage | Sign-off run |
|---|---|---|---|
| .ci/run on a clean clone of main at e672339 (sdff_1 added), pinned to 2 cores with taskset, empty HOME | 938 s (install 19 s, rebuild 2 s, extraction 4 s, characterisation 565 s, models 2 s, studies 209 s, pictures 6 s, tests 54 s, sign-off 77 s) | 565 s, of which the benchmark takes 20 s | 77 s, ending SIGNOFF OPEN |
| .ci/run on a clean clone of main at a50d0f4 (side states thinned), 8 cores, empty HOME | 324 s (install 18 s, rebuild 2 s, extraction 3 s, characterisation 116 s, models 4 s, studies 69 s, pictures 6 s, tests 66 s, sign-off 40 s) | 116 s, of which the benchmark takes 28 s | 40 s, ending SIGNOFF OPEN |
| .ci/run on a clean clone of main at b4d17cc, pinned to 2 cores with taskset, empty HOME | 760 s (install 19 s, rebuild 2 s, extraction 5 s, characterisation 345 s, models 5 s, studies 222 s, pictures 6 s, tests 69 s, sign-off 87 s) | 345 s, of which the benchmark takes 30 s | 87 s, ending SIGNOFF OPEN |
| .ci/run on a clean clone of main at 9671c60 (test block added), 8 cores, empty HOME | 308 s (install 14 s, rebuild 2 s, extraction 2 s, characterisation 93 s, models 3 s, test block 58 s, studies 50 s, pictures 4 s, tests 50 s, sign-off 32 s) | 93 s | 32 s, ending SIGNOFF PASS |
| .ci/run on a clean clone of main at 9671c60 (test block added), pinned to 2 cores with taskset, empty HOME | 622 s (install 10 s, rebuild 1 s, extraction 3 s, characterisation 229 s, models 4 s, test block 53 s, studies 173 s, pictures 6 s, tests 62 s, sign-off 81 s) | 229 s | 81 s, ending SIGNOFF PASS |
| .ci/run on a clean clone of main at ee6a2e6 (sedff_1 added), pinned to 2 cores with taskset, empty HOME, with other jobs on the host during its first 20 minutes | 1462 s (install 16 s, rebuild 2 s, extraction 5 s, characterisation 759 s, models 3 s, test block 67 s, studies 313 s, pictures 6 s, tests 104 s, sign-off 187 s) | 759 s | 187 s, ending SIGNOFF PASS |
| .ci/run on a clean clone of main at 22930ab (input energy, sedff_1's select gate widened), pinned to 6 of 8 cores with taskset, empty HOME | 481 s (install 11 s, rebuild 1 s, extraction 2 s, characterisation 210 s, models 3 s, test block 42 s, studies 81 s, pictures 3 s, tests 59 s, sign-off 69 s) | 210 s | 69 s, ending SIGNOFF PASS |
| .ci/run on a clean clone of main at 22930ab, pinned to the other 2 cores with taskset at the same time, empty HOME | 891 s (install 10 s, rebuild 1 s, extraction 4 s, characterisation 481 s, models 2 s, test block 43 s, studies 163 s, pictures 3 s, tests 61 s, sign-off 123 s) | 481 s | 123 s, ending SIGNOFF PASS |
| .ci/run on a clean clone of main at 63b31a6 (the CI runs above recorded), 8 cores, empty HOME | 363 s (install 8 s, rebuild 1 s, extraction 1 s, characterisation 135 s, models 3 s, test block 36 s, studies 73 s, pictures 3 s, tests 50 s, sign-off 53 s) | 135 s | 53 s, ending SIGNOFF PASS |
| .ci/run on a clean clone of main at a20a045 (conb_1, inv_4 and buf_2 added, the block's clock tree built), 8 cores, empty HOME | 367 s (install 10 s, rebuild 1 s, extraction 2 s, characterisation 129 s, models 2 s, test block 31 s, studies 71 s, pictures 3 s, tests 60 s, sign-off 58 s) | 129 s | 58 s, ending SIGNOFF PASS |
| .ci/run on a clean clone of main at a20a045, pinned to 2 cores with taskset, empty HOME | 885 s (install 11 s, rebuild 1 s, extraction 4 s, characterisation 438 s, models 3 s, test block 42 s, studies 180 s, pictures 4 s, tests 74 s, sign-off 128 s) | 438 s | 128 s, ending SIGNOFF PASS |
| .ci/run on a clean clone of main at 48212c0 (nand2_1 and edff_1 added, the block synthesised from behavioural RTL), 8 cores, empty HOME | 544 s (install 11 s, rebuild 2 s, extraction 2 s, characterisation 178 s, models 3 s, test block 62 s, studies 110 s, pictures 5 s, tests 89 s, sign-off 82 s) | 178 s | 82 s, ending SIGNOFF PASS |
| .ci/run on a clean clone of main at 412d158 (the same build, with the review table and pending list written), pinned to 2 cores with taskset, empty HOME | 1313 s (install 12 s, rebuild 2 s, extraction 4 s, characterisation 728 s, models 3 s, test block 78 s, studies 214 s, pictures 4 s, tests 83 s, sign-off 188 s) | 728 s | 188 s, ending SIGNOFF PASS |

The characterisation stage prints the cost of each cell at each corner in CPU seconds, the sum of the run times of its ngspice sessions and decks, so that a run on 8 cores and one on 2 cores can be compared. The rows below are the costs in the two CI runs of main at a50d0f4 and b4d17cc, which characterise the same way, beside the run at 1aaefa4 before the side states were thinned and the grids of mux2_1 and sdff_1 cut.

| Cell, CPU s a corner (tt_025C_3v30, ss_100C_3v00) | 1aaefa4, 8 cores | a50d0f4, 8 cores | b4d17cc, 2 cores |
|---|---|---|---|
| inv_1 | 6 | 10, 11 | 10, 10 |
| mux2_1 | 158 | 44, 39 | 40, 38 |
| sdff_1 | 387 | 259, 254 | 259, 249 |
| whole characterisation stage, wall time | | 116 s | 345 s |

These figures vary with the load on the host. In the last CI run on 8 cores, at f9e74b3 (the same characterisation), the costs came out as inv_1 18 and 18, mux2_1 67 and 56, and sdff_1 437 and 396 CPU s, and the stage took 165 s. A fixed session of ten sdff_1 probes, run on one core during that CI run, took 3.7 s of ngspice analysis, against 2.0 to 2.4 s earlier the same day. Compare costs only between runs made close together.

mux2_1 meets the aim of 80 CPU s a corner. sdff_1 missed its aim of 200 in the runs above, and met it in the two runs at 22930ab below. inv_1 costs more than before, because each of its transients now moves its input once instead of twice, and it has a single side state, so no run is saved for it. The stage also times inv_1 at tt_025C_3v30 with the model subset and with the kit's full model library (8.8 s against 19.0 s in the 8-core run).

In the 2-core run at ee6a2e6 the costs were inv_1 11 and 12, mux2_1 36 and 34, sdff_1 222 and 227, and sedff_1 474 and 442 CPU s (tt_025C_3v30, ss_100C_3v00). sedff_1 costs about twice sdff_1, because its next state names its own value, so each of its races runs from more side states (each stored value with every level of the other pins that lets the pin decide), and it has twelve clock pulse states against eight.

In the 2-core run at 22930ab, with the energy of every input that moves no output, the costs were inv_1 4 and 5, mux2_1 21 and 18, sdff_1 150 and 106, and sedff_1 337 and 286 CPU s. Of these, the input energy took 0.8 and 0.7 CPU s of mux2_1, 10 and 8 of sdff_1 and 35 and 36 of sedff_1. inv_1 has none, because its input always switches Y. The 6-core run at the same commit gave inv_1 5 and 5, mux2_1 24 and 21, sdff_1 125 and 142, and sedff_1 351 and 379 CPU s.

In the CI runs at a20a045, the three cells of this step cost conb_1 0.0 and 0.0, inv_4 8.6 and 7.4, and buf_2 2.7 and 2.4 CPU s on 8 cores (tt_025C_3v30, ss_100C_3v00), and conb_1 0.0 and 0.1, inv_4 7.5 and 7.4, and buf_2 2.0 and 2.4 CPU s pinned to 2 cores. conb_1 runs its leakage deck alone, inv_4 keeps inv_1's full grid, and buf_2 takes the thinned grid of mux2_1. In the 2-core run the other cells cost inv_1 3.7 and 3.8, mux2_1 15.7 and 14.4, sdff_1 120.7 and 107.1, and sedff_1 284.7 and 275.0 CPU s.

In the CI runs with nand2_1 and edff_1, the new cells cost nand2_1 15.1 and 16.5, and edff_1 69.4 and 67.6 CPU s on 8 cores at 48212c0 (tt_025C_3v30, ss_100C_3v00), and nand2_1 16.1 and 15.6, and edff_1 86.2 and 78.7 CPU s pinned to 2 cores at 412d158. nand2_1 keeps inv_1's full grid, with two inputs, and edff_1 takes sedff_1's grid with two data pins fewer. In the 2-core run the other cells cost conb_1 0.1 and 0.1, inv_1 5.8 and 4.9, inv_4 11.8 and 10.9, buf_2 3.0 and 3.6, mux2_1 22.8 and 23.5, sdff_1 158.0 and 160.7, and sedff_1 423.4 and 381.3 CPU s, more than at a20a045 (sdff_1 120.7 and 107.1, sedff_1 284.7 and 275.0) for the same cells and the same flip-flop benches, so the host ran slower than in that run.

The twelve phase-1 cells are now all drawn and characterised. From the 2-core costs at 412d158 they cost about 700 CPU s a corner, about 2,100 CPU s at three corners, or about 17.6 minutes of ngspice runs on 2 cores against the characterisation stage's budget of 18 minutes, with ff_n40C_3v60 taken at the cost of tt_025C_3v30.

The whole CI must end within 60 minutes on 2 cores, and the 2-core run at 412d158 took 1313 s. Its characterisation stage (728 s) keeps within its budget of 18 minutes, the test block (78 s) within its 4 minutes and the sign-off run (188 s) within its 10 minutes, but the studies (214 s) and tests (83 s) took 297 s, 57 s over their 4 minutes. The studies grew with edff_1's sizing study, sdff_1 and edff_1 in the sleep-leakage study and nand2_1's input patterns, and they took 180 s at a20a045 and 163 s at 22930ab. The bank stage does not exist yet, so signoff/pending still lists the whole budget under check:ci_budget. The 2-core run at 22930ab took 891 s while a 6-core run took the other cores of the host, and the one at ee6a2e6 took 1462 s with other jobs on the host. The sign-off run ends with SIGNOFF PASS, because every check that it makes passes on the cells that exist. The cells, views, studies and benches that are not built yet stay on signoff/pending, so no release is cut.

## Repository

| Path | Contents |
|---|---|
| oxscan/ | the Python package, from the ground up: rule table, cell functions and ngspice runs (tech, logic, spice); PCells (pcells/); sizing table and CDL writer (sizing, netlist); cell generators (cells/) and the characteriser (char/); the layout step (layout); no module imports one above it |
| oxscan/studies/ | the studies (gate length, flip-flop sizing, sleep leakage, clock energy and input patterns) and the test block's report, which write reports/ |
| oxscan/views/ | the LEF, Verilog, datasheet and picture writers |
| tech/ | rules.toml, with the site LEF, track file, template numbers and KLayout technology generated from it |
| flow/ | the test block's Verilog, SDC and Yosys script (dfflibmap, abc and hilomap onto the library alone), its OpenROAD-flow-scripts configuration with the count of every row cell, and the platform in flow/platform |
| cells/ | sizing.toml, characterisation.toml and the generated CDL |
| lef/, lib/, verilog/ | committed LEF abstracts, Liberty and Verilog models |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | user guide pages, the cells' datasheets (doc/cells/) and the design review table |
| reports/ | short study reports |
| tests/ | pytest tests; cases/ holds inputs written here, fixtures/ files taken from elsewhere, faults/ deliberate test bugs |
