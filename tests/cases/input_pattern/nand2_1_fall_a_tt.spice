* nand2_1 at tt_025C_3v30, Y falling as A rises alone with B held high
*
* Written by hand as the second simulation of tests/test_input_pattern.py. The test places the tt model subset
* beside this deck as models.spice and the netlist under study as nand2_1.spice. A rises with a slew of 0.1 ns
* from 20% to 80%, which is a full ramp of 0.1 ns / 0.6, and Y carries 10 fF.

.include models.spice
.include nand2_1.spice
.temp 25
.options gmin=1e-18 abstol=1e-16

Vpwr vpwr 0 3.3
Vpb vpb 0 3.3
Vgnd vgnd 0 0
Vnb vnb 0 0
Va a 0 pwl(0 0 1n 0 1.1666667n 3.3)
Vb b 0 3.3
Cy y 0 10f
X1 a b y vgnd vnb vpb vpwr oxscan__nand2_1

.control
tran 1p 6n 0 5p
meas tran tpd trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1
let delay = tpd
print delay
.endc
.end
