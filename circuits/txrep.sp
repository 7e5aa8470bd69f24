.subckt txrep din seg0 seg1 seg2 seg3 pad vdd vddq vss

* INPUT STAGE
* din sees one inverter rather than the four pull-up NANDs
* The front end is a quarter of txout's, not an eighth, because the NANDs behind it stop at minimum width.
xnin dinx din vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpin dinx din vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwdinx dinx vss 0.25f $ about 1 um of Metal1

* TRUE AND COMPLEMENT
* The pass gate matches the inverter's delay, so that pull-up and pull-down switch together.
xnsplit dint dinx vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsplit dint dinx vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xntg dinx vdd dinb vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xptg dinx vss dinb vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
cwdint dint vss 0.5f $ about 2 um of Metal2 along the segments
cwdinb dinb vss 0.5f $ beside dint

* SEGMENT 0, 1 UNIT
* Wide NAND PMOS turn each driver half off before the other half turns on. The pull-down
* path is a little stronger than the pull-up path, which evens out the rise and fall delays.
xnpu0a pun0 dint pu0_x vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnpu0b pu0_x seg0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xppu0a pun0 dint vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xppu0b pun0 seg0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnpug0 pug0 pun0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xppug0 pug0 pun0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnpd0a pdn0 dinb pd0_x vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnpd0b pd0_x seg0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xppd0a pdn0 dinb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xppd0b pdn0 seg0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnpdg0 pdg0 pdn0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xppdg0 pdg0 pdn0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* narrow fingers, sized for one eighth of txout's current rather than its width
xmu0 vddq pug0 pad vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xmd0 pad pdg0 vss vss sg13_lv_nmos w=0.18u l=0.13u ng=1 as=0.0612p ad=0.0612p ps=1.04u pd=1.04u
cwpug0 pug0 vss 0.5f $ gate strap, about 2 um of Metal1
cwpdg0 pdg0 vss 0.5f $ gate strap, about 2 um of Metal1

* SEGMENT 1, 2 UNITS
xnpu1a pun1 dint pu1_x vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnpu1b pu1_x seg1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xppu1a pun1 dint vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xppu1b pun1 seg1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnpug1 pug1 pun1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xppug1 pug1 pun1 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnpd1a pdn1 dinb pd1_x vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnpd1b pd1_x seg1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xppd1a pdn1 dinb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xppd1b pdn1 seg1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnpdg1 pdg1 pdn1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xppdg1 pdg1 pdn1 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
* narrow fingers, sized for one eighth of txout's current rather than its width
xmu1 vddq pug1 pad vss sg13_lv_nmos w=0.79u l=0.13u ng=1 as=0.2686p ad=0.2686p ps=2.26u pd=2.26u
xmd1 pad pdg1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
cwpug1 pug1 vss 0.6f $ gate strap, about 3 um of Metal1
cwpdg1 pdg1 vss 0.6f $ gate strap, about 3 um of Metal1

* SEGMENT 2, 4 UNITS
xnpu2a pun2 dint pu2_x vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnpu2b pu2_x seg2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xppu2a pun2 dint vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xppu2b pun2 seg2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnpug2 pug2 pun2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xppug2 pug2 pun2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnpd2a pdn2 dinb pd2_x vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnpd2b pd2_x seg2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xppd2a pdn2 dinb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xppd2b pdn2 seg2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnpdg2 pdg2 pdn2 vss vss sg13_lv_nmos w=0.225u l=0.13u ng=1 as=0.0765p ad=0.0765p ps=1.13u pd=1.13u
xppdg2 pdg2 pdn2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmu2 vddq pug2 pad vss sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u
xmd2 pad pdg2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
cwpug2 pug2 vss 0.8f $ gate strap, about 4 um of Metal1
cwpdg2 pdg2 vss 0.8f $ gate strap, about 4 um of Metal1

* SEGMENT 3, 8 UNITS
xnpu3a pun3 dint pu3_x vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xnpu3b pu3_x seg3 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xppu3a pun3 dint vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xppu3b pun3 seg3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnpug3 pug3 pun3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xppug3 pug3 pun3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnpd3a pdn3 dinb pd3_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnpd3b pd3_x seg3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xppd3a pdn3 dinb vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xppd3b pdn3 seg3 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xnpdg3 pdg3 pdn3 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xppdg3 pdg3 pdn3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmu3 vddq pug3 pad vss sg13_lv_nmos w=2.9u l=0.13u ng=2 as=0.551p ad=0.986p ps=3.66u pd=7.16u
xmd3 pad pdg3 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u
cwpug3 pug3 vss 1.2f $ gate strap, about 6 um of Metal1
cwpdg3 pdg3 vss 1.2f $ gate strap, about 6 um of Metal1

* PAD STRAP
cwpad pad vss 1f $ about 5 um of wide Metal3 over the driver fingers
.ends txrep
