Characterisation
================

The timing, power and leakage views of every cell are measured by the project's own ngspice runs on the netlist that ``signoff extract`` writes, so the Liberty describes the drawn cell with its wiring capacitance. ``make char`` runs the characteriser (``python3 -m oxscan.char``) and writes ``build/lib/oxscan__tt_025C_3v30.lib`` and ``build/lib/oxscan__ss_100C_3v00.lib``. After a change, ``make views`` copies them to ``lib/`` and writes the Verilog models and the datasheets from the copies.

Corners and simulator settings
------------------------------

The corners are those of the sign-off limits.

==============  =======  =====  ===========  =======
Corner          Process  VPWR   Temperature  Role
==============  =======  =====  ===========  =======
tt_025C_3v30    tt       3.3 V  25 C         typical
ss_100C_3v00    ss       3.0 V  100 C        slow
==============  =======  =====  ===========  =======

Every deck takes gmin and abstol from the ``[spice]`` table of ``signoff/oxscan.toml``, which the sign-off's own runs also read, so both simulate the same circuit. The remaining settings are in ``cells/characterisation.toml``: the thresholds, the index grid, the input ramp and the solver options. The transients run with ``klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.5``. With trtol=0.15, one run of a mux2_1 drawn at L = 3.45 um crawled at ss_100C_3v00 for minutes without reaching its end while its neighbours took under a second, and at L = 1.05 um the change to 0.5 moved no delay or slew entry of inv_1 or mux2_1 by more than 1%. Every timing deck also sets ngspice's ``stop after`` to the ``max_points`` of the settings (50,000 time points, where a run takes a few hundred to a few thousand), so a transient that still crawls is cut short, and the build stops with the deck and the point named.

The device models are a subset of the kit's ``libs.tech/combined/sky130.lib.spice``, cut at build time into ``build/models/``. It holds the corner's parameter files, the global model cards and the two subcircuits sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5. You can run the characteriser on the full library with ``make char MODELS=full``. The test ``test_subset_matches_full_library`` holds one delay bench and one leakage bench on the subset equal to the same benches on the full library.

Decks
-----

The characteriser writes one deck for each cell, corner and input pin, and one leakage deck for each cell and corner. Each deck runs as one single-threaded ngspice process in its own folder under ``build/char/CELL/CORNER/``, and the decks of every cell and corner run side by side, one a core. A timing deck sweeps all of its points inside one ngspice run by altering its sources and load between transients, so that the model load is paid once a deck.

In each transient the pin under test rises and then falls with a straight ramp, and the other inputs are held in one side state. Each edge is followed by 100 ns in which every output must settle within 1% of its rail, or the build stops with the cell, arc, corner, slew and load named. The delay runs from the input's 50% crossing to the output's 50% crossing, and the slew from 20% to 80%, each taken at the last crossing in the half period.

Tables
------

The delay, slew and internal energy tables are indexed by input slew and output load.

=======================  ==============================================================================
Index                    Points
=======================  ==============================================================================
Input slew (ns)          0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.65, 0.9, 1.2, 1.6, 2.1, 2.6, 3.2
inv_1, mux2_1 load (fF)  0.5, 0.8, 1.2, 2, 3.5, 5, 7.5, 10, 14, 20, 27, 35
=======================  ==============================================================================

Each arc is measured in every side state that lets its input move its output. A delay entry is that of the slowest side state at that point, and so is the energy. A slew entry is the greatest slew of the side states, because the slowest state can change between two grid points. In the S arc of mux2_1, X falls either through the S inverter or directly, and which is slower changes at input slews between 1.2 and 1.6 ns. The slowest state's own slew then steps there, and a table that followed it was 8.7% off between grid points. The last load is the output's max_capacitance and the last slew every input's max_transition.

The grid is dense where the tables bend, at short slews and light loads. The characteriser checks this itself: it also simulates the midpoint of every cell of the grid and stops the build where a table, interpolated there, is further from ngspice than the sign-off's bound on an arc (5% or 2 ps, whichever is larger). It prints the worst midpoint of each table as a share of that bound.

Pin capacitance and energy
--------------------------

The capacitance of an input is the charge that its source delivers over a full swing, beyond its standing current, divided by the swing. It is taken at a 0.05 ns ramp into the least load of the cell, in every state of the other inputs, as ``rise_capacitance`` and ``fall_capacitance``, with their mean as ``capacitance``.

The internal energy of an output edge is the energy that VPWR and VPB deliver over the half period, beyond their standing current. For a rising output, the C V\ :sup:`2` of the external load is taken off, so that a tool that adds the load's switching energy counts it once. The figure of a falling output is negative for inv_1 (from -11.5 to 7.1 fJ at tt_025C_3v30 and from -9.4 to -1.2 fJ at ss_100C_3v00, in the committed Liberty), because the rising input drives charge through the pfet's gate and the wiring capacitance of A back into VPWR and VPB. The rise and fall figures are only meaningful as a pair, and the sign-off compares their sum.

Leakage
-------

Leakage is the power drawn from every source at VPWR and VPB and from every input held high, in every input state, as one DC operating point with one copy of the cell for each state. Each output is confirmed at the level that the function gives before the figure is used. The states are written as ``leakage_power`` groups with their ``when``, and ``cell_leakage_power`` is their mean.

The operating point is solved with KLU. The default sparse solver leaves a round-off of about 3e-17 A in each source current, which is a sixth of the off pfet's leakage of inv_1 at 25 C. In a one-off run of inv_1's leakage deck at tt_025C_3v30 on the sparse solver, the A = 1 state moved by 17% when gmin was lowered tenfold. With KLU the solver still rounds. In the leakage deck of an inv_1 drawn at L = 3.45 um, run at tt_025C_3v30 and four values of gmin, every state came out as a whole multiple of 8.67e-19 A (2^-60 A) times 3.3 V, so a state under about 0.03 fW (ten such steps) is known only to 10% or worse. There the A = 1 state drew about 5e-18 A, six such steps, and moved by one step (17%) when gmin was lowered tenfold. At L = 1.05 um that state draws 0.63 fW, and the test ``test_leakage_moves_under_one_percent_with_gmin_tenfold_lower`` holds every state of inv_1 within 1% at both corners.

Views written from the Liberty
------------------------------

``python3 -m oxscan.verilog`` writes ``verilog/CELL.v`` from the committed typical Liberty. Each path delay in a ``specify`` block is the table entry at an input slew of 0.1 ns and a load of 10 fF. ``python3 -m oxscan.datasheet`` writes one datasheet a cell into ``doc/cells/`` from the committed Liberty of both corners. The sign-off holds the committed Liberty within 1% of the one just characterised, and the models and datasheets equal to those written again.

Checks against a second simulation
----------------------------------

The sign-off simulates the delay and slew tables, capacitance, energy and three leakage states again. The tests in ``tests/test_char.py`` compare other figures with a hand calculation or a separate simulation, each tightly enough to catch a factor of 2 or a swapped edge.

=========================  =====================================================  ==============================
Figure                     Compared with                                          Bound
=========================  =====================================================  ==============================
Leakage, both states       each extracted device alone, biased off                within 2x
Leakage, both states       the same deck with gmin tenfold lower                  within 1%
Pin capacitance of A       Cox x gate area, plus the extracted wiring on A, with  within 25%
                           the part to Y counted twice
FO4 delay, rise and fall   a chain of extracted inv_1, each driving four          within 15%
=========================  =====================================================  ==============================

inv_1 and mux2_1 are characterised so far, and only at the two corners above. The fast corner, sequential arcs and constraint searches are not built yet, and ``signoff/pending`` lists them.
