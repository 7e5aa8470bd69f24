.subckt clkamp pad vref en outp outn vdd vss

* ENABLE
xnen enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, minimum size
xpen enb en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmpark bias en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ bias and tails off while disabled

* BIAS
xrbias rb vss vss rppd w=0.5u l=20u $ about 10 kohm, sets the bias current
xmbsw bias en rb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ wide so it drops little
xmb bias bias vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ about 50 uA, long for matching to the tails

cwpad pad vss 2f $ about 10 um of Metal2 across both pairs
cwvref vref vss 2f $ same run as pad

* PAD AGAINST VREF
xmtp tailp bias vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ 4 times the bias device
xmip dlp pad tailp vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ PMOS pair for the 0.2 V input common mode
xmrp op vref tailp vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xmlp dlp dlp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ wide for a low Vgs, keeps the pair saturated
xmop op dlp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmkp op enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* VREF AGAINST PAD
xmtn tailn bias vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xmin dln vref tailn vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xmrn on pad tailn vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xmln dln dln vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmon on dln vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmkn on enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* OUTPUT SPLIT
xnap outn op xap vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ NMOS-heavy, trips low in the OTA swing
xsap xap en vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xpap outn op vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xqap outn en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnan outp on xan vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xsan xan en vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xpan outp on vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xqan outp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnkp outp outn xkp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ keepers pull the two crossings together
xskp xkp en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpkp outp outn vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xqkp outp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnkn outn outp xkn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xskn xkn en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpkn outn outp vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xqkn outn en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
cwoutp outp vss 1f $ about 5 um of Metal1 to the next stage
cwoutn outn vss 1f $ about 5 um of Metal1 to the next stage
.ends clkamp
