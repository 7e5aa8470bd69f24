.subckt clksplit in clk clkb vdd vss
* SPLIT
* The true side passes the input through an always-on transmission gate and the complement side
* through one inverter of about the same delay. A weak cross-coupled pair pulls the two crossings
* together. Nothing sits ahead of the split, because a shared stage's rise-fall mismatch would
* reach the clk-clkb pair as duty-cycle error in full.
xm1 m vdd in vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ gate widths set for equal rise and fall through the split
xm2 m vss in vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm3 mb in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xm4 mb in vdd vdd sg13_lv_pmos w=1.11u l=0.13u ng=1 ad=0.3774p as=0.3774p pd=2.9u ps=2.9u
xm5 mb m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm6 mb m vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xm7 m mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm8 m mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u

* TRUE OUTPUT
xm9 k m vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u  $ fan-out of about 3.5 into the driver
xm10 k m vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm11 clk k vss vss sg13_lv_nmos w=4.4u l=0.13u ng=2 ad=0.638p as=1.496p pd=4.98u ps=10.16u  $ about 175 fF of pins and spine, 90 ps edges at typical
xm12 clk k vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.45p as=3.4p pd=10.58u ps=21.36u  $ wide enough that clk rises as fast as clkb falls

* COMPLEMENT OUTPUT
xm13 kb mb vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
xm14 kb mb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm15 clkb kb vss vss sg13_lv_nmos w=4.4u l=0.13u ng=2 ad=0.638p as=1.496p pd=4.98u ps=10.16u
xm16 clkb kb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.45p as=3.4p pd=10.58u ps=21.36u

* CLOCK SPINE
cw1 clk vss 80f  $ about 450 um of Metal3 past eight serialisers
cw2 clkb vss 80f  $ about 450 um of Metal3 past eight serialisers
cw3 m vss 1f  $ about 5 um of Metal1
cw4 mb vss 1f  $ about 5 um of Metal1
.ends clksplit
