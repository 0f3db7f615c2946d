Device sizing
=============

The cells are sized for sleep leakage first, then area, then delay. The inverter inv_1 uses one sky130_fd_pr__nfet_g5v0d10v5 and one sky130_fd_pr__pfet_g5v0d10v5, each W = 0.42 um (the kit's least width) with one finger and L = 1.05 um, which is the longest length that fits a cell of 4 sites.

Gate length of inv_1
--------------------

The gate length is chosen by the mean leakage of inv_1's two input states, measured by ``python3 -m oxscan.gate_length``, which writes the report ``reports/gate_length.md``. Each device is simulated alone, biased off with \|Vds\| = 3.3 V and Vgs = 0, as an ngspice DC operating point at tt_025C_3v30 (tt models, 25 C, 3.3 V) with the options of the ``[spice]`` table of the sign-off configuration (gmin=1e-18 abstol=1e-16). With A = 0 the cell draws the off nfet's supply current, and with A = 1 the off pfet's. The sweep holds the kit's least length and the longest length that fits each cell width from 3 to 8 sites.

=======  =====  ==========  ==========  =========
L (um)   Sites  A = 0 (pA)  A = 1 (pA)  Mean (pA)
=======  =====  ==========  ==========  =========
0.50     3      3.586       0.02040     1.803
0.57     3      1.232       0.01088     0.6213
1.05     4      0.1755      0.01020     0.09283
1.53     5      0.1041      0.01004     0.05705
2.01     6      0.04225     0.01002     0.02613
2.49     7      0.01810     0.01001     0.01406
2.97     8      0.01267     0.01001     0.01134
=======  =====  ==========  ==========  =========

The off nfet sets the leakage, and it falls steadily with length until it meets a floor of about 0.010 pA, where the off pfet already sits at every length but the shortest. Leakage alone would therefore ask for an ever wider cell, so the length is picked by this rule: within one cell width the least mean leakage wins, and a wider cell is taken only when it at least halves the mean leakage for every site that it adds. The step from 3 to 4 sites cuts the mean leakage by a factor of 6.7 and is taken. The step to 5 sites saves 39% and the step to 6 sites 72% against the 75% that two sites must buy, so neither is taken.

Note that gmin must stay low for these currents to mean anything. With the ngspice default gmin of 1e-12 S, the same run measures 3.320 pA for the off pfet and 6.886 pA for the off nfet at L = 0.5 um, because gmin across 3.3 V adds about 3.3 pA to each device.

The states in the table are built from single-device currents. As a second simulation, inv_1 is written from the sizing table and simulated as one cell at each input state, and the study fails unless its supply current lies within 10% of the single-device state. At L = 1.05 um the whole cell draws 0.1755 pA with A = 0 and 0.01023 pA with A = 1.

Note that every device of this comparison, the whole-cell check included, is simulated without drain and source areas. For such a device the kit's model adds a drain junction leakage of about 0.010 pA, which is the floor in the table. The drawn inv_1, whose devices carry their areas from the extraction, leaks 0.19 fA with A = 1 at tt_025C_3v30 (see "Characterisation", section Leakage), so the pfet figures here overstate what a drawn cell leaks. The nfet figures, and with them the choice of length, are not changed by it: the drawn inv_1 leaks 0.1655 pA with A = 0 against 0.1755 pA here. The comparison is rerun with drawn junctions when it is extended to 100 C.

Only tt at 25 C was simulated. The ss and ff corners, other temperatures and other widths were not run. The delay cost of the longer gate was not measured by this comparison, and comes with the characterisation of inv_1.

Rerunning the comparison
------------------------

You can rerun the comparison with ``python3 -m oxscan.gate_length``. It needs ngspice on your PATH and PDK_ROOT set to the folder that holds sky130A, and it reads the options from the sign-off configuration each time, so a change there shows up in the next run. It writes one deck and its ngspice log per device and length under build/study/gate_length/ and rewrites the report. CI reruns it and holds the committed report equal to the new one.
