.subckt txout din en up0 up1 up2 up3 dn0 dn1 dn2 dn3 pad vdd vddq vss

* INPUT STAGE
* din sees one inverter rather than the four pull-up NANDs
xnin dinx din vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u
xpin dinx din vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
cwdinx dinx vss 1f $ about 5 um of Metal1

* TRUE AND COMPLEMENT
* The pass gate matches the inverter's delay, so that pull-up and pull-down switch together.
xnsplit dint dinx vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u
xpsplit dint dinx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xntg dinx vdd dinb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xptg dinx vss dinb vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
cwdint dint vss 2f $ about 10 um of Metal2 along the segments
cwdinb dinb vss 2f $ beside dint

* SEGMENT ENABLES
* static, minimum size, one gate pair for each half so that the pull-up and pull-down codes can differ
xnenu0a enbu0 up0 enxu0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnenu0b enxu0 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpenu0a enbu0 up0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpenu0b enbu0 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnensu0 ensu0 enbu0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpensu0 ensu0 enbu0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xnend0a enbd0 dn0 enxd0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnend0b enxd0 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpend0a enbd0 dn0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpend0b enbd0 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnensd0 ensd0 enbd0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpensd0 ensd0 enbd0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xnenu1a enbu1 up1 enxu1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnenu1b enxu1 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpenu1a enbu1 up1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpenu1b enbu1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnensu1 ensu1 enbu1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpensu1 ensu1 enbu1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xnend1a enbd1 dn1 enxd1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnend1b enxd1 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpend1a enbd1 dn1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpend1b enbd1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnensd1 ensd1 enbd1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpensd1 ensd1 enbd1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xnenu2a enbu2 up2 enxu2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnenu2b enxu2 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpenu2a enbu2 up2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpenu2b enbu2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnensu2 ensu2 enbu2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpensu2 ensu2 enbu2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xnend2a enbd2 dn2 enxd2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnend2b enxd2 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpend2a enbd2 dn2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpend2b enbd2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnensd2 ensd2 enbd2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpensd2 ensd2 enbd2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xnenu3a enbu3 up3 enxu3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnenu3b enxu3 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpenu3a enbu3 up3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpenu3b enbu3 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnensu3 ensu3 enbu3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpensu3 ensu3 enbu3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xnend3a enbd3 dn3 enxd3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnend3b enxd3 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpend3a enbd3 dn3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpend3b enbd3 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnensd3 ensd3 enbd3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpensd3 ensd3 enbd3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* SEGMENT 0, 1 UNIT
* Wide NAND PMOS turn each driver half off before the other half turns on. The pull-down
* path is a little stronger than the pull-up path, which evens out the rise and fall delays.
xnpu0a pun0 dint pu0_x vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xnpu0b pu0_x ensu0 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xppu0a pun0 dint vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xppu0b pun0 ensu0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnpug0 pug0 pun0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xppug0 pug0 pun0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnpd0a pdn0 dinb pd0_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnpd0b pd0_x ensd0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xppd0a pdn0 dinb vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xppd0b pdn0 ensd0 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xnpdg0 pdg0 pdn0 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xppdg0 pdg0 pdn0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* The pull-up is a source follower with about half the pull-down's overdrive near the top
* of a rising edge, so its unit is 1.675 times as wide. 1.6 gave 140.5/129.2 ps at code 7 at
* typical (lane, clean-clone CI run of fc4ca4d) and 1.7 gave 131.2/129.5 ps (CI run of c4b4cb9),
* but 1.7 rose in 99.6 ps at ff, 1.26 V, -40 C with VDDQ 1 mV above the rail comparator's
* threshold; 1.675 rises there in 102.0 ps and in 165.4 ps at the slow end of count 13's
* rail-low pair (bench txout_threshold and the fixed-code deck, 57996ff with this width).
* The pad takes the inner strips.
xmu0 vddq pug0 pad vss sg13_lv_nmos w=2.68u l=0.13u ng=2 as=0.5092p ad=0.9112p ps=3.475u pd=6.784u
xmd0 pad pdg0 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u
cwpug0 pug0 vss 1.2f $ gate strap, about 6 um of Metal1
cwpdg0 pdg0 vss 1.2f $ gate strap, about 6 um of Metal1

* SEGMENT 1, 2 UNITS
xnpu1a pun1 dint pu1_x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnpu1b pu1_x ensu1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xppu1a pun1 dint vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xppu1b pun1 ensu1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnpug1 pug1 pun1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u
xppug1 pug1 pun1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u
xnpd1a pdn1 dinb pd1_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnpd1b pd1_x ensd1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xppd1a pdn1 dinb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xppd1b pdn1 ensd1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnpdg1 pdg1 pdn1 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xppdg1 pdg1 pdn1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u
xmu1 vddq pug1 pad vss sg13_lv_nmos w=5.36u l=0.13u ng=4 as=1.019p ad=1.421p ps=6.951u pd=10.26u
xmd1 pad pdg1 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u
cwpug1 pug1 vss 1.5f $ gate strap, about 7 um of Metal1
cwpdg1 pdg1 vss 1.5f $ gate strap, about 7 um of Metal1

* SEGMENT 2, 4 UNITS
xnpu2a pun2 dint pu2_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnpu2b pu2_x ensu2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xppu2a pun2 dint vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xppu2b pun2 ensu2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnpug2 pug2 pun2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u
xppug2 pug2 pun2 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u
xnpd2a pdn2 dinb pd2_x vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnpd2b pd2_x ensd2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xppd2a pdn2 dinb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xppd2b pdn2 ensd2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnpdg2 pdg2 pdn2 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 as=0.612p ad=0.342p ps=4.96u pd=2.56u
xppdg2 pdg2 pdn2 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u
xmu2 vddq pug2 pad vss sg13_lv_nmos w=10.72u l=0.13u ng=8 as=2.038p ad=2.44p ps=13.9u pd=17.21u
xmd2 pad pdg2 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u
cwpug2 pug2 vss 2f $ gate strap, about 10 um of Metal1
cwpdg2 pdg2 vss 2f $ gate strap, about 10 um of Metal1

* SEGMENT 3, 8 UNITS
xnpu3a pun3 dint pu3_x vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnpu3b pu3_x ensu3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xppu3a pun3 dint vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xppu3b pun3 ensu3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xnpug3 pug3 pun3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=6 as=1.152p ad=0.912p ps=9.28u pd=7.08u
xppug3 pug3 pun3 vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u
xnpd3a pdn3 dinb pd3_x vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xnpd3b pd3_x ensd3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xppd3a pdn3 dinb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xppd3b pdn3 ensd3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnpdg3 pdg3 pdn3 vss vss sg13_lv_nmos w=3.6u l=0.13u ng=4 as=0.954p ad=0.684p ps=7.52u pd=5.12u
xppdg3 pdg3 pdn3 vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u
xmu3 vddq pug3 pad vss sg13_lv_nmos w=21.44u l=0.13u ng=16 as=4.073p ad=4.475p ps=27.8u pd=31.12u
xmd3 pad pdg3 vss vss sg13_lv_nmos w=12.8u l=0.13u ng=16 as=2.672p ad=2.432p ps=21.08u pd=18.88u
cwpug3 pug3 vss 3f $ gate strap, about 15 um of Metal1
cwpdg3 pdg3 vss 3f $ gate strap, about 15 um of Metal1

* PAD STRAP
cwpad pad vss 8f $ about 40 um of wide Metal3 over the driver fingers
.ends txout
