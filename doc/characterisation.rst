Characterisation
================

The timing, power and leakage views of every cell are measured by the project's own ngspice runs on the netlist that ``signoff extract`` writes, so the Liberty describes the drawn cell with its wiring capacitance. ``make char`` runs the characteriser and writes ``build/lib/oxscan__tt_025C_3v30.lib`` and ``build/lib/oxscan__ss_100C_3v00.lib``. After a change, ``make views`` copies them to ``lib/`` and writes the Verilog models and the datasheets from the copies.

The characteriser's command line is ``python3 -m oxscan.char [CELL ...] [--corner NAME] [--out DIR]``. With no cell named, every cell with outputs is characterised, and with no corner named, every corner of the sign-off limits. ``--corner`` may be given more than once, and ``--out`` defaults to ``build/lib``. Each Liberty file that it writes holds the characterised cells and the cells without outputs (tap, fill_1, fill_4). An unknown cell or corner, or a cell without outputs, is refused by name before any deck runs. ``make char CELLS="mux2_1" CORNERS="tt_025C_3v30"`` does the same through make. When a run fails, the runs that have not started never start and the ngspice processes that are running are stopped, so the command ends within seconds with the failing deck named.

Corners and simulator settings
------------------------------

The corners are those of the sign-off limits.

==============  =======  =====  ===========  =======
Corner          Process  VPWR   Temperature  Role
==============  =======  =====  ===========  =======
tt_025C_3v30    tt       3.3 V  25 C         typical
ss_100C_3v00    ss       3.0 V  100 C        slow
==============  =======  =====  ===========  =======

Every deck takes gmin and abstol from the ``[spice]`` table of ``signoff/oxscan.toml``, which the sign-off's own runs also read, so both simulate the same circuit. The remaining settings are in ``cells/characterisation.toml``: the thresholds, the index grids, the input ramp and the solver options. The transients run with ``klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.5``. With trtol=0.15, one run of a mux2_1 drawn at L = 3.45 um crawled at ss_100C_3v00 for minutes without reaching its end while its neighbours took under a second, and at L = 1.05 um the change to 0.5 moved no delay or slew entry of inv_1 or mux2_1 by more than 1%. Every timing session also sets ngspice's ``stop after`` to the ``max_points`` of the settings (50,000 time points, where a run takes a few hundred to a few thousand), so a transient that still crawls is cut short, and the build stops with the deck and the point named. Every run sets ``option noinit``, so ngspice prints no node table at the start of each transient.

The device models are a subset of the kit's ``libs.tech/combined/sky130.lib.spice``, cut at build time into ``build/models/``. It holds the corner's parameter files, the global model cards and the two subcircuits sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5. You can run the characteriser on the full library with ``make char MODELS=full``. The test ``test_subset_matches_full_library`` holds one delay bench and one leakage bench on the subset equal to the same benches on the full library.

Sessions
--------

The characteriser runs one ngspice session for each cell, corner and input pin, and one leakage deck for each cell and corner. A session is one single-threaded ngspice process in pipe mode, which the characteriser drives one transient at a time, so that the runs that it asks for can depend on the runs before. Each session and deck runs in its own folder under ``build/char/CELL/CORNER/``, and those of every cell and corner run side by side, one a core. The model load is paid once a session.

In each transient the pin under test makes one straight ramp, rising or falling, and the other inputs are held in one side state. The edge is followed by 30 ns in which every output must settle within 1% of its rail, or the build stops with the cell, arc, corner, slew and load named. The delay runs from the input's 50% crossing to the output's 50% crossing, and the slew from 20% to 80%, each taken at the last crossing in the run.

Tables
------

The delay, slew and internal energy tables are indexed by input slew and output load, on a grid of each cell's own.

=============  ===============================================================  ===================================
Cell           Input slew (ns)                                                  Load (fF)
=============  ===============================================================  ===================================
inv_1          0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.65, 0.9, 1.2, 1.6,     0.5, 0.8, 1.2, 2, 3.5, 5, 7.5, 10,
               2.1, 2.6, 3.2                                                    14, 20, 27, 35
inv_4          as inv_1                                                         2, 3.2, 4.8, 8, 10, 14, 20, 30, 40,
                                                                                56, 80, 108, 140
buf_2          as mux2_1                                                        1, 2.4, 7, 10, 20, 40, 70
mux2_1         0.02, 0.1, 0.2, 0.45, 0.9, 1.6, 2.6, 3.2                         0.5, 1.2, 3.5, 5, 10, 20, 35
sdff_1 (CLK)   0.02, 0.1, 0.45, 1.2, 2.1, 3.2                                   0.5, 2, 5, 10, 20, 35
=============  ===============================================================  ===================================

The last load is the output's max_capacitance and the last slew every input's max_transition. Every grid holds the point at 0.1 ns and 10 fF, from which the Verilog models take their delays. The loads of inv_4 and buf_2 are those of inv_1 and mux2_1 scaled by their drive (four and two times), and inv_4's grid adds 10 fF for the Verilog models. inv_4 keeps inv_1's full grid, because its fall delay came to 92% of the bound between points at tt_025C_3v30, and buf_2, whose worst midpoint on the full grid was 20% of the bound, takes the thinned grid of mux2_1, where its worst midpoint is 35% of the bound.

Every input counts as one load (``default_fanout_load : 1`` in each Liberty file), and buf_2's output carries ``max_fanout : 5`` from ``[max_fanout]`` in ``cells/characterisation.toml``. OpenROAD's clock tree synthesis counts the clock pins that one buffer may drive from the least of them, which is sdff_1's 4 fF, and hung eight sedff_1 of 13 fF each on one buf_2 of the test block, far over its max_capacitance of 70 fF. Five of the library's greatest clock pin (sedff_1's CLK) stay within 70 fF, and ``tests/test_drive.py`` holds that in the committed Liberty at both corners. The limit is not meant for data nets, where five inv_4 inputs (14.7 fF each) would pass 70 fF, and max_capacitance still bounds every net that buf_2 drives. No other cell states a max_fanout.

The characteriser checks every grid itself. It simulates the midpoint of every cell of the grid and stops the build where a table, interpolated there, is further from ngspice than the sign-off's bound on an arc (5% or 2 ps, whichever is larger), and it prints the worst midpoint of each table as a share of that bound. The grids of mux2_1 and sdff_1 were thinned from inv_1's grid where their tables are flat. In the run that chose them (outside CI, on the full grid at both corners), their tables interpolated from the thinned grid came within 45% (mux2_1) and 19% (sdff_1) of that bound at every dropped point.

Side states
~~~~~~~~~~~

Each arc is measured in every side state that lets its input move its output, and an entry must be no less than the slowest side state's delay. Each output edge of an arc has its runs, one for each side state and input edge that make it. Every run covers a subgrid of every second slew and load (the last of each included), and the run that is slowest at the most subgrid points covers the full grid and the midpoints. A delay entry is the greatest of that run's own delay and every other run's delay, measured on the subgrid or interpolated from it. A slew entry is the greatest slew of every run in the same way, whichever run has the greatest delay, because a table without a ``when`` stands for every side state and a timer propagates its slew in each of them. The run with the lesser delay can have the slower edge: in the S arc of mux2_1, S rising with A0 = 0 and A1 = 1 moves X up sooner than S falling with A0 = 1 and A1 = 0, and with the slower edge. The slowest run can also change between two grid points. X falls either through the S inverter or directly, and which is slower changes at input slews between 1.2 and 1.6 ns, so a table that followed the slowest state's own slew would step there. The midpoint check takes the other runs in the same way as the table.

A run is left out of a table only where it lies below it by more than the bound between points at every subgrid point: out of the delay table where its delay lies so far below the chosen run's, and out of the slew table where its slew lies so far below the greatest slew of the runs. Leaving a run out of single cells of the subgrid instead makes the slew tables step, because a point on the edge of two cells takes the slew of a run that the cell on one side left out: the S arc of mux2_1 at tt_025C_3v30 so failed the midpoint check, with 209 ps in the table against 187 ps at 0.125 ns and 0.65 fF. The characteriser logs each edge's chosen run and the number of delay and slew entries that other runs raised.

Pin capacitance and energy
--------------------------

The capacitance of an input is the charge that its source delivers over a full swing, beyond its standing current, divided by the swing. It is taken at a 0.05 ns ramp into the least load of the cell, in every state of the other inputs, as ``rise_capacitance`` and ``fall_capacitance``, with their mean as ``capacitance``.

The internal energy of an output edge is the energy that VPWR and VPB deliver over the run of its input edge, beyond their standing current. For a rising output, the C V\ :sup:`2` of the external load is taken off, so that a tool that adds the load's switching energy counts it once. The figure of a falling output is negative for inv_1, because the rising input drives charge through the pfet's gate and the wiring capacitance of A back into VPWR and VPB. The rise and fall figures are only meaningful as a pair, and the sign-off compares their sum. A power tool adds an arc's rise and fall entries for a pulse of the input whatever the side state, so both entries of a point come from one side state, the one whose pulse (rise plus fall) draws the most energy there. In the S arc of mux2_1 at an S slew of 3.2 ns, the X rise and the X fall that draw the most both come from S falling, one in each side state, and no pulse of S draws their sum. A flip-flop's Q rises and falls at different clock edges, with different data levels, so each entry of its Q arc is the energy of its run with the greatest delay.

Input energy
------------

An input that moves while no output switches still draws energy, and its pin carries ``internal_power`` groups for it, with ``rise_power`` and ``fall_power`` over the input slew at 0.02, 0.3 and 3.2 ns (the ``[power]`` table of ``cells/characterisation.toml``). Each side state of the other inputs in which the pin moves no output gets one transient, in which the pin rises and falls once at each of the three slews. The energy of an edge is what VPWR and VPB deliver from the start of its ramp to the start of the next one, beyond the standing current at the end of that window. One more pulse at 0.02 ns goes first and is not measured. Without it, the first rise of sedff_1's D with CLK low returned 27.3 fJ to the supplies and its fall drew only 21.4 fJ, because the edge moved a node between two off devices for good, while every later pulse drew within 0.3 fJ of what it returned. An edge of an output that switches belongs to the output's arc, so the pin's groups carry a ``when`` that holds in exactly the states that they measure. An input of inv_1 always switches Y, so inv_1 has no input energy. Every output must hold its level through the train, within 10% of its rail. An output that the pin reaches through a device of its own (nand2_1's Y, for A and for B) takes the coupling of the edge and the charge of the stack node between the nfets, so it must instead never cross the output threshold of 50% and end within 10% of its rail. On a 20 ps edge of B with A low and 0.5 fF on Y, nand2_1's Y dips by 27% of the supply at tt_025C_3v30, and by 3% on an edge of 0.3 ns.

The side states are sorted by their pulse energy (rise plus fall) at the least slew, and each state joins the group of the state before it while the two pulse energies differ by no more than 10% of the lesser energy moved on the two edges (the sum of their magnitudes) at every slew. Otherwise it starts a new group. A group states the mean of its states, and its ``when`` is the shortest sum of products that is true in exactly those states. A group of every side state has no ``when``.

Note that a single edge may be negative. A pin that reaches only gates draws on one edge about what it returns on the other, because its own source moves charge into the cell through the gate capacitance. In a one-off run of mux2_1 without the leading pulse, the pair of A0 came out 0.3 fJ below zero against 14 fJ moved at reltol=1e-3, and within 0.01 fJ of zero at reltol=1e-4. The characteriser and the Liberty reader therefore refuse a pair only where it lies below zero by more than 5% of the energy moved on its edges, and they name the cell, pin and corner.

A flip-flop's runs store their state in the same transient, ahead of the pulses, as a session stores a state before it seeds an operating point from it. Some states of sedff_1 with its select strip at 0.84 um lost their stored value when an operating point was seeded from such a transient. The timing runs of a flip-flop still start from seeded operating points, and a run that fell back on gmin stepping and lost its stored value is run again from a deck seeded on every net of the stored state.

Energy of a flip-flop
~~~~~~~~~~~~~~~~~~~~~

A power tool adds the energy of each pin's own events, so the views of a flip-flop split the energy of a clock cycle as follows.

==================  =======================================================================================
Table               Energy that it holds
==================  =======================================================================================
CLK rise and fall   a clock edge with Q holding and the master unchanged, from every level of the data inputs
Q rise and fall     the rest of the clock rise that moves Q, with the load's C V\ :sup:`2` taken off
Data pin            a data edge with CLK low, where the master follows the pin at once
==================  =======================================================================================

The clock pin's energy is measured from every level of the data inputs with each stored value that a clock rise keeps, so the master never changes in its runs. The Q arc is measured as before, over the whole clock rise. The CLK rise of the ``when`` group that holds in that run's data levels is then taken off each entry, interpolated at the entry's clock slew as a power tool reads the table. The clock energy is therefore counted once whether Q toggles or holds.

A data pin is measured with CLK low only, and its ``when`` names the other data pins and never CLK. With CLK high the master follows the pin at the next fall of CLK, and that flip is not in the CLK fall, which is measured with the master unchanged. An edge of a data pin that holds through the next low phase therefore costs the same energy in either phase. The figures of both stored values are averaged where the next state names the stored value (sedff_1), because a ``when`` names no output. Elsewhere Q holds 0, since the slave takes no part.

The accounting was first written with CLK in the ``when`` of the data pins. OpenSTA then weights each group by the duty of CLK, which gives a data edge only half the master's flip, and in a one-off run of the study below with that Liberty the toggling runs came out 7% (sdff_1) and 9% to 11% (sedff_1) under the bench. A data edge that arrives while CLK is high and goes back before CLK falls is the case that the present accounting overstates, because the master then never flips.

``python3 -m oxscan.studies.clock_energy`` checks the accounting. It clocks each flip-flop at 40 ns with 0.1 ns edges and 10 fF on Q, in ngspice on the extracted netlist and in OpenSTA's ``report_power`` on the Liberty of the same build, with Q holding (D low) and with Q toggling every cycle (D turning over in the middle of each low phase). The bench takes the energy of VPWR and VPB over the last four of six clocks. The study fails if OpenSTA's figure lies more than 10% from the bench, and ``tests/test_clock_energy.py`` holds that a copy of the Liberty with the CLK fall left out, and one with the clock's energy doubled, each fail it with Q holding. The report "Flip-flop energy a cycle" (``reports/clock_energy.md``) gives both figures at both corners.

The 10% holds with 0.1 ns clock edges. With clock edges between the clock pin table's slews of 0.3 and 3.2 ns, such as those of a buf_2 that drives five flip-flops, a power tool reads the clock energy off the straight line between those two slews, while the energy is far from linear in slew, and it can overstate a held cycle of edff_1 and sedff_1 by more than 10%. In a one-off run that the study does not repeat, with 1.2 ns clock edges and a propagated clock in OpenSTA, report_power gave a held cycle of edff_1 and sedff_1 11.9% to 13.0% over the study's ngspice bench at both corners (113.6 against 101.4 fJ for edff_1 at tt_025C_3v30), and of sdff_1 1.5% to 2.3% over. The study itself gives OpenSTA an ideal clock, whose slew is zero whatever the input transition, so its OpenSTA figure reads the CLK table extrapolated to a slew of zero, 2.2 fJ above the table's figure at 0.1 ns for edff_1 at tt_025C_3v30 (108.6 against 106.4 fJ). This is the listed miss case:clock_energy_clock_slew.

The clock energy a cycle with Q holding, CLK's rise plus fall at 0.1 ns, is given below. The figures come from the run of ``make views`` and ``make study`` on 8 cores whose Liberty and report "Flip-flop energy a cycle" are committed, and CI writes them again in every run. The datasheets give the same figures. The sign-off's arcs check compares each pin's rise plus fall energy with ngspice in every CI run.

==============  ======================  ======================
Cell            tt_025C_3v30 (fJ)       ss_100C_3v00 (fJ)
==============  ======================  ======================
sdff_1          290.3                   240.0
sedff_1         106.5                   86.52
edff_1          106.4                   86.57
==============  ======================  ======================

The edff_1 row comes from ``python3 -m oxscan.studies.clock_energy`` pinned to 3 cores on the Liberty of commit 80fec9b, which the same report holds.

Leakage
-------

Leakage is the power drawn from every source at VPWR and VPB and from every input held high, in every input state, as one DC operating point with one copy of the cell for each state. Each output is confirmed at the level that the function gives before the figure is used. The states are written as ``leakage_power`` groups with their ``when``, and ``cell_leakage_power`` is their mean.

conb_1 has no input and no device that is ever off, and every junction of it lies at zero bias, so its operating point draws nothing but the solver's round-off (-0.092 fW at tt_025C_3v30 and +0.21 fW at ss_100C_3v00, on its extraction). The characteriser confirms HI within the settle band of VPWR and LO within it of VGND, stops the build when the figure lies further than 1 fW from zero, and writes the bound of 1 fW (``[tie]`` in ``cells/characterisation.toml``) as conb_1's one ``leakage_power`` group, with no ``when``. The figure is therefore a bound and not a measurement, and the datasheet says so. conb_1's outputs have no arc, so no table bounds their load, and they state no max_capacitance.

A flip-flop has 32 states: each stored value, with CLK stopped low and stopped high, and every level of D, SI and SE. Its operating point alone can settle on either stored value, so each state is measured on a bench of the flip-flop sessions. A transient first stores the state, with 100 ns after each edge (the ``store`` wait in ``[flop]``) and edges of 0.3 ns (the middle slew of the constraint grid), and the nets that it leaves within 10% of a rail seed the state's operating point by ``.nodeset``. Edges of 20 ps after a wait that long stopped a transient with "Timestep too small" in the sdff_1 gate-length study (W = 0.63 um, 100 C), and a gate of 4.89 um at 25 C needs the long wait. Nets inside a stack of off devices are left to the solver, because they are still far from their operating point when the transient ends, and seeding them made Newton's method give up in the sdff_1 gate-length study at long gates. Q is confirmed at the stored value after the transient and in the operating point. The operating point may take up to 500 Newton iterations (``itl1=500`` in ``[operating_point]``), and one that falls back on gmin or source stepping stops the build, because the stepping starts from scratch and can lose the stored value. The ``when`` of each group names D, SI, SE, CLK and Q.

The operating point is solved with KLU. The default sparse solver leaves a round-off of about 3e-17 A in each source current, which is a sixth of the off pfet's leakage of inv_1 at 25 C. In a one-off run of inv_1's leakage deck at tt_025C_3v30 on the sparse solver, the A = 1 state moved by 17% when gmin was lowered tenfold. With KLU the solver still rounds. In the leakage deck of an inv_1 drawn at L = 3.45 um, run at tt_025C_3v30 and four values of gmin, every state came out as a whole multiple of 8.67e-19 A (2^-60 A) times 3.3 V, so a state under about 0.03 fW (ten such steps) is known only to 10% or worse. There the A = 1 state drew about 5e-18 A, six such steps, and moved by one step (17%) when gmin was lowered tenfold. At L = 1.05 um that state draws 0.63 fW, and the test ``test_leakage_moves_under_one_percent_with_gmin_tenfold_lower`` holds every state of inv_1 within 1% at both corners.

Flip-flops
----------

A flip-flop is characterised in sessions too, one for each table, in which a search chooses each probe from the outcome of the last. Each session runs in its own folder under ``build/char/CELL/CORNER/``, in the same pool as the sessions of the other cells. The settings below are in the ``[constraint]``, ``[pulse]`` and ``[flop]`` tables of ``cells/characterisation.toml``.

Every run starts from a stored state instead of a clock cycle that stores it. A session first stores each state that it needs once, in a transient that clocks in a value and then sets the data inputs, and it keeps the voltages that this leaves on the cell's nets. A deck of that state seeds its operating point with them by ``.nodeset``, and the build stops if Q does not start a run at the stored value. A run then holds only the edges under test and a wait of 20 ns, in which Q must settle within 1% of its rail.

Clock to Q
~~~~~~~~~~

The delay, slew and energy tables of Q are indexed by CLK slew and Q load, on sdff_1's grid above, and are measured as for the combinational cells. Q rises from each of the four levels of D, SI and SE that store 1 while Q holds 0, and falls from each of the four that store 0. These are the side states of the rule above: every state covers the subgrid, and the state that is slowest at the most subgrid points covers the full grid and the midpoints. The energy of a Q edge is what VPWR and VPB deliver over the run beyond their standing current, less the load's C V\ :sup:`2` when Q rises.

Setup, hold and pulse width
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each limit is found by bisection on capture. A probe is one run of a race between two edges, with Q at the least load (0.5 fF).

==========  ===========================================  =====================  ===============
Limit       Race                                         Searched over          Stated value
==========  ===========================================  =====================  ===============
Setup       the data pin changes, then CLK rises         time of the data edge  minus the limit
                                                         from the CLK edge
Hold        CLK rises, then the data pin changes         the same               the limit
High pulse  CLK rises, then falls                        width between the      the limit
                                                         50% crossings
Low pulse   CLK falls, then rises, with the data inputs  the same               the limit
            at the value to store
==========  ===========================================  =====================  ===============

A probe captures when Q crosses 50% toward the value that the race must store, ends within 10% of that rail, and crosses no more than 10% later than in a run with the data edge at the safe end of the search range. A probe whose Q never crosses has not captured. The search starts from the plane through three grid points already found, or else from a neighbour moved by the step that the table of the pin's other edge takes between the same points, the mean of the known neighbours, or the nearest value found. It walks in strides that double until the outcome turns, and then halves the bracket until it is narrower than a tenth of the value or 2 ps, whichever is larger. The stated value is the capturing end of the bracket. The cell therefore captures at the stated value, and 30% of the value short of it, toward failure, Q is pushed out by more than 10% or does not capture. Negative values are legal, and every hold of sdff_1 is negative.

The search range runs from 10 ns before the CLK edge to 10 ns after it, and a pulse from 0.01 ns to 10 ns. The safe end of the range (10 ns before the edge for setup, 10 ns after it for hold, and a 10 ns pulse) runs first. It gives the reference delay and it must capture, or the build stops with the cell, arc and corner named. The build also stops when the other end of the range still captures, because the limit then lies past the range, and when a search needs more than 40 probes. Any other probe that does not capture is an ordinary outcome of the search.

The criterion of 10% push-out is chosen for the way the sign-off judges a limit at one grid point. The cell must store the right value with no glitch past half a swing at the stated value plus the larger of 5%, 2 ps or 3% of the CLK-to-Q delay, and it must be disturbed 30% short of the stated value (it fails, glitches more, or pushes Q out by more than 1%). A limit at the point of failure would meet the first test only by luck, since the cell is still on the edge of failure just past it. At 10% push-out the cell stores its value with a margin, and every point 30% short lies further past the knee of the push-out curve, where Q is late by more than 10% and so by more than 1%.

Each race runs in every level of the other data inputs with which its pin decides the stored value, and the table holds the greatest limit of them. At each grid point one side state is searched, and every other side state is probed once at its limit. A side state that captures there cannot raise the entry, and one that fails is searched in turn and goes first at the points that follow, since the worst side state seldom changes between neighbours. The cell therefore captures at every entry in every side state. The characteriser logs the number of searches of each table.

The next state of sedff_1 names its own stored value (Q holds while SE and DE are low), so a side state of sedff_1 also gives the value that Q holds before the clock, and a race of D or DE starts from a stored value that the levels before the data edge (for a setup) or after it (for a hold) keep. For DE there is a case with no race that moves Q. When DE falls just before the clock (the setup of a late enable turning off) or rises just after it (the hold of DE rising), capturing the new level of DE only keeps Q, and a late or early edge of DE writes D. These two races start with D unlike Q, and a probe captures when Q stays within 10% of its rail through the whole run. The setup and hold of DE falling and rising are therefore both stated, so that the timing of an enable that turns off is checked as well as one that turns on.

===  ============================================================
Pin  Side states
===  ============================================================
D    SI low or high, with SE low
SI   D low or high, with SE high
SE   D and SI at opposite levels, one storing 1 and one storing 0
===  ============================================================

SE's limits therefore hold for storing either level. Each pulse runs from every level of D, SI and SE that stores 1 and every one that stores 0, and takes the greatest width in the same way.

The setup and hold tables are 3 x 3, indexed by CLK slew (``index_1``) and by the data pin's slew (``index_2``), at 0.02, 0.3 and 3.2 ns. The pulse tables are indexed by CLK slew at the same three slews. Of a setup or hold group, ``rise_constraint`` is for the data pin rising and ``fall_constraint`` for it falling. Of the ``min_pulse_width`` group on CLK, ``rise_constraint`` is the least high pulse and ``fall_constraint`` the least low pulse.

Pin capacitance is measured as for the combinational cells, in a session of each pin, on CLK as well. The states of the other inputs that it is averaged over include the level of CLK.

Run time
~~~~~~~~

The characterisation's cost is counted in CPU seconds for each cell and corner, the sum of the run times of its sessions and decks, because the wall time depends on the core count. The characteriser prints it at the end of each run. In CI on a clean clone at a50d0f4 on 8 cores, the parts of sdff_1 cost as below, against 387 s a corner for the whole of sdff_1 at 1aaefa4.

==================================================  ============  ============
Part of sdff_1                                      tt_025C_3v30  ss_100C_3v00
==================================================  ============  ============
Setup and hold, 12 tables of 3 x 3                  160 s         157 s
Pulse widths, 2 tables of 3                         39 s          38 s
Clock to Q, 2 tables of 6 x 6 from 4 states each    36 s          36 s
Leakage, 32 stored states                           15 s          17 s
Pin capacitance                                     7 s           5 s
Whole cell                                          258 s         254 s
==================================================  ============  ============

The 28 setup, hold and pulse tables of both corners took 245 searches, 17 more than one a point, so a side state other than the first seldom failed at the worst limit found. Each probe is a transient of about 300 time points, and the reference at the safe end runs once for each state and CLK slew, so the constraint searches are now the larger part of the cost. The input energy runs in one session a cell and corner, and the characteriser prints its share of each cost. In CI at 22930ab pinned to 2 cores it took 10 and 8 CPU s of sdff_1 and 35 and 36 CPU s of sedff_1 (tt_025C_3v30, ss_100C_3v00), and under 1 CPU s of mux2_1.

Input patterns
--------------

``python3 -m oxscan.studies.input_pattern nand2_1`` tabulates the delay of nand2_1 in the six-pattern form of the lecture "CMOS Design Optimization: Logical Effort (EE141, Fall 2005, Lecture 14)", section "Input Pattern Effects on Delay". For each edge of Y, each input switches alone while the other is held at the level that lets it move Y, and then both inputs switch together on one ramp. These states are taken from the cell's function in the sizing table. The study runs at tt_025C_3v30 and ss_100C_3v00 on the netlist that ``signoff extract`` writes, with the specify point of the Verilog models (0.1 ns and 10 fF), and measures from the 50% crossing of the input edge to the 50% crossing of Y. Each output edge and corner is one deck of three transients.

The report ``reports/nand2_1_input_pattern.md`` names the input that moves Y fastest alone on each edge and corner, and tells whether that input's nfet is the one next to Y in the series stack of the sizing table. Inputs within 2% of the least delay count as a tie. When one input is the fastest on every edge and corner, the datasheet names it as the input for late-arriving signals. The datasheet build stops when the report is missing or cannot be read. mux2_1 is not tabulated yet, because each of its data inputs moves X at either level of the other, and the study refuses a cell whose input has more than one sensitising state or is non-unate.

Views written from the Liberty
------------------------------

``python3 -m oxscan.views.verilog`` writes ``verilog/CELL.v`` from the committed typical Liberty. Each path delay in a ``specify`` block is the table entry at an input slew of 0.1 ns and a load of 10 fF. ``python3 -m oxscan.views.datasheet`` writes one datasheet a cell into ``doc/cells/`` from the committed Liberty of both corners. The sign-off holds the committed Liberty within 1% of the one just characterised, and the models and datasheets equal to those written again.

Checks against a second simulation
----------------------------------

The sign-off simulates the delay and slew tables, capacitance, energy and three leakage states again. The tests in ``tests/test_char.py`` and ``tests/test_input_pattern.py`` and the clock-energy study compare other figures with a hand calculation or a separate simulation, each tightly enough to catch a factor of 2 or a swapped edge.

=========================  =====================================================  ==============================
Figure                     Compared with                                          Bound
=========================  =====================================================  ==============================
Leakage, both states       each extracted device alone, biased off                within 2x
Leakage, both states       the same deck with gmin tenfold lower                  within 1%
Pin capacitance of A       Cox x gate area, plus the extracted wiring on A, with  within 25%
                           the part to Y counted twice
FO4 delay, rise and fall   a chain of extracted inv_1, each driving four          within 15%
Energy a clock cycle       a transient of each extracted flip-flop, with Q        within 10%
                           holding and toggling, against OpenSTA's report_power
Input-pattern delay of     a hand-written deck on the same netlist                within 3%, while B alone and
nand2_1, Y falling as A                                                           the rising edge lie further
rises alone, tt_025C_3v30                                                         than 3% from the deck
=========================  =====================================================  ==============================

inv_1, mux2_1, sdff_1 and sedff_1 are characterised so far, and only at the two corners above. The fast corner is not built yet, and ``signoff/pending`` lists it.
