Device sizing
=============

The cells are sized for sleep leakage first, then area, then delay. Every device is a sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5 of W = 0.42 um (the kit's least width) with one finger, and every device of a cell has the same gate length. The gate length is picked by the leakage studies below, one for inv_1 and one for mux2_1. The sizing table holds the picked length.

Gate length of inv_1
--------------------

The gate length is chosen by the mean leakage of inv_1's two input states, measured by ``python3 -m oxscan.gate_length``, which writes the report "inv_1 gate length". Each device is simulated alone, biased off with \|Vds\| = 3.3 V and Vgs = 0, as an ngspice DC operating point at tt_025C_3v30 (tt models, 25 C, 3.3 V). The options are those of the ``[spice]`` table of the sign-off configuration (gmin=1e-18 abstol=1e-16) and the characteriser's operating-point option ``klu``. With A = 0 the cell draws the off nfet's current, and with A = 1 the off pfet's. The sweep holds the kit's least length and the longest length that fits each cell width from 3 to 12 sites.

Every device is given the drain and source junctions of the PCell's end column, which runs 0.285 um from the end of the diffusion to the gate, so ad = as = W x 0.285 um = 0.1197 um2 and pd = ps = 2 (W + 0.285 um) = 1.41 um. These are exactly the values that Magic's extraction of inv_1 gives its two devices, and the tests hold the study's junctions to that extraction.

Each state is read as the current returned to the sources at 0 V. The body source of the off pfet carries only its drain junction, under 1e-17 A, and ngspice resolves a source current only to about 2.8e-17 A, so the A = 1 state would read round-off on the supply side.

Starting from the shortest length, a longer one is taken only when the mean leakage falls by at least 2^(dL / 0.48 um), where dL is the length added to every gate and the fall is held against the last length taken. inv_1 holds one gate in each row, so 0.48 um of gate length is one site of cell width, and the rule asks a wider cell to at least halve the mean leakage for every site that it adds.

=======  =====  ==========  ==========  =========  ============  ========  =====  =====
L (um)   Sites  A = 0 (pA)  A = 1 (pA)  Mean (pA)  Against (um)  Falls by  Needs  Taken
=======  =====  ==========  ==========  =========  ============  ========  =====  =====
0.50     3      3.576       0.01039     1.793                                     yes
0.57     3      1.222       0.0008212   0.6113     0.50          2.93      1.11   yes
1.05     4      0.1655      0.0001993   0.08286    0.57          7.38      2      yes
1.53     5      0.09412     3.562e-05   0.04708    1.05          1.76      2      no
2.01     6      0.03230     1.670e-05   0.01616    1.05          5.13      4      yes
2.49     7      0.008148    1.389e-05   0.004081   2.01          3.96      2      yes
2.97     8      0.002719    1.229e-05   0.001366   2.49          2.99      2      yes
3.45     9      0.001206    1.125e-05   0.0006085  2.97          2.24      2      yes
3.93     10     0.0006565   1.054e-05   0.0003335  3.45          1.82      2      no
4.41     11     0.0004448   1.204e-05   0.0002284  3.45          2.66      4      no
4.89     12     0.0003319   1.396e-05   0.0001729  3.45          3.52      8      no
=======  =====  ==========  ==========  =========  ============  ========  =====  =====

The study picks L = 3.45 um (9 sites). The off nfet sets the mean at every length, and the off pfet lies under 0.001 pA from 0.57 um on. The step from 2.97 to 3.45 um cuts the mean by 2.24 against the 2 that it must buy, and is taken. The step on to 3.93 um cuts it by only 1.82, and the steps to 4.41 and 4.89 um by 2.66 and 3.52 against 4 and 8, so none of the three longer lengths is taken and the rule has stopped inside the sweep. The study fails if the rule takes the longest length of its sweep, because such a pick says only that the sweep must go longer.

The earlier choice of L = 1.05 um rested on devices simulated without drain and source areas. For such a device the kit's model adds a drain junction leakage of about 0.010 pA, which held the mean of every length above 0.010 pA. The rule then refused the step from 1.05 to 2.01 um (a fall of 3.55 against 4), and every step after it. With the junctions of the drawn devices the same step falls by 5.13 and is taken.

Note that gmin must stay low for these currents to mean anything. With the ngspice default gmin of 1e-12 S, the same run measures 3.310 pA for the off pfet and 6.876 pA for the off nfet at L = 0.5 um, with junctions, because gmin across 3.3 V adds about 3.3 pA to each device.

The states in the table are built from single-device currents. As a second simulation, inv_1 is written from the sizing table with the same junctions and simulated as one cell at each input state, and the study fails unless the current that it returns to VGND and VNB lies within 10% of the single-device state. The check runs at the length that the sizing table holds, 3.45 um, where the whole cell returns 0.001206 pA with A = 0 and 1.125e-05 pA with A = 1, equal to the single devices to four digits. At 1.05 um, before the table held 3.45 um, the same check gave 0.1655 pA and 0.0001993 pA, again equal to four digits.

Gate length of mux2_1
---------------------

The multiplexer mux2_1 (X = S ? A1 : A0) holds 12 devices, all at W = 0.42 um with one finger and one gate length.

======  ====  ====  ==================================
Device  Kind  Gate  Place
======  ====  ====  ==================================
MNS     n     S     S inverter, drives sb
MPS     p     S     S inverter, drives sb
MNA0    n     A0    pull-down of xb, A0 stack
MNSB    n     sb    pull-down of xb, A0 stack
MNA1    n     A1    pull-down of xb, A1 stack
MNS1    n     S     pull-down of xb, A1 stack
MPS1    p     S     pull-up of xb, A0 stack
MPA0    p     A0    pull-up of xb, A0 stack
MPA1    p     A1    pull-up of xb, A1 stack
MPSB    p     sb    pull-up of xb, A1 stack
MNX     n     xb    output inverter, drives X
MPX     p     xb    output inverter, drives X
======  ====  ====  ==================================

The gate length is measured by ``python3 -m oxscan.mux2_gate_length``, which writes the report "mux2_1 gate length". The study writes mux2_1 from the sizing table as a subcircuit at each length of the inv_1 sweep, with every device at that length and given the end-column junctions of inv_1. The study holds one copy of the cell in each of the 8 input states and solves them in one ngspice DC operating point per length at tt_025C_3v30, through the characteriser's own leakage deck, with the same options as inv_1. The study fails unless X in every state lies within 10% of the supply at the level of its function. The leakage of a state is the current drawn from VPWR and VPB.

The length is picked by the rule of inv_1. The price is counted in gate length, so a step of 0.48 um costs the same factor of 2 here, although it adds 6 sites to mux2_1, which places six gates side by side.

=======  =====  =========  ==========  ==========  ============  ========  =====  =====
L (um)   Sites  Mean (pA)  Worst (pA)  Least (pA)  Against (um)  Falls by  Needs  Taken
=======  =====  =========  ==========  ==========  ============  ========  =====  =====
0.50     13     6.124      9.337       3.599                                      yes
0.57     14     2.115      3.237       1.223       0.50          2.9       1.11   yes
1.05     20     0.3063     0.4834      0.1660      0.57          6.91      2      yes
1.53     26     0.1753     0.2787      0.09427     1.05          1.75      2      no
2.01     32     0.05984    0.09596     0.03240     1.05          5.12      4      yes
2.49     38     0.01505    0.02423     0.008247    2.01          3.98      2      yes
2.97     44     0.005016   0.008158    0.002810    2.49          3         2      yes
3.45     50     0.002208   0.003587    0.001298    2.97          2.27      2      yes
3.93     56     0.001189   0.001955    0.0007451   3.45          1.86      2      no
4.41     62     0.0008023  0.001322    0.0005369   3.45          2.75      4      no
4.89     68     0.0006219  0.0009853   0.0004536   3.45          3.55      8      no
=======  =====  =========  ==========  ==========  ============  ========  =====  =====

The worst state is A0 = 0, A1 = 1, S = 0 at every length. The least is A0 = A1 = S = 1 up to 4.41 um, and A0 = A1 = 0, S = 1 at 4.89 um.

The study picks L = 3.45 um (50 sites), the same length as for inv_1. The step from 2.97 to 3.45 um cuts the mean by 2.27 against 2 and is taken. The step on to 3.93 um cuts it by 1.86, and the steps to 4.41 and 4.89 um by 2.75 and 3.55 against 4 and 8, so none of them is taken. Note that 1.05 and 1.53 um lie in the kit model's bin for L from 1 to 2 um, 2.01 to 3.93 um in its bin from 2 to 4 um, and 4.41 and 4.89 um in its bin from 4 to 8 um. The leakage falls faster with length in the bin from 2 to 4 um than in the one below it.

From 3.45 um on, the states of mux2_1 are only 16 to 130 times the round-off of a source current, and the characteriser's deck reads them on the supply side. The state A0 = 1, A1 = 0, S = 0 at 3.45 um reads 6% under the sum of its four off devices taken from the inv_1 study. An error of 6% in any one mean would move neither of the two steps around the pick, which clear their price by 13% and miss it by 7%.

As a second simulation, the state A0 = 1, A1 = 0, S = 0 is checked against the extracted inv_1 at the length with which inv_1 was extracted. That state leaves exactly two off nfets (MNS and MNX) and two off pfets (MPA0 and MPSB) at the full off bias, so it must draw twice the sum of inv_1's two leakage states. With inv_1 simulated from its extraction by the characteriser's deck at L = 3.45 um, the mux2_1 state draws 0.002292 pA against 0.002361 pA, 3% apart. The test allows 2%, plus 5.6e-17 A (two steps of the source-current round-off) for the mux2_1 state and for each of the four inv_1 states in the sum. At 1.05 um, before the table held 3.45 um, the state drew 0.3313 pA against 0.3314 pA.

What was not run
----------------

Only tt at 25 C was simulated, for both cells. The ss and ff corners, other temperatures, other widths and lengths past 4.89 um were not run. The delay cost of the longer gate was not measured, and comes with the characterisation of each cell. The mux2_1 cell simulated is the sizing table's schematic with the end-column junctions, not an extraction of the drawn mux2_1, whose shared columns are shorter and whose wiring is not included.

Rerunning the studies
---------------------

You can rerun the inv_1 study with ``python3 -m oxscan.gate_length`` and the mux2_1 study with ``python3 -m oxscan.mux2_gate_length``. Each needs ngspice on your PATH and PDK_ROOT set to the folder that holds sky130A, and reads its options from the sign-off configuration and the characterisation settings each time, so a change there shows up in the next run. The inv_1 study writes one deck and its ngspice log per device and length under build/study/gate_length/, and the mux2_1 study one subcircuit, deck and log per length under build/study/mux2_gate_length/. Each rewrites its report.

``make study`` runs both studies and writes their reports into build/reports/, and ``make report`` then copies them over the committed reports. CI reruns the inv_1 study and holds the committed report equal to the new one. Both studies take about a second on 8 cores.
