.subckt ser_mux a b clk clkb en out vdd vss
* DATA INVERTERS
xm1 an a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ drives x through the gate in about 30 ps
xm2 an a vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u  $ wide so that x rises as fast as it falls
xm3 bn b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm4 bn b vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u

* SELECT
* Transmission gates from driven nodes, not clocked inverters: a clocked stack leaves a floating
* node between its devices whose charge depends on earlier bits and moved crossings by about 12 ps.
xm5 x clk an vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm6 x clkb an vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm7 x clkb bn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm8 x clk bn vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ENABLE LATCH, OPEN WHILE CLK IS LOW
* en moves the output only in the low phase, so a clock made with a = 1 and b = 0 parks without a runt.
xm9 pe en vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xm10 y clk pe vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xm11 y clkb ne vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xm12 ne en vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xm13 yb y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm14 yb y vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm15 pk yb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm16 y clkb pk vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm17 y clk nk vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm18 nk yb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* OUTPUT NOR, out = en & (clk ? a : b)
xm19 out x vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u  $ about 25 fF of pre-driver and wire at 2 Gb/s
xm20 out y vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm21 po y vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2 ad=0.783p as=1.836p pd=5.98u ps=12.16u  $ series pair, sized with the inverters for equal rise and fall delay
xm22 out x po vdd sg13_lv_pmos w=5.4u l=0.13u ng=2 ad=0.783p as=1.836p pd=5.98u ps=12.16u
cw1 x vss 1f  $ about 5 um of Metal1
cw2 out vss 2f  $ about 10 um of Metal2 to the pin
.ends ser_mux
