.subckt clkrx pad vref en skew0 skew1 skew2 skew3 skew4 skew5 skew6 skew7 skew8 skew9 skew10 skew11 skew12 skew13 skew14 skew15 skew16 skew17 skew18 skew19 skew20 skew21 skew22 skew23 skew24 clk clkb vdd vss
xamp pad vref en p1 n1 vdd vss clkamp

* INPUT
xnin t0 p1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ light load on clkamp
xpin t0 p1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xndm nx n1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ same load on n1 to keep the outputs balanced
xpdm nx n1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
cwt0 t0 vss 1f $ about 5 um of Metal1

* TRIM CHAIN
* Plain inverters, 32 of them. A node carries three units at most, because with four on the chain lost
* every pulse at the slow corner (setting 95, lane clock search, schematic).
xnt0 t1 t0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ N and P sized for equal rise and fall into the units
xpt0 t1 t0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt1 t1 vss 1f $ about 5 um of Metal1 and the via stack to the units
xnt1 t2 t1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt1 t2 t1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt2 t2 vss 1f
xnt2 t3 t2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt2 t3 t2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt3 t3 vss 1f
xnt3 t4 t3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt3 t4 t3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt4 t4 vss 1f
xnt4 t5 t4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt4 t5 t4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt5 t5 vss 1f
xnt5 t6 t5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt5 t6 t5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt6 t6 vss 1f
xnt6 t7 t6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt6 t7 t6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt7 t7 vss 1f
xnt7 t8 t7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt7 t8 t7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt8 t8 vss 1f
xnt8 t9 t8 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt8 t9 t8 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt9 t9 vss 1f
xnt9 t10 t9 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt9 t10 t9 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt10 t10 vss 1f
xnt10 t11 t10 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt10 t11 t10 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt11 t11 vss 1f
xnt11 t12 t11 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt11 t12 t11 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt12 t12 vss 1f
xnt12 t13 t12 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt12 t13 t12 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt13 t13 vss 1f
xnt13 t14 t13 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt13 t14 t13 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt14 t14 vss 1f
xnt14 t15 t14 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt14 t15 t14 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt15 t15 vss 1f
xnt15 t16 t15 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt15 t16 t15 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt16 t16 vss 1f
xnt16 t17 t16 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt16 t17 t16 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt17 t17 vss 1f
xnt17 t18 t17 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt17 t18 t17 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt18 t18 vss 1f
xnt18 t19 t18 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt18 t19 t18 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt19 t19 vss 1f
xnt19 t20 t19 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt19 t20 t19 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt20 t20 vss 1f
xnt20 t21 t20 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt20 t21 t20 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt21 t21 vss 1f
xnt21 t22 t21 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt21 t22 t21 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt22 t22 vss 1f
xnt22 t23 t22 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt22 t23 t22 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt23 t23 vss 1f
xnt23 t24 t23 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt23 t24 t23 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt24 t24 vss 1f
xnt24 t25 t24 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt24 t25 t24 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt25 t25 vss 1f
xnt25 t26 t25 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt25 t26 t25 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt26 t26 vss 1f
xnt26 t27 t26 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt26 t27 t26 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt27 t27 vss 1f
xnt27 t28 t27 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt27 t28 t27 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt28 t28 vss 1f
xnt28 t29 t28 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt28 t29 t28 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt29 t29 vss 1f
xnt29 t30 t29 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt29 t30 t29 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt30 t30 vss 1f
xnt30 t31 t30 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt30 t31 t30 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt31 t31 vss 1f
xnt31 t32 t31 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt31 t32 t31 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwt32 t32 vss 1f

* TRIM UNITS
* skew2 to skew24 are thermometer segments of four units, one on each of four adjacent nodes, so a
* segment delays rising and falling edges alike. Segments fill the eight groups of four nodes in
* turn, and skew0 (one unit) and skew1 (two units) finish on the last group, so no node carries more
* than three units. The switch grounds the bottom plate. An off unit floats and adds only the
* switch's junction.
xsw0 b0 skew2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ a few ps of RC, small beside the stage
xc0 t1 b0 cap_cmim w=2.05u l=2.05u $ about 6.5 fF, one step
xsw1 b1 skew2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc1 t2 b1 cap_cmim w=2.05u l=2.05u
xsw2 b2 skew2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc2 t3 b2 cap_cmim w=2.05u l=2.05u
xsw3 b3 skew2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc3 t4 b3 cap_cmim w=2.05u l=2.05u
xsw4 b4 skew3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc4 t5 b4 cap_cmim w=2.05u l=2.05u
xsw5 b5 skew3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc5 t6 b5 cap_cmim w=2.05u l=2.05u
xsw6 b6 skew3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc6 t7 b6 cap_cmim w=2.05u l=2.05u
xsw7 b7 skew3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc7 t8 b7 cap_cmim w=2.05u l=2.05u
xsw8 b8 skew4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc8 t9 b8 cap_cmim w=2.05u l=2.05u
xsw9 b9 skew4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc9 t10 b9 cap_cmim w=2.05u l=2.05u
xsw10 b10 skew4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc10 t11 b10 cap_cmim w=2.05u l=2.05u
xsw11 b11 skew4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc11 t12 b11 cap_cmim w=2.05u l=2.05u
xsw12 b12 skew5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc12 t13 b12 cap_cmim w=2.05u l=2.05u
xsw13 b13 skew5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc13 t14 b13 cap_cmim w=2.05u l=2.05u
xsw14 b14 skew5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc14 t15 b14 cap_cmim w=2.05u l=2.05u
xsw15 b15 skew5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc15 t16 b15 cap_cmim w=2.05u l=2.05u
xsw16 b16 skew6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc16 t17 b16 cap_cmim w=2.05u l=2.05u
xsw17 b17 skew6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc17 t18 b17 cap_cmim w=2.05u l=2.05u
xsw18 b18 skew6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc18 t19 b18 cap_cmim w=2.05u l=2.05u
xsw19 b19 skew6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc19 t20 b19 cap_cmim w=2.05u l=2.05u
xsw20 b20 skew7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc20 t21 b20 cap_cmim w=2.05u l=2.05u
xsw21 b21 skew7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc21 t22 b21 cap_cmim w=2.05u l=2.05u
xsw22 b22 skew7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc22 t23 b22 cap_cmim w=2.05u l=2.05u
xsw23 b23 skew7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc23 t24 b23 cap_cmim w=2.05u l=2.05u
xsw24 b24 skew8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc24 t25 b24 cap_cmim w=2.05u l=2.05u
xsw25 b25 skew8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc25 t26 b25 cap_cmim w=2.05u l=2.05u
xsw26 b26 skew8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc26 t27 b26 cap_cmim w=2.05u l=2.05u
xsw27 b27 skew8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc27 t28 b27 cap_cmim w=2.05u l=2.05u
xsw28 b28 skew9 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc28 t29 b28 cap_cmim w=2.05u l=2.05u
xsw29 b29 skew9 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc29 t30 b29 cap_cmim w=2.05u l=2.05u
xsw30 b30 skew9 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc30 t31 b30 cap_cmim w=2.05u l=2.05u
xsw31 b31 skew9 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc31 t32 b31 cap_cmim w=2.05u l=2.05u
xsw32 b32 skew10 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc32 t1 b32 cap_cmim w=2.05u l=2.05u
xsw33 b33 skew10 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc33 t2 b33 cap_cmim w=2.05u l=2.05u
xsw34 b34 skew10 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc34 t3 b34 cap_cmim w=2.05u l=2.05u
xsw35 b35 skew10 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc35 t4 b35 cap_cmim w=2.05u l=2.05u
xsw36 b36 skew11 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc36 t5 b36 cap_cmim w=2.05u l=2.05u
xsw37 b37 skew11 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc37 t6 b37 cap_cmim w=2.05u l=2.05u
xsw38 b38 skew11 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc38 t7 b38 cap_cmim w=2.05u l=2.05u
xsw39 b39 skew11 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc39 t8 b39 cap_cmim w=2.05u l=2.05u
xsw40 b40 skew12 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc40 t9 b40 cap_cmim w=2.05u l=2.05u
xsw41 b41 skew12 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc41 t10 b41 cap_cmim w=2.05u l=2.05u
xsw42 b42 skew12 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc42 t11 b42 cap_cmim w=2.05u l=2.05u
xsw43 b43 skew12 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc43 t12 b43 cap_cmim w=2.05u l=2.05u
xsw44 b44 skew13 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc44 t13 b44 cap_cmim w=2.05u l=2.05u
xsw45 b45 skew13 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc45 t14 b45 cap_cmim w=2.05u l=2.05u
xsw46 b46 skew13 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc46 t15 b46 cap_cmim w=2.05u l=2.05u
xsw47 b47 skew13 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc47 t16 b47 cap_cmim w=2.05u l=2.05u
xsw48 b48 skew14 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc48 t17 b48 cap_cmim w=2.05u l=2.05u
xsw49 b49 skew14 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc49 t18 b49 cap_cmim w=2.05u l=2.05u
xsw50 b50 skew14 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc50 t19 b50 cap_cmim w=2.05u l=2.05u
xsw51 b51 skew14 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc51 t20 b51 cap_cmim w=2.05u l=2.05u
xsw52 b52 skew15 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc52 t21 b52 cap_cmim w=2.05u l=2.05u
xsw53 b53 skew15 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc53 t22 b53 cap_cmim w=2.05u l=2.05u
xsw54 b54 skew15 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc54 t23 b54 cap_cmim w=2.05u l=2.05u
xsw55 b55 skew15 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc55 t24 b55 cap_cmim w=2.05u l=2.05u
xsw56 b56 skew16 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc56 t25 b56 cap_cmim w=2.05u l=2.05u
xsw57 b57 skew16 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc57 t26 b57 cap_cmim w=2.05u l=2.05u
xsw58 b58 skew16 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc58 t27 b58 cap_cmim w=2.05u l=2.05u
xsw59 b59 skew16 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc59 t28 b59 cap_cmim w=2.05u l=2.05u
xsw60 b60 skew17 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc60 t29 b60 cap_cmim w=2.05u l=2.05u
xsw61 b61 skew17 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc61 t30 b61 cap_cmim w=2.05u l=2.05u
xsw62 b62 skew17 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc62 t31 b62 cap_cmim w=2.05u l=2.05u
xsw63 b63 skew17 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc63 t32 b63 cap_cmim w=2.05u l=2.05u
xsw64 b64 skew18 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc64 t1 b64 cap_cmim w=2.05u l=2.05u
xsw65 b65 skew18 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc65 t2 b65 cap_cmim w=2.05u l=2.05u
xsw66 b66 skew18 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc66 t3 b66 cap_cmim w=2.05u l=2.05u
xsw67 b67 skew18 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc67 t4 b67 cap_cmim w=2.05u l=2.05u
xsw68 b68 skew19 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc68 t5 b68 cap_cmim w=2.05u l=2.05u
xsw69 b69 skew19 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc69 t6 b69 cap_cmim w=2.05u l=2.05u
xsw70 b70 skew19 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc70 t7 b70 cap_cmim w=2.05u l=2.05u
xsw71 b71 skew19 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc71 t8 b71 cap_cmim w=2.05u l=2.05u
xsw72 b72 skew20 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc72 t9 b72 cap_cmim w=2.05u l=2.05u
xsw73 b73 skew20 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc73 t10 b73 cap_cmim w=2.05u l=2.05u
xsw74 b74 skew20 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc74 t11 b74 cap_cmim w=2.05u l=2.05u
xsw75 b75 skew20 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc75 t12 b75 cap_cmim w=2.05u l=2.05u
xsw76 b76 skew21 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc76 t13 b76 cap_cmim w=2.05u l=2.05u
xsw77 b77 skew21 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc77 t14 b77 cap_cmim w=2.05u l=2.05u
xsw78 b78 skew21 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc78 t15 b78 cap_cmim w=2.05u l=2.05u
xsw79 b79 skew21 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc79 t16 b79 cap_cmim w=2.05u l=2.05u
xsw80 b80 skew22 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc80 t17 b80 cap_cmim w=2.05u l=2.05u
xsw81 b81 skew22 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc81 t18 b81 cap_cmim w=2.05u l=2.05u
xsw82 b82 skew22 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc82 t19 b82 cap_cmim w=2.05u l=2.05u
xsw83 b83 skew22 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc83 t20 b83 cap_cmim w=2.05u l=2.05u
xsw84 b84 skew23 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc84 t21 b84 cap_cmim w=2.05u l=2.05u
xsw85 b85 skew23 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc85 t22 b85 cap_cmim w=2.05u l=2.05u
xsw86 b86 skew23 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc86 t23 b86 cap_cmim w=2.05u l=2.05u
xsw87 b87 skew23 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc87 t24 b87 cap_cmim w=2.05u l=2.05u
xsw88 b88 skew24 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc88 t25 b88 cap_cmim w=2.05u l=2.05u
xsw89 b89 skew24 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc89 t26 b89 cap_cmim w=2.05u l=2.05u
xsw90 b90 skew24 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc90 t27 b90 cap_cmim w=2.05u l=2.05u
xsw91 b91 skew24 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc91 t28 b91 cap_cmim w=2.05u l=2.05u
xsw92 b92 skew1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc92 t30 b92 cap_cmim w=2.05u l=2.05u
xsw93 b93 skew1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc93 t31 b93 cap_cmim w=2.05u l=2.05u
xsw94 b94 skew0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xc94 t29 b94 cap_cmim w=2.05u l=2.05u

* RESTORE
xnr sin t32 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same load on t32 as on every other node
xpr sin t32 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* SPLIT
* As in clksplit: an always-on transmission gate on the true side, one inverter of about the
* same delay on the complement side, and a weak cross-coupled pair that pulls the crossings together.
xm1 m vdd sin vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ widths for equal rise and fall through the split
xm2 m vss sin vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm3 mb sin vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xm4 mb sin vdd vdd sg13_lv_pmos w=1.11u l=0.13u ng=1 ad=0.3774p as=0.3774p pd=2.9u ps=2.9u
xm5 mb m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm6 mb m vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xm7 m mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm8 m mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
cwm m vss 1f $ about 5 um of Metal1
cwmb mb vss 1f $ about 5 um of Metal1

* CLK DRIVER
* The NAND parks both clocks low while en is low.
xnka k m kx vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ NAND, P and N set for equal rise and fall at clk, so clk and clkb cross together
xnkb kx en vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xpka k m vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
xpkb k en vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
xnkd clk k vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ about 170 fF of slicer and capture clock pins and branch wire
xpkd clk k vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* CLKB DRIVER
xnkba kb mb kxb vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xnkbb kxb en vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xpkba kb mb vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
xpkbb kb en vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
xnkbd clkb kb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xpkbd clkb kb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

.ends clkrx
