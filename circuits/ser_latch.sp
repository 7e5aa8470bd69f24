.subckt ser_latch d g gb q vdd vss
* INPUT STAGE
xm1 p1 d vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ pull-up matched to the 0.42 um pull-down
xm2 x gb p1 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xm3 x g n1 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xm4 n1 d vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ kit flop width, about 1 fF on d
* OUTPUT
xm5 q x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ drives one ser_mux data inverter or the next latch
xm6 q x vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
* KEEPER
xm7 p2 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum useful width, clocked so it never fights
xm8 x g p2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm9 x gb n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm10 n2 q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
cw1 q vss 1f  $ about 5 um of Metal1 to the next stage
.ends ser_latch
