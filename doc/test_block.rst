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
#. ``python3 -m oxscan.studies.test_block`` reads the routed block and writes ``build/reports/test_block.md``. It times the block with OpenSTA at every corner of the committed Liberty, with the SPEF that OpenRCX extracted, and it stops on a row cell that the block does not use, on a detailed-route violation and on a pin with no access point.

``make block-report`` builds the block and copies its report over ``reports/test_block.md``. The sign-off run judges the routed block in its ``routed`` check (``[routed]`` in ``signoff/oxscan.toml``): the block must use every row cell as now drawn, and its GDS must pass the kit's DRC in Magic and KLayout and match its netlist in LVS.

The clock period is 40 ns. Inputs arrive and outputs are taken 8 ns from the clock edge, each data input is driven by an inv_1 and each output loads 10 fF (``flow/test_block.sdc``).

Limits of the flow today
------------------------

The library has no buffer until buf_2 is drawn, and OpenROAD's resizer and clock tree synthesis stop with "no buffers found" without one. ``flow/no_buffer.tcl`` therefore replaces both commands with ones that only say they were not run. The netlist is placed as written, and the clock is an ordinary net that enters with a 0.5 ns transition. The pending row block:clock_tree stays until buf_2 builds the clock tree.

Antennas are not repaired, because the library has no diode cell. The detailed router's own antenna check found no violation in the run below, and the sign-off's routed check does not judge antennas.

The flow inserts no metal fill, and the sign-off's routed check does not judge metal density. The block's timing is reported here and not judged by the sign-off either, whose routed check covers DRC and LVS alone.

Figures
-------

The table gives the figures of ``reports/test_block.md``, written by ``make block`` on 8 cores with sedff_1 in words 2 and 3. Earlier CI runs, on 8 cores and pinned to 2 cores, wrote the same figures as each other, so the flow's result does not depend on the thread count.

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
Worst hold slack, tt_025C_3v30         2.761 ns
Worst setup slack, ss_100C_3v00        8.729 ns
Worst hold slack, ss_100C_3v00         4.287 ns
=====================================  ============================

At a 20 ns period the write path (ADDR through the decoder and the hold mux to D) missed setup at ss_100C_3v00 by 5.96 ns, because each thick-oxide stage there takes 3 to 4.5 ns and sdff_1 needs up to 3 ns of setup.

Adding a cell
-------------

Every new row cell joins the block in the issue that draws it.

#. Instantiate the cell in ``flow/test_block.v`` where it serves the bank (or, once abc maps the logic, make sure that the synthesis picks it), and keep ``tests/test_block_function.py`` passing.
#. Add the cell to ``[library] cells`` in ``signoff/oxscan.toml``.
#. Run ``make layout block`` and read ``build/reports/test_block.md``. The report stops when a row cell in ``build/lef`` has no instance, and when the router finds no access point for one of the cell's pins. Mend such a pin in the cell, never in the router's rules, and keep the case in ``tests/cases/``.
#. Run ``signoff run signoff/oxscan.toml --only routed``, and then ``make block-report`` to commit the new report.
