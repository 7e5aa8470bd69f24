.subckt clksampler pad vref cal clk trim0 trim1 trim2 trim3 trim4 trim5 q vdd vss

* INPUT SWITCHES
xical calb cal vdd vss sg13g2_inv_1
xmser pad calb inpad0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ opens in calibration, as wide as the sampling switch for the track time
xmcal vref cal inpad0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ ties the input to vref in calibration
* The vref side copies every switch so that each input sees the same resistance, junctions and kickback path.
xmserd vref vdd inref0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ always on
xmcald vref vss inref0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ always off
cw1 inpad0 vss 0.5f $ about 3 um of Metal1
cw2 inref0 vss 0.5f $ about 3 um of Metal1

* SAMPLING SWITCHES
* clkb opens both switches at the clock edge, and the input is then held on the pair's gates while the
* latch resolves it. The gate resistor puts the sample 3 to 20 ps after clk crosses mid-rail, because
* clkb alone took it at the crossing or up to 15 ps before. The hold capacitors keep the gates within about
* 0.2 V of the sample while the tail and the integrating nodes rise under them, because a bare gate
* followed them by 0.5 V and the pair stopped.
xrsmp clkb smp vss rppd w=0.5u l=6u $ about 3 kohm, delays the opening by about 15 ps
xmsmp inpad0 smp inpad vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ track time constant about 25 ps at ss and -40 C with the hold capacitor
xmsmr inref0 smp inref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same injection and feedthrough as the pad side
xchp inpad vss cap_cmim w=2.58u l=2.58u $ about 10 fF, near twice the gate of xminp
xchr inref vss cap_cmim w=2.58u l=2.58u $ same as xchp
cw10 inpad vss 0.5f $ about 3 um of Metal1
cw11 inref vss 0.5f $ about 3 um of Metal1
cw12 smp vss 1f $ about 6 um of Metal1 to the switches

* STRONGARM
* Only the falling edge of clkb is timed, so its inverter is skewed to a strong NMOS.
xmckn clkb clk vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u $ turns the tail on about 20 ps after clk at slow
xmckp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ takes clkb high within about 150 ps at slow, so the reset completes
xmtail tail clkb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ tail above 0.9 V about 25 ps after clkb falls
xminp dpad inpad tail vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ current for the integration, sources outside to keep dpad light
xminr dref inref tail vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ same as xminp
xmlpp opad oref dpad vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.38p ad=0.68p ps=2.76u pd=5.36u $ less load on the integrating node than 3 um
xmlpr oref opad dref vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.38p ad=0.68p ps=2.76u pd=5.36u $ same as xmlpp
xmlnp opad oref vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ regenerates once the outputs pass vtn
xmlnr oref opad vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as xmlnp
xmrdp dpad clkb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ reset, the only discharge path of the integrating nodes
xmrdr dref clkb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ same as xmrdp
xmrop opad clkb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ reset
xmror oref clkb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ same as xmrop
cw3 tail vss 1.5f $ about 9 um of Metal1
cw4 dpad vss 0.5f $ about 3 um of Metal1
cw5 dref vss 0.5f $ about 3 um of Metal1
cw6 opad vss 1f $ about 6 um of Metal1 to the latch
cw7 oref vss 1f $ about 6 um of Metal1 to the latch
cw8 clkb vss 2.5f $ about 15 um of Metal1 to tail and resets
* OUTPUT LATCH
xnq q opad qb vdd vss sg13g2_nor2_1
xnqb qb oref q vdd vss sg13g2_nor2_1
cw9 q vss 1f $ about 6 um of Metal1

* TRIM DECODE
* trim5 high enables the bank that drives dref, which lowers the threshold. The enables are active low, for the
* PMOS switches.
xtp0 nlow0 trim0 trim5 vdd vss sg13g2_nand2_1
xtp1 nlow1 trim1 trim5 vdd vss sg13g2_nand2_1
xtp2 nlow2 trim2 trim5 vdd vss sg13g2_nand2_1
xtp3 nlow3 trim3 trim5 vdd vss sg13g2_nand2_1
xtp4 nlow4 trim4 trim5 vdd vss sg13g2_nand2_1
xtr0 nraise0 trim5 trim0 vdd vss sg13g2_nand2b_1
xtr1 nraise1 trim5 trim1 vdd vss sg13g2_nand2b_1
xtr2 nraise2 trim5 trim2 vdd vss sg13g2_nand2b_1
xtr3 nraise3 trim5 trim3 vdd vss sg13g2_nand2b_1
xtr4 nraise4 trim5 trim4 vdd vss sg13g2_nand2b_1

* TRIM DEVICES
* Everything above is the data slicer's, and only the trim banks differ. Each bank's gates sit on the other
* side's held input: the bank on dref is driven by inpad, so a code takes a share of the pad's own current to the
* reference side. A bank gated by its own side's input, as in the data slicer, only adds width to that side, and
* its move stayed near 70 mV at ss, 1.14 V and -40 C at two, three and six times the width. Each input still
* carries one bank's gates, so both held inputs keep the same load. The switches are twice their devices,
* because the series switch held the move to 109 mV at ss, 1.14 V and -40 C.
* Bench clksampler_search (schematic) gives a first step of 7.1 mV at typical, 5.8 mV at slow, 10.2 mV at fast and
* 5.8 mV at ss, 1.14 V and -40 C. Full scale lowers the threshold by 179, 138, 237 and 152 mV and raises it by
* 188, 132, 268 and 128 mV at the same points.
* Bench sampler_match (schematic) puts the sampling instant 3.7 ps ahead of the data slicer's at typical and
* 3.5 ps at slow. The calibration at s0 trims each sampler at its own instant, so a fixed difference is taken in.
xsl0 sl0 nlow0 tail vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2 $ switch, twice its devices for the move at ss and -40 C
xil0 hl0 inpad sl0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1 $ two units in series, about half a unit, gated by the pad
xjl0 dref inpad hl0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1 $ with xil0 half a unit for the first step
xsl1 sl1 nlow1 tail vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2 $ switch, twice its devices for the move at ss and -40 C
xil1 dref inpad sl1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1 $ unit, the pad's current to dref
xsl2 sl2 nlow2 tail vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4 $ switch, twice its devices for the move at ss and -40 C
xil2 dref inpad sl2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2 $ binary weight
xsl3 sl3 nlow3 tail vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8 $ switch, twice its devices for the move at ss and -40 C
xil3 dref inpad sl3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4 $ binary weight
xsl4 sl4 nlow4 tail vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16 $ switch, twice its devices for the move at ss and -40 C
xil4 dref inpad sl4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8 $ binary weight
xsr0 sr0 nraise0 tail vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2 $ switch, twice its devices for the move at ss and -40 C
xir0 hr0 inref sr0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1 $ two units in series, about half a unit, gated by vref
xjr0 dpad inref hr0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1 $ with xir0 half a unit for the first step
xsr1 sr1 nraise1 tail vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2 $ switch, twice its devices for the move at ss and -40 C
xir1 dpad inref sr1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1 $ unit, the reference's current to dpad
xsr2 sr2 nraise2 tail vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4 $ switch, twice its devices for the move at ss and -40 C
xir2 dpad inref sr2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2 $ binary weight
xsr3 sr3 nraise3 tail vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8 $ switch, twice its devices for the move at ss and -40 C
xir3 dpad inref sr3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4 $ binary weight
xsr4 sr4 nraise4 tail vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16 $ switch, twice its devices for the move at ss and -40 C
xir4 dpad inref sr4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8 $ binary weight

.ends clksampler
