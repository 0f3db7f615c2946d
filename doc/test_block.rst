Test block
==========

The test block ``oxscan_test_block`` is a register bank of 4 words of 4 bits that is placed and routed with every row cell of the library, so that pin access, taps, rails and fill are proven in a real flow. In words 0 and 1 each bit is an sdff_1 whose D comes from a mux2_1 that holds the bit unless its word is written. In words 2 and 3 each bit is an sedff_1 whose DE is the word's write enable, so the cell holds the bit itself. The address is decoded by two inv_1 and by mux2_1 wired as AND gates, and a tree of mux2_1 reads the addressed word. The scan chain runs through all 16 bits, from word 0 bit 0 to word 3 bit 3.

=========  =========  =====================================================
Port       Direction  Function
=========  =========  =====================================================
CLK        input      clock, rising edge
WEN        input      write enable: on a rising CLK, the word at ADDR takes D
ADDR[1:0]  input      word written and read
D[3:0]     input      write data
Q[3:0]     output     the word at ADDR
SE         input      scan enable: on a rising CLK, every bit shifts along the chain
SI         input      scan input, into word 0 bit 0
SO         output     scan output, word 3 bit 3
=========  =========  =====================================================

The logic is written as instances in ``flow/test_block.v``, because abc refuses a library with fewer than three gate classes and no buffer. ``tests/test_block_function.py`` simulates the block in Icarus Verilog with the cells' Verilog models, and checks that each word is written, held while WEN is low, read back and shifted out.

Building the block
------------------

``make block`` builds the block from source into ``build/block/``. It reads the LEF and GDS that ``make layout`` wrote and the committed Liberty, so run ``make layout`` first. The build took 58 s in CI on 8 cores and 53 s pinned to 2 cores (9671c60).

#. Yosys reads the block against the Liberty at tt_025C_3v30 and writes a flat netlist (``flow/synth.tcl``). No cell that the Liberty lacks gets through, and abc is not called.
#. OpenROAD-flow-scripts, from ``$FLOW_HOME``, places and routes that netlist with the platform in ``flow/platform``. The platform reads the kit's technology LEF where it lies, and the site LEF, track file and template numbers that ``make tech`` writes from ``tech/rules.toml``. It places oxscan__tap at both ends of every row and no more than the rule table's tap distance (28 um) apart along it, joins the cells' met1 rails with met4 and met5 stripes into the VPWR and VGND grid, fills every row with fill_4 and fill_1, and streams the GDS with KLayout from the cells' own GDS.
#. ``python3 -m oxscan.studies.test_block`` reads the routed block and writes ``build/reports/test_block.md``. It times the block with OpenSTA at every corner of the committed Liberty, with the SPEF that OpenRCX extracted, checks the design rules of the Liberty in the same OpenSTA session (see below), and it stops on a row cell that the block does not use, on a detailed-route violation and on a pin with no access point.

``make block-report`` builds the block and copies its report over ``reports/test_block.md``. The sign-off run judges the routed block in its ``routed`` check (``[routed]`` in ``signoff/oxscan.toml``): the block must use every row cell as now drawn, and its GDS must pass the kit's DRC in Magic and KLayout and match its netlist in LVS.

The clock period is 40 ns. Inputs arrive and outputs are taken 8 ns from the clock edge, each data input is driven by an inv_1 and each output loads 10 fF (``flow/test_block.sdc``).

Design rules
------------

The report's "Design rules" section gives, at each corner, the pins over their max_transition and the nets over their max_capacitance and max_fanout, as OpenSTA finds them with the Liberty of that corner and the block's SPEF. Each net is named by the pin that drives it, which for a data input is the port itself. For each rule the report names the worst pin (the one of least slack), with its value and its limit. Where no pin is over, it names the pin closest to its limit.

For every rule the report generator prints three tables in the timing session of each corner: ``report_check_types -violators``, ``report_check_types`` alone (OpenSTA's own worst pin) and OpenSTA's count of violators. The report stops, rather than give a count, when one of these tables is missing or holds a line that it cannot read, when a row's limit, value and slack do not add up, when the list and the count disagree, or when the worst pin picked from the list is not OpenSTA's own worst. The last column of the table is OpenSTA's own worst value, so you can see the two agree.

The committed Liberty sets no max_fanout and no default_max_fanout, so the report says that no net is held to a fanout and gives no count. If a fanout limit reaches OpenSTA from anywhere else, the report stops.

OpenSTA counts a pin as over its limit when its slack is below zero by at least 1e-15 in SI units, the tolerance of its fuzzy comparison. A slew exactly at its limit is not counted, and one 10 fs over it is. For capacitance that tolerance is 1 fF, so a net up to 1 fF over its max_capacitance is left out of the violators while OpenSTA's own worst-pin report marks it VIOLATED. The report stops when that pin is the worst and the list is empty. A net inside that 1 fF beside a worse one is not counted, and signoff/pending lists this as block:capacitance_tolerance.

The worst slew at ss_100C_3v00 was compared once with a hand calculation. SE is an input port that ``flow/test_block.sdc`` drives with inv_1 at an input transition of 0, so its slew is that of inv_1's rise_transition table at SE's capacitance. Extrapolated linearly from the table's last two loads (27 fF and 35 fF) to the 166.7 fF that OpenSTA reports on SE, and from its first two input slews back to 0, the table gives 18.256 ns, against the 18.147 ns that OpenSTA reports in the run that the Figures section names. OpenSTA is 0.6 % lower, because it drives the net's effective capacitance rather than its total. ``tests/test_test_block.py`` repeats this calculation on the committed report and holds the two within 5 %.

Limits of the flow today
------------------------

The library has no buffer until buf_2 is drawn, and OpenROAD's resizer and clock tree synthesis stop with "no buffers found" without one. ``flow/no_buffer.tcl`` therefore replaces both commands with ones that only say they were not run. The netlist is placed as written, and the clock is an ordinary net that enters with a 0.5 ns transition. The pending row block:clock_tree stays until buf_2 builds the clock tree.

Without a buffer, the ports SE, ADDR[1:0] and WEN drive all their loads straight from the inv_1 that the constraints put behind each input, and each word's write enable drives its four bits from one mux2_1. The block therefore breaks its own max_transition and max_capacitance at both corners. signoff/pending lists each count as a block:max_transition or block:max_capacitance row, and the buffered block of the conb_1, inv_4 and buf_2 issue must clear them.

Antennas are not repaired, because the library has no diode cell. The detailed router's own antenna check found no violation in the run below, and the sign-off's routed check does not judge antennas.

The flow inserts no metal fill, and the sign-off's routed check does not judge metal density. The block's timing is reported here and not judged by the sign-off either, whose routed check covers DRC and LVS alone.

Figures
-------

The table gives the figures of ``reports/test_block.md``, written by ``make block`` in the CI run on 8 cores of a clean clone at 63b31a6, with sedff_1's select gate widened to 0.84 um. The layout figures are those of the runs before it. The hold slacks and the design-rule figures moved with the new Liberty of sedff_1, whose SE, SI and D pins load their nets more (the run that wrote the report at dc55529, before the widening, gave 48 pins over max_transition at tt_025C_3v30 and a worst SE of 17.267 ns and 158.5 fF at ss_100C_3v00). The limits are the Liberty's max_transition of 3.2 ns and max_capacitance of 35 fF at both corners. Earlier CI runs, on 8 cores and pinned to 2 cores, wrote the same figures as each other, so the flow's result does not depend on the thread count.

=====================================  ============================
Figure                                 Value
=====================================  ============================
Instances                              562 (46 logic cells, 86 taps, 430 fill cells)
Core area                              5696.7 um2
Utilisation, fill cells left out       51.5 %
Wire length                            2318 um
Detailed-route violations              0
Pins with no access point              0 of 204
Worst setup slack, tt_025C_3v30        13.745 ns
Worst hold slack, tt_025C_3v30         2.958 ns
Worst setup slack, ss_100C_3v00        8.729 ns
Worst hold slack, ss_100C_3v00         4.529 ns
Over max_transition, tt_025C_3v30      53 pins (worst g_row[2].g_bit[0].g_enable.u_bit/SE, 12.455 ns)
Over max_capacitance, tt_025C_3v30     8 nets (worst SE, 167.0 fF)
Over max_transition, ss_100C_3v00      68 pins (worst SE, 18.147 ns)
Over max_capacitance, ss_100C_3v00     8 nets (worst SE, 166.7 fF)
Over max_fanout                        not counted, the Liberty sets no max_fanout
=====================================  ============================

At a 20 ns period the write path (ADDR through the decoder and the hold mux to D) missed setup at ss_100C_3v00 by 5.96 ns, because each thick-oxide stage there takes 3 to 4.5 ns and sdff_1 needs up to 3 ns of setup.

Adding a cell
-------------

Every new row cell joins the block in the issue that draws it.

#. Instantiate the cell in ``flow/test_block.v`` where it serves the bank (or, once abc maps the logic, make sure that the synthesis picks it), and keep ``tests/test_block_function.py`` passing.
#. Add the cell to ``[library] cells`` in ``signoff/oxscan.toml``.
#. Run ``make layout block`` and read ``build/reports/test_block.md``. The report stops when a row cell in ``build/lef`` has no instance, and when the router finds no access point for one of the cell's pins. Mend such a pin in the cell, never in the router's rules, and keep the case in ``tests/cases/``.
#. Run ``signoff run signoff/oxscan.toml --only routed``, and then ``make block-report`` to commit the new report.
