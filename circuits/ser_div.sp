.subckt ser_div clk clkb rst_n en c2 c2b c4 c4b ld_clk vdd vss
* CLOCK PICKUP
* The flops take their clock from clkb through one inverter, and a twin inverter loads clk,
* so that the pins present equal loads to the clock splitter.
x1 ck clkb vdd vss sg13g2_inv_1
x2 spare clk vdd vss sg13g2_inv_1
cw1 ck vss 2f  $ about 10 um of Metal1 to two flops

* 500 MHZ
* The gated copy is a twin flop on the same edge, so c2 keeps the timing of the free-running q2
* that clocks the 250 MHz flop, and it resumes in phase when en returns.
x3 q2 q2n ck q2n rst_n vdd vss sg13g2_dfrbp_1
x4 c2d q2n enr vdd vss sg13g2_and2_1
x5 c2 c2b ck c2d rst_n vdd vss sg13g2_dfrbp_1
cw2 c2 vss 5f  $ about 25 um of Metal2 to the 500 MHz stage
cw3 c2b vss 5f  $ about 25 um of Metal2 to the 500 MHz stage

* 250 MHZ AND LOAD CLOCK
* Rippled from q2, so the 250 MHz outputs move a flop delay after the 500 MHz latches close.
x6 c4 c4b q2 c4b rst_n vdd vss sg13g2_dfrbp_2
x7 ld_clk c4 vdd vss sg13g2_buf_2
cw4 c4 vss 8f  $ about 40 um of Metal2 to four 250 MHz cells
cw5 c4b vss 8f  $ about 40 um of Metal2 to four 250 MHz cells

* ENABLE RETIMING
* en comes from logic launched on ld_clk rising, so it is taken on ld_clk falling, half a period clear of its edge.
x8 enr c4b en rst_n vdd vss sg13g2_dfrbpq_1
.ends ser_div
