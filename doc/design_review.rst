Design review
=============

The table holds every finding of the "Design review of the plan" (rows 1 to 11, and rows 12, 13, 15 and 16 of its section "Review of the changes at the third landing"), every case of "Cases from a second review of the plan" (rows B1 to B4), the cases that the characterisation of inv_1, mux2_1 and sdff_1 showed in the plan (rows C1 to C6), and the faults that an independent review of the change of gate length to 3.45 um found (rows R1 to R6), the cases that the routed test block showed (rows T1 to T5), the cases that the sizing and drawing of sedff_1 showed (rows S1 to S3), the cases that a library user's power bench and the block's design rules showed (rows P1 to P4), the cases that nand2_1, edff_1 and the synthesised block showed (rows N1 to N4), the cases found in the committed Liberty (row L1), and the claims that the documents narrowed (row D1), with the fix taken for each. The last column names the test or sign-off run that covers the finding in the tree as it stands, or the row of ``signoff/pending`` that waits for the part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ngspice's default gmin of 1e-12 S every reverse-biased junction leaks a false 3.3 pA at 3.3 V. The review's runs of an off pfet_g5v0d10v5 of 0.42/0.5 um (tt, 25 C) read 3.32 pA at the default and 0.023 pA at gmin = 1e-18, so inv_1's two leakage states would differ by 2x instead of more than 100x. A sign-off re-simulation at other options would also disagree with the Liberty by far more than its tolerance.
     - high
     - gmin = 1e-18 and abstol = 1e-16, written once in the ``[spice]`` table of the sign-off configuration and read from there by the characteriser. Leakage is taken from a DC operating point with the stored value forced and then confirmed on Q.
     - ``signoff/oxscan.toml`` sets the options in its ``[spice]`` table, and the characteriser reads them from there. ``tests/test_char.py::test_leakage_moves_under_one_percent_with_gmin_tenfold_lower`` holds both states of inv_1 within 1% at tt_025C_3v30 and ss_100C_3v00, and ``test_leakage_states_within_2x_of_single_devices`` holds them within 2x of each extracted device simulated alone. The sign-off's arcs check passes inv_1's leakage states at both corners. The inv_1 gate-length study measures the effect of the default gmin at 25 C (the off pfet of 0.42/0.5 um with its drawn junctions reads 0.0104 pA at gmin = 1e-18 and 3.310 pA at the default).
   * - 2
     - A bank configuration with tt and ss only cannot be signed off, because an analog sign-off needs a typical corner and two extremes of process. The fast corner is also where the scan chain's hold margin is smallest.
     - high
     - ff_n40C_3v60 added. Both bank testbenches run at tt_025C_3v30, ss_100C_3v00 and ff_n40C_3v60.
     - Pending: cell:bank_4x8, view:ff_n40C_3v60, bench:shift:ff_n40C_3v60, bench:load:ff_n40C_3v60.
   * - 3
     - The parallel-load testbench passes a bank whose word 0 enable is stuck high. Writing the same pattern into each word in turn means a stray write into a word that already holds it changes nothing. The first step also depends on power-up states, which the simulator leaves to chance.
     - high
     - Preload by scan. Each write puts on D the complement of what every other word holds, and a last clock with every WE low must change nothing.
     - Pending: bench:load:tt_025C_3v30, bench:load:ss_100C_3v00, bench:load:ff_n40C_3v60, fault:bank_crossed_de.
   * - 4
     - A setup or hold probe on the failing side leaves Q unswitched, its delay measure finds no crossing, and a characteriser that stops on any missing crossing stops the build. A coarse step also cannot resolve a hold near zero, while the sign-off judges the stated value and a point 30% short of it.
     - high
     - A probe whose output never crosses counts as not captured. The search steps below a tenth of the value or 2 ps, uses a push-out criterion near the knee and accepts negative values.
     - ``tests/test_constraint.py`` runs the search on hand-made outcomes (``test_setup_like_search_converges_from_either_side``, ``test_hold_like_search_converges_from_either_side``, ``test_limit_just_past_the_search_range_fails_with_the_arc``, ``test_probe_that_must_capture_and_does_not_stops_with_the_arc``, ``test_output_that_never_crosses_did_not_capture`` and ``test_push_out_just_past_its_limit``). The sign-off's arcs check simulates setup, hold and pulse width of sdff_1 at one grid point at tt_025C_3v30 and ss_100C_3v00, at the stated value and 30% short of it. Every hold of sdff_1 is negative.
   * - 5
     - The spine's path effort counted the four-way split twice when each stage's fanout already held all branches. With a CLK pin capacitance of 1.5 C_in, F came out as 192 instead of 48 and the backward sizing ended at 0.25 C_in. The stage effort also came from N* while an even N was built, and with F = 64, four stages sized at 64^(1/3) left a first stage of a quarter of C_in.
     - medium
     - F = G x B x H with H taken on the path to one word, the stage effort taken from the N built, and a backward sizing that must return C_in.
     - Pending: study:spine_recomputation.
   * - 6
     - The log2 fault can leave the built spine unchanged. For F between 32 and 45.3, log4 gives N* = 3 and log2 gives 5, and the even-count rule builds 4 stages either way, so the sizes agree. Dropping B can bring N* to 1, whose even neighbour 0 would crash the generator, and a crash is no catch.
     - medium
     - The recomputation compares F, log4(F), N*, N and every size on the real bank and on fixed cases (F = 40 with p = 0.5, and F = 20). The even count is at least 2.
     - Pending: fault:spine_no_branching, fault:spine_nstar_log2, study:spine_recomputation.
   * - 7
     - The spine was sized for the clock pins alone. A word of eight flip-flops and its taps is about 200 um long, and its met1 clock wire adds about 17 fF to about 24 fF of CLK pins, which moves F from about 22 (N* = 2) to about 37 (N* = 3).
     - medium
     - H includes each word's clock wire, taken from committed wire capacitances (see row B3).
     - Pending: study:spine_report, case:wire_capacitance.
   * - 8
     - A pin that only touches a grid point cannot be reached. A 0.17 um li1 pin from x = 0.07 to 0.24 touches x = 0.24, but the kit's li1-to-met1 via reaches x = 0.325. With a rail wider than 0.60 um, the via's met1 pad on the track at y = 0.555 breaks the 0.14 um met1 spacing to the rail.
     - medium
     - Each pin contains the via's li1 footprint centred on a grid point, and the via's met1 pad clears the rails and every other met1 shape of the cell. The rail is 0.48 um wide.
     - ``tests/test_lef.py::test_pin_access_every_cell`` and ``tests/test_lef.py::test_pin_access_limits``, with the rail width held by ``tests/test_rules.py``. The routed test block, which ``make block`` builds in every CI run: its report stops on a pin with no access point (0 of 228 in ``reports/test_block.md``), and the sign-off's routed check passes its DRC and LVS.
   * - 9
     - CI does not fit its hour. On 2 cores the estimate came to about 131 minutes: 104 decks paying 9 s of model loading each, 6,480 bisection runs, the bank testbenches at three corners with a 10 ps step, and the LVS fault copy rebuilding the whole flow.
     - high
     - The model subset is mandatory and has an equality test. Bisection runs inside one ngspice run, constraint tables are 3 x 3, the bank testbenches use a 50 ps maximum step, and every CI stage has a budget on 2 cores. ``.ci/run`` prints each stage's elapsed time and the core count.
     - ``tests/test_char.py::test_subset_matches_full_library`` holds a delay bench and a leakage bench on the subset equal to the full library. ``.ci/run`` prints each stage's time, the core count and the characterisation benchmark. Pending: check:ci_budget, until the bank stage exists.
   * - 10
     - The SI and D swap fault rebuilt the whole flow in its copy. The swapped layout can stop the build (in extraction or in a characterisation search) before LVS runs, and a crash is no catch. When it completes, it costs most of the CI budget again.
     - high
     - The fault's build remakes only sdff_1's GDS, and the fault must fail lvs.
     - The ``[[fault]]`` entry of ``signoff/oxscan.toml`` plants ``tests/faults/sdff_swap_si_d.patch``, remakes only sdff_1's GDS with ``python3 -m oxscan.layout sdff_1``, and requires lvs to fail, in the sign-off's faults check.
   * - 11
     - The scan order was said to run against the clock's arrival in every word. With the spine at the row ends and a serpentine chain, alternate words shift with the clock's arrival.
     - medium
     - The true order is stated, and the chain table is in "Register bank bank_4x8", section Scan chain. The margin (clock-to-Q against a skew of a few picoseconds) is shown by a run.
     - Pending: bench:shift:ff_n40C_3v60.
   * - 12
     - abc stops on the early libraries. With inv_1 and mux2_1 as the only gates it answers "Library with only 2 cell classes cannot be used", and with inverter, nand2 and mux2 but no buffer it cannot find a buffer and fails, so a block that left its logic to synthesis would fail before routing.
     - high
     - abc is called only once the library holds an inverter, a buffer and nand2_1. Until then the test block's logic was written as instances. Now that inv_1, buf_2 and nand2_1 exist, ``flow/synth.tcl`` maps the block's behavioural logic with dfflibmap onto edff_1, abc and hilomap onto conb_1, with the project's Liberty alone, and only the scan flip-flops and the three inv_4 on SE are instantiated.
     - ``tests/test_synthesis.py`` maps a register file of two words and a register without an enable (``tests/cases/synthesis/register_file.v``) with ``flow/synth.tcl`` and the committed Liberty, and fails on a cell outside the library or a flip-flop left unmapped. The same case on a copy of the Liberty without edff_1 must fail, as must an instance of a kit cell and an asynchronous reset. The routed test block in every CI run (``make block``, 72 edff_1, 64 mux2_1, 59 nand2_1 and 42 inv_1 from synthesis in the CI run at 48212c0), whose Yosys step stops on any cell that the Liberty lacks (``check -assert -mapped``), and the sign-off's routed check in the same run.
   * - 13
     - inv_4 never reaches the block. OpenROAD's clock tree synthesis inserts only the buffers that it is given, and abc uses inv_4 only if it happens to pick it, so the routed check's rule that the block uses every row cell fails once inv_4 is drawn.
     - high
     - CTS is given buf_2 alone and no dummy loads, and inv_4 is instantiated on the scan enable's high-fanout net (an inv_4, then one for each half of the bank). The flow counts every row cell's instances after CTS (all but fill) and after fill (all) and stops, naming the cell, on a zero, and the block report counts them again in the routed DEF.
     - The flow's count (``flow/count_cells.tcl``, run by OpenROAD on placed cases in ``tests/test_test_block.py::test_flow_count_stops_naming_a_cell_with_no_instance`` and the two tests beside it), the report's count (``test_row_cell_with_no_instance_stops_the_report``), and the routed test block and the sign-off's routed check in the CI runs at a20a045 on 8 cores and pinned to 2 cores, where the block places 3 inv_4, 7 buf_2 in its clock tree and 8 conb_1, and the flow's count after CTS and after fill names every row cell.
   * - 15
     - Thinning side states made delay tables optimistic. Where only the state that is slowest nearly everywhere runs on the full grid, every point at which another state is slower gets too small a delay. In the S arc of mux2_1 the path through the S inverter is slower at short slews and the direct path can be slower at the longest.
     - high
     - Every side state covers a subgrid of every second slew and load, and the state that is slowest at the most subgrid points covers the full grid and the midpoints. Each entry is the greatest of that state's value and every other state's value on the subgrid or interpolated from it. A state leaves the delay table only where its delay lies below the chosen state's, and the slew table only where its slew lies below the greatest slew, by more than the bound between points at every subgrid point. Setup, hold and pulse tables probe every other side state once at the worst limit found and search it where it fails there.
     - ``tests/test_side_states.py`` holds the rule on runs that cross in either order (``test_other_run_raises_the_entries_where_it_is_slower``, ``test_between_points_takes_the_other_run_where_it_is_slower``), a run left out just past the bound and kept just inside it (``test_run_left_out_just_past_the_bound``, ``test_run_left_out_at_the_floor``, ``test_run_near_at_one_subgrid_point_stays_in``, ``test_run_leaves_the_slew_table_just_past_the_bound``), a faster run that gives the slew in either order (``test_faster_run_with_the_greater_slew_gives_the_slew``), and the greatest slew in both orders. ``tests/test_constraint.py`` holds the worst limit over side states in both orders and the searches it saves. The sign-off's arcs check compares each delay table with the slowest side state at one grid point and at any sharp bend, mux2_1's S arc included, at both corners.
   * - 16
     - The cost cuts do not reach the old 12-minute stage. By the reading's own estimate they cut sdff_1 by 1.8x to 2.1x, while 2.2x was needed, and the ff corner had no budget.
     - medium
     - The characterisation stage is budgeted at 18 minutes on 2 cores including the ff corner, and the total at 51 of the 60 minutes. The characterisation prints each cell's CPU seconds at each corner.
     - CI's stage times and core count, the per-cell costs that the characterisation stage prints, and the README's build table. Pending: check:ci_budget, which holds the projection for the twelve phase-1 cells at three corners, and char:sdff_1_cost.
   * - B1
     - Two data bits crossed in one word pass the parallel-load testbench. With P8 = 01001101 and D[2] and D[3] crossed in word 1, both bits are 1 in P8 and 0 in ~P8, so all 32 Q match at every step. LVS passes too, because one generator writes both the layout and the CDL. Writing 00000100 to word 1 then reads back 00001000. Any 8-bit pattern has at least four equal bits, so no choice of P8 helps.
     - high
     - The testbench also writes and reads back 0x55, 0x33 and 0x0F in each word with only that word enabled (12 more clocks), which gives every data bit its own code. The rule is written in "Register bank bank_4x8", section Testbenches, and the crossed bits are a planted patch that the testbench must fail.
     - Pending: bench:load_codes, case:crossed_data_bits.
   * - B2
     - Hold at the macro pins is neither specified nor tested. CLK reaches the bits through two or four spine stages (about 12 inverter delays for F = 40, N = 4 and p = 0.5), while D, WE, SE and SI reach them directly. A controller flip-flop on the same clock net whose clock-to-Q is shorter than the spine delay plus the bit's hold time makes the bank capture the next cycle's value, and testbenches that change their inputs at mid-cycle never show it.
     - high
     - Setup and hold of D, WE, SE and SI against the macro's CLK pin are measured and published at every corner, and both testbenches change their inputs exactly at those limits. The rule is written in "Register bank bank_4x8", sections Timing at the macro pins and Testbenches.
     - Pending: bench:macro_setup_hold, case:macro_pin_hold.
   * - B3
     - A clean build and a repeated build size different spines, because the wire capacitance came from the technology LEF until a local extraction existed and from that extraction afterwards. With p = 0.5, F = 31 gives N* = 2 and two stages, while F = 33 gives N* = 3 and four stages (a predicted 11.6 inverter delays against 12.5 for two), so the committed CDL and LEF would describe a different bank from the CI rebuild.
     - medium
     - The wire capacitances are a sizing input committed with the bank, the spine is always sized from them, and a test holds a fresh extraction to them within 10%. Because that tolerance is wider than the step in F that changes N, the test also sizes the spine from the extracted values and requires the committed N and finger counts. The rule is written in "Register bank bank_4x8", section Clock spine.
     - Pending: case:wire_capacitance.
   * - B4
     - The scan position of each bit was undefined in alternate words. Under one reading SO is bit 0 of word 3, under the other it is bit 7, and a bank loaded by scan under the wrong reading gets words 1 and 3 bit-reversed (00000001 becomes 10000000). A testbench written from the layout passes under either reading.
     - high
     - A table gives the word, bit and Q index of each of the 32 chain positions and of SO (SO is Q[24]), and the generator, the testbenches and the user guide follow it. The rule is written in "Register bank bank_4x8", section Scan chain.
     - Pending: case:scan_order.
   * - C1
     - A leakage state at the femtoampere level is set by the solver's round-off. In inv_1 with A = 1 at tt_025C_3v30 the off pfet leaks 0.19 fA, while the default sparse solver leaves about 3e-17 A of round-off in each source current, so in a one-off run of its leakage deck the state read 0.54 fW at gmin = 1e-18 and 0.63 fW at 1e-19, a move of 17% against the plan's bound of 1%.
     - medium
     - Every leakage operating point is solved with KLU, set in ``cells/characterisation.toml``. The datasheets say that states under about 1 fW are at the simulator's resolution.
     - ``tests/test_char.py::test_leakage_moves_under_one_percent_with_gmin_tenfold_lower`` at both corners.
   * - C2
     - The plan's one-device figures (an off pfet_g5v0d10v5 of 0.42/0.5 um at 0.023 pA) and the inv_1 gate-length study's pfet floor of 0.010 pA come from devices given no drain or source area, for which the kit's model adds a drain junction leakage of about 0.010 pA. The drawn devices carry their areas from the extraction, and the off pfet of inv_1 leaks 0.19 fA, so a test against the undrawn figures fails by a factor of about 50. The floor also held inv_1's mean leakage above 0.010 pA at every length, so the length rule refused the step from 1.05 to 2.01 um (a fall of 3.55 against 4) and picked 1.05 um.
     - medium
     - The second simulation of inv_1's leakage uses each device as extracted, with its drain and source areas. Both gate-length studies give every device the junctions of the PCell's end column (ad = as = 0.1197 um2 and pd = ps = 1.41 um at W = 0.42 um, as Magic extracts inv_1), sweep up to the longest length that fits 12 sites of inv_1 (4.89 um) and fail if the rule takes the last length of the sweep. With junctions and judged at 25 C alone, the rule picked L = 3.45 um for both cells, which row R1 then showed to depend on temperature.
     - ``tests/test_char.py::test_leakage_states_within_2x_of_single_devices``. ``tests/test_gate_length.py::test_junctions_match_the_extracted_inverter`` holds the study's junctions to the extraction, ``test_whole_cell_against_single_devices`` holds the whole inv_1 within 10% of its single devices with junctions, ``test_inv_1_picks_1p05_from_the_committed_report`` and ``tests/test_mux2_gate_length.py::test_mux2_1_picks_1p05_from_the_committed_report`` hold the picks, and ``test_study_fails_when_it_picks_the_last_length`` in both files runs each study on a sweep that ends at the sized length and requires it to fail.
   * - C3
     - A side state that is slowest on one side of a grid point need not be slowest on the other. The S arc of mux2_1 makes X fall either through the S inverter (S rising with A0 high) or directly (S falling with A1 high), and the slower of the two changes between input slews of 1.2 and 1.6 ns. When the slew table took the slowest state's own slew, it stepped there, and at tt_025C_3v30 the table gave 201.9 ps between grid points where ngspice gave 185.7 ps, 8.7% off against the 5% bound.
     - medium
     - Each delay entry is the slowest side state's delay, as before, and each slew entry is the greatest slew over the side states, which bends where the slowest state changes but does not step. The sign-off takes a slew as right when it lies within the spread of the side states.
     - ``tests/test_side_states.py`` checks the choice on unequal delays and slews given in both orders. The characteriser's own check between grid points and the sign-off's arcs check on mux2_1 at both corners.
   * - C4
     - With the transient options trtol=0.15 and chgtol=1e-16, one run of mux2_1 at L = 3.45 um (A0 rising with A1 high and S low, 0.05 ns into 0.8 fF, ss_100C_3v00) ran for minutes without reaching its end, while every neighbouring point took under a second. Runs cut short at 2.5 ns and at 5 ns crawled too, while runs to 3 ns and 4 ns ended at once, so the crawl depends on the step sequence and can strike any point.
     - medium
     - The characteriser uses trtol=0.5. At L = 1.05 um every delay and slew table of inv_1 and mux2_1 moved by under 1% (at most 0.2 of the arc bound) from trtol=0.15 to 0.5. Every timing session also stops a transient at 50,000 time points with ngspice's ``stop after``, and the build stops with the deck and point named.
     - ``tests/test_char.py::test_pin_session_stops_a_run_past_its_point_limit`` runs an inv_1 point in a pin session against a limit of 20 points, and ``tests/test_spice.py`` checks the stopped point's name on canned and real output. The crawling point, run once more outside the characteriser with trtol=0.15 under ``stop after 20000``, was stopped there with its time stuck at 0.1834 ns, the end of its input ramp.
   * - C5
     - A leakage operating point of sdff_1 seeded by .nodeset can settle on the other stored value, and its storing transient can stop. In the sdff_1 gate-length study, seeds taken before the other inputs reached their state lost the value at L = 0.50 um (state D&SI&!SE&CLK&!Q read Q = 3.3 V). Seeds of nets inside off stacks, which a transient leaves far from their operating point, and one deck of all 32 states made Newton's method give up at L = 2.97 and 3.93 um, and the gmin stepping that followed lost the value. Eight states in one deck needed more than 100 iterations at W = 0.84 um. Storing transients stopped with "Timestep too small" where a 20 ps edge followed a 100 ns wait (W = 0.63 um, 100 C), and a 20 ns wait was too short to store a value at L = 4.89 um.
     - high
     - Each state is stored by its own transient on a bench of the flip-flop sessions, with 100 ns after each edge and edges of 0.3 ns, and only nets within 10% of a rail seed its operating point. The operating point may take 500 iterations (``itl1=500``), Q is confirmed after the transient and in the operating point, and an operating point that falls back on gmin or source stepping stops the build.
     - The sdff_1 gate-length study, which CI reruns, measures all 32 states at every length and width of its sweep at 25 C and 100 C, and the characteriser at both sign-off corners. ``tests/test_flop_leakage.py`` tests the states, the seeds, the refusal of stepping and of a lost value, and one run of the stand-in netlist.
   * - C6
     - Leaving a side state out of single cells of the subgrid makes the tables step. A grid point on the edge of two cells takes the slew of a state that the cell on one side has left out, while the midpoint inside that cell does not. In the first characterisation with that rule, the S arc of mux2_1 at tt_025C_3v30 stopped in the midpoint check (at 0.125 ns and 0.65 fF the slew table gave 209 ps against 187 ps).
     - medium
     - A state is left out of the whole table or of none of it.
     - The characteriser's midpoint check on every table, and ``tests/test_side_states.py::test_run_near_at_one_subgrid_point_stays_in``.
   * - R1
     - The gate length was picked at 25 C alone, where the rule takes L = 3.45 um for both cells. The same rule on the same decks, run by the review, picks 3.45 um at 0 C and at 40 C (by a margin of 4.9%), 2.97 um at 55 C and 70 C, and 1.05 um at tt and ss at 100 C, where the step from 1.05 to 2.01 um cuts inv_1's mean leakage by 3.00 and mux2_1's by 2.86 against the 4 that it must buy. Leakage at 100 C is about 540 times that at 25 C at L = 3.45 um, so the charge that a sleeping part draws is set by its hot hours, and the sleep-leakage study of the plan judges tt_100C_3v30.
     - high
     - A longer gate must pay its price at both tt_025C_3v30 and tt_100C_3v30. Both studies run both temperatures, and both pick L = 1.05 um: every longer length pays at 25 C (2.01 um falls by 5.13 for inv_1 against 4) but not at 100 C. inv_1 and mux2_1 are drawn, characterised and signed off at 1.05 um.
     - ``tests/test_gate_length.py`` and ``tests/test_mux2_gate_length.py`` test the two-temperature rule on steps that pay at one temperature only, in both orders, hold the picks of the committed reports, and hold the sizing table to them (``test_sizing_table_holds_the_picked_length``).
   * - R2
     - At L = 3.45 um no flip-flop fits between two taps. A strip of N gates needs 0.29 + 3.73 N um of diffusion, so eight nfets need 30.1 um against the 27.52 um between taps, and sdff_1 (at least 12 nfets) at least 45 um. The cells carry no well ties, so the middle of such a cell would lie over 15 um from a tap, and no placer could put it between taps.
     - high
     - The cells are drawn at L = 1.05 um (row R1), where twelve nfets need about 16 um. The sizing table is refused for any cell wider than the 27.52 um between two taps.
     - ``tests/test_sizing.py::test_widest_cell_between_taps`` holds a cell of 57 sites and refuses one of 58.
   * - R3
     - The review estimated the characterisation of sdff_1, edff_1 and sedff_1 at L = 3.45 um, on the grid of that time, at about 70 minutes on 2 cores (27 minutes of clock-to-Q tables and 41 of constraint searches), from a stand-in flip-flop of extracted mux2_1 that took 0.83 s a point at ss_100C_3v00. The stage budget is 12 minutes.
     - high
     - The cells are drawn at L = 1.05 um, each constraint search drives one ngspice session from stored states instead of clocking each probe in, and the constraint and pulse tables are 3 x 3 and 3 points. With sdff_1 added, the characterisation of inv_1, mux2_1 and sdff_1 took 543.6 s in CI on 2 cores (e672339), of which sdff_1's clock-to-Q tables and searches are most. edff_1 and sedff_1 are not drawn, and the stage has about 3 minutes left for both.
     - CI prints the stage's time and core count. Pending: check:ci_budget.
   * - R4
     - The bank testbenches at a fixed 50 ps step are far over their 10-minute stage. By the review's per-point cost of a 1,610-device stand-in bank (52 ms a point at ss_100C_3v00), the shift and load testbenches take about 36 minutes on 2 cores at L = 1.05 um, and about 8.5 times that at L = 3.45 um. The setup and hold searches at the macro pins (row B2) are costed nowhere.
     - high
     - No fix yet. The step can follow the fastest edge of the corner, the shift-out of the complement can serve as the load testbench's preload, and the macro-pin searches can run on a cut of one bit a word with the spine.
     - Pending: check:ci_budget, bench:macro_setup_hold.
   * - R5
     - A transient of many extracted mux2_1 driven from one source stops at its first time step with gmin = 1e-18 and abstol = 1e-16 ("Timestep too small" on the source's branch). In the review's chains of mux2_1 on one clock source, 64 cells ran and 128 failed at L = 1.05 um. The review's stand-in bank at L = 3.45 um, which stopped the same way, ran with abstol = 1e-15. The bank's SE drives 32 select pins.
     - high
     - No fix yet. Transient testbenches may need an abstol of 1e-15 or more, with 1e-16 kept for the DC leakage points, and the plan's rule that every simulation runs at abstol = 1e-16 must then say so.
     - Pending: case:bench_abstol.
   * - R6
     - N* = round(log4 F) builds two stages for every F under 32, even where four are faster. At F = 31 with p = 0.37 the predicted delay is 11.9 inverter delays for two stages against 10.9 for four (computed by the review).
     - low
     - No fix yet. The spine generator must compare the predicted delay of the even counts on both sides of N*, not only break ties.
     - Pending: study:spine_recomputation.
   * - T1
     - OpenROAD stops a flow on a library with no buffer. In the first run of the test block, the floorplan step's repair_timing and the resize step's repair_design both stopped with "[ERROR RSZ-0022] no buffers found", and clock_tree_synthesis needs a buffer too.
     - high
     - Until buf_2 was drawn, ``flow/no_buffer.tcl`` replaced repair_design and clock_tree_synthesis with commands that only said they were not run, and the clock was an ordinary net. With buf_2 the hook is gone: the resizer buffers the ports and repairs slew, load and fanout with buf_2, and CTS builds the clock from buf_2. The floorplan step still removes buffers instead of repairing timing (``REMOVE_ABC_BUFFERS = 1``).
     - The routed test block in every CI run, whose report gives the clock tree and no pin over a design rule.
   * - T3
     - TritonCTS hangs eight sedff_1 on one buf_2. With fewer than 200 clock pins it builds an H-tree and counts the pins that one buffer may drive from the least clock pin of the block (sdff_1's 4 fF), while sedff_1's CLK loads 13 fF. In a run of this work one leaf buffer drove 118.6 fF against buf_2's max_capacitance of 70 fF at tt_025C_3v30, the skew was 1.075 ns and nine clock pins were over their max_transition at ss_100C_3v00.
     - high
     - buf_2's output carries ``max_fanout : 5`` (five sedff_1 clock pins come to 65 fF), which TritonCTS takes as its limit, and the Liberty counts every input as one load (``default_fanout_load : 1``). The tree holds four leaf buffers of four flip-flops.
     - ``tests/test_drive.py::test_buf_2_drives_five_of_the_greatest_clock_pin`` on the committed Liberty at both corners, with the limit just past and in both orders, and the block report's design rules and clock tree in every CI run.
   * - T4
     - A fanout limit in the block's constraints is never checked. OpenSTA 3.1.0 holds ``set_max_fanout`` on the whole design at the ports alone (a limit of 1 flagged none of the routed block's internal nets), and with no ``fanout_load`` in the Liberty every load counts as none, so OpenSTA gave a buffer that drove two pins a fanout of 0 and the resizer repaired nothing.
     - medium
     - The limit is stated in the Liberty, with ``default_fanout_load : 1``, and the report counts max_fanout only where the block places a cell that the Liberty limits, and stops where OpenSTA holds a pin to a limit that the Liberty does not set on a cell of the block.
     - ``tests/test_test_block.py::test_fanout_is_limited_where_the_block_places_a_cell_with_a_limit``, ``test_library_default_fanout_limits_every_cell`` and ``test_fanout_checked_that_the_liberty_does_not_set_is_refused``.
   * - T5
     - CTS balances its tree with dummy loads taken from any cell of the library. In a run of this work it placed an inv_4 on a clock net, so the tree held a cell that CTS was not given, and the flow's count of inv_4 would have passed on it alone.
     - medium
     - CTS runs with ``-dont_use_dummy_load``, and the block report stops on a clock tree cell that is not in the platform's ``CTS_BUF_LIST``.
     - ``tests/test_test_block.py::test_clock_tree_cell_that_cts_was_not_given_is_refused`` and ``test_platform_gives_cts_buf_2_alone``.
   * - T2
     - The thick-oxide write path does not fit a 20 ns clock. At that period, with inputs arriving 4 ns after the edge from an inv_1, the path from ADDR[1] through the decoder and the hold mux to D missed setup at ss_100C_3v00 by 5.96 ns (each stage takes 3 to 4.5 ns there, and sdff_1 needs up to 3 ns of setup).
     - medium
     - The block runs at 40 ns with inputs and outputs 8 ns from the edge, and its worst setup slack at ss_100C_3v00 is given in ``reports/test_block.md``.
     - The block report's timing table at tt_025C_3v30 and ss_100C_3v00, whose worst slack is held to OpenSTA's own report_checks in every run.
   * - S1
     - sedff_1 does not fit between two taps with sdff_1's core. With sdff_1's two clock inverters and every device at L = 1.05 um, the fewest diffusion strips that share gate columns are five, and they need about 59.3 sites of diffusion against the 57 sites that fit between two taps 28 um apart. A cell that is wider cannot be placed in a row between the taps that the block's flow inserts.
     - high
     - sedff_1 has one clock inverter, and the latches take CLK where sdff_1 takes clkp. That leaves out a device that leaks alone in every stored state, and with four strips and the four feedback clock devices at L = 0.5 um (picked by the column rule of the sizing page) the cell is drawn in 56 sites.
     - ``oxscan/sizing.py`` refuses a cell wider than the gap between two taps, ``tests/test_enable_flop_layout.py`` holds the strips to 56 sites, and the sign-off's drc and abutment checks and the routed test block pass on the drawn cell.
   * - S2
     - Single-device off currents taken without drain and source junctions mislead the choice of length. Without junctions an off nfet of 0.42 um falls from 8.3 pA at L = 1.05 um to 0.52 pA at 2.97 um at tt and 100 C, 16 times, which would just pay the price of 2^(1.92 / 0.48) = 16 and take 2.97 um. With the drawn end-column junctions the drain junction adds about 0.36 pA at 100 C and the fall is 9.93 times. Without junctions the kit's model also adds about 0.010 pA of its own, which looks like a floor of the off pfet at 25 C.
     - medium
     - The gate-length study runs each of the four devices with and without junctions at tt_025C_3v30 and tt_100C_3v30, and every pick uses the drawn junctions.
     - The inv_1 gate-length study's check table in ``reports/gate_length.md``, which fails unless the runs without junctions reproduce the quoted figures within 5%, and ``tests/test_gate_length.py``.
   * - S3
     - A sleep-leakage figure built only from the devices that leak alone undercounts the bit. In sedff_1's schematic the devices that leak alone carry 0.66 to 1.02 of a state's current over the 64 states, because a stack of two off thick-oxide nfets at L = 1.05 um still carries 4.6 pA at tt and 100 C against 8.7 pA for one device.
     - medium
     - The leakage of a state is always the whole cell's current at a DC operating point. The sum of the devices that leak alone serves only as the second simulation of the worst state at tt_100C_3v30, within a bound of a factor of 1.3 either way.
     - ``python3 -m oxscan.studies.sleep_leakage``, which fails outside that bound, and ``tests/test_sleep_leakage.py``.
   * - P1
     - A power tool reports no clock power for a flip-flop whose Q holds. The Liberty had ``internal_power`` on output pins only, and the Q arc held the whole clock rise, so a transient bench on the extracted sdff_1 at tt_025C_3v30 (0.1 ns edges, 10 fF on Q, a 40 ns clock) drew about 290 fJ a cycle with Q holding where the Liberty summed to nothing, and the Liberty gave 0.44 of sdff_1's energy and 0.36 of sedff_1's with Q toggling every cycle.
     - high
     - Every input carries the energy of its edges that switch no output, in ``when`` groups where a side state moves it by more than 10%. CLK carries both edges with Q holding, and the quiet CLK rise is taken off each entry of the Q arc.
     - ``python3 -m oxscan.studies.clock_energy``, which fails unless OpenSTA's ``report_power`` lies within 10% of the bench with Q holding and toggling at both corners, ``tests/test_clock_energy.py`` with a copy of the Liberty that leaves out the CLK fall and one that doubles the clock, ``tests/test_pin_energy.py``, and the sign-off's arcs check on every pin's energy.
   * - P2
     - A data pin whose ``when`` names CLK is weighted by CLK's duty. OpenSTA gives a D edge half its energy with CLK low (where the master flips) and half with CLK high (where it does not yet), while the master flips once for every data edge that holds through a low phase. The toggling runs came out 7% under the bench for sdff_1 and 9% to 11% under for sedff_1.
     - medium
     - A data pin is measured with CLK low only, and its ``when`` never names CLK. The CLK fall is measured with the master unchanged, so the master's flip is counted with the data edge in either phase.
     - The toggling rows of ``reports/clock_energy.md`` at both corners. A data edge that goes back before the next CLK fall is overstated, which the page on characterisation states.
   * - P3
     - The committed test block broke its own Liberty limits, and its report did not say so. OpenSTA at ss_100C_3v00 found 68 pins over their maximum transition and 8 nets over their maximum capacitance, with SE, ADDR and WEN fanning out with no buffer.
     - medium
     - The block report gives OpenSTA's counts of pins over their maximum transition and nets over their maximum capacitance at each corner, with the worst named, and says that the Liberty sets no maximum fanout.
     - The block report's design rules table, ``tests/test_test_block.py``, and the pending rows ``block:max_transition:*`` and ``block:max_capacitance:*``, which the buffered block of the conb_1, inv_4 and buf_2 issue must clear.
   * - P4
     - sedff_1's setup of D falling reached 9.15 ns at ss_100C_3v00 with 3.2 ns slews, within 0.85 ns of the end of the constraint search range, because db rose through three series pfets of 0.42 um.
     - medium
     - The seven pfets of the select strip are drawn at 0.84 um. The cell keeps its 56 sites and its sleep leakage.
     - The committed Liberty (D setup up to 6.219 ns at ss_100C_3v00) and the section "Widening of the select gate" of ``reports/sleep_leakage.md``.
   * - N1
     - The input-energy bench stopped on nand2_1, because every held output had to stay within 10% of its rail through the pulse train. Y is driven by the stage that A and B gate, so an edge couples into it and the stack node n0 shares its charge with it. On a 20 ps edge of B with A low and 0.5 fF on Y, Y dipped by 27% of the supply (17% for A with B low) and recovered without switching.
     - medium
     - An output that the moving pin reaches through a device of its own must never cross the output threshold of 50% and must end within 10% of its rail. Every other output keeps the 10% band through the whole train, so no check of the cells drawn before nand2_1 is changed.
     - ``tests/test_measure.py`` holds the new test just inside and just past the threshold and the final band, at either level, and refuses a waveform that is not a number. ``tests/test_pin_energy.py`` holds which pins gate a device on the output (nand2_1's A and B do, mux2_1's and sedff_1's do not).
   * - N2
     - The block's register file put 10 pins over the max_transition of 3.2 ns at ss_100C_3v00 (worst 3.621 ns on a nand2_1 input driven by a sedff_1 Q), while the resizer had left them at up to 2.465 ns at tt_025C_3v30, because the flow repaired slew against the typical Liberty alone.
     - high
     - The flow's platform gives OpenROAD the Liberty of ss_100C_3v00, where every slew is greatest, so the resizer and CTS repair against the slow corner.
     - The block report's section "Design rules", which counts the pins over their limits at both corners and which the CI run at 48212c0 wrote with none over.
   * - N3
     - The input-pattern report could list its corners and edges in a different order from one run to the next, because the study took its figures in the order in which the pool's decks finished. The rebuilt check, which holds the committed report equal to the rebuilt one, could then fail with no figure changed. A run of the study on a copy of nand2_1 with its stack swapped listed the ss_100C_3v00 falling edge before the rising one.
     - medium
     - The study keeps the order of its decks.
     - ``tests/test_input_pattern.py::test_figures_keep_the_order_of_the_decks_whatever_order_they_finish_in``, which returns the decks in reverse.
   * - N4
     - The planted sedff_1 enable fault applied only with an offset of 158 lines and with fuzz, once nand2_1 and edff_1 joined the sizing table and sedff_1's select pfets were widened, and edff_1 holds the same device lines as sedff_1. With edff_1 placed before sedff_1 in the table, ``patch`` put the first hunks on edff_1, so the sign-off's fault run could judge the wrong cell.
     - medium
     - edff_1 follows sedff_1 in the sizing table, and the patch is written again against the present table, so it applies exactly.
     - The sign-off's faults check in every CI run, which must fail the patched copy on its logic check.
   * - L1
     - mux2_1's S arc held the slow state's rise slew, 17% short, and an energy pair from two S falls, 47% over any S pulse.
     - high
     - Slews compose over every side state; both energy entries come from one state.
     - ``tests/test_side_state_tables.py``.
   * - D1
     - Documents named B for every late signal, and held flop cycles within 10% of ngspice; A falls sooner from 0.45 ns, and held cycles ran 12% over at 1.2 ns.
     - low
     - Both claims narrowed to fast edges.
     - ``tests/test_input_pattern.py``.
