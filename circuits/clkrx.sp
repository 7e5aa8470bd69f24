.subckt clkrx pad vref en clk clkb vdd vss
xamp pad vref en p1 n1 vdd vss clkamp

* MATCHING DELAY
xnpd0 pd1 n1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ sized for delay, not drive
xppd0 pd1 n1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xnpd1 pd2 pd1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xppd1 pd2 pd1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xnpd2 pd3 pd2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xppd2 pd3 pd2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xnpd3 pd4 pd3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xppd3 pd4 pd3 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xnpd4 pd5 pd4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xppd4 pd5 pd4 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xnpd5 pd6 pd5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xppd5 pd6 pd5 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xnpd6 pd7 pd6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xppd6 pd7 pd6 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xnpd7 pd8 pd7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xppd7 pd8 pd7 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xnpd8 pm pd8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xppd8 pm pd8 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xnnd0 nd1 p1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ sized for delay, not drive
xpnd0 nd1 p1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xnnd1 nd2 nd1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpnd1 nd2 nd1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xnnd2 nd3 nd2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpnd2 nd3 nd2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xnnd3 nd4 nd3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpnd3 nd4 nd3 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xnnd4 nd5 nd4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpnd4 nd5 nd4 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xnnd5 nd6 nd5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpnd5 nd6 nd5 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xnnd6 nd7 nd6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpnd6 nd7 nd6 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xnnd7 nd8 nd7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpnd7 nd8 nd7 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xnnd8 nm nd8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpnd8 nm nd8 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

cwpm pm vss 1f $ about 5 um of Metal1
cwnm nm vss 1f $ about 5 um of Metal1

* CLK BUFFER
xnc1 p2 pm vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ fan-out of about 4 into the last stage
xpc1 p2 pm vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xnc2 clk p2 vss vss sg13_lv_nmos w=5u l=0.13u ng=4 ad=0.95p as=1.325p pd=6.52u ps=9.62u $ drives eight slicers, the branch wire and a flop
xpc2 clk p2 vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=4 ad=1.425p as=1.988p pd=9.02u ps=13.37u

* CLKB BUFFER
xnd1 n2 nm vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xpd1 n2 nm vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xnd2 clkb n2 vss vss sg13_lv_nmos w=5u l=0.13u ng=4 ad=0.95p as=1.325p pd=6.52u ps=9.62u
xpd2 clkb n2 vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=4 ad=1.425p as=1.988p pd=9.02u ps=13.37u
.ends clkrx
