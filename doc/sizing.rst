Device sizing
=============

The cells are sized for sleep leakage first, then area, then delay. Every device is a sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5, with one finger except in inv_4 and the output stage of buf_2. In inv_1, mux2_1 and sdff_1 every device is of W = 0.42 um (the kit's least width), and every device of a cell has the same gate length. The gate length is picked by the leakage studies below, one each for inv_1, mux2_1 and sdff_1, and the sdff_1 study also compares widths. sedff_1 is sized one gate column at a time by the same rule, and nine of its pfets are wider. edff_1 is sized by the rule of sedff_1, and six of its pfets are wider. The sizing table holds the picked lengths and widths.

Gate length of inv_1
--------------------

The gate length is chosen by the mean leakage of inv_1's two input states, measured by ``python3 -m oxscan.studies.gate_length``, which writes the report "inv_1 gate length". Each device is simulated alone, biased off with \|Vds\| = 3.3 V and Vgs = 0, as an ngspice DC operating point at two corners. The first is tt_025C_3v30 (tt models, 25 C, 3.3 V), read from the locked sign-off limits. The second is tt_100C_3v30 (tt models, 100 C, 3.3 V), a study corner that the study builds itself because the sign-off limits do not hold it. The decks of both corners run side by side in one pool. The options are those of the ``[spice]`` table of the sign-off configuration (gmin=1e-18 abstol=1e-16) and the characteriser's operating-point option ``klu``. With A = 0 the cell draws the off nfet's current, and with A = 1 the off pfet's. The sweep holds the kit's least length and the longest length that fits each cell width from 3 to 12 sites.

Every device is given the drain and source junctions of the PCell's end column, which runs 0.285 um from the end of the diffusion to the gate, so ad = as = W x 0.285 um = 0.1197 um2 and pd = ps = 2 (W + 0.285 um) = 1.41 um. These are the values that Magic's extraction of inv_1 gives its two devices, and the tests hold the study's junctions to that extraction.

Each state is read as the current returned to the sources at 0 V. At 25 C the body source of the off pfet carries only its drain junction, under 1e-17 A, and ngspice resolves a source current only to about 2.8e-17 A, so the A = 1 state would read round-off on the supply side.

======  =====  ================  ================  =================  =================
L (um)  Sites  A = 0, 25 C (pA)  A = 1, 25 C (pA)  A = 0, 100 C (pA)  A = 1, 100 C (pA)
======  =====  ================  ================  =================  =================
0.50    3      3.576             0.01039           125.3              2.918
0.57    3      1.222             0.0008212         53.85              0.4573
1.05    4      0.1655            0.0001993         8.672              0.1245
1.53    5      0.09412           3.562e-05         5.289              0.04110
2.01    6      0.03230           1.670e-05         2.909              0.02723
2.49    7      0.008148          1.389e-05         1.470              0.02421
2.97    8      0.002719          1.229e-05         0.8732             0.02253
3.45    9      0.001206          1.125e-05         0.6326             0.02146
3.93    10     0.0006565         1.054e-05         0.5235             0.02072
4.41    11     0.0004448         1.204e-05         0.4745             0.02132
4.89    12     0.0003319         1.396e-05         0.4458             0.02199
======  =====  ================  ================  =================  =================

Starting from the shortest length, a longer one is taken only when the mean leakage falls by at least 2^(dL / 0.48 um) at 25 C and at 100 C alike, where dL is the length added to every gate and each fall is held against the last length taken at the same temperature. inv_1 holds one gate in each row, so 0.48 um of gate length is one site of cell width, and the rule asks a wider cell to at least halve the mean leakage for every site that it adds, at both temperatures.

The rule judges 100 C as well as 25 C because the energy that a part draws asleep is set by its hot hours. The mean leakage of inv_1 at 100 C is 53 times that at 25 C at L = 1.05 um and 537 times at 3.45 um, so a few hours hot outweigh many hours at room temperature. The per-bit sleep-leakage study also judges the bits at tt_100C_3v30, as well as at every sign-off corner.

======  =====  ==============  ===============  ============  ==========  ===========  =====  =====
L (um)  Sites  Mean 25 C (pA)  Mean 100 C (pA)  Against (um)  Falls 25 C  Falls 100 C  Needs  Taken
======  =====  ==============  ===============  ============  ==========  ===========  =====  =====
0.50    3      1.793           64.09                                                          yes
0.57    3      0.6113          27.16            0.50          2.93        2.36         1.11   yes
1.05    4      0.08286         4.398            0.57          7.38        6.17         2      yes
1.53    5      0.04708         2.665            1.05          1.76        1.65         2      no
2.01    6      0.01616         1.468            1.05          5.13        3.00         4      no
2.49    7      0.004081        0.7469           1.05          20.3        5.89         8      no
2.97    8      0.001366        0.4479           1.05          60.7        9.82         16     no
3.45    9      0.0006085       0.3270           1.05          136         13.4         32     no
3.93    10     0.0003335       0.2721           1.05          248         16.2         64     no
4.41    11     0.0002284       0.2479           1.05          363         17.7         128    no
4.89    12     0.0001729       0.2339           1.05          479         18.8         256    no
======  =====  ==============  ===============  ============  ==========  ===========  =====  =====

The study picks L = 1.05 um (4 sites). The step from 0.57 to 1.05 um cuts the mean by 7.38 at 25 C and 6.17 at 100 C against the 2 that it must buy, and is taken. The step on to 1.53 um falls short at both temperatures (1.76 and 1.65 against 2). Every longer step pays at 25 C and fails at 100 C. The closest is the step to 2.01 um, which cuts the mean by 5.13 at 25 C but only 3.00 at 100 C against 4. At 100 C the mean flattens past 3 um (0.448 pA at 2.97 um and 0.234 pA at 4.89 um), so the hot falls lag the price further at every longer length. The off nfet sets the mean at every length and at both temperatures. The study fails if the rule takes the longest length of its sweep, because such a pick says only that the sweep must go longer.

With the 25 C rule alone, the same table picks L = 3.45 um (9 sites). That rule takes 2.01, 2.49, 2.97 and 3.45 um in turn (falls of 5.13, 3.96, 2.99 and 2.24, each held against the last length taken) and stops at 3.93 um (1.82 against 2). The 100 C rule alone picks 1.05 um, as does the two-temperature rule. The pick therefore depends on the temperature judged. A separate review run of the same single-device decks, which the study does not repeat, found that tt at 0 C and 40 C picks 3.45 um (40 C by a margin of 4.9%), tt at 55 C and 70 C picks 2.97 um, and ss at 100 C picks 1.05 um.

Note that the junctions must be given. For a device simulated without drain and source areas, the kit's model adds a drain junction leakage of about 0.010 pA at 25 C, which holds the mean of every length above 0.010 pA and changes the falls of the long lengths.

Note also that gmin must stay low for these currents to mean anything. With the ngspice default gmin of 1e-12 S, the same run at 25 C measures 3.310 pA for the off pfet and 6.876 pA for the off nfet at L = 0.5 um, with junctions, because gmin across 3.3 V adds about 3.3 pA to each device.

The states in the table are built from single-device currents. As a second simulation, inv_1 is written from the sizing table with the same junctions and simulated as one cell at each input state at tt_025C_3v30, and the study fails unless the current that it returns to VGND and VNB lies within 10% of the single-device state. The check runs at the length that the sizing table holds. At 1.05 um the whole cell returns 0.1655 pA with A = 0 and 0.0001993 pA with A = 1, and at 3.45 um it returned 0.001206 pA and 1.125e-05 pA, each equal to the single devices to four digits.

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

The gate length is measured by ``python3 -m oxscan.studies.cell_gate_length mux2_1``, which writes the report "mux2_1 gate length". The study writes mux2_1 from the sizing table as a subcircuit at each length of the inv_1 sweep, with every device at that length and given the end-column junctions of inv_1. The study holds one copy of the cell in each of the 8 input states and solves them in one ngspice DC operating point per length and corner, through the characteriser's own leakage deck, at the two corners of inv_1 (tt_025C_3v30 and tt_100C_3v30) and with the same options. The decks of both corners run in one pool. The study fails unless X in every state lies within 10% of the supply at the level of its function. The leakage of a state is the current drawn from VPWR and VPB.

The length is picked by the two-temperature rule of inv_1. The price is counted in gate length, so a step of 0.48 um costs the same factor of 2 here, although it adds 6 sites to mux2_1, which places six gates side by side.

======  =====  ==============  ===============  ============  ==========  ===========  =====  =====
L (um)  Sites  Mean 25 C (pA)  Mean 100 C (pA)  Against (um)  Falls 25 C  Falls 100 C  Needs  Taken
======  =====  ==============  ===============  ============  ==========  ===========  =====  =====
0.50    13     6.124           220.9                                                          yes
0.57    14     2.115           95.22            0.50          2.90        2.32         1.11   yes
1.05    20     0.3063          16.74            0.57          6.91        5.69         2      yes
1.53    26     0.1753          10.35            1.05          1.75        1.62         2      no
2.01    32     0.05984         5.852            1.05          5.12        2.86         4      no
2.49    38     0.01505         3.148            1.05          20.3        5.32         8      no
2.97    44     0.005016        2.027            1.05          61.1        8.25         16     no
3.45    50     0.002208        1.571            1.05          139         10.7         32     no
3.93    56     0.001189        1.362            1.05          258         12.3         64     no
4.41    62     0.0008023       1.269            1.05          382         13.2         128    no
4.89    68     0.0006219       1.214            1.05          493         13.8         256    no
======  =====  ==============  ===============  ============  ==========  ===========  =====  =====

The worst state is A0 = 0, A1 = 1, S = 0 at every length and at both temperatures. The least is A0 = A1 = S = 1 at every length at 100 C, and at 25 C up to 4.41 um, with A0 = A1 = 0, S = 1 least at 4.89 um.

The study picks L = 1.05 um (20 sites), the same length as for inv_1. The step from 0.57 to 1.05 um cuts the mean by 6.91 at 25 C and 5.69 at 100 C against 2, and is taken. The step to 1.53 um falls short at both temperatures (1.75 and 1.62 against 2). The step to 2.01 um cuts the mean by 5.12 at 25 C but only 2.86 at 100 C against 4, and every longer step likewise pays at 25 C and fails at 100 C. With the 25 C rule alone the same table picks 3.45 um, where the step from 2.97 um falls 2.27 against 2 and the step on to 3.93 um falls 1.86. Note that 1.05 and 1.53 um lie in the kit model's bin for L from 1 to 2 um, 2.01 to 3.93 um in its bin from 2 to 4 um, and 4.41 and 4.89 um in its bin from 4 to 8 um.

From 3.45 um on, the 25 C states of mux2_1 are only 16 to 130 times the round-off of a source current, and the characteriser's deck reads them on the supply side, where a state can read a few percent off. At 100 C every state draws at least 0.54 pA, far above the round-off. The step that comes nearest its price at either temperature is the step to 1.53 um at 25 C, which misses it by 13% (1.75 against 2), so an error of a few percent in any one mean moves no step of the table.

As a second simulation, the state A0 = 1, A1 = 0, S = 0 is checked against the extracted inv_1 at the length with which inv_1 was extracted. That state leaves exactly two off nfets (MNS and MNX) and two off pfets (MPA0 and MPSB) at the full off bias, so it must draw twice the sum of inv_1's two leakage states. With inv_1 simulated from its extraction by the characteriser's deck at L = 1.05 um, the mux2_1 state draws 0.3313 pA against 0.3314 pA. At 3.45 um it drew 0.002292 pA against 0.002361 pA, 3% apart. The test allows 2%, plus 5.6e-17 A (two steps of the source-current round-off) for the mux2_1 state and for each of the four inv_1 states in the sum.

Gate length and width of sdff_1
-------------------------------

The scan flip-flop sdff_1 (Q takes SE ? SI : D on the rise of CLK) holds 32 devices, all at W = 0.42 um with one finger and one gate length. The scan multiplexer is the complex gate of mux2_1 and drives db = !(SE ? SI : D). Two inverters make clkn and clkp from CLK, so the latches see sharp internal clocks and CLK loads one inverter. The master and the slave are transmission-gate latches, each with an inverter and a clocked inverter in its feedback. The feedback is cut while its latch is open, so no write fights a keeper and every device can be of the least width. Q is driven from s2 by an inverter of its own.

======  ====  =====  ===========================================
Device  Kind  Gate   Place
======  ====  =====  ===========================================
MNSE    n     SE     SE inverter, drives seb
MPSE    p     SE     SE inverter, drives seb
MND     n     D      pull-down of db, D stack
MNSEB   n     seb    pull-down of db, D stack
MNSI    n     SI     pull-down of db, SI stack
MNSE1   n     SE     pull-down of db, SI stack
MPSE1   p     SE     pull-up of db, D stack
MPD     p     D      pull-up of db, D stack
MPSEB   p     seb    pull-up of db, SI stack
MPSI    p     SI     pull-up of db, SI stack
MNCK    n     CLK    clock inverter, drives clkn
MPCK    p     CLK    clock inverter, drives clkn
MNCKB   n     clkn   clock inverter, drives clkp
MPCKB   p     clkn   clock inverter, drives clkp
MNTM    n     clkn   master transmission gate, db to m1
MPTM    p     clkp   master transmission gate, db to m1
MNM     n     m1     master inverter, drives m2
MPM     p     m1     master inverter, drives m2
MNFM    n     clkp   master feedback, enabled while CLK is high
MNFMD   n     m2     master feedback
MPFM    p     clkn   master feedback, enabled while CLK is high
MPFMD   p     m2     master feedback
MNTS    n     clkp   slave transmission gate, m2 to s1
MPTS    p     clkn   slave transmission gate, m2 to s1
MNS     n     s1     slave inverter, drives s2
MPS     p     s1     slave inverter, drives s2
MNFS    n     clkn   slave feedback, enabled while CLK is low
MNFSD   n     s2     slave feedback
MPFS    p     clkp   slave feedback, enabled while CLK is low
MPFSD   p     s2     slave feedback
MNQ     n     s2     output inverter, drives Q
MPQ     p     s2     output inverter, drives Q
======  ====  =====  ===========================================

The gate length and width are measured by ``python3 -m oxscan.studies.cell_gate_length sdff_1``, which writes the report "sdff_1 gate length". The study writes sdff_1 from the sizing table as a subcircuit with the end-column junctions of inv_1, once at each length of the inv_1 sweep and once at each width of 0.42, 0.63 and 0.84 um at the sized length. Each variant is measured at tt_025C_3v30 and tt_100C_3v30 in the 32 states of a bit asleep: each stored value, with CLK stopped low and stopped high, and every level of D, SI and SE. The characteriser's own flip-flop leakage measure is used. A transient stores each state, and the nets that it leaves within 10% of a rail seed a DC operating point of that state by .nodeset. Q is confirmed at the stored value after the transient and in the operating point. The leakage of a state is the current drawn from VPWR and VPB.

The length is picked by the two-temperature rule of inv_1. It picks L = 1.05 um (50 sites), as for inv_1 and mux2_1. The step from 0.57 to 1.05 um cuts the mean by 6.90 at 25 C and 5.64 at 100 C against 2, and is taken. The step to 1.53 um falls short at both temperatures (1.75 and 1.61 against 2), and every longer step pays at 25 C and fails at 100 C (2.01 um cuts the mean by 5.09 at 25 C and 2.81 at 100 C against 4). The width is picked as the one with the least mean at both temperatures, which is the kit's least width of 0.42 um. Widening every device to 0.84 um raises the mean from 0.8393 to 1.081 pA at 25 C and from 46.26 to 66.78 pA at 100 C.

States are given as D SI SE CLK Q.

======  =========  ==========  ===========  ==========  ===========
Corner  Mean (pA)  Worst (pA)  Worst state  Least (pA)  Least state
======  =========  ==========  ===========  ==========  ===========
25 C    0.8393     1.223       0 1 0 1 1    0.5744      1 1 1 1 1
100 C   46.26      67.80       0 1 0 0 1    32.15       1 1 1 1 1
======  =========  ==========  ===========  ==========  ===========

These are the figures at L = 1.05 um and W = 0.42 um from the committed report, which CI reruns. Times 3.3 V, the mean at 25 C is 2.77 pW a bit. The worst states store 1 with D low and SI high, and the least stores 1 with every input high. The clock inverters cost about one off nfet (about 0.17 pA at 25 C) at either clock level, because one of clkn and clkp is always high. Driving the latches from CLK and clkn alone would save that in the states with CLK high only, and would load CLK with six gates and let a slow CLK edge overlap the two latches, so the second inverter is kept.

Gate lengths and widths of sedff_1
----------------------------------

The scan flip-flop with data enable sedff_1 (Q takes SE ? SI : (DE ? D : Q) on the rise of CLK) holds 38 devices with one finger each. Its scan multiplexer drives db = !(SE ? SI : (DE ? D : Q)), and its hold path takes Q back to the gates of MNFB and MPFB. The latches are those of sdff_1, with one clock inverter. CLK itself serves as the true clock and clkn as its complement.

======  ====  =====  ===========================================  ======  ======  ==========  ===========
Device  Kind  Gate   Place                                        W (um)  L (um)  Alone 25 C  Alone 100 C
======  ====  =====  ===========================================  ======  ======  ==========  ===========
MNSE    n     SE     SE inverter, drives seb                      0.42    1.05    32          32
MPSE    p     SE     SE inverter, drives seb                      0.42    1.05    32          32
MNDE    n     DE     DE inverter, drives deb                      0.42    1.05    32          32
MPDE    p     DE     DE inverter, drives deb                      0.42    1.05    32          32
MND     n     D      pull-down of n0, D branch                    0.42    1.05    8           8
MNDE1   n     DE     pull-down of n0, D branch                    0.42    1.05    4           4
MNDEB   n     deb    pull-down of n0, hold branch                 0.42    1.05    4           4
MNFB    n     Q      pull-down of n0, hold branch                 0.42    1.05    8           8
MNSE1   n     SE     pull-down of db, SI stack                    0.42    1.05    8           8
MNSI    n     SI     pull-down of db, SI stack                    0.42    1.05    16          16
MNSEB   n     seb    pull-down of db, from n0                     0.42    1.05    8           8
MPSE1   p     SE     pull-up of p0                                0.84    1.05    8           8
MPD     p     D      pull-up of db, D branch                      0.84    1.05    8           8
MPDEB   p     deb    pull-up of db, D branch                      0.84    1.05    4           4
MPFB    p     Q      pull-up of db, hold branch                   0.84    1.05    8           8
MPDE1   p     DE     pull-up of db, hold branch                   0.84    1.05    4           4
MPSI    p     SI     pull-up of db, SI stack                      0.84    1.05    16          16
MPSEB   p     seb    pull-up of db, SI stack                      0.84    1.05    8           8
MNCK    n     CLK    clock inverter, drives clkn                  0.42    1.05    32          32
MPCK    p     CLK    clock inverter, drives clkn                  0.84    1.05    32          32
MNTM    n     clkn   master transmission gate, db to m1           0.42    1.05    12          12
MPTM    p     CLK    master transmission gate, db to m1           0.42    1.05    12          12
MNM     n     m1     master inverter, drives m2                   0.42    1.05    32          32
MPM     p     m1     master inverter, drives m2                   0.42    1.05    32          32
MNFM    n     CLK    master feedback, enabled while CLK is high   0.42    0.50    0           0
MNFMD   n     m2     master feedback                              0.42    1.05    16          16
MPFM    p     clkn   master feedback, enabled while CLK is high   0.42    0.50    0           0
MPFMD   p     m2     master feedback                              0.42    1.05    16          16
MNTS    n     CLK    slave transmission gate, m2 to s1            0.42    1.05    12          12
MPTS    p     clkn   slave transmission gate, m2 to s1            0.42    1.05    12          12
MNS     n     s1     slave inverter, drives s2                    0.42    1.05    32          32
MPS     p     s1     slave inverter, drives s2                    0.42    1.05    32          32
MNFS    n     clkn   slave feedback, enabled while CLK is low     0.42    0.50    0           0
MNFSD   n     s2     slave feedback                               0.42    1.05    16          16
MPFS    p     CLK    slave feedback, enabled while CLK is low     0.42    0.50    0           0
MPFSD   p     s2     slave feedback                               0.42    1.05    16          16
MNQ     n     s2     output inverter, drives Q                    0.42    1.05    32          32
MPQ     p     s2     output inverter, drives Q                    0.84    1.05    32          32
======  ====  =====  ===========================================  ======  ======  ==========  ===========

The last two columns give the number of the 64 sleep states in which the device leaks alone, as defined below. The sizes are checked by ``python3 -m oxscan.studies.cell_sizing sedff_1``, which writes the report "sedff_1 sizing". The study writes sedff_1 from the sizing table with the end-column junctions of inv_1, each device at its own W and L. Each of the 64 states (stored value, CLK low and high, and every level of D, DE, SI and SE) is stored and solved at tt_025C_3v30 and tt_100C_3v30 by the characteriser's own flip-flop leakage measure, which also returns the voltage of every net in the operating point.

Column rule
~~~~~~~~~~~

An n and a p device drawn in one gate column share the column's length, and the column costs the same cell width whichever of its devices needs the length. Each column is therefore sized by the two-temperature rule of inv_1, applied to the off currents that its devices carry in the cell. A device is on in a state when its gate lies within 10% of the supply of the rail that turns it on. An off device leaks alone when its drain and source are joined to opposite rails through on devices. It is idle when less than 10% of the supply lies across it, and stacked otherwise.

A device that leaks alone in at least one state at either temperature carries the single device's current there. A column that holds such a device is inv_1's case and takes inv_1's pick, L = 1.05 um. A device that never leaks alone is on, idle or in an off stack with another off device in every state, and is judged by the current of its stack. In sedff_1 only the four clocked feedback devices MNFM, MPFM, MNFS and MPFS never leak alone. They share columns with each other (MNFM with MPFM, MNFS with MPFS, as the study reads from the strips of the drawn cell), so the rule is applied to their stacks and keeps the shortest length, L = 0.50 um. The study fails unless the sizing table holds these lengths.

Note that a net that an nfet pulls up, or a pfet pulls down, stops a threshold short of its rail. Such a device still counts as alone, because its drain and source are held at opposite rails. The least voltage across a device that leaks alone is 2.46 V (MND, with n0 pulled up through MNSEB).

The stacks are measured by the inv_1 study, which writes them in the report "inv_1 gate length". Each stack is two off devices in series with 3.3 V across them, as a feedback inverter holds them while its latch is open. The device at the output end takes each length of the sweep, and the device at the rail end stays at 1.05 um. The column is judged by the mean of the n and p stacks, because the feedback inverter leaves its n stack off with one stored value and its p stack off with the other.

======  =================  =================  ==================  ==================
L (um)  n stack 25 C (pA)  p stack 25 C (pA)  n stack 100 C (pA)  p stack 100 C (pA)
======  =================  =================  ==================  ==================
0.50    0.1202             0.0001338          7.312               0.1210
0.57    0.1138             0.0001213          6.998               0.1060
1.05    0.07546            8.765e-05          4.631               0.07264
1.53    0.05523            2.994e-05          3.502               0.03663
2.01    0.02450            1.592e-05          2.248               0.02628
======  =================  =================  ==================  ==================

From 0.50 to 1.05 um the mean of the stacks falls 1.59 times at 25 C and 1.58 times at 100 C, against the 2.21 that the step must buy, so the step is not taken. No longer length of the sweep pays at both temperatures (2.01 um falls 4.91 and 3.27 against 8.85). The rule keeps 0.50 um.

Clock inverter and widths
~~~~~~~~~~~~~~~~~~~~~~~~~

sedff_1 has one clock inverter where sdff_1 has two. A second inverter would always hold one device that leaks alone, because one of its outputs is high at either clock level, and sedff_1 must fit between two taps (57 sites). It is drawn in 56 sites without it.

MPQ and MPCK are drawn at W = 0.84 um, and this widening was chosen for delay. They drive the largest loads of the cell (Q's load, and the latch gates on clkn). A pfet costs little leakage. The cell without the widening of MPQ and MPCK was not simulated. Counted from the single devices in the states where the two leak alone, it adds 0.0004864 pA to the mean at 25 C and 0.03062 pA at 100 C, 0.06% at each.

The p side of the select gate is drawn at W = 0.84 um as well, for setup. Its three pfets in series (MPSE1, MPD and MPDEB) pull db up when D falls, and at 0.42 um they set sedff_1's longest setup. All seven p devices of the strip are widened, not the three alone. They share one diffusion, and MPSE1 sits apart from MPD and MPDEB, so widening only the three would need a jog in the diffusion at three contact columns, to save up to 1 fF of input load on each of SI, DE and Q. A straight strip also keeps every p device of the select gate equal, and its SI pull-up (MPSI and MPSEB) gains as well. The wider strip reaches down over track 7, so deb is contacted on its bent poly at track 6, and DE climbs the second gate of the crossing pair instead of the first. licon.9 keeps a contact on track 6 clear of a p strip up to 0.87 um wide, so 0.84 um is the widest of the studied widths that fits without moving the pins, and the cell keeps its 56 sites. The generator refuses a wider strip. The nfets stay at 0.42 um, because D rising pulls db down through three nfets, which already set a shorter setup than the pfets.

An off pfet of 0.42 um leaks 0.0001993 pA at 25 C and 0.1245 pA at 100 C, against 0.1655 and 8.672 pA for the nfet of the same size, so a pfet can be widened for delay at little cost in leakage. At both temperatures the largest off current of a pfet that leaks alone is that of a pfet at 0.84 um, 0.0006857 pA at 25 C and 0.1551 pA at 100 C, which is 0.08% and 0.32% of the cell's mean (the report "sedff_1 sizing"). The schematic's mean in that report is 0.8757 pA at 25 C both at commit 56735b2 and at commit 7ce0a4a, and 48.66 against 48.71 pA at 100 C. Counted from the single devices, all nine widened pfets add 0.0009119 pA to the mean at 25 C and 0.05742 pA at 100 C, 0.10% and 0.12%. The extracted cell in the report "sedff_1 sleep leakage" (section Widening of the select gate) keeps its mean of 2.889 pW and its worst of 4.694 pW at tt_025C_3v30, and moves from 154.7 to 154.9 pW in the mean at tt_100C_3v30 with its worst unchanged at 250.9 pW. The figures before the widening there are quoted from that report at commit 56735b2. The area stays 109.40 um2.

The setup of D falling drops by about a third at both corners. The table gives the D setup (ns) with equal CLK and D slews, before the widening from the committed Liberty at commit 56735b2 and after it from ``python3 -m oxscan.char sedff_1`` on the cell of commit 7ce0a4a.

============  ==========  ===========  ==========  ===========  ==========
Corner        Slews (ns)  Fall before  Fall after  Rise before  Rise after
============  ==========  ===========  ==========  ===========  ==========
tt_025C_3v30  0.3         4.646        3.036       2.026        2.221
tt_025C_3v30  3.2         6.604        4.696       1.875        2.050
ss_100C_3v00  0.3         7.003        4.655       3.341        3.619
ss_100C_3v00  3.2         9.154        6.219       3.092        3.294
============  ==========  ===========  ==========  ===========  ==========

The longest setup of the cell at ss_100C_3v00 is now 6.219 ns (D falling, slews of 3.2 ns), 3.78 ns inside the constraint search range of 10 ns, against 9.154 ns before. DE rising falls from 8.487 to 5.797 ns there, SE falling from 8.131 to 5.855 ns and SI falling from 6.246 to 4.894 ns (the worst of each 3 x 3 table). D and SI rising are slower, because db carries the drain junctions of the wider strip when the n stacks pull it down. The worst of D rising goes from 2.226 to 2.535 ns at tt_025C_3v30 and from 3.671 to 3.945 ns at ss_100C_3v00, and that of SI rising from 2.293 to 2.694 ns and from 3.325 to 4.065 ns. At tt_025C_3v30 the input capacitance of D rises from 3.424 to 4.261 fF, of SI from 3.453 to 4.501 fF, of SE from 9.272 to 10.23 fF and of DE from 8.240 to 8.735 fF, and CLK to Q (0.1 ns, 10 fF) from 2.071 to 2.103 ns, because Q drives the wider MPFB.

The characteriser at commit 56735b2 stops on the widened cell in its SI setup probes. There a run's operating point steps gmin from the seeds near the rails and loses the stored 1 (state D=0 DE=1 SI=1 SE=1 CLK=0 Q=1 at tt_025C_3v30, and every input high with CLK=0 and Q=1 at ss_100C_3v00). The figures above come from a run in which such a probe was solved again from every net of its storing transient, as the leakage measure already does. 29 probes at tt_025C_3v30 and 12 at ss_100C_3v00 were solved again, and none outside the SI setup tables. The characteriser now solves such a probe again in the same way, and the committed Liberty describes the widened cell (its CLK to Q at 0.1 ns and 10 fF is the 2.103 ns above).

======  =========  ==========  ===========  ==========  ===========  ==============
Corner  Mean (pA)  Worst (pA)  Worst state  Least (pA)  Least state  Alone / cell
======  =========  ==========  ===========  ==========  ===========  ==============
25 C    0.8757     1.423       0 1 1 0 0 1  0.4555      1 1 1 1 1 1  0.697 to 1.020
100 C   48.71      79.62       0 1 1 0 0 1  26.51       1 1 1 1 1 1  0.657 to 0.995
======  =========  ==========  ===========  ==========  ===========  ==============

States are given as D DE SI SE CLK Q. The last column is the sum of the single-device currents of the devices that leak alone in a state, over the cell's current in that state, across the 64 states. In the worst state the devices that leak alone add up to 1.325 pA of 1.423 pA at 25 C and 69.88 pA of 79.62 pA at 100 C. The rest is drawn by the stacks and by the idle devices.

Single devices without junctions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The work on sedff_1 started from off currents of four single devices of W = 0.42 um, quoted to two digits (the Quoted columns below), with the claim that the studies ran at 25 C only. The studies have judged tt_100C_3v30 beside tt_025C_3v30 since inv_1's length was picked. The quoted figures are those of devices without drain and source junctions, and the inv_1 study now runs each of the four both ways at both corners and fails unless the run without junctions lies within 5% of the quoted figure.

====  ======  ===========  ===================  ================  ============  ===================  ================
Kind  L (um)  Quoted 25 C  No junctions 25 C    Junctions 25 C    Quoted 100 C  No junctions 100 C   Junctions 100 C
====  ======  ===========  ===================  ================  ============  ===================  ================
n     1.05    0.18         0.1755               0.1655            8.3           8.323                8.672
n     2.97    0.013        0.01267              0.002718          0.52          0.5240               0.8732
p     0.50    0.020        0.02038              0.01039           2.9           2.911                2.918
p     1.05    0.010        0.01020              0.0001993         0.12          0.1176               0.1245
====  ======  ===========  ===================  ================  ============  ===================  ================

All currents are drain currents in pA. The channel current, read at the source, is the same with and without junctions, so the difference lies in the drain junction. Without junctions the kit's model adds a body current of its own, 0.01000 pA for the pfet of 1.05 um at 25 C, which sets the floor of the quoted pfet figures. At 100 C the drawn drain junction of the nfet adds 0.3810 pA at 1.05 um and 0.3610 pA at 2.97 um. From 1.05 to 2.97 um the drawn nfet's current therefore falls 9.93 times at 100 C, against 15.9 times without junctions, and the picks above use the drawn figures.

Gate lengths and widths of edff_1
---------------------------------

The flip-flop with data enable edff_1 (Q takes DE ? D : Q on the rise of CLK) is sedff_1 without its scan devices. It holds 30 devices with one finger each, and each keeps its name from sedff_1. The DE inverter, the D and hold branches of sedff_1's select gate, the one clock inverter, both latches and the output inverter are kept, and the SE inverter, MNSE1, MNSI, MNSEB, MPSE1, MPSI and MPSEB are left out. The two branches therefore drive db = !(DE ? D : Q) directly. The n branches join at db where sedff_1 has n0, and MPD and MPFB take their sources from VPWR where sedff_1 has p0.

======  ====  =====  ==================================  ======  ======
Device  Kind  Gate   Place                               W (um)  L (um)
======  ====  =====  ==================================  ======  ======
MNDE    n     DE     DE inverter, drives deb             0.42    1.05
MPDE    p     DE     DE inverter, drives deb             0.42    1.05
MND     n     D      pull-down of db, D branch           0.42    1.05
MNDE1   n     DE     pull-down of db, D branch           0.42    1.05
MNDEB   n     deb    pull-down of db, hold branch        0.42    1.05
MNFB    n     Q      pull-down of db, hold branch        0.42    1.05
MPD     p     D      pull-up of db, D branch             0.84    1.05
MPDEB   p     deb    pull-up of db, D branch             0.84    1.05
MPFB    p     Q      pull-up of db, hold branch          0.84    1.05
MPDE1   p     DE     pull-up of db, hold branch          0.84    1.05
======  ====  =====  ==================================  ======  ======

The clock inverter, the latches and the output inverter are those of sedff_1, at sedff_1's sizes. The cell is drawn in 45 sites (21.60 um), so it fits between two taps, which leave room for 57.

The lengths are checked by ``python3 -m oxscan.studies.cell_sizing edff_1``, which writes the report "edff_1 sizing" by the method of sedff_1 in the 16 sleep states of edff_1 (stored value, CLK low and high, and every level of D and DE). The same four clocked feedback devices, MNFM, MPFM, MNFS and MPFS, never leak alone at either temperature, so the column rule keeps them at L = 0.50 um and gives every other column 1.05 um, which the sizing table holds.

MPQ and MPCK are drawn at W = 0.84 um for the reason that widens them in sedff_1, because they drive the same loads (Q's load, and the latch gates on clkn).

The p side of the select gate is widened by sedff_1's rule, which widens the series pfets that pull db up when D falls wherever they set the cell's longest setup. edff_1 has two such pfets in series (MPD and MPDEB) against three in sedff_1, so the rule was checked with a characterisation. The cell was built with its four select pfets at 0.42 um in a copy of commit ce60970 and characterised there by ``python3 -m oxscan.char edff_1``, a one-off run that CI does not repeat. D falling still set the longest setup at both corners, so the rule widens the strip to 0.84 um, as in sedff_1. The table gives the worst entry of each setup table (ns), over every clock and data slew, before the widening from that run and after it from the committed Liberty.

============  ==========  ==========  ==========
Corner        Setup of    At 0.42 um  At 0.84 um
============  ==========  ==========  ==========
tt_025C_3v30  D rising    1.686       1.960
tt_025C_3v30  D falling   4.298       3.264
tt_025C_3v30  DE rising   3.840       3.098
tt_025C_3v30  DE falling  3.319       2.835
ss_100C_3v00  D rising    2.627       2.905
ss_100C_3v00  D falling   5.376       4.449
ss_100C_3v00  DE rising   5.157       4.441
ss_100C_3v00  DE falling  4.479       3.414
============  ==========  ==========  ==========

The widened pfets leak alone in at most 8 of the 16 states, and the report "edff_1 sizing" counts their cost from the single devices as 0.0008511 pA on a mean of 0.7381 pA at 25 C (0.12%) and 0.05359 pA on 41.29 pA at 100 C (0.13%). The longest setup falls from 4.298 to 3.264 ns at tt_025C_3v30 and from 5.376 to 4.449 ns at ss_100C_3v00. D falling still sets it at both corners, with DE rising 8 ps behind at ss_100C_3v00, and the generator refuses a strip wider than 0.87 um (licon.9), as for sedff_1. D rising is slower, because db carries the drain junctions of the wider strip when the n branch pulls it down. At tt_025C_3v30 the input capacitance of D rises from 3.538 to 4.546 fF and of DE from 7.544 to 8.153 fF, CLK to Q (0.1 ns, 10 fF) from 2.043 to 2.078 ns, and the mean of the 16 leakage states in the Liberty from 2.434 to 2.435 pW. The figures at 0.84 um come from ``python3 -m oxscan.char`` on the cell of commit cb5ca04, whose Liberty is committed.

======  =========  ==========  ===========  ==========  ===========  ==============
Corner  Mean (pA)  Worst (pA)  Worst state  Least (pA)  Least state  Alone / cell
======  =========  ==========  ===========  ==========  ===========  ==============
25 C    0.7381     1.104       0 1 0 1      0.4538      1 1 1 1      0.723 to 1.011
100 C   41.29      61.49       0 1 0 1      26.26       1 1 1 1      0.669 to 0.994
======  =========  ==========  ===========  ==========  ===========  ==============

States are given as D DE CLK Q, from the report "edff_1 sizing". The worst state stores 1 with D low, DE high and CLK low, and the least has every input high and stores 1, as in sedff_1 with its scan inputs set aside.

Tie cell, inverter, buffer and NAND
-----------------------------------

conb_1, inv_4 and buf_2 are sized by the column rule of sedff_1. Every device of inv_4 and buf_2 leaks alone in one of the two input states, so every column takes inv_1's pick of L = 1.05 um. The two devices of conb_1 are on in every state, because each holds the other's gate (MP, gate LO, pulls HI up, and MN, gate HI, pulls LO down). Neither ever leaks alone, so the rule keeps the shortest length, L = 0.5 um, at the least width of 0.42 um, and conb_1 is drawn in 3 sites.

nand2_1 is sized by the same rule. Each of its devices leaks alone in some input state (MNA with A = 0 and B = 1, MNB with A = 1 and B = 0, and each pfet with A = B = 1), so both of its gate columns take L = 1.05 um at the least width, and it is drawn in 7 sites. MNA is placed next to VGND and MNB next to Y. The layout generator takes this order from the sizing table, so the order can be swapped there alone. The input-pattern study (report "nand2_1 input patterns") shows B, whose nfet is next to Y, as the faster input alone on both edges at both corners, and the committed Liberty holds that at input slews of 0.3 ns or faster, so the order stays as drawn and the datasheet names B for late-arriving signals with fast edges. With slower input edges A pulls Y down sooner, as the Liberty's fall delays show: from 0.65 ns at tt_025C_3v30 and 1.2 ns at ss_100C_3v00, A's fall delay lies below B's at every load (0.807 against 1.009 ns at 3.2 ns and 10 fF at tt_025C_3v30). To see whether the table follows the place in the stack or the pin, the study was run once more on a copy with the order swapped in the sizing table (MNA next to Y), extracted by ``signoff extract``. Every figure moved with its nfet: A became the faster input, at 733.7 ps rising and 489.5 ps falling at tt_025C_3v30, the figures that B gives as drawn. The swapped copy was not committed.

=======  ======  ====  ====  =======  ======  =======  =====
Cell     Device  Kind  Gate  Fingers  W (um)  L (um)   Sites
=======  ======  ====  ====  =======  ======  =======  =====
conb_1   MP      p     LO    1        0.42    0.50     3
conb_1   MN      n     HI    1        0.42    0.50     3
inv_4    MN      n     A     4        0.42    1.05     13
inv_4    MP      p     A     4        0.42    1.05     13
buf_2    MNA     n     A     1        0.42    1.05     11
buf_2    MPA     p     A     1        0.84    1.05     11
buf_2    MNX     n     xb    2        0.42    1.05     11
buf_2    MPX     p     xb    2        0.84    1.05     11
nand2_1  MNA     n     A     1        0.42    1.05     7
nand2_1  MNB     n     B     1        0.42    1.05     7
nand2_1  MPA     p     A     1        0.42    1.05     7
nand2_1  MPB     p     B     1        0.42    1.05     7
=======  ======  ====  ====  =======  ======  =======  =====

W is the width of one finger. inv_4 draws four fingers of inv_1's devices on each side with shared diffusion, so it has four times inv_1's drive on each side.

Where a pfet was widened
~~~~~~~~~~~~~~~~~~~~~~~~

The pfets of inv_4 stay on the leakage floor of 0.42 um a finger. inv_4 is four inv_1 side by side, so its rise is as much slower than its fall as inv_1's, and the hand check below holds it to that.

Every pfet of buf_2 is widened to 0.84 um, for delay. buf_2 builds the clock tree, where an edge much slower than the other shortens one phase of the clock at each level. The output stage was widened first. In a one-off ngspice run of the schematic, without junctions or wiring (tt models, 25 C, 3.3 V, 40 fF, a 0.1 ns input edge, not repeated by CI), X rose in 2.32 ns and fell in 1.15 ns with MPX at 0.42 um, and in 1.38 and 1.28 ns with MPX at 0.84 um. The extracted cell with MPX alone widened then rose in 0.735 ns and fell in 1.167 ns into 20 fF at tt_025C_3v30 with a 0.1 ns input slew (the committed Liberty at commit 3f3bb57), because X falls only once MPA has charged xb and the gates of the output stage. With MPA widened as well, X rises in 0.757 ns and falls in 0.825 ns (``make char`` at commit a20a045, whose Liberty is committed). A's input capacitance rises from 3.78 to 4.86 fF. The two widened pfets of the output stage leak alone with A = 0 and MPA with A = 1, and the leakage of the state A = 1 moves from 1.093 to 1.095 pW at tt_025C_3v30, while the mean of the cell is 0.82 pW.

conb_1 has no delay to buy, because its outputs only hold a level, so MP stays at 0.42 um.

Drive of inv_4
~~~~~~~~~~~~~~

inv_4 should have four times inv_1's input capacitance, and into four times the load it should be as fast as inv_1. The figures below are those of the Liberty at tt_025C_3v30 that ``make char`` wrote at commit a20a045 and that the CI run on 8 cores at the same commit wrote again, which the sign-off's rebuilt check held equal to the committed file. The delays are read at an input slew of 0.1 ns, and inv_1's and inv_4's load grids both hold the points used.

============================================  ======  ======  =====  ========
Figure                                        inv_4   inv_1   Ratio  Expected
============================================  ======  ======  =====  ========
Input capacitance (fF)                        14.71   3.754   3.92   4
Rise delay (ns), inv_4 into 40 fF, inv_1 10   0.6839  0.6952  0.984  1
Fall delay (ns), inv_4 into 40 fF, inv_1 10   0.2812  0.2856  0.985  1
============================================  ======  ======  =====  ========

Each ratio lies within 2% of what is expected, against the 20% that ``tests/test_drive.py`` allows. The input capacitance falls short of four times, because the four fingers share their gate contact and their diffusion. The leakage of inv_4 is 2.185 pW with A = 0 and 0.002530 pW with A = 1, 4.00 times inv_1's at tt_025C_3v30.

What was not run
----------------

The studies simulate tt at 25 C and at 100 C, for every studied cell. The ss and ff corners were not run by the studies, nor were other temperatures. The picks at 0, 40, 55 and 70 C and at ss 100 C quoted above come from the separate review run and are not rerun or checked by the studies. Widths other than 0.42, 0.63 and 0.84 um and lengths past 4.89 um were not run, and every variant gives all devices of a cell one length and one width, so a shorter pfet beside a longer nfet was not studied. The studies do not measure delay. inv_1 and mux2_1 were drawn and characterised once at L = 3.45 um, and passed every sign-off check but routed there (commit 324238e, whose Liberty is in the history). There inv_1 took a 9.84 fF input and, at tt_025C_3v30 with a 0.1 ns input slew into 20 fF, rose in 4.64 ns and fell in 1.57 ns, against 3.75 fF, 1.22 ns and 0.48 ns at 1.05 um. The mux2_1 and sdff_1 cells simulated are the sizing table's schematics with the end-column junctions, not extractions of the drawn cells, whose shared columns are shorter and whose wiring is not included. The sdff_1 study covers the 32 states of a stopped clock and the sedff_1 study the 64 states of a stopped clock, and the leakage of a bit while its clock runs was not studied. sedff_1 was not simulated without the widening of MPQ and MPCK, and the delay that this widening buys was not measured. The select strip was run at 0.42 and 0.84 um only, and was not drawn with a jog. Its leakage before the widening is quoted from the committed reports at commit 56735b2 and is not rerun. The stacks were run only with the device at the rail end at 1.05 um. The sdff_1 sizing was not rechecked by the column rule, which would give its four clocked feedback devices 0.50 um. conb_1, inv_4, buf_2 and nand2_1 were sized by the column rule from inv_1's study and were not run by a study of their own, and buf_2 was drawn with MPA at 0.42 um only in the one characterisation quoted above. edff_1 was not simulated without the widening of MPQ and MPCK, and its select strip was characterised at 0.42 and 0.84 um only, in the two runs quoted above.

Rerunning the studies
---------------------

You can rerun the inv_1 study with ``python3 -m oxscan.studies.gate_length``, the mux2_1 and sdff_1 studies with ``python3 -m oxscan.studies.cell_gate_length mux2_1`` and ``python3 -m oxscan.studies.cell_gate_length sdff_1``, and the sedff_1 and edff_1 studies with ``python3 -m oxscan.studies.cell_sizing sedff_1`` and ``python3 -m oxscan.studies.cell_sizing edff_1``. Each needs ngspice on your PATH and PDK_ROOT set to the folder that holds sky130A, and reads its options from the sign-off configuration and the characterisation settings each time, so a change there shows up in the next run. The 25 C corner is read from the sign-off limits, and the 100 C corner is set in the inv_1 study and shared by both. The inv_1 study writes one deck and its ngspice log per device, length and corner under build/study/gate_length/, and the cell studies one subcircuit with its decks and logs per variant and corner under build/study/cell_gate_length/CELL/, each in a folder named after the corner. The sizing study writes its subcircuit, its leakage sessions and its single-device and stack decks under build/study/cell_sizing/CELL/. Each rewrites its report.

``make study`` runs the studies and writes their reports into build/reports/, and ``make report`` then copies them over the committed reports. CI reruns them and holds the committed reports equal to the new ones. The inv_1 and mux2_1 studies take a few seconds, the sdff_1 study took 136 s on 2 cores (a run pinned with taskset in this work), the sedff_1 study about 50 CPU s, and the edff_1 study 8.7 s pinned to 3 cores with taskset.
