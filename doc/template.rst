Row template
============

Every Oxscan cell is drawn on one row template, so any two cells can be placed side by side in either orientation and rows can be stacked with every other row flipped. The numbers below are read from the rule table ``tech/rules.toml``, which also gives the derivation of each from the kit's rules. Generators, the LEF writer and the tests read that table, and no source file repeats its numbers.

Rows and tracks
---------------

A row is 4.07 um high, which is 11 met1 pitches of 0.37 um, and the site ``oxscan_core`` is 0.48 um wide (one li1 and met2 pitch). You should place rows with every other row flipped, so that neighbouring rows share their VGND and VPWR rails.

=================  =============================  ====================
Layer              Direction                      Pitch and offset (um)
=================  =============================  ====================
li1                vertical                       0.48, 0.24
met1               horizontal                     0.37, 0.185
met2               vertical                       0.48, 0.24
met3               both                           0.68, 0.34
met4               both                           0.92, 0.46
met5               both                           3.40, 1.70
=================  =============================  ====================

The met3 to met5 pitches are those of the kit's technology LEF. ``make tech`` writes ``tech/oxscan_site.lef`` and ``tech/tracks.tcl`` from the rule table, with ``tech/template.tcl`` (the numbers that the test block's platform scripts read) and ``tech/oxscan.lyt`` (the KLayout technology that streams a routed block's GDS).

Rails and pins
--------------

VGND and VPWR are met1 rails of 0.48 um, centred on the bottom and top edges of the cell, with an li1 rail under each and an mcon on every pin column. Every signal pin is drawn on li1 and contains the li1 footprint of the kit's L1M1 via centred on at least one grid point (x = 0.24 + 0.48 i, y = 0.185 + 0.37 j). The met1 pad of that via keeps the met1 spacing to the rails and to any other met1 of the cell. The LEF writer refuses a cell with a pin that has no such point.

Wells and bands
---------------

The nwell, the thick-oxide marker (hvi) and the implant bands (psdm, nsdm, hvntm) are horizontal bands at the same heights in every cell, tap and fill included, and each reaches 0.33 um past both side edges. Two cells that abut therefore never leave a gap or a narrow piece of any band, and a row end stays enclosed.

=========  =======================  =====================================
Band       y range (um)             Contents
=========  =======================  =====================================
psdm       -0.35 to 0.35            substrate tap under VGND
nsdm       0.35 to 1.655            n devices
hvntm      0.35 to 1.50             n devices
nwell      1.655 to 4.545           p devices and the nwell tap
psdm       1.655 to 3.72            p devices
nsdm       3.72 to 4.42             nwell tap under VPWR
hvi        -0.35 to 4.545           the whole cell
=========  =======================  =====================================

The nwell starts 1.655 um above the bottom edge, so two nwells that face each other across a shared VGND rail keep the 2.0 um spacing of thick-oxide wells (nwell.8).

Taps and fill
-------------

The cells carry no well ties of their own. The tap cell ties the nwell to VPWR and the substrate to VGND with taps centred on the rail lines, and taps must be placed no more than 28 um apart along a row, which keeps every diffusion within the kit's 15 um of a tap. Fill each row from end to end with fill_1 and fill_4 and leave no gap, because the hvi and nwell spacing rules do not allow one.

Test row
--------

The picture below is drawn by ``make pictures`` from a test row of tap, inv_1, mux2_1, fill_1, inv_1 mirrored about its vertical axis, fill_4, tap, sdff_1, tap, edff_1 mirrored, tap, conb_1, inv_4, buf_2 mirrored, nand2_1 and tap, placed abutted on the site grid. Merged in build/pictures/test_row.gds, the nwell, thick oxide, hvntm and each implant band is one piece from 0.33 um before the row to 0.33 um past it, and the met1 is the two rails, the two clock wires inside sdff_1 and the seven wires inside edff_1.

.. image:: cells/pictures/test_row.png
   :alt: Test row of tap, inv_1, mux2_1, fill_1, flipped inv_1, fill_4, tap, sdff_1, tap, flipped edff_1, tap, conb_1, inv_4, flipped buf_2 and tap
