Sleep leakage
=============

A register bank of the library keeps each bit in one sedff_1, the scan flip-flop with data enable (D, DE, SI, SE and CLK in, Q out). While the chip sleeps, the bit draws only its leakage, so the leakage of one sedff_1 with its clock stopped is the figure that ranks the library. The sleep-leakage study measures that figure on the extracted sedff_1 and sets it beside two flip-flops of the kit's 1.8 V library, sky130_fd_sc_hd__sdfxtp_1 (scan) and sky130_fd_sc_hd__edfxtp_1 (enable), which are run on the same testbench.

What is measured
----------------

sedff_1 is simulated from the netlist that ``signoff extract`` writes, in all 64 states that a sleeping bit can be left in: each stored value, with CLK stopped low and stopped high, and every level of D, DE, SI and SE. Each state is measured by the characteriser's own flip-flop leakage measure. A transient stores the state, the nets that it leaves within 10% of a rail seed a DC operating point by .nodeset, and Q is confirmed at the stored value after the transient and in the operating point. The leakage of a state is the power drawn from VPWR and VPB. The options are those of the characteriser, with gmin = 1e-18 and abstol = 1e-16 from the sign-off configuration.

The study runs at three corners, all at 3.3 V.

============  =======  ===========  ==============================
Corner        Process  Temperature  Source
============  =======  ===========  ==============================
tt_025C_3v30  tt       25 C         the sign-off limits
tt_100C_3v30  tt       100 C        the gate-length study
ff_100C_3v30  ff       100 C        the sleep-leakage study itself
============  =======  ===========  ==============================

The kit cells are run with the same measure and options at 1.8 V, at tt 25 C, tt 100 C and ff 100 C, from the kit's own cell netlists. Their devices come from a second model subset that holds sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt and sky130_fd_pr__special_nfet_01v8. The third is needed because both cells hold nfets of W = 0.36 um, which the kit's netlists name special_nfet_01v8 and which the continuous nfet_01v8 model does not bin below 0.42 um. The kit writes instance sizes such as ``w=420000u``, which the kit's global model cards scale by 1e-6, and the subset carries those cards, so no size is rewritten. A test holds the leakage of a kit latch on the subset equal to the full library. The kit's nets whose names end in ``#`` are renamed in the study's copy of each cell, because ngspice's ``wrnodev`` stops at the first node with a ``#`` in its name and the states would lose their seeds.

The kit cells are a reference point, not a pass mark.

Running the study
-----------------

You run the study with::

    python3 -m oxscan.studies.sleep_leakage build/reports/sleep_leakage.md

It needs ngspice on your PATH, PDK_ROOT set to the folder that holds sky130A, the extracted sedff_1, sdff_1 and edff_1 in build/extracted/, and the three in the project's typical Liberty (build/lib/oxscan__tt_025C_3v30.lib, or else lib/). A missing netlist, Liberty cell or kit cell stops the study with the file named. It writes the report and, beside it, a CSV with every state of every cell at every corner (sleep_leakage.csv). Its decks and logs go to build/study/sleep_leakage/, one folder for each cell, netlist and corner.

Every run goes to the project's pool, one ngspice process a core, and the schematic of the second simulation is solved afterwards in the worst state alone. Pinned to 2 cores with taskset, the study took 100 s, with 186 s of ngspice run time in all (179 CPU s). Each sedff_1 corner costs about 39 s, each sdfxtp_1 corner about 14 s, each edfxtp_1 corner about 8 s, and the schematic's one state under 1 s. sdff_1 and edff_1 add about 18 s and 9 s of ngspice run time for their two corners (a run pinned to 3 cores with taskset, whose report was committed at d255821). The study prints its run times by group at the end, and it leaves them out of the report so that a rerun reproduces the report exactly.

Results
-------

The table below is copied from the report "sedff_1 sleep leakage". Leakage is given as power per bit, in pW. The Liberty mean is the mean of the cell's leakage_power values in the kit's own Liberty at the corner named, and the kit's cell_leakage_power equals it in every file. Area and CLK to Q are given once for each cell, read from the project's typical Liberty for sedff_1 and from sky130_fd_sc_hd__tt_025C_1v80 for the kit cells. CLK to Q is the greater of the rise and fall delays at tt and 25 C, with a 0.1 ns input slew into 10 fF, interpolated bilinearly in slew and load where the point falls between table entries.

=========  ==========  ============  =========  =========  ==========  ==============  ==========  ==========  =============
Cell       Supply (V)  Corner        Least      Mean       Worst       Liberty corner  Liberty     Area (um2)  CLK to Q (ns)
                                     (pW)       (pW)       (pW)                        mean (pW)
=========  ==========  ============  =========  =========  ==========  ==============  ==========  ==========  =============
sedff_1    3.3         tt_025C_3v30  1.503      2.889      4.694                                   109.40      2.103
sedff_1    3.3         tt_100C_3v30  82.50      154.9      250.9
sedff_1    3.3         ff_100C_3v30  170.4      320.4      518.1
sdfxtp_1   1.8         tt_025C_1v80  10.45      16.50      21.99       tt_025C_1v80    9.601       26.28       0.369
sdfxtp_1   1.8         tt_100C_1v80  79.91      97.00      112.9       tt_100C_1v80    3050
sdfxtp_1   1.8         ff_100C_1v80  914.6      1162       1562        ff_100C_1v95    31324
edfxtp_1   1.8         tt_025C_1v80  11.03      15.68      23.57       tt_025C_1v80    9.787       30.03       0.430
edfxtp_1   1.8         tt_100C_1v80  73.46      90.38      112.6       tt_100C_1v80    3135
edfxtp_1   1.8         ff_100C_1v80  720.9      1053       1752        ff_100C_1v95    34346
=========  ==========  ============  =========  =========  ==========  ==============  ==========  ==========  =============

The CLK to Q of each flip-flop in this table is read from the committed Liberty, which describes sedff_1 with the p side of its select gate at 0.84 um.

The report also sets sedff_1 beside the same figures from before that widening (section Widening of the select gate). Those are quoted from the report at commit 56735b2 and are not rerun, because the cell of that commit is no longer drawn. The widening leaves the area at 109.40 um2, the mean and worst at tt_025C_3v30 at 2.889 and 4.694 pW, and the worst at tt_100C_3v30 at 250.9 pW, and moves the mean at tt_100C_3v30 from 154.7 to 154.9 pW. The sizing page gives the reason for the widening and the setup that it buys (section Clock inverter and widths).

The worst state of sedff_1 is D = 0, DE = 1, SI = 1, SE = 0, CLK = 0 with Q = 1 at every corner, and the least is every input high with Q = 1 and CLK = 1. A bit whose clock is stopped high leaks less on average than one stopped low: 2.616 against 3.162 pW at 25 C, and 140.8 against 168.9 pW at tt and 100 C. The report gives the least, mean and worst for each clock level with the states named, and the CSV gives every state.

The library's other flip-flops
------------------------------

sdff_1 and edff_1 are run from their extracted netlists by the same measure at tt_025C_3v30 and tt_100C_3v30, in their 32 and 16 states, so that the worst state of every flip-flop of the library stands beside the bit's (report section Flip-flops of the library). The figures below come from ``python3 -m oxscan.studies.sleep_leakage`` pinned to 3 cores, whose report was committed at d255821.

=======  ============  =========  ==========  ===========================
Cell     Corner        Mean (pW)  Worst (pW)  Worst state
=======  ============  =========  ==========  ===========================
sdff_1   tt_025C_3v30  2.769      4.035       D=0 SI=1 SE=0 CLK=1 Q=1
sdff_1   tt_100C_3v30  147.8      214.4       D=0 SI=1 SE=0 CLK=1 Q=1
edff_1   tt_025C_3v30  2.435      3.642       D=0 DE=1 CLK=0 Q=1
edff_1   tt_100C_3v30  130.7      194.0       D=0 DE=1 CLK=0 Q=1
sedff_1  tt_025C_3v30  2.889      4.694       D=0 DE=1 SI=1 SE=0 CLK=0 Q=1
sedff_1  tt_100C_3v30  154.9      250.9       D=0 DE=1 SI=1 SE=0 CLK=0 Q=1
=======  ============  =========  ==========  ===========================

edff_1 leaks least of the three in its worst state and on average at both corners, because it holds neither the scan devices of sedff_1 nor the second clock inverter of sdff_1. Its worst state is that of sedff_1 with the scan inputs set aside (D low, DE high, CLK low, storing 1). A bit that needs no scan can therefore be kept in edff_1 for 3.642 pW at worst at 25 C, against 4.694 pW in sedff_1, and in 87.91 um2 (45 sites) against 109.40 um2.

Comparison with the kit cells
-----------------------------

At tt and 25 C, sedff_1 draws 2.889 pW a bit, against 16.50 pW for sdfxtp_1 and 15.68 pW for edfxtp_1 on the same testbench, and against 9.601 and 9.787 pW in the kit's Liberty. At tt and 100 C the order turns: sedff_1 draws 154.9 pW, and the kit cells 97.00 and 90.38 pW on the testbench. sedff_1 leaks about 54 times more at 100 C than at 25 C, and the kit cells only about 6 times more on the testbench. The kit's Liberty gives the kit cells about 320 times more at 100 C (3050 and 3135 pW), so the testbench and the kit's Liberty disagree there by a factor of 31 for sdfxtp_1 and 35 for edfxtp_1. The study does not settle which is right. In a separate run, which the study does not repeat, a single off pfet_01v8_hvt of 0.42/0.15 um with 1.8 V across it drew 2.26 pA at 25 C and 3.84 pA at 100 C with these models, while a pair of off nfet_01v8 (0.42 and 0.36 um wide) drew about 80 times more at 100 C than at 25 C, so the hvt pfets set most of the kit cells' leakage at 25 C on the testbench and change little with temperature.

Note that the kit's Liberty has no ff file at 100 C and 1.8 V. The ff rows therefore set the testbench at 1.8 V beside the kit's ff_100C_1v95, which is at 1.95 V.

sedff_1 pays for its leakage in area and delay. It is 109.40 um2 (56 sites) against 26.28 and 30.03 um2, and its CLK to Q of 2.103 ns is about five times that of the kit cells.

Second simulation
-----------------

The figure of the extracted cell is checked against a count of its off devices. The worst state of sedff_1 at tt_100C_3v30 is solved again on the schematic of the sizing table, with the end-column junctions of the gate-length study, by the same measure, and the operating point of every net classifies each device. A device is on when its gate lies within 10% of the supply of the rail that turns it on. An off device is alone when on devices join its drain and source to opposite rails, idle when under 10% of the supply lies across it, and stacked otherwise. Each lone off device is then simulated by itself, off with the full supply across it, at its own W and L, and the sum of these currents must lie within 30% of the extracted cell's current in that state, either way (a ratio from 1/1.3 to 1.3), or the study fails. The bound lets the shared columns of the drawn cell, which have smaller junctions than the end columns given to the single devices, and the one stacked device, which the sum leaves out, pull the figures apart, and it fails a factor of 2 either way.

In the worst state 19 devices are on, 12 are off alone, one is stacked and 6 are idle. The 12 lone devices are 8 nfets of 8.672 pA each and 4 pfets of 0.1245 pA each, all at W = 0.42 um and L = 1.05 um, which sum to 69.88 pA. The extracted sedff_1 draws 76.03 pA in that state, so the ratio is 0.919.

What was not run
----------------

The study does not run ss, sf or fs, nor any temperature other than 25 C and 100 C, and sedff_1 is simulated only at 3.3 V. The kit cells are simulated only at 1.8 V, so the testbench is never set at the 1.95 V of the kit's ff Liberty. The second simulation covers one state at one corner. The leakage of a bit while its clock runs is not studied, nor is the bank macro, whose wiring and spine add to the leakage of its 32 bits. The figures of the kit's Liberty are read, not checked, and the study does not explain why they differ from the testbench at 100 C.
