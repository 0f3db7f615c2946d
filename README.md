# Oxscan

Oxscan is a library of thick-oxide standard cells and register-bank macros for SKY130. Every cell is built from sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 with gate lengths of 0.5 um or more, and runs from 3.3 V in an always-on domain that holds trim, calibration and configuration bits while the rest of the chip sleeps. Sleep leakage per stored bit ranks every design choice, then area, then delay.

Every view is generated from the Python 3.11 sources here. Layout is drawn with klayout.db through the project's own PCells, schematics (CDL) are written from the sizing table cells/sizing.toml and never from the layout, and LEF abstracts are read back from the layout. Liberty comes from the project's own ngspice runs on the netlist that `signoff extract` writes, and the Verilog models and datasheets are written from the committed Liberty. The template and every kit rule that the generators use are held in one rule table, tech/rules.toml.

## Cells

| Cell | Function | Sites | State |
|---|---|---|---|
| tap | well ties, VPWR to the nwell and VGND to the substrate | 1 | drawn, signed off in the drawn checks |
| fill_1, fill_4 | row fill, wells and bands only | 1, 4 | drawn, signed off in the drawn checks |
| inv_1 | Y = !A | 4 | drawn, characterised at tt_025C_3v30 and ss_100C_3v00, signed off in the drawn and models checks |
| mux2_1 | X = S ? A1 : A0 | 20 | drawn, characterised at tt_025C_3v30 and ss_100C_3v00, signed off in the drawn and models checks |
| sdff_1 | on CLK rise, Q = SE ? SI : D | 50 | drawn, characterised at tt_025C_3v30 and ss_100C_3v00 with its setup, hold and pulse widths, signed off in the drawn and models checks |

Each characterised cell has a datasheet in doc/cells/, and doc/characterisation.rst describes how its views are measured. Every device of inv_1, mux2_1 and sdff_1 is W = 0.42 um and L = 1.05 um, the size that the leakage studies in doc/sizing.rst pick when a longer gate must pay for its area at both 25 C and 100 C. inv_1 has an input of 3.75 fF, and at tt_025C_3v30 it rises in 1.22 ns and falls in 0.48 ns into 20 fF. The remaining cells of the library (conb_1, inv_4, buf_2, nand2_1, edff_1, sedff_1) and the bank macro bank_4x8 are not drawn yet. signoff/pending lists each of them with its reason.

Rows are 4.07 um high (11 met1 tracks of 0.37 um) on the site oxscan_core of 0.48 um. Adjacent rows are flipped and share their rails, so the nwell, thick oxide and implant bands lie at the same heights in every cell. Taps must be placed no more than 28 um apart along a row, and each row must be filled end to end with fill_1 and fill_4.

## Tools

You need these tools on the PATH, with the SKY130 PDK (sky130A) under $PDK_ROOT:

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: DRC, abutment, LVS, extraction, LEF, Liberty and model checks |
| Magic, Netgen | run by signoff for DRC, extraction and LVS |
| ngspice 45 | characterisation and the studies |
| Icarus Verilog, Yosys, OpenSTA | run by signoff to read the Verilog models and Liberty |
| KLayout (the klayout Python module, and the klayout program for `make pictures`) | layout generation and the layout pictures |
| GNU make, Python 3.11 with NumPy, SciPy and Jinja2 | the build |

Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list signoff/pending, and no release is cut while that list holds a row.

## Set-up on a fresh machine

Build the library:

    python3 -m pip install -e '.[test]' && make

Pass the tests:

    make test

`make` writes the views into build/: the site LEF and track file (build/tech), the CDL (build/cdl), the GDS (build/gds), the LEF (build/lef), the extracted netlists (build/extracted), the Liberty (build/lib), and the Verilog models and datasheets written from the committed Liberty (build/verilog, build/doc/cells). The tests read the extracted netlists, so `make` must run before `make test`. After a change, `make views` copies the rebuilt views over the committed ones and writes the Verilog models and datasheets again from the new Liberty. `make signoff` judges the build with `signoff run signoff/oxscan.toml`.

`make pictures` draws a PNG picture of each cell's layout, and of a test row in which the cells are placed abutted and one of them is flipped, into build/pictures. It reads the GDS in build/gds, so you must run `make gds` first, and it fails with the cell's name when a generated cell or a cell of the row has no GDS there. The pictures are drawn by the klayout program without a display (`klayout -zz`), so it must be on the PATH as well as the Python module. The same GDS always gives the same picture. `make doc-pictures` copies the pictures into doc/cells/pictures for the datasheets, and refuses any picture over 200 kB (200,000 bytes).

## Build and CI

.ci/run installs the Debian and PyPI packages that the build uses, rebuilds every layout view, extracts the cells, characterises them on that extraction, writes the Verilog models and datasheets, reruns the gate-length studies (`make study`), draws the layout pictures (`make pictures`), runs `make test`, runs `signoff run signoff/oxscan.toml` on what it has just built, and prints signoff/pending. It prints each stage's elapsed time and the core count.

| Run | Whole CI | Characterisation stage | Sign-off run |
|---|---|---|---|
| .ci/run on a clean clone of main at 94ff570, 8 cores, empty HOME, 2026-12-20 | 161 s (install 15 s, rebuild 2 s, extraction 2 s, characterisation 93 s, models 2 s, studies 3 s, pictures 5 s, tests 26 s, sign-off 13 s) | 93 s, of which the benchmark below takes 19 s | 13 s, ending SIGNOFF OPEN |
| .ci/run on a clean clone of main at ea27c9e, pinned to 2 cores with taskset | 334 s (install 18 s, rebuild 2 s, extraction 4 s, characterisation 241 s, models 2 s, studies 8 s, pictures 5 s, tests 32 s, sign-off 22 s) | 241 s, of which the benchmark takes 24 s | 22 s, ending SIGNOFF OPEN |
| .ci/run on a clean clone of main at e672339 (sdff_1 added), pinned to 2 cores with taskset, empty HOME | 938 s (install 19 s, rebuild 2 s, extraction 4 s, characterisation 565 s, models 2 s, studies 209 s, pictures 6 s, tests 54 s, sign-off 77 s) | 565 s, of which the benchmark takes 20 s | 77 s, ending SIGNOFF OPEN |

The characterisation stage also times one cell at one corner with the model subset and with the kit's full model library. The whole stage with the full library was run once outside CI, after the 2-core CI run, as `taskset -c 0,1 python3 -m oxscan.char /tmp/fulllib3 --models full` in the same clone, and gave Liberty byte for byte equal to the subset's. The subset saves less of the whole stage than it did for inv_1 alone, because each mux2_1 deck runs hundreds of transients and its model load is a small part of them.

| Characterisation, 2 cores (run above) | Model subset | Full library |
|---|---|---|
| inv_1 at tt_025C_3v30 | 7.0 s | 16.6 s |
| whole stage, inv_1 and mux2_1 at both corners | 216 s | 240 s |

The whole CI must end within 60 minutes on 2 cores. With sdff_1 added, the characterisation stage (565 s) keeps within its budget of 12 minutes, and the sign-off run (77 s) within its 10 minutes. The studies and tests together took 263 s against their budget of 4 minutes, because the sdff_1 gate-length study alone took 199 s, and signoff/pending lists that overrun.

## Repository

| Path | Contents |
|---|---|
| oxscan/ | the Python package: rule table, PCells, cell generators, CDL and LEF writers, ngspice decks and runs, characteriser, Verilog and datasheet writers, studies |
| tech/ | rules.toml, with the site LEF and track file generated from it |
| cells/ | sizing.toml, characterisation.toml and the generated CDL |
| lef/, lib/, verilog/ | committed LEF abstracts, Liberty and Verilog models |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | user guide pages, the cells' datasheets (doc/cells/) and the design review table |
| reports/ | short study reports |
| tests/ | pytest tests; cases/ holds inputs written here, fixtures/ files taken from elsewhere, faults/ deliberate test bugs |
