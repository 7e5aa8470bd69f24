.subckt pvtdet clk start therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 vdd vss

* CLOCK GATE
* The gate opens on start and closes once the strobe has fired, so the flops see about three
* clock cycles a measurement. Its latch is also the first retiming stage for start, which
* comes from the tx_clk domain at no fixed phase to clk.
xenable enable strobe_q start vdd vss sg13g2_nor2b_1
xgate gclk clk enable vdd vss sg13g2_lgcp_1
xclkfall clkfall gclk vdd vss sg13g2_inv_1
xrst rst start vdd vss sg13g2_buf_2 $ three reset pins and the wire along them
cwgclk gclk vss 3f $ about 15 um of Metal2
cwclkfall clkfall vss 2f $ about 10 um of Metal2
cwrst rst vss 8f $ about 40 um of Metal2

* RETIME AND LAUNCH
xretime retimed retimed_n gclk rst rst vdd vss sg13g2_dfrbp_1
xlaunch tap_in launch_n gclk retimed rst vdd vss sg13g2_dfrbp_1

* STROBE
* Fires on the first falling edge of clk after the launch and holds until start falls,
* so the samplers close exactly once a measurement.
xstrobe strobe_q strobe_n clkfall tap_in rst vdd vss sg13g2_dfrbp_1
xwindow window strobe_q vdd vss sg13g2_inv_4 $ 16 sampler gates
cwwindow window vss 15f $ about 80 um of Metal2 along the samplers

* DELAY LINE
* Single inverters sized for 52 ps at typical with their sampler load. A buffer pair with
* the same load takes 65 ps or more, which leaves too few stages in the 500 ps window.
xn0 tap0 tap_in vss vss sg13_lv_nmos w=0.47u l=0.13u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
xp0 tap0 tap_in vdd vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
xn1 tap1 tap0 vss vss sg13_lv_nmos w=0.47u l=0.13u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
xp1 tap1 tap0 vdd vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
xn2 tap2 tap1 vss vss sg13_lv_nmos w=0.47u l=0.13u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
xp2 tap2 tap1 vdd vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
xn3 tap3 tap2 vss vss sg13_lv_nmos w=0.47u l=0.13u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
xp3 tap3 tap2 vdd vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
xn4 tap4 tap3 vss vss sg13_lv_nmos w=0.47u l=0.13u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
xp4 tap4 tap3 vdd vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
xn5 tap5 tap4 vss vss sg13_lv_nmos w=0.47u l=0.13u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
xp5 tap5 tap4 vdd vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
xn6 tap6 tap5 vss vss sg13_lv_nmos w=0.47u l=0.13u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
xp6 tap6 tap5 vdd vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
xn7 tap7 tap6 vss vss sg13_lv_nmos w=0.47u l=0.13u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
xp7 tap7 tap6 vdd vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
xn8 tap8 tap7 vss vss sg13_lv_nmos w=0.47u l=0.13u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
xp8 tap8 tap7 vdd vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
xn9 tap9 tap8 vss vss sg13_lv_nmos w=0.47u l=0.13u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
xp9 tap9 tap8 vdd vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
xn10 tap10 tap9 vss vss sg13_lv_nmos w=0.47u l=0.13u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
xp10 tap10 tap9 vdd vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
xn11 tap11 tap10 vss vss sg13_lv_nmos w=0.47u l=0.13u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
xp11 tap11 tap10 vdd vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
xn12 tap12 tap11 vss vss sg13_lv_nmos w=0.47u l=0.13u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
xp12 tap12 tap11 vdd vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
xn13 tap13 tap12 vss vss sg13_lv_nmos w=0.47u l=0.13u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
xp13 tap13 tap12 vdd vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
xn14 tap14 tap13 vss vss sg13_lv_nmos w=0.47u l=0.13u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
xp14 tap14 tap13 vdd vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
xn15 tap15 tap14 vss vss sg13_lv_nmos w=0.47u l=0.13u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
xp15 tap15 tap14 vdd vdd sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
cwtap0 tap0 vss 1f $ about 5 um of Metal1 to the next stage and sampler
cwtap1 tap1 vss 1f $ about 5 um of Metal1 to the next stage and sampler
cwtap2 tap2 vss 1f $ about 5 um of Metal1 to the next stage and sampler
cwtap3 tap3 vss 1f $ about 5 um of Metal1 to the next stage and sampler
cwtap4 tap4 vss 1f $ about 5 um of Metal1 to the next stage and sampler
cwtap5 tap5 vss 1f $ about 5 um of Metal1 to the next stage and sampler
cwtap6 tap6 vss 1f $ about 5 um of Metal1 to the next stage and sampler
cwtap7 tap7 vss 1f $ about 5 um of Metal1 to the next stage and sampler
cwtap8 tap8 vss 1f $ about 5 um of Metal1 to the next stage and sampler
cwtap9 tap9 vss 1f $ about 5 um of Metal1 to the next stage and sampler
cwtap10 tap10 vss 1f $ about 5 um of Metal1 to the next stage and sampler
cwtap11 tap11 vss 1f $ about 5 um of Metal1 to the next stage and sampler
cwtap12 tap12 vss 1f $ about 5 um of Metal1 to the next stage and sampler
cwtap13 tap13 vss 1f $ about 5 um of Metal1 to the next stage and sampler
cwtap14 tap14 vss 1f $ about 5 um of Metal1 to the next stage and sampler
cwtap15 tap15 vss 1f $ about 5 um of Metal1 to the next stage and sampler

* SAMPLERS
* Transparent until the strobe and again once start falls, so they follow the line back to
* rest and need no reset. Even taps fall when switched and are read from Q_N of a dlhr_1,
* whose reset pin is tied off. Both latch types have the same D input.
xsample0 therm0_q therm0 tap0 window vdd vdd vss sg13g2_dlhr_1
xsample1 therm1 tap1 window vdd vss sg13g2_dlhq_1
xsample2 therm2_q therm2 tap2 window vdd vdd vss sg13g2_dlhr_1
xsample3 therm3 tap3 window vdd vss sg13g2_dlhq_1
xsample4 therm4_q therm4 tap4 window vdd vdd vss sg13g2_dlhr_1
xsample5 therm5 tap5 window vdd vss sg13g2_dlhq_1
xsample6 therm6_q therm6 tap6 window vdd vdd vss sg13g2_dlhr_1
xsample7 therm7 tap7 window vdd vss sg13g2_dlhq_1
xsample8 therm8_q therm8 tap8 window vdd vdd vss sg13g2_dlhr_1
xsample9 therm9 tap9 window vdd vss sg13g2_dlhq_1
xsample10 therm10_q therm10 tap10 window vdd vdd vss sg13g2_dlhr_1
xsample11 therm11 tap11 window vdd vss sg13g2_dlhq_1
xsample12 therm12_q therm12 tap12 window vdd vdd vss sg13g2_dlhr_1
xsample13 therm13 tap13 window vdd vss sg13g2_dlhq_1
xsample14 therm14_q therm14 tap14 window vdd vdd vss sg13g2_dlhr_1
xsample15 therm15 tap15 window vdd vss sg13g2_dlhq_1
.ends pvtdet
