.subckt clkdummy clk clkb vdd vss
* Each group copies clock-loaded cells of the data split's load (eight serialisers and the reset
* synchroniser, less the clock pin's own ser_mux), merged into one device set with m. Data inputs are
* tied half low and half high, so that the channel states under the clock gates average as random
* data would.

* DIVIDER PICKUP ON CLKB
* Eight pickup inverters, each into the clock pins of two divider flops and 2 fF of wire.
xp1 ck clkb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=8  $ kit inverter, as in ser_div
xp2 ck clkb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=8
xp3 ckn ck vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=16  $ input inverter of a kit flop's clock pin
xp4 ckn ck vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=16
cw1 ck vss 16f  $ eight times 10 um of Metal1

* PICKUP TWINS AND RESET SYNCHRONISER ON CLK
* Eight twin inverters with open outputs and the clock inverters of the synchroniser's two flops.
xp5 spare clk vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=10
xp6 spare clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=10

* 1 GHZ LATCHES OPEN WHILE CLK IS LOW
* Sixteen ser_latch copies, the first two of each serialiser's last stage.
xla0_1 p1_a0 vss vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=8  $ ser_latch sizes, d low in eight
xla0_2 x_a0 clk p1_a0 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=8
xla0_3 x_a0 clkb n1_a0 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=8
xla0_4 n1_a0 vss vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=8
xla0_5 q_a0 x_a0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8
xla0_6 q_a0 x_a0 vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=8
xla0_7 p2_a0 q_a0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
xla0_8 x_a0 clkb p2_a0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
xla0_9 x_a0 clk n2_a0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
xla0_10 n2_a0 q_a0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
cwla0 q_a0 vss 8f  $ 1 fF of Metal1 at each latch output
xla1_1 p1_a1 vdd vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=8  $ d high in the other eight
xla1_2 x_a1 clk p1_a1 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=8
xla1_3 x_a1 clkb n1_a1 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=8
xla1_4 n1_a1 vdd vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=8
xla1_5 q_a1 x_a1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8
xla1_6 q_a1 x_a1 vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=8
xla1_7 p2_a1 q_a1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
xla1_8 x_a1 clkb p2_a1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
xla1_9 x_a1 clk n2_a1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
xla1_10 n2_a1 q_a1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
cwla1 q_a1 vss 8f  $ 1 fF of Metal1 at each latch output

* 1 GHZ LATCHES OPEN WHILE CLK IS HIGH
* Eight ser_latch copies, the third of each serialiser's last stage.
xlb0_1 p1_b0 vss vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=4
xlb0_2 x_b0 clkb p1_b0 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=4
xlb0_3 x_b0 clk n1_b0 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=4
xlb0_4 n1_b0 vss vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=4
xlb0_5 q_b0 x_b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4
xlb0_6 q_b0 x_b0 vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=4
xlb0_7 p2_b0 q_b0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
xlb0_8 x_b0 clk p2_b0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
xlb0_9 x_b0 clkb n2_b0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
xlb0_10 n2_b0 q_b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
cwlb0 q_b0 vss 4f  $ 1 fF of Metal1 at each latch output
xlb1_1 p1_b1 vdd vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=4
xlb1_2 x_b1 clkb p1_b1 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u m=4
xlb1_3 x_b1 clk n1_b1 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=4
xlb1_4 n1_b1 vdd vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=4
xlb1_5 q_b1 x_b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4
xlb1_6 q_b1 x_b1 vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=4
xlb1_7 p2_b1 q_b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
xlb1_8 x_b1 clk p2_b1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
xlb1_9 x_b1 clkb n2_b1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
xlb1_10 n2_b1 q_b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
cwlb1 q_b1 vss 4f  $ 1 fF of Metal1 at each latch output

* OUTPUT MUXES
* Seven ser_mux copies, enabled, over the four input pairs that random data gives. The clock pin's own
* mux runs with a = 1 and b = 0, so the seven take that pair once and each other pair twice.
xm00_1 an_00 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2  $ ser_mux sizes, a = b = 0 in two
xm00_2 an_00 vss vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u m=2
xm00_3 bn_00 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2
xm00_4 bn_00 vss vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u m=2
xm00_5 x_00 clk an_00 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2
xm00_6 x_00 clkb an_00 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2
xm00_7 x_00 clkb bn_00 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2
xm00_8 x_00 clk bn_00 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2
xm00_9 pe_00 vdd vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2
xm00_10 y_00 clk pe_00 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2
xm00_11 y_00 clkb ne_00 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2
xm00_12 ne_00 vdd vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2
xm00_13 yb_00 y_00 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
xm00_14 yb_00 y_00 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
xm00_15 pk_00 yb_00 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
xm00_16 y_00 clkb pk_00 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
xm00_17 y_00 clk nk_00 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
xm00_18 nk_00 yb_00 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
xm00_19 out_00 x_00 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=2
xm00_20 out_00 y_00 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=2
xm00_21 po_00 y_00 vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2 ad=0.783p as=1.836p pd=5.98u ps=12.16u m=2
xm00_22 out_00 x_00 po_00 vdd sg13_lv_pmos w=5.4u l=0.13u ng=2 ad=0.783p as=1.836p pd=5.98u ps=12.16u m=2
cwx00 x_00 vss 2f  $ 1 fF of Metal1 at each select node
cwo00 out_00 vss 4f  $ 2 fF of Metal2 at each output, no pre-driver behind it
xm11_1 an_11 vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2
xm11_2 an_11 vdd vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u m=2
xm11_3 bn_11 vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2
xm11_4 bn_11 vdd vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u m=2
xm11_5 x_11 clk an_11 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2
xm11_6 x_11 clkb an_11 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2
xm11_7 x_11 clkb bn_11 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2
xm11_8 x_11 clk bn_11 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2
xm11_9 pe_11 vdd vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2
xm11_10 y_11 clk pe_11 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2
xm11_11 y_11 clkb ne_11 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2
xm11_12 ne_11 vdd vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2
xm11_13 yb_11 y_11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
xm11_14 yb_11 y_11 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
xm11_15 pk_11 yb_11 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
xm11_16 y_11 clkb pk_11 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
xm11_17 y_11 clk nk_11 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
xm11_18 nk_11 yb_11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
xm11_19 out_11 x_11 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=2
xm11_20 out_11 y_11 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=2
xm11_21 po_11 y_11 vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2 ad=0.783p as=1.836p pd=5.98u ps=12.16u m=2
xm11_22 out_11 x_11 po_11 vdd sg13_lv_pmos w=5.4u l=0.13u ng=2 ad=0.783p as=1.836p pd=5.98u ps=12.16u m=2
cwx11 x_11 vss 2f  $ 1 fF of Metal1 at each select node
cwo11 out_11 vss 4f  $ 2 fF of Metal2 at each output, no pre-driver behind it
xm10_1 an_10 vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xm10_2 an_10 vdd vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u m=1
xm10_3 bn_10 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xm10_4 bn_10 vss vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u m=1
xm10_5 x_10 clk an_10 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xm10_6 x_10 clkb an_10 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xm10_7 x_10 clkb bn_10 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xm10_8 x_10 clk bn_10 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xm10_9 pe_10 vdd vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
xm10_10 y_10 clk pe_10 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
xm10_11 y_10 clkb ne_10 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
xm10_12 ne_10 vdd vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=1
xm10_13 yb_10 y_10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
xm10_14 yb_10 y_10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
xm10_15 pk_10 yb_10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
xm10_16 y_10 clkb pk_10 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
xm10_17 y_10 clk nk_10 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
xm10_18 nk_10 yb_10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
xm10_19 out_10 x_10 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
xm10_20 out_10 y_10 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
xm10_21 po_10 y_10 vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2 ad=0.783p as=1.836p pd=5.98u ps=12.16u m=1
xm10_22 out_10 x_10 po_10 vdd sg13_lv_pmos w=5.4u l=0.13u ng=2 ad=0.783p as=1.836p pd=5.98u ps=12.16u m=1
cwx10 x_10 vss 1f  $ 1 fF of Metal1 at each select node
cwo10 out_10 vss 2f  $ 2 fF of Metal2 at each output, no pre-driver behind it
xm01_1 an_01 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2
xm01_2 an_01 vss vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u m=2
xm01_3 bn_01 vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2
xm01_4 bn_01 vdd vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u m=2
xm01_5 x_01 clk an_01 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2
xm01_6 x_01 clkb an_01 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2
xm01_7 x_01 clkb bn_01 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2
xm01_8 x_01 clk bn_01 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2
xm01_9 pe_01 vdd vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2
xm01_10 y_01 clk pe_01 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2
xm01_11 y_01 clkb ne_01 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2
xm01_12 ne_01 vdd vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2
xm01_13 yb_01 y_01 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
xm01_14 yb_01 y_01 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
xm01_15 pk_01 yb_01 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
xm01_16 y_01 clkb pk_01 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
xm01_17 y_01 clk nk_01 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
xm01_18 nk_01 yb_01 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
xm01_19 out_01 x_01 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=2
xm01_20 out_01 y_01 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=2
xm01_21 po_01 y_01 vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2 ad=0.783p as=1.836p pd=5.98u ps=12.16u m=2
xm01_22 out_01 x_01 po_01 vdd sg13_lv_pmos w=5.4u l=0.13u ng=2 ad=0.783p as=1.836p pd=5.98u ps=12.16u m=2
cwx01 x_01 vss 2f  $ 1 fF of Metal1 at each select node
cwo01 out_01 vss 4f  $ 2 fF of Metal2 at each output, no pre-driver behind it
.ends clkdummy
