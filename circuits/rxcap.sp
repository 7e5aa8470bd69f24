.subckt rxcap d_even d_odd clk clkb q_even q_odd vdd vss
* EVEN DECISION
* The even slicer fires on clk rising and settles within 0.6 ns, so the next rising edge takes it.
x1 q_even clk d_even release vdd vss sg13g2_dfrbpq_1

* ODD DECISION
* The odd slicer fires on clk falling and settles up to about 0.6 ns later, past the next clk rising edge
* at slow. The latch is open while clk is high and closes a full cycle after the odd decision, so the flop
* behind it sees a whole clk cycle and no half-cycle path into rx_clk is left.
x2 odd_held d_odd clk vdd vss sg13g2_dlhq_1
x3 q_odd clk odd_held release vdd vss sg13g2_dfrbpq_1

* RESET
* The flops hold one decision each and are rewritten every cycle, so their resets are tied off.
x4 release vdd vss sg13g2_tiehi

* CLKB TWIN LOAD
* clkb sees what clk sees, so that the slicer pair's two clocks stay equally loaded. Each clock pin
* above enters through an inverter of inv_1 size into a second clock inverter, which these copy.
x5 twin1 clkb vdd vss sg13g2_inv_1
x6 twin2 clkb vdd vss sg13g2_inv_1
x7 twin3 clkb vdd vss sg13g2_inv_1
x8 twinpos1 twin1 vdd vss sg13g2_inv_1
x9 twinpos2 twin2 vdd vss sg13g2_inv_1
x10 twinpos3 twin3 vdd vss sg13g2_inv_1

* WIRES
cw1 d_even vss 2f  $ about 10 um of Metal1 from the slicer
cw2 d_odd vss 2f  $ about 10 um of Metal1 from the slicer
cw3 odd_held vss 1f  $ about 5 um of Metal1
cw4 clk vss 2f  $ about 10 um of Metal2 to three clock pins
cw5 clkb vss 2f  $ about 10 um of Metal2 to the twin load
cw6 q_even vss 5f  $ about 25 um of Metal2 to the logic
cw7 q_odd vss 5f  $ about 25 um of Metal2 to the logic
.ends rxcap
