Test block
==========

The test block ``oxscan_test_block`` holds a scan bank of 4 words of 4 bits and an always-on register file of 8 words of 8 bits, and is placed and routed with every row cell of the library, so that pin access, taps, rails, fill, ties, the clock tree and the synthesis of ordinary RTL are proven in a real flow. In words 0 and 1 of the scan bank each bit is an sdff_1 whose D comes from a multiplexer that holds the bit unless its word is written. In words 2 and 3 each bit is an sedff_1 whose DE is the word's write enable, so the cell holds the bit itself. The scan chain runs through all 16 bits, from word 0 bit 0 to word 3 bit 3, and SE reaches the flip-flops through an inv_4 and then one inv_4 for each half of the bank. The register file is written in behavioural Verilog. Each word has its own write enable, decoded from RF_WADDR and RF_WE, and the word at RF_RADDR is read through a multiplexer into a register of 8 bits on the next clock.

=============  =========  ===========================================================================
Port           Direction  Function
=============  =========  ===========================================================================
CLK            input      clock, rising edge
WEN            input      scan bank write enable: on a rising CLK, the word at ADDR takes D
ADDR[1:0]      input      scan bank word written and read
D[3:0]         input      scan bank write data
Q[3:0]         output     the scan bank word at ADDR
SE             input      scan enable: on a rising CLK, every bit of the scan bank shifts along the chain
SI             input      scan input, into word 0 bit 0
SO             output     scan output, word 3 bit 3
RF_WE          input      register file write enable: on a rising CLK, the word at RF_WADDR takes RF_D
RF_WADDR[2:0]  input      register file word written
RF_D[7:0]      input      register file write data
RF_RADDR[2:0]  input      register file word read
RF_Q[7:0]      output     the register file word at RF_RADDR, registered on the rising CLK
=============  =========  ===========================================================================

Only the scan flip-flops and the three inv_4 on SE are instances in ``flow/test_block.v``. dfflibmap does not infer scan, and abc does not pick inv_4. Everything else is left to synthesis. ``tests/test_block_function.py`` simulates the block's RTL in Icarus Verilog with the cells' Verilog models, and ``tests/test_synthesis.py`` simulates the synthesised netlist with the same testbench. Both check that each word of the bank and of the register file is written, held while its write enable is low and read back, and that the bank shifts out.

Building the block
------------------

``make block`` builds the block from source into ``build/block/``. It reads the LEF and GDS that ``make layout`` wrote and the committed Liberty, so run ``make layout`` first. The build took 62 s in CI on 8 cores (48212c0) and 78 s pinned to 2 cores (412d158), with the clock tree and the repair of slew, load and fanout.

#. Yosys maps the block onto the Liberty at tt_025C_3v30 alone and writes a flat netlist (``flow/synth.tcl``). dfflibmap maps every flip-flop onto edff_1, whose DE is tied high where the RTL gives no enable. abc maps the logic onto the library's combinational cells, and hilomap ties every constant to conb_1. The script stops on a cell that the Liberty lacks, on a flip-flop left unmapped and on a constant that is left in the netlist, and writes the count of each master beside the netlist (``build/block/synth.json``). An asynchronous set or reset stops dfflibmap, because the library has no flip-flop with one.
#. OpenROAD-flow-scripts, from ``$FLOW_HOME``, places and routes that netlist with the platform in ``flow/platform``. The platform reads the kit's technology LEF where it lies, and the site LEF, track file and template numbers that ``make tech`` writes from ``tech/rules.toml``. The platform gives OpenROAD the Liberty of ss_100C_3v00, so the resizer and CTS repair against the slow corner, where every slew is greatest. It places oxscan__tap at both ends of every row and no more than the rule table's tap distance (28 um) apart along it, places one conb_1 beside each tied pin (``repair_tie_fanout``), buffers the ports and repairs slew, load and fanout with buf_2, builds the clock tree from buf_2 alone, joins the cells' met1 rails with met4 and met5 stripes into the VPWR and VGND grid, fills every row with fill_4 and fill_1, and streams the GDS with KLayout from the cells' own GDS. After clock tree synthesis the flow counts the instances of every row cell but fill, and after fill it counts them all (``flow/count_cells.tcl``). It stops, naming the cell, where one has none.
#. ``python3 -m oxscan.studies.test_block`` reads the routed block and writes ``build/reports/test_block.md``. It times the block with OpenSTA at every corner of the committed Liberty, with the SPEF that OpenRCX extracted, checks the design rules of the Liberty and reports the clock tree in the same OpenSTA session (see below), gives the synthesised and the routed count of each master, and it stops on a cell outside the library in the synthesis count, on a row cell that the block does not use, on a pin tied to a constant in the routed netlist instead of to conb_1, on a detailed-route violation and on a pin with no access point.

``make block-report`` builds the block and copies its report over ``reports/test_block.md``. The sign-off run judges the routed block in its ``routed`` check (``[routed]`` in ``signoff/oxscan.toml``): the block must use every row cell as now drawn, and its GDS must pass the kit's DRC in Magic and KLayout and match its netlist in LVS.

The clock period is 40 ns. Inputs arrive and outputs are taken 8 ns from the clock edge, each data input is driven by an inv_1 and each output loads 10 fF (``flow/test_block.sdc``).

Synthesising your own RTL
-------------------------

You can map your own always-on logic with the block's script. Set BLOCK_LIB to the committed Liberty, BLOCK_RTL to your Verilog, BLOCK_TOP to its top module and BLOCK_NETLIST to the netlist to write, and run ``yosys -c flow/synth.tcl``. Registers with no reset or a synchronous one map onto edff_1, and a register without an enable gets DE tied high through conb_1. A register with an asynchronous set or reset stops the script, because the library has no flip-flop with one. Scan is not inferred, so instantiate sdff_1 or sedff_1 where you need a scan chain. The script stops on any cell outside the library, so an instance of a kit cell is refused, and it writes the count of each master beside the netlist.

Design rules
------------

The report's "Design rules" section gives, at each corner, the pins over their max_transition and the nets over their max_capacitance and max_fanout, as OpenSTA finds them with the Liberty of that corner and the block's SPEF. Each net is named by the pin that drives it, which for a data input is the port itself. For each rule the report names the worst pin (the one of least slack), with its value and its limit. Where no pin is over, it names the pin closest to its limit.

For every rule the report generator prints three tables in the timing session of each corner: ``report_check_types -violators``, ``report_check_types`` alone (OpenSTA's own worst pin) and OpenSTA's count of violators. The report stops, rather than give a count, when one of these tables is missing or holds a line that it cannot read, when a row's limit, value and slack do not add up, when the list and the count disagree, or when the worst pin picked from the list is not OpenSTA's own worst. The last column of the table is OpenSTA's own worst value, so you can see the two agree.

The committed Liberty holds buf_2's output to a max_fanout of 5 and counts every input as one load (see doc/characterisation.rst), so the report counts the nets that buf_2 drives over that limit. Where the block places no cell with a fanout limit, the report says that no net is held to one, and it stops if OpenSTA holds a pin to a fanout all the same. The limit lies in the Liberty and not in the constraints, because OpenSTA 3.1.0 holds a max_fanout set on the whole design at the block's ports alone. In a probe on the routed block, a limit of 1 set with ``set_max_fanout 1 [current_design]`` flagged none of its internal nets, and without ``default_fanout_load`` every load counted as none, so OpenSTA gave clkbuf_0_CLK/X a fanout of 0 while it drove two buffers.

OpenSTA counts a pin as over its limit when its slack is below zero by at least 1e-15 in SI units, the tolerance of its fuzzy comparison. A slew exactly at its limit is not counted, and one 10 fs over it is. For capacitance that tolerance is 1 fF, so a net up to 1 fF over its max_capacitance is left out of the violators while OpenSTA's own worst-pin report marks it VIOLATED. The report stops when that pin is the worst and the list is empty. A net inside that 1 fF beside a worse one is not counted, and signoff/pending lists this as block:capacitance_tolerance.

The slew that OpenSTA gives a port is checked against a hand calculation on a small case, the clock chain in ``tests/cases/test_block/clock_chain``. Its port SE is driven by inv_1 at an input transition of 0 and loads the SE pins of two sdff_1 and no wire, and it is the worst pin of the case. inv_1's transition tables, interpolated at the 16.5 fF that OpenSTA reports on SE and extrapolated from their first two input slews back to 0, give 1.3031 ns at tt_025C_3v30, against the 1.3065 ns that OpenSTA reports, 0.3% apart. ``tests/test_test_block.py`` repeats the calculation in every run and holds the two within 2%. The same calculation on the block before buf_2 existed gave 18.256 ns against OpenSTA's 18.147 ns for SE at ss_100C_3v00 (the CI run at 63b31a6), where the net's capacitance of 166.7 fF lay far past inv_1's table.

Clock tree
----------

OpenROAD's clock tree synthesis is given buf_2 alone (``CTS_BUF_LIST`` in ``flow/platform/config.mk``) and no dummy loads (``-dont_use_dummy_load`` in ``flow/config.mk``), because it takes its dummy loads from the library's other cells (a run without that option placed an inv_4 as one). TritonCTS splits the 88 flip-flops into halves until no buffer drives more than buf_2's max_fanout, so the tree holds 61 buf_2 in 5 levels (1, 4, 8, 16 and 32 buffers), and no buffer drives more than five pins. In a run of the earlier block of 16 flip-flops without the limit it hung the eight sedff_1 of words 2 and 3 on one leaf buffer (118.6 fF against the max_capacitance of 70 fF at tt_025C_3v30), the skew was 1.075 ns, and nine clock pins went over their max_transition at ss_100C_3v00.

The report's section "Clock tree" walks the clock net from its port through every buffer to the clock pins of the registers, in the OpenSTA session of each corner. It gives the buffers at each level, the least and the greatest insertion delay (the arrival of the rising clock edge at a register's clock pin) with the pins that have them, and the skew, the greatest less the least. Beside them stand OpenSTA's own report_clock_latency, whose spread of the same pins must agree with the report's skew to its last printed digit, and report_clock_skew for setup and hold, the skew of the pair of registers with a path between them whose skew is largest in size. The report stops when a section is missing or holds a line that it cannot read, when the clock reaches no register or no buffer, when a buffer is not one that CTS was given, when the corners' trees differ, when report_clock_latency disagrees, and when report_clock_skew gives a skew larger in size than the spread of the pins.

In the block, the earliest and the latest clock pins (g_row[0].g_bit[1].g_mux.u_bit/CLK and g_row[2].g_bit[3].g_enable.u_bit/CLK) have no path between them, so report_clock_skew, which judges only such pairs, gives a skew 0.036 ns smaller in size than the spread at tt_025C_3v30, and its sign is negative because the capturing clock of its worst pair is the later one. The clock chain case holds both on one path, and there report_clock_skew gives the spread exactly. The case also checks the insertion delay by hand. u_launch's clock passes one buf_2 whose output loads one sdff_1 clock pin (4.07 fF) and no wire, and buf_2's cell_rise table, interpolated at CLK's 0.5 ns slew and that load, gives 0.5997 ns, the figure that OpenSTA reports to its last digit.

Limits of the flow today
------------------------

Timing is not repaired (``SKIP_CTS_REPAIR_TIMING`` and ``SKIP_INCREMENTAL_REPAIR``), because every path of the block meets setup and hold at both corners with nanoseconds to spare, and a repair would only add cells. The resizer runs its repair of slew, load and fanout once, after global placement, with estimated wires.

Antennas are not repaired, because the library has no diode cell. The detailed router's own antenna check found no violation in the run below, and the sign-off's routed check does not judge antennas.

The flow inserts no metal fill, and the sign-off's routed check does not judge metal density. The block's timing is reported here and not judged by the sign-off either, whose routed check covers DRC and LVS alone.

Figures
-------

The table gives the figures of ``reports/test_block.md``, written by ``make block`` in the CI run on 8 cores of a clean clone at 48212c0, with the register file mapped from behavioural RTL. The limits are the Liberty's max_transition of 3.2 ns at both corners, the max_capacitance of each driving cell (35 fF for mux2_1, 70 fF for buf_2) and buf_2's max_fanout of 5.

=====================================  ============================
Figure                                 Value
=====================================  ============================
Synthesised cells                      257 (72 edff_1, 64 mux2_1, 59 nand2_1, 42 inv_1, 8 sdff_1, 8 sedff_1, 3 inv_4, 1 conb_1)
Instances                              2419 (256 logic cells, 131 buf_2, 8 conb_1, 303 taps, 1721 fill cells)
Ties                                   8 conb_1, one beside each tied DE
Clock tree                             61 buf_2 in 5 levels, driving 88 flip-flops
Core area                              25523.8 um2
Utilisation, fill cells left out       60.6 %
Wire length                            11809 um
Detailed-route violations              0
Pins with no access point              0 of 1169
Worst setup slack, tt_025C_3v30        17.276 ns
Worst hold slack, tt_025C_3v30         2.961 ns
Worst setup slack, ss_100C_3v00        13.644 ns
Worst hold slack, ss_100C_3v00         3.433 ns
Over max_transition                    none (worst _169_/Y, 1.921 ns at tt_025C_3v30 and 2.825 ns at ss_100C_3v00)
Over max_capacitance                   none (worst load_slew49/X, 64.3 fF at tt_025C_3v30 and 63.6 fF at ss_100C_3v00)
Over max_fanout                        none (worst fanout59/X, 5)
Insertion delay, tt_025C_3v30          4.2282 to 4.6772 ns, skew 0.4490 ns
Insertion delay, ss_100C_3v00          6.3378 to 6.9677 ns, skew 0.6299 ns
=====================================  ============================

Yosys maps the 64 bits of the register file and its 8 read registers onto edff_1. The read registers have no enable, so their DE pins are tied high by conb_1, which the flow places once for each pin. abc builds the multiplexers mostly from mux2_1 and the decoders from nand2_1 and inv_1, and picks no buf_2 and no inv_4. The 131 buf_2 are the 61 of the clock tree, 37 that the resizer placed on the ports and 33 that it placed on nets over their slew, load or fanout. The resizer also swapped 18 of abc's inv_1 for inv_4, so the routed block holds 24 inv_1 and 21 inv_4. The skew lies between sdff_1 and sedff_1, whose clock pins load 4 fF and 13 fF, and report_clock_skew gives -0.4134 ns at tt_025C_3v30 and -0.5790 ns at ss_100C_3v00 for the worst pair with a path between them.

While the flow repaired slew against the Liberty of tt_025C_3v30, it left 10 pins over max_transition at ss_100C_3v00, the worst a nand2_1 input at 3.621 ns that a sedff_1 Q drives, which was at 2.465 ns at tt_025C_3v30. The platform now gives OpenROAD the Liberty of ss_100C_3v00 (see the design review, row N2).

At a 20 ns period the write path of the scan bank (ADDR through the decoder and the hold mux to D) missed setup at ss_100C_3v00 by 5.96 ns in an earlier block, because each thick-oxide stage there takes 3 to 4.5 ns and sdff_1 needs up to 3 ns of setup.

Adding a cell
-------------

Every new row cell joins the block when it is drawn.

#. Make sure that the synthesis picks the cell, or instantiate it in ``flow/test_block.v`` where it serves the bank, as the scan flip-flops and inv_4 are, and keep ``tests/test_block_function.py`` and ``tests/test_synthesis.py`` passing.
#. Add the cell to ``[library] cells`` in ``signoff/oxscan.toml``.
#. Run ``make layout block`` and read ``build/reports/test_block.md``. The flow stops when a row cell has no instance after CTS or after fill, the report stops when a row cell in ``build/lef`` has no instance in the routed block, and it stops when the router finds no access point for one of the cell's pins. Mend such a pin in the cell, never in the router's rules, and keep the case in ``tests/cases/``.
#. Run ``signoff run signoff/oxscan.toml --only routed``, and then ``make block-report`` to commit the new report.
