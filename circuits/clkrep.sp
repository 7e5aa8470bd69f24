.subckt clkrep clk_in seg0 seg1 seg2 seg3 clk_out vdd vddq vref vss
xdrv clk_in seg0 seg1 seg2 seg3 line vdd vddq vss txrep
xload line far vss clkload
xamp far vref vdd p1 n1 vdd vss clkamp
cwline line vss 1f $ about 5 um of Metal3 from the driver to the load copy

* OUTPUT STAGE
xnc1 clk_out n1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ same input load as the receiver's first buffer
xpc1 clk_out n1 vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xnd1 p2 p1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ dummy, balances the amplifier's two outputs
xpd1 p2 p1 vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
.ends clkrep
