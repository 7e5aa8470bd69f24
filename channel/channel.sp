.subckt channel near0 near1 near2 far0 far1 far2 cnear cfar vss pads=1
* Written by python3 -m bigslope.channel. Change the figures there and rewrite this file.
* 3 mm in 12 sections of 0.25 mm. Twelve sections hold |S21| and NEXT within
* 0.01 dB of 24 sections at 10 GHz. Line 1 is the victim between lines 0 and 2,
* line c is the shielded clock line. Line 1 screens lines 0 and 2 from each other, so their
* coupling is left out. The clock line's shields are grounded and count as ground capacitance.

* SECTION VALUES
.param rdc=1.525 $ 6.1 ohm/mm at 25 C
.param tc=0.0039 $ copper
* ngspice's nominal temperature is 27 C, so dtemp=2 on every R and L refers tc1 and tc2 to 25 C.
* The expression form r={...temper...} gives the same values but loads about 13 times slower.
.param lsec=1e-10 $ 0.40 nH/mm
.param kn=0.35 $ inductive coupling to each neighbour
.param cm=1e-14 $ 0.04 pF/mm to each neighbour, lossless
.param cpad=1.5e-13 $ pad and ESD at each end
* Skin effect 2.5 ohm/mm at 1 GHz times sqrt(f / 1 GHz), fitted within 4.2 percent from 100 MHz to 10 GHz.
* Both R and L of the skin branches scale as sqrt(1 + tc * dT), because the skin resistance goes
* as sqrt(rho). tcs1 and tcs2 are that root's Taylor terms.
.param tcs1=0.00195 tcs2=-1.901e-06
.param rs1=0.22684 ls1=7.2205e-10 $ corner 0.05 GHz
.param rs2=0.42935 ls2=1.3667e-10 $ corner 0.5 GHz
.param rs3=1.5647 ls3=4.9806e-11 $ corner 5 GHz
* Dielectric tan d 0.02 by Debye branches, fitted within 6 percent from 100 MHz to 10 GHz.
* The loss of the mutual capacitance is carried by each line's ground branches.
* The ground capacitor is cut by 4.8 percent of the line's total so the total is right at 1 GHz.
.param cgv=4.6609e-14 $ victim, 0.28 pF/mm in all
.param cdv1=2.3997e-15 rdv1=6.6322e+05
.param cdv2=1.9827e-15 rdv2=80272
.param cdv3=2.3997e-15 rdv3=6632.2
.param cgo=4.7093e-14 $ outer lines, 0.24 pF/mm in all
.param cdo1=2.0569e-15 rdo1=7.7376e+05
.param cdo2=1.6995e-15 rdo2=93651
.param cdo3=2.0569e-15 rdo3=7737.6
.param cgc=6.6609e-14 $ clock line, 0.28 pF/mm in all

* LINE 0
r0_1 near0 n0_1r {rdc} tc1={tc} dtemp=2
rs0_1_1 n0_1r n0_1a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_1_1 n0_1r n0_1a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_1_2 n0_1a n0_1b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_1_2 n0_1a n0_1b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_1_3 n0_1b n0_1c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_1_3 n0_1b n0_1c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l0_1 n0_1c n0_1 {lsec}
r0_2 n0_1 n0_2r {rdc} tc1={tc} dtemp=2
rs0_2_1 n0_2r n0_2a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_2_1 n0_2r n0_2a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_2_2 n0_2a n0_2b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_2_2 n0_2a n0_2b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_2_3 n0_2b n0_2c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_2_3 n0_2b n0_2c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l0_2 n0_2c n0_2 {lsec}
r0_3 n0_2 n0_3r {rdc} tc1={tc} dtemp=2
rs0_3_1 n0_3r n0_3a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_3_1 n0_3r n0_3a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_3_2 n0_3a n0_3b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_3_2 n0_3a n0_3b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_3_3 n0_3b n0_3c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_3_3 n0_3b n0_3c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l0_3 n0_3c n0_3 {lsec}
r0_4 n0_3 n0_4r {rdc} tc1={tc} dtemp=2
rs0_4_1 n0_4r n0_4a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_4_1 n0_4r n0_4a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_4_2 n0_4a n0_4b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_4_2 n0_4a n0_4b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_4_3 n0_4b n0_4c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_4_3 n0_4b n0_4c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l0_4 n0_4c n0_4 {lsec}
r0_5 n0_4 n0_5r {rdc} tc1={tc} dtemp=2
rs0_5_1 n0_5r n0_5a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_5_1 n0_5r n0_5a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_5_2 n0_5a n0_5b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_5_2 n0_5a n0_5b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_5_3 n0_5b n0_5c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_5_3 n0_5b n0_5c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l0_5 n0_5c n0_5 {lsec}
r0_6 n0_5 n0_6r {rdc} tc1={tc} dtemp=2
rs0_6_1 n0_6r n0_6a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_6_1 n0_6r n0_6a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_6_2 n0_6a n0_6b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_6_2 n0_6a n0_6b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_6_3 n0_6b n0_6c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_6_3 n0_6b n0_6c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l0_6 n0_6c n0_6 {lsec}
r0_7 n0_6 n0_7r {rdc} tc1={tc} dtemp=2
rs0_7_1 n0_7r n0_7a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_7_1 n0_7r n0_7a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_7_2 n0_7a n0_7b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_7_2 n0_7a n0_7b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_7_3 n0_7b n0_7c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_7_3 n0_7b n0_7c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l0_7 n0_7c n0_7 {lsec}
r0_8 n0_7 n0_8r {rdc} tc1={tc} dtemp=2
rs0_8_1 n0_8r n0_8a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_8_1 n0_8r n0_8a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_8_2 n0_8a n0_8b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_8_2 n0_8a n0_8b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_8_3 n0_8b n0_8c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_8_3 n0_8b n0_8c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l0_8 n0_8c n0_8 {lsec}
r0_9 n0_8 n0_9r {rdc} tc1={tc} dtemp=2
rs0_9_1 n0_9r n0_9a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_9_1 n0_9r n0_9a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_9_2 n0_9a n0_9b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_9_2 n0_9a n0_9b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_9_3 n0_9b n0_9c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_9_3 n0_9b n0_9c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l0_9 n0_9c n0_9 {lsec}
r0_10 n0_9 n0_10r {rdc} tc1={tc} dtemp=2
rs0_10_1 n0_10r n0_10a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_10_1 n0_10r n0_10a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_10_2 n0_10a n0_10b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_10_2 n0_10a n0_10b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_10_3 n0_10b n0_10c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_10_3 n0_10b n0_10c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l0_10 n0_10c n0_10 {lsec}
r0_11 n0_10 n0_11r {rdc} tc1={tc} dtemp=2
rs0_11_1 n0_11r n0_11a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_11_1 n0_11r n0_11a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_11_2 n0_11a n0_11b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_11_2 n0_11a n0_11b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_11_3 n0_11b n0_11c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_11_3 n0_11b n0_11c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l0_11 n0_11c n0_11 {lsec}
r0_12 n0_11 n0_12r {rdc} tc1={tc} dtemp=2
rs0_12_1 n0_12r n0_12a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_12_1 n0_12r n0_12a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_12_2 n0_12a n0_12b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_12_2 n0_12a n0_12b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs0_12_3 n0_12b n0_12c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls0_12_3 n0_12b n0_12c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l0_12 n0_12c far0 {lsec}
cg0_0 near0 vss {cgo/2}
rd0_0_1 near0 near0_d1 {rdo1*2}
cd0_0_1 near0_d1 vss {cdo1/2}
rd0_0_2 near0 near0_d2 {rdo2*2}
cd0_0_2 near0_d2 vss {cdo2/2}
rd0_0_3 near0 near0_d3 {rdo3*2}
cd0_0_3 near0_d3 vss {cdo3/2}
cg0_1 n0_1 vss {cgo}
rd0_1_1 n0_1 n0_1_d1 {rdo1}
cd0_1_1 n0_1_d1 vss {cdo1}
rd0_1_2 n0_1 n0_1_d2 {rdo2}
cd0_1_2 n0_1_d2 vss {cdo2}
rd0_1_3 n0_1 n0_1_d3 {rdo3}
cd0_1_3 n0_1_d3 vss {cdo3}
cg0_2 n0_2 vss {cgo}
rd0_2_1 n0_2 n0_2_d1 {rdo1}
cd0_2_1 n0_2_d1 vss {cdo1}
rd0_2_2 n0_2 n0_2_d2 {rdo2}
cd0_2_2 n0_2_d2 vss {cdo2}
rd0_2_3 n0_2 n0_2_d3 {rdo3}
cd0_2_3 n0_2_d3 vss {cdo3}
cg0_3 n0_3 vss {cgo}
rd0_3_1 n0_3 n0_3_d1 {rdo1}
cd0_3_1 n0_3_d1 vss {cdo1}
rd0_3_2 n0_3 n0_3_d2 {rdo2}
cd0_3_2 n0_3_d2 vss {cdo2}
rd0_3_3 n0_3 n0_3_d3 {rdo3}
cd0_3_3 n0_3_d3 vss {cdo3}
cg0_4 n0_4 vss {cgo}
rd0_4_1 n0_4 n0_4_d1 {rdo1}
cd0_4_1 n0_4_d1 vss {cdo1}
rd0_4_2 n0_4 n0_4_d2 {rdo2}
cd0_4_2 n0_4_d2 vss {cdo2}
rd0_4_3 n0_4 n0_4_d3 {rdo3}
cd0_4_3 n0_4_d3 vss {cdo3}
cg0_5 n0_5 vss {cgo}
rd0_5_1 n0_5 n0_5_d1 {rdo1}
cd0_5_1 n0_5_d1 vss {cdo1}
rd0_5_2 n0_5 n0_5_d2 {rdo2}
cd0_5_2 n0_5_d2 vss {cdo2}
rd0_5_3 n0_5 n0_5_d3 {rdo3}
cd0_5_3 n0_5_d3 vss {cdo3}
cg0_6 n0_6 vss {cgo}
rd0_6_1 n0_6 n0_6_d1 {rdo1}
cd0_6_1 n0_6_d1 vss {cdo1}
rd0_6_2 n0_6 n0_6_d2 {rdo2}
cd0_6_2 n0_6_d2 vss {cdo2}
rd0_6_3 n0_6 n0_6_d3 {rdo3}
cd0_6_3 n0_6_d3 vss {cdo3}
cg0_7 n0_7 vss {cgo}
rd0_7_1 n0_7 n0_7_d1 {rdo1}
cd0_7_1 n0_7_d1 vss {cdo1}
rd0_7_2 n0_7 n0_7_d2 {rdo2}
cd0_7_2 n0_7_d2 vss {cdo2}
rd0_7_3 n0_7 n0_7_d3 {rdo3}
cd0_7_3 n0_7_d3 vss {cdo3}
cg0_8 n0_8 vss {cgo}
rd0_8_1 n0_8 n0_8_d1 {rdo1}
cd0_8_1 n0_8_d1 vss {cdo1}
rd0_8_2 n0_8 n0_8_d2 {rdo2}
cd0_8_2 n0_8_d2 vss {cdo2}
rd0_8_3 n0_8 n0_8_d3 {rdo3}
cd0_8_3 n0_8_d3 vss {cdo3}
cg0_9 n0_9 vss {cgo}
rd0_9_1 n0_9 n0_9_d1 {rdo1}
cd0_9_1 n0_9_d1 vss {cdo1}
rd0_9_2 n0_9 n0_9_d2 {rdo2}
cd0_9_2 n0_9_d2 vss {cdo2}
rd0_9_3 n0_9 n0_9_d3 {rdo3}
cd0_9_3 n0_9_d3 vss {cdo3}
cg0_10 n0_10 vss {cgo}
rd0_10_1 n0_10 n0_10_d1 {rdo1}
cd0_10_1 n0_10_d1 vss {cdo1}
rd0_10_2 n0_10 n0_10_d2 {rdo2}
cd0_10_2 n0_10_d2 vss {cdo2}
rd0_10_3 n0_10 n0_10_d3 {rdo3}
cd0_10_3 n0_10_d3 vss {cdo3}
cg0_11 n0_11 vss {cgo}
rd0_11_1 n0_11 n0_11_d1 {rdo1}
cd0_11_1 n0_11_d1 vss {cdo1}
rd0_11_2 n0_11 n0_11_d2 {rdo2}
cd0_11_2 n0_11_d2 vss {cdo2}
rd0_11_3 n0_11 n0_11_d3 {rdo3}
cd0_11_3 n0_11_d3 vss {cdo3}
cg0_12 far0 vss {cgo/2}
rd0_12_1 far0 far0_d1 {rdo1*2}
cd0_12_1 far0_d1 vss {cdo1/2}
rd0_12_2 far0 far0_d2 {rdo2*2}
cd0_12_2 far0_d2 vss {cdo2/2}
rd0_12_3 far0 far0_d3 {rdo3*2}
cd0_12_3 far0_d3 vss {cdo3/2}
cpad0_near near0 vss {cpad*pads}
cpad0_far far0 vss {cpad*pads}

* LINE 1
r1_1 near1 n1_1r {rdc} tc1={tc} dtemp=2
rs1_1_1 n1_1r n1_1a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_1_1 n1_1r n1_1a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_1_2 n1_1a n1_1b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_1_2 n1_1a n1_1b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_1_3 n1_1b n1_1c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_1_3 n1_1b n1_1c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l1_1 n1_1c n1_1 {lsec}
r1_2 n1_1 n1_2r {rdc} tc1={tc} dtemp=2
rs1_2_1 n1_2r n1_2a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_2_1 n1_2r n1_2a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_2_2 n1_2a n1_2b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_2_2 n1_2a n1_2b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_2_3 n1_2b n1_2c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_2_3 n1_2b n1_2c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l1_2 n1_2c n1_2 {lsec}
r1_3 n1_2 n1_3r {rdc} tc1={tc} dtemp=2
rs1_3_1 n1_3r n1_3a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_3_1 n1_3r n1_3a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_3_2 n1_3a n1_3b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_3_2 n1_3a n1_3b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_3_3 n1_3b n1_3c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_3_3 n1_3b n1_3c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l1_3 n1_3c n1_3 {lsec}
r1_4 n1_3 n1_4r {rdc} tc1={tc} dtemp=2
rs1_4_1 n1_4r n1_4a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_4_1 n1_4r n1_4a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_4_2 n1_4a n1_4b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_4_2 n1_4a n1_4b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_4_3 n1_4b n1_4c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_4_3 n1_4b n1_4c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l1_4 n1_4c n1_4 {lsec}
r1_5 n1_4 n1_5r {rdc} tc1={tc} dtemp=2
rs1_5_1 n1_5r n1_5a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_5_1 n1_5r n1_5a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_5_2 n1_5a n1_5b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_5_2 n1_5a n1_5b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_5_3 n1_5b n1_5c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_5_3 n1_5b n1_5c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l1_5 n1_5c n1_5 {lsec}
r1_6 n1_5 n1_6r {rdc} tc1={tc} dtemp=2
rs1_6_1 n1_6r n1_6a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_6_1 n1_6r n1_6a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_6_2 n1_6a n1_6b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_6_2 n1_6a n1_6b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_6_3 n1_6b n1_6c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_6_3 n1_6b n1_6c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l1_6 n1_6c n1_6 {lsec}
r1_7 n1_6 n1_7r {rdc} tc1={tc} dtemp=2
rs1_7_1 n1_7r n1_7a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_7_1 n1_7r n1_7a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_7_2 n1_7a n1_7b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_7_2 n1_7a n1_7b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_7_3 n1_7b n1_7c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_7_3 n1_7b n1_7c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l1_7 n1_7c n1_7 {lsec}
r1_8 n1_7 n1_8r {rdc} tc1={tc} dtemp=2
rs1_8_1 n1_8r n1_8a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_8_1 n1_8r n1_8a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_8_2 n1_8a n1_8b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_8_2 n1_8a n1_8b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_8_3 n1_8b n1_8c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_8_3 n1_8b n1_8c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l1_8 n1_8c n1_8 {lsec}
r1_9 n1_8 n1_9r {rdc} tc1={tc} dtemp=2
rs1_9_1 n1_9r n1_9a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_9_1 n1_9r n1_9a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_9_2 n1_9a n1_9b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_9_2 n1_9a n1_9b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_9_3 n1_9b n1_9c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_9_3 n1_9b n1_9c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l1_9 n1_9c n1_9 {lsec}
r1_10 n1_9 n1_10r {rdc} tc1={tc} dtemp=2
rs1_10_1 n1_10r n1_10a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_10_1 n1_10r n1_10a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_10_2 n1_10a n1_10b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_10_2 n1_10a n1_10b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_10_3 n1_10b n1_10c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_10_3 n1_10b n1_10c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l1_10 n1_10c n1_10 {lsec}
r1_11 n1_10 n1_11r {rdc} tc1={tc} dtemp=2
rs1_11_1 n1_11r n1_11a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_11_1 n1_11r n1_11a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_11_2 n1_11a n1_11b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_11_2 n1_11a n1_11b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_11_3 n1_11b n1_11c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_11_3 n1_11b n1_11c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l1_11 n1_11c n1_11 {lsec}
r1_12 n1_11 n1_12r {rdc} tc1={tc} dtemp=2
rs1_12_1 n1_12r n1_12a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_12_1 n1_12r n1_12a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_12_2 n1_12a n1_12b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_12_2 n1_12a n1_12b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs1_12_3 n1_12b n1_12c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls1_12_3 n1_12b n1_12c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l1_12 n1_12c far1 {lsec}
cg1_0 near1 vss {cgv/2}
rd1_0_1 near1 near1_d1 {rdv1*2}
cd1_0_1 near1_d1 vss {cdv1/2}
rd1_0_2 near1 near1_d2 {rdv2*2}
cd1_0_2 near1_d2 vss {cdv2/2}
rd1_0_3 near1 near1_d3 {rdv3*2}
cd1_0_3 near1_d3 vss {cdv3/2}
cg1_1 n1_1 vss {cgv}
rd1_1_1 n1_1 n1_1_d1 {rdv1}
cd1_1_1 n1_1_d1 vss {cdv1}
rd1_1_2 n1_1 n1_1_d2 {rdv2}
cd1_1_2 n1_1_d2 vss {cdv2}
rd1_1_3 n1_1 n1_1_d3 {rdv3}
cd1_1_3 n1_1_d3 vss {cdv3}
cg1_2 n1_2 vss {cgv}
rd1_2_1 n1_2 n1_2_d1 {rdv1}
cd1_2_1 n1_2_d1 vss {cdv1}
rd1_2_2 n1_2 n1_2_d2 {rdv2}
cd1_2_2 n1_2_d2 vss {cdv2}
rd1_2_3 n1_2 n1_2_d3 {rdv3}
cd1_2_3 n1_2_d3 vss {cdv3}
cg1_3 n1_3 vss {cgv}
rd1_3_1 n1_3 n1_3_d1 {rdv1}
cd1_3_1 n1_3_d1 vss {cdv1}
rd1_3_2 n1_3 n1_3_d2 {rdv2}
cd1_3_2 n1_3_d2 vss {cdv2}
rd1_3_3 n1_3 n1_3_d3 {rdv3}
cd1_3_3 n1_3_d3 vss {cdv3}
cg1_4 n1_4 vss {cgv}
rd1_4_1 n1_4 n1_4_d1 {rdv1}
cd1_4_1 n1_4_d1 vss {cdv1}
rd1_4_2 n1_4 n1_4_d2 {rdv2}
cd1_4_2 n1_4_d2 vss {cdv2}
rd1_4_3 n1_4 n1_4_d3 {rdv3}
cd1_4_3 n1_4_d3 vss {cdv3}
cg1_5 n1_5 vss {cgv}
rd1_5_1 n1_5 n1_5_d1 {rdv1}
cd1_5_1 n1_5_d1 vss {cdv1}
rd1_5_2 n1_5 n1_5_d2 {rdv2}
cd1_5_2 n1_5_d2 vss {cdv2}
rd1_5_3 n1_5 n1_5_d3 {rdv3}
cd1_5_3 n1_5_d3 vss {cdv3}
cg1_6 n1_6 vss {cgv}
rd1_6_1 n1_6 n1_6_d1 {rdv1}
cd1_6_1 n1_6_d1 vss {cdv1}
rd1_6_2 n1_6 n1_6_d2 {rdv2}
cd1_6_2 n1_6_d2 vss {cdv2}
rd1_6_3 n1_6 n1_6_d3 {rdv3}
cd1_6_3 n1_6_d3 vss {cdv3}
cg1_7 n1_7 vss {cgv}
rd1_7_1 n1_7 n1_7_d1 {rdv1}
cd1_7_1 n1_7_d1 vss {cdv1}
rd1_7_2 n1_7 n1_7_d2 {rdv2}
cd1_7_2 n1_7_d2 vss {cdv2}
rd1_7_3 n1_7 n1_7_d3 {rdv3}
cd1_7_3 n1_7_d3 vss {cdv3}
cg1_8 n1_8 vss {cgv}
rd1_8_1 n1_8 n1_8_d1 {rdv1}
cd1_8_1 n1_8_d1 vss {cdv1}
rd1_8_2 n1_8 n1_8_d2 {rdv2}
cd1_8_2 n1_8_d2 vss {cdv2}
rd1_8_3 n1_8 n1_8_d3 {rdv3}
cd1_8_3 n1_8_d3 vss {cdv3}
cg1_9 n1_9 vss {cgv}
rd1_9_1 n1_9 n1_9_d1 {rdv1}
cd1_9_1 n1_9_d1 vss {cdv1}
rd1_9_2 n1_9 n1_9_d2 {rdv2}
cd1_9_2 n1_9_d2 vss {cdv2}
rd1_9_3 n1_9 n1_9_d3 {rdv3}
cd1_9_3 n1_9_d3 vss {cdv3}
cg1_10 n1_10 vss {cgv}
rd1_10_1 n1_10 n1_10_d1 {rdv1}
cd1_10_1 n1_10_d1 vss {cdv1}
rd1_10_2 n1_10 n1_10_d2 {rdv2}
cd1_10_2 n1_10_d2 vss {cdv2}
rd1_10_3 n1_10 n1_10_d3 {rdv3}
cd1_10_3 n1_10_d3 vss {cdv3}
cg1_11 n1_11 vss {cgv}
rd1_11_1 n1_11 n1_11_d1 {rdv1}
cd1_11_1 n1_11_d1 vss {cdv1}
rd1_11_2 n1_11 n1_11_d2 {rdv2}
cd1_11_2 n1_11_d2 vss {cdv2}
rd1_11_3 n1_11 n1_11_d3 {rdv3}
cd1_11_3 n1_11_d3 vss {cdv3}
cg1_12 far1 vss {cgv/2}
rd1_12_1 far1 far1_d1 {rdv1*2}
cd1_12_1 far1_d1 vss {cdv1/2}
rd1_12_2 far1 far1_d2 {rdv2*2}
cd1_12_2 far1_d2 vss {cdv2/2}
rd1_12_3 far1 far1_d3 {rdv3*2}
cd1_12_3 far1_d3 vss {cdv3/2}
cpad1_near near1 vss {cpad*pads}
cpad1_far far1 vss {cpad*pads}

* LINE 2
r2_1 near2 n2_1r {rdc} tc1={tc} dtemp=2
rs2_1_1 n2_1r n2_1a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_1_1 n2_1r n2_1a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_1_2 n2_1a n2_1b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_1_2 n2_1a n2_1b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_1_3 n2_1b n2_1c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_1_3 n2_1b n2_1c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l2_1 n2_1c n2_1 {lsec}
r2_2 n2_1 n2_2r {rdc} tc1={tc} dtemp=2
rs2_2_1 n2_2r n2_2a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_2_1 n2_2r n2_2a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_2_2 n2_2a n2_2b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_2_2 n2_2a n2_2b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_2_3 n2_2b n2_2c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_2_3 n2_2b n2_2c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l2_2 n2_2c n2_2 {lsec}
r2_3 n2_2 n2_3r {rdc} tc1={tc} dtemp=2
rs2_3_1 n2_3r n2_3a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_3_1 n2_3r n2_3a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_3_2 n2_3a n2_3b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_3_2 n2_3a n2_3b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_3_3 n2_3b n2_3c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_3_3 n2_3b n2_3c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l2_3 n2_3c n2_3 {lsec}
r2_4 n2_3 n2_4r {rdc} tc1={tc} dtemp=2
rs2_4_1 n2_4r n2_4a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_4_1 n2_4r n2_4a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_4_2 n2_4a n2_4b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_4_2 n2_4a n2_4b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_4_3 n2_4b n2_4c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_4_3 n2_4b n2_4c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l2_4 n2_4c n2_4 {lsec}
r2_5 n2_4 n2_5r {rdc} tc1={tc} dtemp=2
rs2_5_1 n2_5r n2_5a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_5_1 n2_5r n2_5a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_5_2 n2_5a n2_5b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_5_2 n2_5a n2_5b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_5_3 n2_5b n2_5c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_5_3 n2_5b n2_5c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l2_5 n2_5c n2_5 {lsec}
r2_6 n2_5 n2_6r {rdc} tc1={tc} dtemp=2
rs2_6_1 n2_6r n2_6a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_6_1 n2_6r n2_6a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_6_2 n2_6a n2_6b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_6_2 n2_6a n2_6b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_6_3 n2_6b n2_6c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_6_3 n2_6b n2_6c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l2_6 n2_6c n2_6 {lsec}
r2_7 n2_6 n2_7r {rdc} tc1={tc} dtemp=2
rs2_7_1 n2_7r n2_7a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_7_1 n2_7r n2_7a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_7_2 n2_7a n2_7b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_7_2 n2_7a n2_7b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_7_3 n2_7b n2_7c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_7_3 n2_7b n2_7c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l2_7 n2_7c n2_7 {lsec}
r2_8 n2_7 n2_8r {rdc} tc1={tc} dtemp=2
rs2_8_1 n2_8r n2_8a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_8_1 n2_8r n2_8a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_8_2 n2_8a n2_8b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_8_2 n2_8a n2_8b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_8_3 n2_8b n2_8c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_8_3 n2_8b n2_8c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l2_8 n2_8c n2_8 {lsec}
r2_9 n2_8 n2_9r {rdc} tc1={tc} dtemp=2
rs2_9_1 n2_9r n2_9a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_9_1 n2_9r n2_9a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_9_2 n2_9a n2_9b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_9_2 n2_9a n2_9b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_9_3 n2_9b n2_9c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_9_3 n2_9b n2_9c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l2_9 n2_9c n2_9 {lsec}
r2_10 n2_9 n2_10r {rdc} tc1={tc} dtemp=2
rs2_10_1 n2_10r n2_10a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_10_1 n2_10r n2_10a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_10_2 n2_10a n2_10b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_10_2 n2_10a n2_10b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_10_3 n2_10b n2_10c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_10_3 n2_10b n2_10c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l2_10 n2_10c n2_10 {lsec}
r2_11 n2_10 n2_11r {rdc} tc1={tc} dtemp=2
rs2_11_1 n2_11r n2_11a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_11_1 n2_11r n2_11a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_11_2 n2_11a n2_11b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_11_2 n2_11a n2_11b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_11_3 n2_11b n2_11c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_11_3 n2_11b n2_11c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l2_11 n2_11c n2_11 {lsec}
r2_12 n2_11 n2_12r {rdc} tc1={tc} dtemp=2
rs2_12_1 n2_12r n2_12a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_12_1 n2_12r n2_12a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_12_2 n2_12a n2_12b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_12_2 n2_12a n2_12b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rs2_12_3 n2_12b n2_12c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
ls2_12_3 n2_12b n2_12c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
l2_12 n2_12c far2 {lsec}
cg2_0 near2 vss {cgo/2}
rd2_0_1 near2 near2_d1 {rdo1*2}
cd2_0_1 near2_d1 vss {cdo1/2}
rd2_0_2 near2 near2_d2 {rdo2*2}
cd2_0_2 near2_d2 vss {cdo2/2}
rd2_0_3 near2 near2_d3 {rdo3*2}
cd2_0_3 near2_d3 vss {cdo3/2}
cg2_1 n2_1 vss {cgo}
rd2_1_1 n2_1 n2_1_d1 {rdo1}
cd2_1_1 n2_1_d1 vss {cdo1}
rd2_1_2 n2_1 n2_1_d2 {rdo2}
cd2_1_2 n2_1_d2 vss {cdo2}
rd2_1_3 n2_1 n2_1_d3 {rdo3}
cd2_1_3 n2_1_d3 vss {cdo3}
cg2_2 n2_2 vss {cgo}
rd2_2_1 n2_2 n2_2_d1 {rdo1}
cd2_2_1 n2_2_d1 vss {cdo1}
rd2_2_2 n2_2 n2_2_d2 {rdo2}
cd2_2_2 n2_2_d2 vss {cdo2}
rd2_2_3 n2_2 n2_2_d3 {rdo3}
cd2_2_3 n2_2_d3 vss {cdo3}
cg2_3 n2_3 vss {cgo}
rd2_3_1 n2_3 n2_3_d1 {rdo1}
cd2_3_1 n2_3_d1 vss {cdo1}
rd2_3_2 n2_3 n2_3_d2 {rdo2}
cd2_3_2 n2_3_d2 vss {cdo2}
rd2_3_3 n2_3 n2_3_d3 {rdo3}
cd2_3_3 n2_3_d3 vss {cdo3}
cg2_4 n2_4 vss {cgo}
rd2_4_1 n2_4 n2_4_d1 {rdo1}
cd2_4_1 n2_4_d1 vss {cdo1}
rd2_4_2 n2_4 n2_4_d2 {rdo2}
cd2_4_2 n2_4_d2 vss {cdo2}
rd2_4_3 n2_4 n2_4_d3 {rdo3}
cd2_4_3 n2_4_d3 vss {cdo3}
cg2_5 n2_5 vss {cgo}
rd2_5_1 n2_5 n2_5_d1 {rdo1}
cd2_5_1 n2_5_d1 vss {cdo1}
rd2_5_2 n2_5 n2_5_d2 {rdo2}
cd2_5_2 n2_5_d2 vss {cdo2}
rd2_5_3 n2_5 n2_5_d3 {rdo3}
cd2_5_3 n2_5_d3 vss {cdo3}
cg2_6 n2_6 vss {cgo}
rd2_6_1 n2_6 n2_6_d1 {rdo1}
cd2_6_1 n2_6_d1 vss {cdo1}
rd2_6_2 n2_6 n2_6_d2 {rdo2}
cd2_6_2 n2_6_d2 vss {cdo2}
rd2_6_3 n2_6 n2_6_d3 {rdo3}
cd2_6_3 n2_6_d3 vss {cdo3}
cg2_7 n2_7 vss {cgo}
rd2_7_1 n2_7 n2_7_d1 {rdo1}
cd2_7_1 n2_7_d1 vss {cdo1}
rd2_7_2 n2_7 n2_7_d2 {rdo2}
cd2_7_2 n2_7_d2 vss {cdo2}
rd2_7_3 n2_7 n2_7_d3 {rdo3}
cd2_7_3 n2_7_d3 vss {cdo3}
cg2_8 n2_8 vss {cgo}
rd2_8_1 n2_8 n2_8_d1 {rdo1}
cd2_8_1 n2_8_d1 vss {cdo1}
rd2_8_2 n2_8 n2_8_d2 {rdo2}
cd2_8_2 n2_8_d2 vss {cdo2}
rd2_8_3 n2_8 n2_8_d3 {rdo3}
cd2_8_3 n2_8_d3 vss {cdo3}
cg2_9 n2_9 vss {cgo}
rd2_9_1 n2_9 n2_9_d1 {rdo1}
cd2_9_1 n2_9_d1 vss {cdo1}
rd2_9_2 n2_9 n2_9_d2 {rdo2}
cd2_9_2 n2_9_d2 vss {cdo2}
rd2_9_3 n2_9 n2_9_d3 {rdo3}
cd2_9_3 n2_9_d3 vss {cdo3}
cg2_10 n2_10 vss {cgo}
rd2_10_1 n2_10 n2_10_d1 {rdo1}
cd2_10_1 n2_10_d1 vss {cdo1}
rd2_10_2 n2_10 n2_10_d2 {rdo2}
cd2_10_2 n2_10_d2 vss {cdo2}
rd2_10_3 n2_10 n2_10_d3 {rdo3}
cd2_10_3 n2_10_d3 vss {cdo3}
cg2_11 n2_11 vss {cgo}
rd2_11_1 n2_11 n2_11_d1 {rdo1}
cd2_11_1 n2_11_d1 vss {cdo1}
rd2_11_2 n2_11 n2_11_d2 {rdo2}
cd2_11_2 n2_11_d2 vss {cdo2}
rd2_11_3 n2_11 n2_11_d3 {rdo3}
cd2_11_3 n2_11_d3 vss {cdo3}
cg2_12 far2 vss {cgo/2}
rd2_12_1 far2 far2_d1 {rdo1*2}
cd2_12_1 far2_d1 vss {cdo1/2}
rd2_12_2 far2 far2_d2 {rdo2*2}
cd2_12_2 far2_d2 vss {cdo2/2}
rd2_12_3 far2 far2_d3 {rdo3*2}
cd2_12_3 far2_d3 vss {cdo3/2}
cpad2_near near2 vss {cpad*pads}
cpad2_far far2 vss {cpad*pads}

* LINE C
rc_1 cnear nc_1r {rdc} tc1={tc} dtemp=2
rsc_1_1 nc_1r nc_1a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_1_1 nc_1r nc_1a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_1_2 nc_1a nc_1b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_1_2 nc_1a nc_1b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_1_3 nc_1b nc_1c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_1_3 nc_1b nc_1c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
lc_1 nc_1c nc_1 {lsec}
rc_2 nc_1 nc_2r {rdc} tc1={tc} dtemp=2
rsc_2_1 nc_2r nc_2a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_2_1 nc_2r nc_2a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_2_2 nc_2a nc_2b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_2_2 nc_2a nc_2b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_2_3 nc_2b nc_2c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_2_3 nc_2b nc_2c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
lc_2 nc_2c nc_2 {lsec}
rc_3 nc_2 nc_3r {rdc} tc1={tc} dtemp=2
rsc_3_1 nc_3r nc_3a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_3_1 nc_3r nc_3a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_3_2 nc_3a nc_3b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_3_2 nc_3a nc_3b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_3_3 nc_3b nc_3c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_3_3 nc_3b nc_3c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
lc_3 nc_3c nc_3 {lsec}
rc_4 nc_3 nc_4r {rdc} tc1={tc} dtemp=2
rsc_4_1 nc_4r nc_4a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_4_1 nc_4r nc_4a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_4_2 nc_4a nc_4b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_4_2 nc_4a nc_4b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_4_3 nc_4b nc_4c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_4_3 nc_4b nc_4c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
lc_4 nc_4c nc_4 {lsec}
rc_5 nc_4 nc_5r {rdc} tc1={tc} dtemp=2
rsc_5_1 nc_5r nc_5a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_5_1 nc_5r nc_5a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_5_2 nc_5a nc_5b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_5_2 nc_5a nc_5b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_5_3 nc_5b nc_5c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_5_3 nc_5b nc_5c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
lc_5 nc_5c nc_5 {lsec}
rc_6 nc_5 nc_6r {rdc} tc1={tc} dtemp=2
rsc_6_1 nc_6r nc_6a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_6_1 nc_6r nc_6a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_6_2 nc_6a nc_6b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_6_2 nc_6a nc_6b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_6_3 nc_6b nc_6c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_6_3 nc_6b nc_6c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
lc_6 nc_6c nc_6 {lsec}
rc_7 nc_6 nc_7r {rdc} tc1={tc} dtemp=2
rsc_7_1 nc_7r nc_7a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_7_1 nc_7r nc_7a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_7_2 nc_7a nc_7b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_7_2 nc_7a nc_7b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_7_3 nc_7b nc_7c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_7_3 nc_7b nc_7c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
lc_7 nc_7c nc_7 {lsec}
rc_8 nc_7 nc_8r {rdc} tc1={tc} dtemp=2
rsc_8_1 nc_8r nc_8a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_8_1 nc_8r nc_8a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_8_2 nc_8a nc_8b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_8_2 nc_8a nc_8b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_8_3 nc_8b nc_8c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_8_3 nc_8b nc_8c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
lc_8 nc_8c nc_8 {lsec}
rc_9 nc_8 nc_9r {rdc} tc1={tc} dtemp=2
rsc_9_1 nc_9r nc_9a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_9_1 nc_9r nc_9a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_9_2 nc_9a nc_9b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_9_2 nc_9a nc_9b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_9_3 nc_9b nc_9c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_9_3 nc_9b nc_9c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
lc_9 nc_9c nc_9 {lsec}
rc_10 nc_9 nc_10r {rdc} tc1={tc} dtemp=2
rsc_10_1 nc_10r nc_10a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_10_1 nc_10r nc_10a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_10_2 nc_10a nc_10b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_10_2 nc_10a nc_10b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_10_3 nc_10b nc_10c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_10_3 nc_10b nc_10c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
lc_10 nc_10c nc_10 {lsec}
rc_11 nc_10 nc_11r {rdc} tc1={tc} dtemp=2
rsc_11_1 nc_11r nc_11a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_11_1 nc_11r nc_11a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_11_2 nc_11a nc_11b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_11_2 nc_11a nc_11b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_11_3 nc_11b nc_11c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_11_3 nc_11b nc_11c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
lc_11 nc_11c nc_11 {lsec}
rc_12 nc_11 nc_12r {rdc} tc1={tc} dtemp=2
rsc_12_1 nc_12r nc_12a {rs1} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_12_1 nc_12r nc_12a {ls1} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_12_2 nc_12a nc_12b {rs2} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_12_2 nc_12a nc_12b {ls2} tc1={tcs1} tc2={tcs2} dtemp=2
rsc_12_3 nc_12b nc_12c {rs3} tc1={tcs1} tc2={tcs2} dtemp=2
lsc_12_3 nc_12b nc_12c {ls3} tc1={tcs1} tc2={tcs2} dtemp=2
lc_12 nc_12c cfar {lsec}
cgc_0 cnear vss {cgc/2}
rdc_0_1 cnear cnear_d1 {rdv1*2}
cdc_0_1 cnear_d1 vss {cdv1/2}
rdc_0_2 cnear cnear_d2 {rdv2*2}
cdc_0_2 cnear_d2 vss {cdv2/2}
rdc_0_3 cnear cnear_d3 {rdv3*2}
cdc_0_3 cnear_d3 vss {cdv3/2}
cgc_1 nc_1 vss {cgc}
rdc_1_1 nc_1 nc_1_d1 {rdv1}
cdc_1_1 nc_1_d1 vss {cdv1}
rdc_1_2 nc_1 nc_1_d2 {rdv2}
cdc_1_2 nc_1_d2 vss {cdv2}
rdc_1_3 nc_1 nc_1_d3 {rdv3}
cdc_1_3 nc_1_d3 vss {cdv3}
cgc_2 nc_2 vss {cgc}
rdc_2_1 nc_2 nc_2_d1 {rdv1}
cdc_2_1 nc_2_d1 vss {cdv1}
rdc_2_2 nc_2 nc_2_d2 {rdv2}
cdc_2_2 nc_2_d2 vss {cdv2}
rdc_2_3 nc_2 nc_2_d3 {rdv3}
cdc_2_3 nc_2_d3 vss {cdv3}
cgc_3 nc_3 vss {cgc}
rdc_3_1 nc_3 nc_3_d1 {rdv1}
cdc_3_1 nc_3_d1 vss {cdv1}
rdc_3_2 nc_3 nc_3_d2 {rdv2}
cdc_3_2 nc_3_d2 vss {cdv2}
rdc_3_3 nc_3 nc_3_d3 {rdv3}
cdc_3_3 nc_3_d3 vss {cdv3}
cgc_4 nc_4 vss {cgc}
rdc_4_1 nc_4 nc_4_d1 {rdv1}
cdc_4_1 nc_4_d1 vss {cdv1}
rdc_4_2 nc_4 nc_4_d2 {rdv2}
cdc_4_2 nc_4_d2 vss {cdv2}
rdc_4_3 nc_4 nc_4_d3 {rdv3}
cdc_4_3 nc_4_d3 vss {cdv3}
cgc_5 nc_5 vss {cgc}
rdc_5_1 nc_5 nc_5_d1 {rdv1}
cdc_5_1 nc_5_d1 vss {cdv1}
rdc_5_2 nc_5 nc_5_d2 {rdv2}
cdc_5_2 nc_5_d2 vss {cdv2}
rdc_5_3 nc_5 nc_5_d3 {rdv3}
cdc_5_3 nc_5_d3 vss {cdv3}
cgc_6 nc_6 vss {cgc}
rdc_6_1 nc_6 nc_6_d1 {rdv1}
cdc_6_1 nc_6_d1 vss {cdv1}
rdc_6_2 nc_6 nc_6_d2 {rdv2}
cdc_6_2 nc_6_d2 vss {cdv2}
rdc_6_3 nc_6 nc_6_d3 {rdv3}
cdc_6_3 nc_6_d3 vss {cdv3}
cgc_7 nc_7 vss {cgc}
rdc_7_1 nc_7 nc_7_d1 {rdv1}
cdc_7_1 nc_7_d1 vss {cdv1}
rdc_7_2 nc_7 nc_7_d2 {rdv2}
cdc_7_2 nc_7_d2 vss {cdv2}
rdc_7_3 nc_7 nc_7_d3 {rdv3}
cdc_7_3 nc_7_d3 vss {cdv3}
cgc_8 nc_8 vss {cgc}
rdc_8_1 nc_8 nc_8_d1 {rdv1}
cdc_8_1 nc_8_d1 vss {cdv1}
rdc_8_2 nc_8 nc_8_d2 {rdv2}
cdc_8_2 nc_8_d2 vss {cdv2}
rdc_8_3 nc_8 nc_8_d3 {rdv3}
cdc_8_3 nc_8_d3 vss {cdv3}
cgc_9 nc_9 vss {cgc}
rdc_9_1 nc_9 nc_9_d1 {rdv1}
cdc_9_1 nc_9_d1 vss {cdv1}
rdc_9_2 nc_9 nc_9_d2 {rdv2}
cdc_9_2 nc_9_d2 vss {cdv2}
rdc_9_3 nc_9 nc_9_d3 {rdv3}
cdc_9_3 nc_9_d3 vss {cdv3}
cgc_10 nc_10 vss {cgc}
rdc_10_1 nc_10 nc_10_d1 {rdv1}
cdc_10_1 nc_10_d1 vss {cdv1}
rdc_10_2 nc_10 nc_10_d2 {rdv2}
cdc_10_2 nc_10_d2 vss {cdv2}
rdc_10_3 nc_10 nc_10_d3 {rdv3}
cdc_10_3 nc_10_d3 vss {cdv3}
cgc_11 nc_11 vss {cgc}
rdc_11_1 nc_11 nc_11_d1 {rdv1}
cdc_11_1 nc_11_d1 vss {cdv1}
rdc_11_2 nc_11 nc_11_d2 {rdv2}
cdc_11_2 nc_11_d2 vss {cdv2}
rdc_11_3 nc_11 nc_11_d3 {rdv3}
cdc_11_3 nc_11_d3 vss {cdv3}
cgc_12 cfar vss {cgc/2}
rdc_12_1 cfar cfar_d1 {rdv1*2}
cdc_12_1 cfar_d1 vss {cdv1/2}
rdc_12_2 cfar cfar_d2 {rdv2*2}
cdc_12_2 cfar_d2 vss {cdv2/2}
rdc_12_3 cfar cfar_d3 {rdv3*2}
cdc_12_3 cfar_d3 vss {cdv3/2}
cpadc_near cnear vss {cpad*pads}
cpadc_far cfar vss {cpad*pads}

* COUPLING
k01_1 l0_1 l1_1 {kn}
k12_1 l1_1 l2_1 {kn}
k01_2 l0_2 l1_2 {kn}
k12_2 l1_2 l2_2 {kn}
k01_3 l0_3 l1_3 {kn}
k12_3 l1_3 l2_3 {kn}
k01_4 l0_4 l1_4 {kn}
k12_4 l1_4 l2_4 {kn}
k01_5 l0_5 l1_5 {kn}
k12_5 l1_5 l2_5 {kn}
k01_6 l0_6 l1_6 {kn}
k12_6 l1_6 l2_6 {kn}
k01_7 l0_7 l1_7 {kn}
k12_7 l1_7 l2_7 {kn}
k01_8 l0_8 l1_8 {kn}
k12_8 l1_8 l2_8 {kn}
k01_9 l0_9 l1_9 {kn}
k12_9 l1_9 l2_9 {kn}
k01_10 l0_10 l1_10 {kn}
k12_10 l1_10 l2_10 {kn}
k01_11 l0_11 l1_11 {kn}
k12_11 l1_11 l2_11 {kn}
k01_12 l0_12 l1_12 {kn}
k12_12 l1_12 l2_12 {kn}
cm01_0 near0 near1 {cm/2}
cm12_0 near1 near2 {cm/2}
cm01_1 n0_1 n1_1 {cm}
cm12_1 n1_1 n2_1 {cm}
cm01_2 n0_2 n1_2 {cm}
cm12_2 n1_2 n2_2 {cm}
cm01_3 n0_3 n1_3 {cm}
cm12_3 n1_3 n2_3 {cm}
cm01_4 n0_4 n1_4 {cm}
cm12_4 n1_4 n2_4 {cm}
cm01_5 n0_5 n1_5 {cm}
cm12_5 n1_5 n2_5 {cm}
cm01_6 n0_6 n1_6 {cm}
cm12_6 n1_6 n2_6 {cm}
cm01_7 n0_7 n1_7 {cm}
cm12_7 n1_7 n2_7 {cm}
cm01_8 n0_8 n1_8 {cm}
cm12_8 n1_8 n2_8 {cm}
cm01_9 n0_9 n1_9 {cm}
cm12_9 n1_9 n2_9 {cm}
cm01_10 n0_10 n1_10 {cm}
cm12_10 n1_10 n2_10 {cm}
cm01_11 n0_11 n1_11 {cm}
cm12_11 n1_11 n2_11 {cm}
cm01_12 far0 far1 {cm/2}
cm12_12 far1 far2 {cm/2}
.ends channel
