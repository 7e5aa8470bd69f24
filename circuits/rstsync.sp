.subckt rstsync clk rst_in rst_n vdd vss
* RETIMER
* Asserted at once by rst_in, released on the second clk rising edge after rst_in rises.
x1 first clk vdd rst_in vdd vss sg13g2_dfrbpq_1
x2 second clk first rst_in vdd vss sg13g2_dfrbpq_1

* RESET SPINE
* Eight dividers load rst_n with about 135 fF besides the spine, and each must see it within a clk cycle.
x3 rst_n second vdd vss sg13g2_buf_4
cw1 rst_n vss 80f  $ about 450 um of Metal3 past eight serialisers
.ends rstsync
