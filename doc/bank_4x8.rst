Register bank bank_4x8
======================

The bank is not built yet, and this page describes it as it will be built.

bank_4x8 stores four words of eight bits in sedff_1 flip-flops on the thick-oxide row template, for trim, calibration and configuration bits that must survive while the rest of the chip sleeps. Each word is one row, with bits 0 to 7 placed left to right in every word, and a column at the row ends holds the clock spine. The bits are read continuously on Q, written one word at a time through the word enables, and loaded or read back as a whole through one scan chain.

Ports
-----

=========  =========  ==========================================================
Port       Direction  Function
=========  =========  ==========================================================
CLK        input      clock, into the spine
WE[3:0]    input      word enable, WE[w] drives DE of every bit of word w
D[7:0]     input      write data, D[b] goes to bit b of all four words
SE         input      scan enable, shared by all 32 bits
SI         input      scan input of chain position 0
SO         output     scan output, the Q of chain position 31 (Q[24])
Q[31:0]    output     stored bits, Q[8w + b] is bit b of word w
=========  =========  ==========================================================

Operation
---------

Every bit samples on the rising edge of CLK. In functional mode (SE low) a word loads D when its WE is high and holds its value when its WE is low. Q changes only for the enabled word.

==  ======  =====================================
SE  WE[w]   Word w after the rising edge of CLK
==  ======  =====================================
0   0       holds
0   1       loads D[7:0]
1   any     shifts, every bit loads its scan input
==  ======  =====================================

Scan shift overrides the enable. With SE high, every bit of every word takes its scan input on each clock whatever WE is, so a clock edge with SE high rewrites the whole bank. SE is a test input, and your always-on controller must hold it low in the field.

Scan chain
----------

The chain is serpentine. It runs through word 0 from bit 0 to bit 7, through word 1 from bit 7 to bit 0, through word 2 from bit 0 to bit 7 and through word 3 from bit 7 to bit 0. Chain position k (0 to 31) is in word w = k div 8, at bit b = k mod 8 when w is even and b = 7 - (k mod 8) when w is odd, and its value is Q[8w + b]. The bank generator, the shift and parallel-load testbenches and the user guide must all follow the table below.

========  ====  ===  =====  ==========
Position  Word  Bit  Q      Scan input
========  ====  ===  =====  ==========
0         0     0    Q[0]   SI
1         0     1    Q[1]   Q[0]
2         0     2    Q[2]   Q[1]
3         0     3    Q[3]   Q[2]
4         0     4    Q[4]   Q[3]
5         0     5    Q[5]   Q[4]
6         0     6    Q[6]   Q[5]
7         0     7    Q[7]   Q[6]
8         1     7    Q[15]  Q[7]
9         1     6    Q[14]  Q[15]
10        1     5    Q[13]  Q[14]
11        1     4    Q[12]  Q[13]
12        1     3    Q[11]  Q[12]
13        1     2    Q[10]  Q[11]
14        1     1    Q[9]   Q[10]
15        1     0    Q[8]   Q[9]
16        2     0    Q[16]  Q[8]
17        2     1    Q[17]  Q[16]
18        2     2    Q[18]  Q[17]
19        2     3    Q[19]  Q[18]
20        2     4    Q[20]  Q[19]
21        2     5    Q[21]  Q[20]
22        2     6    Q[22]  Q[21]
23        2     7    Q[23]  Q[22]
24        3     7    Q[31]  Q[23]
25        3     6    Q[30]  Q[31]
26        3     5    Q[29]  Q[30]
27        3     4    Q[28]  Q[29]
28        3     3    Q[27]  Q[28]
29        3     2    Q[26]  Q[27]
30        3     1    Q[25]  Q[26]
31        3     0    Q[24]  Q[25]
SO        3     0    Q[24]
========  ====  ===  =====  ==========

To load the bank by scan, hold SE high and present the value for position 31 - i at SI before the clock edge i (i = 0 to 31). After 32 clocks every position holds its value, and the same 32 clocks have shifted the old contents out at SO, position 31 first.

Each Q drives the next position's scan input directly. The chain's hold margin is therefore the clock-to-Q delay less the clock skew between neighbours. Because the spine drives each word's clock wire from the row end, the chain runs with the direction of clock arrival in alternate words. That skew is a few picoseconds against a clock-to-Q of hundreds, and the shift testbench at ff_n40C_3v60 shows the margin.

Clock spine
-----------

The spine is a chain of inverters sized by logical effort on the path from the CLK pin to the clock pins of one word. The path effort is F = G x B x H, with a branching effort B of 4 where the trunk splits into the four word drivers and an electrical effort H that includes the word's clock wire. N* is round(log4(F)), and the spine is built with the even number of stages of at least 2 nearest to N* (the one with the smaller predicted delay on a tie), so the bits see a true clock. The stage effort is F^(1/N) for the N built, and the sizes are computed backwards from the load and must return the macro's CLK pin capacitance at the first stage.

The spine is always sized from committed wire capacitances. The capacitance of the trunk and of each word's clock wire is a sizing input committed with the bank, and neither a local extraction nor the technology LEF is read at build time. A clean checkout and a repeated build therefore size the same spine. This matters because a small change of F can change the stage count (with p = 0.5, F = 31 gives two stages and F = 33 gives four).

A test extracts the freshly built bank and fails when any wire capacitance differs from its committed value by more than 10%. Because 10% is wider than the step from F = 31 to F = 33 that changes the stage count, the same test also sizes the spine from the extracted values and fails unless it gives the committed N and the committed finger count of every stage. Until the bank has been extracted once, the committed values are computed from the technology LEF's capacitance per unit length. When the test fails, the committed values must be replaced by the extracted ones and the bank rebuilt and committed with them.

Timing at the macro pins
------------------------

The clock reaches the bits through two or four spine stages, while D, WE, SE and SI go to the bits with no gate in the path. A hold limit at the macro pins is therefore the bit's own hold time plus the spine's insertion delay, less the input wire delay, and it can be comparable with the clock-to-Q of a controller flip-flop on the same clock net. Setup and hold of D, WE, SE and SI are measured against the rising edge of the macro's CLK pin on the extracted bank, and are published in this section at tt_025C_3v30, ss_100C_3v00 and ff_n40C_3v60. Your controller must meet them at each corner. They are not measured yet, because the bank is not built.

Testbenches
-----------

Both testbenches simulate the extracted bank at tt_025C_3v30, ss_100C_3v00 and ff_n40C_3v60 with a maximum time step of 50 ps. Every input takes its new value exactly the published setup time before the clock edge that captures it, and keeps its old value until exactly the published hold time after the edge before, so the testbenches check the published limits and not a mid-cycle change.

**Shift.** With SE high, a fixed 32-bit pattern P that contains both levels and both transitions between neighbours is shifted in through SI, and every Q must equal its position's bit of P according to the scan chain table. The complement of P is then shifted in while P is read at SO, and every bit must match.

**Parallel load.** The sequence below uses a fixed 8-bit pattern P8 and runs with SE low after the preload. Every check reads all 32 Q.

==============  =====================  ===================  ===========================================
Step            WE                     D                    Check after the clock
==============  =====================  ===================  ===========================================
Preload         (scan, SE high)        (unused)             every word holds P8, after 32 clocks
Write word k    only WE[k] high        ~P8                  word k holds ~P8, the others hold P8
Data codes      only WE[k] high        0x55, 0x33, 0x0F     word k holds each code, the others hold P8
Restore         only WE[k] high        P8                   every word holds P8
Hold            all low                ~P8                  every word holds P8
==============  =====================  ===================  ===========================================

The write, data-code and restore steps run for k = 0 to 3 in turn, one clock for each value, and the bench takes 53 clocks in all, 12 of them for the data codes. The complement write puts on D the opposite of what every other word holds, so a stray write into any word flips all of its bits, and the power-up state never matters. The data codes give every data bit its own code (bit b reads back the complement of the binary digits of b across 0x55, 0x33 and 0x0F), so two crossed data bits in any word change a read-back value. P8 and ~P8 alone cannot show this, because any 8-bit pattern has at least four equal bits.

Two deliberate test bugs, each a patch to the bank generator, must make the parallel-load testbench fail: one word's DE wired to another word's enable, and D[2] and D[3] crossed in word 1.
