.subckt slicer pad vref cal clk trim0 trim1 trim2 trim3 trim4 trim5 q vdd vss

* INPUT SWITCHES
xical calb cal vdd vss sg13g2_inv_1
xmser pad calb inpad vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens in calibration
xmcal vref cal inpad vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ties the input to vref in calibration
* The vref side copies both switches so that each input sees the same resistance, junctions and kickback path.
xmserd vref vdd inref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ always on
xmcald vref vss inref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ always off
cw1 inpad vss 0.5f $ about 3 um of Metal1
cw2 inref vss 0.5f $ about 3 um of Metal1

* STRONGARM
xiclk clkb clk vdd vss sg13g2_inv_2
xmtail tail clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ sets the integration current
xminp dpad inpad tail vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ area for about 6 mV of pair sigma
xminr dref inref tail vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmlpp opad oref dpad vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ strong pull-up lifts the latch out of its near-threshold balance
xmlpr oref opad dref vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xmlnp opad oref vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak, so the outputs rise well above vtn before the pair fights
xmlnr oref opad vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmrdp dpad clkb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ reset
xmrdr dref clkb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmrop opad clkb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmror oref clkb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
cw3 tail vss 1f $ about 6 um of Metal1
cw4 dpad vss 0.5f $ about 3 um of Metal1
cw5 dref vss 0.5f $ about 3 um of Metal1
cw6 opad vss 1f $ about 6 um of Metal1 to the latch
cw7 oref vss 1f $ about 6 um of Metal1 to the latch
cw8 clkb vss 2f $ about 12 um of Metal1 to tail and resets

* OUTPUT LATCH
xnq q opad qb vdd vss sg13g2_nor2_1
xnqb qb oref q vdd vss sg13g2_nor2_1
cw9 q vss 1f $ about 6 um of Metal1

* TRIM DECODE
* trim5 high enables the pad-side bank, which lowers the threshold. Each enable comes from a
* static gate beside its bank, because a pass gate let the bank's channel follow the node and
* lost a fifth of the range.
xtp0 enp0 trim0 trim5 vdd vss sg13g2_and2_1
xtp1 enp1 trim1 trim5 vdd vss sg13g2_and2_1
xtp2 enp2 trim2 trim5 vdd vss sg13g2_and2_1
xtp3 enp3 trim3 trim5 vdd vss sg13g2_and2_1
xtp4 enp4 trim4 trim5 vdd vss sg13g2_and2_1
xtr0 enr0 trim5 trim0 vdd vss sg13g2_nor2b_1
xtr1 enr1 trim5 trim1 vdd vss sg13g2_nor2b_1
xtr2 enr2 trim5 trim2 vdd vss sg13g2_nor2b_1
xtr3 enr3 trim5 trim3 vdd vss sg13g2_nor2b_1
xtr4 enr4 trim5 trim4 vdd vss sg13g2_nor2b_1

* TRIM CAPACITORS
* PMOS gates on the input-pair drains. A high enable inverts the channel under the gate and a low
* one leaves it depleted. On the latch outputs the same banks gave more range but doubled the
* regeneration time, so they stay on the integrating nodes.
xcp0 enp0 dpad enp0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcp1 enp1 dpad enp1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcp2 enp2 dpad enp2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcp3 enp3 dpad enp3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcp4 enp4 dpad enp4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcr0 enr0 dref enr0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcr1 enr1 dref enr1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcr2 enr2 dref enr2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcr3 enr3 dref enr3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcr4 enr4 dref enr4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends slicer
