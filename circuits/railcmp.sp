.subckt railcmp clk high vdd vddq vss

* DIVIDER
* 7 of 22 equal rhigh segments (0.31818, 0.2 percent above 0.3175) set the reference. Each segment is about
* 60 kohm at typical, so the string draws about 0.92 uA from 1.2 V, and from the kit's rhigh sheet resistance
* and temperature coefficients about 0.83 uA at slow and 1.1 uA at fast.
xrt1 vdd top1 vss rhigh w=1u l=40u
xrt2 top1 top2 vss rhigh w=1u l=40u
xrt3 top2 top3 vss rhigh w=1u l=40u
xrt4 top3 top4 vss rhigh w=1u l=40u
xrt5 top4 top5 vss rhigh w=1u l=40u
xrt6 top5 top6 vss rhigh w=1u l=40u
xrt7 top6 top7 vss rhigh w=1u l=40u
xrt8 top7 top8 vss rhigh w=1u l=40u
xrt9 top8 top9 vss rhigh w=1u l=40u
xrt10 top9 top10 vss rhigh w=1u l=40u
xrt11 top10 top11 vss rhigh w=1u l=40u
xrt12 top11 top12 vss rhigh w=1u l=40u
xrt13 top12 top13 vss rhigh w=1u l=40u
xrt14 top13 top14 vss rhigh w=1u l=40u
xrt15 top14 inref vss rhigh w=1u l=40u
xrb1 inref bot1 vss rhigh w=1u l=40u
xrb2 bot1 bot2 vss rhigh w=1u l=40u
xrb3 bot2 bot3 vss rhigh w=1u l=40u
xrb4 bot3 bot4 vss rhigh w=1u l=40u
xrb5 bot4 bot5 vss rhigh w=1u l=40u
xrb6 bot5 bot6 vss rhigh w=1u l=40u
xrb7 bot6 vss vss rhigh w=1u l=40u
xcref inref vss cap_cmim w=36.6u l=36.6u $ about 2 pF, holds inref against the pair's kickback
cw1 inref vss 2f $ about 12 um of Metal1 to the pair

* VDDQ INPUT
* VDDQ reaches its gate through a copy of the divider's source impedance (15 and 7 segments in parallel, about
* 284 kohm) and hold capacitor. The pair's kickback, about 9 mV on each gate at typical, then moves both gates
* alike, and both relax with the same time constant of about 0.57 us. A stiff VDDQ gate beside inref would
* take the kick on one side only, as an offset that follows the clock's duty and the corner.
xrq vddq inq vss rhigh w=1u l=191u $ 4.77 segments, the divider's source resistance
xcq inq vss cap_cmim w=36.6u l=36.6u $ same as xcref
cw2 inq vss 2f $ about 12 um of Metal1 to the pair

* CLOCK
xmckn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clkb falls in about 60 ps at typical
xmckp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ raises clkb well inside the low half of clk
cw3 clkb vss 2f $ about 12 um of Metal1 to tail and resets

* STRONGARM
* The input pair is 4 um2 each. With the kit's PMOS threshold mismatch of 2.2 mV um for one device
* (sg13g2_lv_pmos_delvto_mm in the kit's sg13g2_moslv_mismatch.lib), the pair's offset is
* 2.2 * sqrt(2) / sqrt(4) = 1.6 mV sigma. The latch PMOS (1 um2) and NMOS (1 um2, 3.9 mV um) were expected to
* add about 1 mV referred to the input, and the divider's rhigh mismatch (5 percent for 1 um2 in the kit's
* resistors_mod_mismatch.lib) about 0.7 mV. The mismatch run at typical gives 3.4 mV sigma over 10 samples
* (signoff sim signoff/bigslope.toml railcmp --corner typical --samples 10, commit 4e0c4c0), more than this
* estimate, and every sample's threshold lies between 0.313 and 0.323 of VDD.
xmtail tail clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ switch, about 30 mV drop at typical
xmiq dq inq tail vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 4 um2 for the offset, long for matching, not speed
xmir dr inref tail vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ same as xmiq
xmlpq oq or dq vdd sg13_lv_pmos w=4u l=0.25u ng=2 as=0.76p ad=1.36p ps=4.76u pd=9.36u $ 1 um2 keeps its mismatch under the pair's, short for regeneration
xmlpr or oq dr vdd sg13_lv_pmos w=4u l=0.25u ng=2 as=0.76p ad=1.36p ps=4.76u pd=9.36u $ same as xmlpq
xmlnq oq or vss vss sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 1 um2, regenerates once the outputs pass vtn
xmlnr or oq vss vss sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ same as xmlnq
xmrdq dq clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset, empties dq within the low half of clk
xmrdr dr clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as xmrdq
xmroq oq clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset
xmror or clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as xmroq
cw4 tail vss 1f $ about 6 um of Metal1
cw5 dq vss 0.5f $ about 3 um of Metal1
cw6 dr vss 0.5f $ about 3 um of Metal1
cw7 oq vss 1f $ about 6 um of Metal1 to the latch
cw8 or vss 1f $ about 6 um of Metal1 to the latch

* SET-RESET LATCH
* or rises when VDDQ is above the reference and sets the latch, oq clears it. Both are low while clk is low,
* so the latch holds the last decision through the reset half.
xmsp1 sp1 oq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, about a unit inverter's pull-up
xmsp2 stored stateb sp1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xmsp1
xmsn1 stored oq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xmsn2 stored stateb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xmrp1 rp1 or vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xmsp1, so oq and or carry equal loads
xmrp2 stateb stored rp1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xmsp1
xmrn1 stateb or vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
xmrn2 stateb stored vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit
cw9 stored vss 0.5f $ about 3 um of Metal1
cw10 stateb vss 0.5f $ about 3 um of Metal1

* OUTPUT
xmon high stateb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a flop input and the route to the logic
xmop high stateb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same
cw11 high vss 1f $ about 6 um of Metal1 inside the block

.ends railcmp
