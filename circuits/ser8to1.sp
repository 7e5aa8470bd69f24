.subckt ser8to1 d0 d1 d2 d3 d4 d5 d6 d7 clk clkb mux_en rst_n ld_clk dout vdd vss
* DIVIDER
xdiv clk clkb rst_n mux_en c2 c2b c4 c4b ld_clk vdd vss ser_div

* 250 MHZ STAGE
* Each cell takes both of its bits on ld_clk falling and sends the first while c4 is low.
* Bit order at dout is d0 to d7, so the cells pair d0-d4, d1-d5, d2-d6 and d3-d7.
xl10 d0 c4 c4b e1_0 vdd vss ser_latch
xl11 d4 c4 c4b m1_0 vdd vss ser_latch
xl12 m1_0 c4b c4 s1_0 vdd vss ser_latch
xm10 s1_0 e1_0 c4 c4b vdd y1_0 vdd vss ser_mux

xl20 d2 c4 c4b e1_1 vdd vss ser_latch
xl21 d6 c4 c4b m1_1 vdd vss ser_latch
xl22 m1_1 c4b c4 s1_1 vdd vss ser_latch
xm11 s1_1 e1_1 c4 c4b vdd y1_1 vdd vss ser_mux

xl30 d1 c4 c4b e1_2 vdd vss ser_latch
xl31 d5 c4 c4b m1_2 vdd vss ser_latch
xl32 m1_2 c4b c4 s1_2 vdd vss ser_latch
xm12 s1_2 e1_2 c4 c4b vdd y1_2 vdd vss ser_mux

xl40 d3 c4 c4b e1_3 vdd vss ser_latch
xl41 d7 c4 c4b m1_3 vdd vss ser_latch
xl42 m1_3 c4b c4 s1_3 vdd vss ser_latch
xm13 s1_3 e1_3 c4 c4b vdd y1_3 vdd vss ser_mux

* 500 MHZ STAGE
xl50 y1_0 c2 c2b e2_0 vdd vss ser_latch
xl51 y1_1 c2b c2 s2_0 vdd vss ser_latch
xm20 s2_0 e2_0 c2 c2b vdd y2_0 vdd vss ser_mux

xl60 y1_2 c2 c2b e2_1 vdd vss ser_latch
xl61 y1_3 c2b c2 s2_1 vdd vss ser_latch
xm21 s2_1 e2_1 c2 c2b vdd y2_1 vdd vss ser_mux

cw1 y2_0 vss 2f  $ about 10 um of Metal2
cw2 y2_1 vss 2f  $ about 10 um of Metal2

* 1 GHZ STAGE
* Both streams move a divider delay after clk rises, so each is taken on the next rising edge,
* a full cycle later. The second stream waits in a flop and is sent while clk is low.
* mux_en reaches the output gate directly, so dout parks within a clk cycle, while the divider
* stops the 500 MHz clock only at the next ld_clk falling edge.
xl70 y2_0 clkb clk f3 vdd vss ser_latch
xl71 y2_1 clkb clk m3 vdd vss ser_latch
xl72 m3 clk clkb s3 vdd vss ser_latch
xout f3 s3 clk clkb mux_en dout vdd vss ser_mux
.ends ser8to1
