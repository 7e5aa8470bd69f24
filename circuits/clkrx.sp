.subckt clkrx pad vref en skew0 skew1 skew2 skew3 skew4 skew5 skew6 skew7 skew8 skew9 skew10 skew11 skew12 skew13 skew14 skew15 skew16 skew17 skew18 skew19 skew20 skew21 skew22 skew23 skew24 clk clkb vdd vss
xamp pad vref en p1 n1 vdd vss clkamp

* INPUTS
* Each amplifier output starts its own chain.
xnin t0 p1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ light load on clkamp
xpin t0 p1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ P twice N, as in the chain
xnjn u0 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ narrower than xnin, so clkb rises later: n1 leads p1 by up to 29 ps (ss, -40 C)
xpjn u0 n1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ copy of xpin
cwt0 t0 vss 1f $ about 5 um of Metal1
cwu0 u0 vss 1f $ about 5 um of Metal1

* EVEN CHAIN
* Plain inverters, 32 of them. A node carries three units at most, because with four on the chain lost
* every pulse at the slow corner (setting 95, lane clock search, schematic).
xnt0 t1 t0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ N and P sized for equal rise and fall into the units
xpt0 t1 t0 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives 6.5 fF units on the next node
cwt1 t1 vss 1f $ about 5 um of Metal1 and the via stack to the units
xnt1 t2 t1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt1 t2 t1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt2 t2 vss 1f $ as cwt1
xnt2 t3 t2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt2 t3 t2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt3 t3 vss 1f $ as cwt1
xnt3 t4 t3 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt3 t4 t3 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt4 t4 vss 1f $ as cwt1
xnt4 t5 t4 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt4 t5 t4 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt5 t5 vss 1f $ as cwt1
xnt5 t6 t5 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt5 t6 t5 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt6 t6 vss 1f $ as cwt1
xnt6 t7 t6 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt6 t7 t6 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt7 t7 vss 1f $ as cwt1
xnt7 t8 t7 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt7 t8 t7 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt8 t8 vss 1f $ as cwt1
xnt8 t9 t8 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt8 t9 t8 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt9 t9 vss 1f $ as cwt1
xnt9 t10 t9 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt9 t10 t9 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt10 t10 vss 1f $ as cwt1
xnt10 t11 t10 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt10 t11 t10 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt11 t11 vss 1f $ as cwt1
xnt11 t12 t11 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt11 t12 t11 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt12 t12 vss 1f $ as cwt1
xnt12 t13 t12 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt12 t13 t12 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt13 t13 vss 1f $ as cwt1
xnt13 t14 t13 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt13 t14 t13 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt14 t14 vss 1f $ as cwt1
xnt14 t15 t14 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt14 t15 t14 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt15 t15 vss 1f $ as cwt1
xnt15 t16 t15 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt15 t16 t15 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt16 t16 vss 1f $ as cwt1
xnt16 t17 t16 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt16 t17 t16 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt17 t17 vss 1f $ as cwt1
xnt17 t18 t17 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt17 t18 t17 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt18 t18 vss 1f $ as cwt1
xnt18 t19 t18 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt18 t19 t18 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt19 t19 vss 1f $ as cwt1
xnt19 t20 t19 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt19 t20 t19 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt20 t20 vss 1f $ as cwt1
xnt20 t21 t20 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt20 t21 t20 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt21 t21 vss 1f $ as cwt1
xnt21 t22 t21 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt21 t22 t21 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt22 t22 vss 1f $ as cwt1
xnt22 t23 t22 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt22 t23 t22 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt23 t23 vss 1f $ as cwt1
xnt23 t24 t23 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt23 t24 t23 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt24 t24 vss 1f $ as cwt1
xnt24 t25 t24 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt24 t25 t24 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt25 t25 vss 1f $ as cwt1
xnt25 t26 t25 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt25 t26 t25 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt26 t26 vss 1f $ as cwt1
xnt26 t27 t26 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt26 t27 t26 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt27 t27 vss 1f $ as cwt1
xnt27 t28 t27 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt27 t28 t27 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt28 t28 vss 1f $ as cwt1
xnt28 t29 t28 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt28 t29 t28 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt29 t29 vss 1f $ as cwt1
xnt29 t30 t29 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt29 t30 t29 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt30 t30 vss 1f $ as cwt1
xnt30 t31 t30 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt30 t31 t30 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt31 t31 vss 1f $ as cwt1
xnt31 t32 t31 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpt31 t32 t31 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwt32 t32 vss 1f $ as cwt1

* ODD CHAIN
* A copy of the even chain on n1. clkb rises on the same kind of edge through it as clk does
* through the even chain, so the chains' rise-fall mismatch leaves the two sampling edges alone.
xnu0 u1 u0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu0 u1 u0 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu1 u1 vss 1f $ as cwt1
xnu1 u2 u1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu1 u2 u1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu2 u2 vss 1f $ as cwt1
xnu2 u3 u2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu2 u3 u2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu3 u3 vss 1f $ as cwt1
xnu3 u4 u3 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu3 u4 u3 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu4 u4 vss 1f $ as cwt1
xnu4 u5 u4 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu4 u5 u4 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu5 u5 vss 1f $ as cwt1
xnu5 u6 u5 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu5 u6 u5 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu6 u6 vss 1f $ as cwt1
xnu6 u7 u6 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu6 u7 u6 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu7 u7 vss 1f $ as cwt1
xnu7 u8 u7 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu7 u8 u7 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu8 u8 vss 1f $ as cwt1
xnu8 u9 u8 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu8 u9 u8 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu9 u9 vss 1f $ as cwt1
xnu9 u10 u9 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu9 u10 u9 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu10 u10 vss 1f $ as cwt1
xnu10 u11 u10 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu10 u11 u10 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu11 u11 vss 1f $ as cwt1
xnu11 u12 u11 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu11 u12 u11 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu12 u12 vss 1f $ as cwt1
xnu12 u13 u12 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu12 u13 u12 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu13 u13 vss 1f $ as cwt1
xnu13 u14 u13 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu13 u14 u13 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu14 u14 vss 1f $ as cwt1
xnu14 u15 u14 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu14 u15 u14 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu15 u15 vss 1f $ as cwt1
xnu15 u16 u15 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu15 u16 u15 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu16 u16 vss 1f $ as cwt1
xnu16 u17 u16 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu16 u17 u16 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu17 u17 vss 1f $ as cwt1
xnu17 u18 u17 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu17 u18 u17 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu18 u18 vss 1f $ as cwt1
xnu18 u19 u18 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu18 u19 u18 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu19 u19 vss 1f $ as cwt1
xnu19 u20 u19 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu19 u20 u19 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu20 u20 vss 1f $ as cwt1
xnu20 u21 u20 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu20 u21 u20 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu21 u21 vss 1f $ as cwt1
xnu21 u22 u21 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu21 u22 u21 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu22 u22 vss 1f $ as cwt1
xnu22 u23 u22 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu22 u23 u22 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu23 u23 vss 1f $ as cwt1
xnu23 u24 u23 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu23 u24 u23 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu24 u24 vss 1f $ as cwt1
xnu24 u25 u24 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu24 u25 u24 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu25 u25 vss 1f $ as cwt1
xnu25 u26 u25 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu25 u26 u25 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu26 u26 vss 1f $ as cwt1
xnu26 u27 u26 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu26 u27 u26 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu27 u27 vss 1f $ as cwt1
xnu27 u28 u27 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu27 u28 u27 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu28 u28 vss 1f $ as cwt1
xnu28 u29 u28 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu28 u29 u28 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu29 u29 vss 1f $ as cwt1
xnu29 u30 u29 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu29 u30 u29 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu30 u30 vss 1f $ as cwt1
xnu30 u31 u30 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu30 u31 u30 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu31 u31 vss 1f $ as cwt1
xnu31 u32 u31 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xnt0
xpu31 u32 u31 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
cwu32 u32 vss 1f $ as cwt1

* TRIM UNITS
* skew2 to skew24 are thermometer segments of four units, one on each of four adjacent nodes, so a
* segment delays rising and falling edges alike. Segments fill the eight groups of four nodes in
* turn, and skew0 (one unit) and skew1 (two units) finish on the last group, so no node carries more
* than three units. The switch grounds the bottom plate. An off unit floats and adds only the
* switch's junction. Every line switches the same units on both chains, so the chains stay matched at
* every setting.
xsw0 b0 skew2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ a few ps of RC, small beside the stage
xc0 t1 b0 cap_cmim w=2.05u l=2.05u $ about 6.5 fF, one step
xsw1 b1 skew2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc1 t2 b1 cap_cmim w=2.05u l=2.05u $ as xc0
xsw2 b2 skew2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc2 t3 b2 cap_cmim w=2.05u l=2.05u $ as xc0
xsw3 b3 skew2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc3 t4 b3 cap_cmim w=2.05u l=2.05u $ as xc0
xsw4 b4 skew3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc4 t5 b4 cap_cmim w=2.05u l=2.05u $ as xc0
xsw5 b5 skew3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc5 t6 b5 cap_cmim w=2.05u l=2.05u $ as xc0
xsw6 b6 skew3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc6 t7 b6 cap_cmim w=2.05u l=2.05u $ as xc0
xsw7 b7 skew3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc7 t8 b7 cap_cmim w=2.05u l=2.05u $ as xc0
xsw8 b8 skew4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc8 t9 b8 cap_cmim w=2.05u l=2.05u $ as xc0
xsw9 b9 skew4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc9 t10 b9 cap_cmim w=2.05u l=2.05u $ as xc0
xsw10 b10 skew4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc10 t11 b10 cap_cmim w=2.05u l=2.05u $ as xc0
xsw11 b11 skew4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc11 t12 b11 cap_cmim w=2.05u l=2.05u $ as xc0
xsw12 b12 skew5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc12 t13 b12 cap_cmim w=2.05u l=2.05u $ as xc0
xsw13 b13 skew5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc13 t14 b13 cap_cmim w=2.05u l=2.05u $ as xc0
xsw14 b14 skew5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc14 t15 b14 cap_cmim w=2.05u l=2.05u $ as xc0
xsw15 b15 skew5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc15 t16 b15 cap_cmim w=2.05u l=2.05u $ as xc0
xsw16 b16 skew6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc16 t17 b16 cap_cmim w=2.05u l=2.05u $ as xc0
xsw17 b17 skew6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc17 t18 b17 cap_cmim w=2.05u l=2.05u $ as xc0
xsw18 b18 skew6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc18 t19 b18 cap_cmim w=2.05u l=2.05u $ as xc0
xsw19 b19 skew6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc19 t20 b19 cap_cmim w=2.05u l=2.05u $ as xc0
xsw20 b20 skew7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc20 t21 b20 cap_cmim w=2.05u l=2.05u $ as xc0
xsw21 b21 skew7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc21 t22 b21 cap_cmim w=2.05u l=2.05u $ as xc0
xsw22 b22 skew7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc22 t23 b22 cap_cmim w=2.05u l=2.05u $ as xc0
xsw23 b23 skew7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc23 t24 b23 cap_cmim w=2.05u l=2.05u $ as xc0
xsw24 b24 skew8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc24 t25 b24 cap_cmim w=2.05u l=2.05u $ as xc0
xsw25 b25 skew8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc25 t26 b25 cap_cmim w=2.05u l=2.05u $ as xc0
xsw26 b26 skew8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc26 t27 b26 cap_cmim w=2.05u l=2.05u $ as xc0
xsw27 b27 skew8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc27 t28 b27 cap_cmim w=2.05u l=2.05u $ as xc0
xsw28 b28 skew9 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc28 t29 b28 cap_cmim w=2.05u l=2.05u $ as xc0
xsw29 b29 skew9 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc29 t30 b29 cap_cmim w=2.05u l=2.05u $ as xc0
xsw30 b30 skew9 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc30 t31 b30 cap_cmim w=2.05u l=2.05u $ as xc0
xsw31 b31 skew9 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc31 t32 b31 cap_cmim w=2.05u l=2.05u $ as xc0
xsw32 b32 skew10 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc32 t1 b32 cap_cmim w=2.05u l=2.05u $ as xc0
xsw33 b33 skew10 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc33 t2 b33 cap_cmim w=2.05u l=2.05u $ as xc0
xsw34 b34 skew10 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc34 t3 b34 cap_cmim w=2.05u l=2.05u $ as xc0
xsw35 b35 skew10 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc35 t4 b35 cap_cmim w=2.05u l=2.05u $ as xc0
xsw36 b36 skew11 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc36 t5 b36 cap_cmim w=2.05u l=2.05u $ as xc0
xsw37 b37 skew11 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc37 t6 b37 cap_cmim w=2.05u l=2.05u $ as xc0
xsw38 b38 skew11 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc38 t7 b38 cap_cmim w=2.05u l=2.05u $ as xc0
xsw39 b39 skew11 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc39 t8 b39 cap_cmim w=2.05u l=2.05u $ as xc0
xsw40 b40 skew12 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc40 t9 b40 cap_cmim w=2.05u l=2.05u $ as xc0
xsw41 b41 skew12 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc41 t10 b41 cap_cmim w=2.05u l=2.05u $ as xc0
xsw42 b42 skew12 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc42 t11 b42 cap_cmim w=2.05u l=2.05u $ as xc0
xsw43 b43 skew12 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc43 t12 b43 cap_cmim w=2.05u l=2.05u $ as xc0
xsw44 b44 skew13 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc44 t13 b44 cap_cmim w=2.05u l=2.05u $ as xc0
xsw45 b45 skew13 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc45 t14 b45 cap_cmim w=2.05u l=2.05u $ as xc0
xsw46 b46 skew13 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc46 t15 b46 cap_cmim w=2.05u l=2.05u $ as xc0
xsw47 b47 skew13 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc47 t16 b47 cap_cmim w=2.05u l=2.05u $ as xc0
xsw48 b48 skew14 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc48 t17 b48 cap_cmim w=2.05u l=2.05u $ as xc0
xsw49 b49 skew14 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc49 t18 b49 cap_cmim w=2.05u l=2.05u $ as xc0
xsw50 b50 skew14 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc50 t19 b50 cap_cmim w=2.05u l=2.05u $ as xc0
xsw51 b51 skew14 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc51 t20 b51 cap_cmim w=2.05u l=2.05u $ as xc0
xsw52 b52 skew15 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc52 t21 b52 cap_cmim w=2.05u l=2.05u $ as xc0
xsw53 b53 skew15 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc53 t22 b53 cap_cmim w=2.05u l=2.05u $ as xc0
xsw54 b54 skew15 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc54 t23 b54 cap_cmim w=2.05u l=2.05u $ as xc0
xsw55 b55 skew15 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc55 t24 b55 cap_cmim w=2.05u l=2.05u $ as xc0
xsw56 b56 skew16 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc56 t25 b56 cap_cmim w=2.05u l=2.05u $ as xc0
xsw57 b57 skew16 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc57 t26 b57 cap_cmim w=2.05u l=2.05u $ as xc0
xsw58 b58 skew16 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc58 t27 b58 cap_cmim w=2.05u l=2.05u $ as xc0
xsw59 b59 skew16 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc59 t28 b59 cap_cmim w=2.05u l=2.05u $ as xc0
xsw60 b60 skew17 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc60 t29 b60 cap_cmim w=2.05u l=2.05u $ as xc0
xsw61 b61 skew17 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc61 t30 b61 cap_cmim w=2.05u l=2.05u $ as xc0
xsw62 b62 skew17 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc62 t31 b62 cap_cmim w=2.05u l=2.05u $ as xc0
xsw63 b63 skew17 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc63 t32 b63 cap_cmim w=2.05u l=2.05u $ as xc0
xsw64 b64 skew18 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc64 t1 b64 cap_cmim w=2.05u l=2.05u $ as xc0
xsw65 b65 skew18 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc65 t2 b65 cap_cmim w=2.05u l=2.05u $ as xc0
xsw66 b66 skew18 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc66 t3 b66 cap_cmim w=2.05u l=2.05u $ as xc0
xsw67 b67 skew18 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc67 t4 b67 cap_cmim w=2.05u l=2.05u $ as xc0
xsw68 b68 skew19 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc68 t5 b68 cap_cmim w=2.05u l=2.05u $ as xc0
xsw69 b69 skew19 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc69 t6 b69 cap_cmim w=2.05u l=2.05u $ as xc0
xsw70 b70 skew19 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc70 t7 b70 cap_cmim w=2.05u l=2.05u $ as xc0
xsw71 b71 skew19 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc71 t8 b71 cap_cmim w=2.05u l=2.05u $ as xc0
xsw72 b72 skew20 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc72 t9 b72 cap_cmim w=2.05u l=2.05u $ as xc0
xsw73 b73 skew20 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc73 t10 b73 cap_cmim w=2.05u l=2.05u $ as xc0
xsw74 b74 skew20 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc74 t11 b74 cap_cmim w=2.05u l=2.05u $ as xc0
xsw75 b75 skew20 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc75 t12 b75 cap_cmim w=2.05u l=2.05u $ as xc0
xsw76 b76 skew21 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc76 t13 b76 cap_cmim w=2.05u l=2.05u $ as xc0
xsw77 b77 skew21 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc77 t14 b77 cap_cmim w=2.05u l=2.05u $ as xc0
xsw78 b78 skew21 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc78 t15 b78 cap_cmim w=2.05u l=2.05u $ as xc0
xsw79 b79 skew21 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc79 t16 b79 cap_cmim w=2.05u l=2.05u $ as xc0
xsw80 b80 skew22 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc80 t17 b80 cap_cmim w=2.05u l=2.05u $ as xc0
xsw81 b81 skew22 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc81 t18 b81 cap_cmim w=2.05u l=2.05u $ as xc0
xsw82 b82 skew22 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc82 t19 b82 cap_cmim w=2.05u l=2.05u $ as xc0
xsw83 b83 skew22 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc83 t20 b83 cap_cmim w=2.05u l=2.05u $ as xc0
xsw84 b84 skew23 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc84 t21 b84 cap_cmim w=2.05u l=2.05u $ as xc0
xsw85 b85 skew23 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc85 t22 b85 cap_cmim w=2.05u l=2.05u $ as xc0
xsw86 b86 skew23 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc86 t23 b86 cap_cmim w=2.05u l=2.05u $ as xc0
xsw87 b87 skew23 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc87 t24 b87 cap_cmim w=2.05u l=2.05u $ as xc0
xsw88 b88 skew24 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc88 t25 b88 cap_cmim w=2.05u l=2.05u $ as xc0
xsw89 b89 skew24 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc89 t26 b89 cap_cmim w=2.05u l=2.05u $ as xc0
xsw90 b90 skew24 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc90 t27 b90 cap_cmim w=2.05u l=2.05u $ as xc0
xsw91 b91 skew24 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc91 t28 b91 cap_cmim w=2.05u l=2.05u $ as xc0
xsw92 b92 skew1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc92 t30 b92 cap_cmim w=2.05u l=2.05u $ as xc0
xsw93 b93 skew1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc93 t31 b93 cap_cmim w=2.05u l=2.05u $ as xc0
xsw94 b94 skew0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xc94 t29 b94 cap_cmim w=2.05u l=2.05u $ as xc0
xsx0 e0 skew2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd0 u1 e0 cap_cmim w=2.05u l=2.05u $ as xc0
xsx1 e1 skew2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd1 u2 e1 cap_cmim w=2.05u l=2.05u $ as xc0
xsx2 e2 skew2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd2 u3 e2 cap_cmim w=2.05u l=2.05u $ as xc0
xsx3 e3 skew2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd3 u4 e3 cap_cmim w=2.05u l=2.05u $ as xc0
xsx4 e4 skew3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd4 u5 e4 cap_cmim w=2.05u l=2.05u $ as xc0
xsx5 e5 skew3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd5 u6 e5 cap_cmim w=2.05u l=2.05u $ as xc0
xsx6 e6 skew3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd6 u7 e6 cap_cmim w=2.05u l=2.05u $ as xc0
xsx7 e7 skew3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd7 u8 e7 cap_cmim w=2.05u l=2.05u $ as xc0
xsx8 e8 skew4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd8 u9 e8 cap_cmim w=2.05u l=2.05u $ as xc0
xsx9 e9 skew4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd9 u10 e9 cap_cmim w=2.05u l=2.05u $ as xc0
xsx10 e10 skew4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd10 u11 e10 cap_cmim w=2.05u l=2.05u $ as xc0
xsx11 e11 skew4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd11 u12 e11 cap_cmim w=2.05u l=2.05u $ as xc0
xsx12 e12 skew5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd12 u13 e12 cap_cmim w=2.05u l=2.05u $ as xc0
xsx13 e13 skew5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd13 u14 e13 cap_cmim w=2.05u l=2.05u $ as xc0
xsx14 e14 skew5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd14 u15 e14 cap_cmim w=2.05u l=2.05u $ as xc0
xsx15 e15 skew5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd15 u16 e15 cap_cmim w=2.05u l=2.05u $ as xc0
xsx16 e16 skew6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd16 u17 e16 cap_cmim w=2.05u l=2.05u $ as xc0
xsx17 e17 skew6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd17 u18 e17 cap_cmim w=2.05u l=2.05u $ as xc0
xsx18 e18 skew6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd18 u19 e18 cap_cmim w=2.05u l=2.05u $ as xc0
xsx19 e19 skew6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd19 u20 e19 cap_cmim w=2.05u l=2.05u $ as xc0
xsx20 e20 skew7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd20 u21 e20 cap_cmim w=2.05u l=2.05u $ as xc0
xsx21 e21 skew7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd21 u22 e21 cap_cmim w=2.05u l=2.05u $ as xc0
xsx22 e22 skew7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd22 u23 e22 cap_cmim w=2.05u l=2.05u $ as xc0
xsx23 e23 skew7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd23 u24 e23 cap_cmim w=2.05u l=2.05u $ as xc0
xsx24 e24 skew8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd24 u25 e24 cap_cmim w=2.05u l=2.05u $ as xc0
xsx25 e25 skew8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd25 u26 e25 cap_cmim w=2.05u l=2.05u $ as xc0
xsx26 e26 skew8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd26 u27 e26 cap_cmim w=2.05u l=2.05u $ as xc0
xsx27 e27 skew8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd27 u28 e27 cap_cmim w=2.05u l=2.05u $ as xc0
xsx28 e28 skew9 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd28 u29 e28 cap_cmim w=2.05u l=2.05u $ as xc0
xsx29 e29 skew9 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd29 u30 e29 cap_cmim w=2.05u l=2.05u $ as xc0
xsx30 e30 skew9 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd30 u31 e30 cap_cmim w=2.05u l=2.05u $ as xc0
xsx31 e31 skew9 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd31 u32 e31 cap_cmim w=2.05u l=2.05u $ as xc0
xsx32 e32 skew10 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd32 u1 e32 cap_cmim w=2.05u l=2.05u $ as xc0
xsx33 e33 skew10 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd33 u2 e33 cap_cmim w=2.05u l=2.05u $ as xc0
xsx34 e34 skew10 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd34 u3 e34 cap_cmim w=2.05u l=2.05u $ as xc0
xsx35 e35 skew10 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd35 u4 e35 cap_cmim w=2.05u l=2.05u $ as xc0
xsx36 e36 skew11 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd36 u5 e36 cap_cmim w=2.05u l=2.05u $ as xc0
xsx37 e37 skew11 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd37 u6 e37 cap_cmim w=2.05u l=2.05u $ as xc0
xsx38 e38 skew11 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd38 u7 e38 cap_cmim w=2.05u l=2.05u $ as xc0
xsx39 e39 skew11 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd39 u8 e39 cap_cmim w=2.05u l=2.05u $ as xc0
xsx40 e40 skew12 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd40 u9 e40 cap_cmim w=2.05u l=2.05u $ as xc0
xsx41 e41 skew12 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd41 u10 e41 cap_cmim w=2.05u l=2.05u $ as xc0
xsx42 e42 skew12 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd42 u11 e42 cap_cmim w=2.05u l=2.05u $ as xc0
xsx43 e43 skew12 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd43 u12 e43 cap_cmim w=2.05u l=2.05u $ as xc0
xsx44 e44 skew13 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd44 u13 e44 cap_cmim w=2.05u l=2.05u $ as xc0
xsx45 e45 skew13 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd45 u14 e45 cap_cmim w=2.05u l=2.05u $ as xc0
xsx46 e46 skew13 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd46 u15 e46 cap_cmim w=2.05u l=2.05u $ as xc0
xsx47 e47 skew13 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd47 u16 e47 cap_cmim w=2.05u l=2.05u $ as xc0
xsx48 e48 skew14 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd48 u17 e48 cap_cmim w=2.05u l=2.05u $ as xc0
xsx49 e49 skew14 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd49 u18 e49 cap_cmim w=2.05u l=2.05u $ as xc0
xsx50 e50 skew14 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd50 u19 e50 cap_cmim w=2.05u l=2.05u $ as xc0
xsx51 e51 skew14 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd51 u20 e51 cap_cmim w=2.05u l=2.05u $ as xc0
xsx52 e52 skew15 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd52 u21 e52 cap_cmim w=2.05u l=2.05u $ as xc0
xsx53 e53 skew15 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd53 u22 e53 cap_cmim w=2.05u l=2.05u $ as xc0
xsx54 e54 skew15 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd54 u23 e54 cap_cmim w=2.05u l=2.05u $ as xc0
xsx55 e55 skew15 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd55 u24 e55 cap_cmim w=2.05u l=2.05u $ as xc0
xsx56 e56 skew16 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd56 u25 e56 cap_cmim w=2.05u l=2.05u $ as xc0
xsx57 e57 skew16 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd57 u26 e57 cap_cmim w=2.05u l=2.05u $ as xc0
xsx58 e58 skew16 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd58 u27 e58 cap_cmim w=2.05u l=2.05u $ as xc0
xsx59 e59 skew16 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd59 u28 e59 cap_cmim w=2.05u l=2.05u $ as xc0
xsx60 e60 skew17 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd60 u29 e60 cap_cmim w=2.05u l=2.05u $ as xc0
xsx61 e61 skew17 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd61 u30 e61 cap_cmim w=2.05u l=2.05u $ as xc0
xsx62 e62 skew17 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd62 u31 e62 cap_cmim w=2.05u l=2.05u $ as xc0
xsx63 e63 skew17 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd63 u32 e63 cap_cmim w=2.05u l=2.05u $ as xc0
xsx64 e64 skew18 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd64 u1 e64 cap_cmim w=2.05u l=2.05u $ as xc0
xsx65 e65 skew18 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd65 u2 e65 cap_cmim w=2.05u l=2.05u $ as xc0
xsx66 e66 skew18 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd66 u3 e66 cap_cmim w=2.05u l=2.05u $ as xc0
xsx67 e67 skew18 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd67 u4 e67 cap_cmim w=2.05u l=2.05u $ as xc0
xsx68 e68 skew19 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd68 u5 e68 cap_cmim w=2.05u l=2.05u $ as xc0
xsx69 e69 skew19 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd69 u6 e69 cap_cmim w=2.05u l=2.05u $ as xc0
xsx70 e70 skew19 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd70 u7 e70 cap_cmim w=2.05u l=2.05u $ as xc0
xsx71 e71 skew19 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd71 u8 e71 cap_cmim w=2.05u l=2.05u $ as xc0
xsx72 e72 skew20 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd72 u9 e72 cap_cmim w=2.05u l=2.05u $ as xc0
xsx73 e73 skew20 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd73 u10 e73 cap_cmim w=2.05u l=2.05u $ as xc0
xsx74 e74 skew20 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd74 u11 e74 cap_cmim w=2.05u l=2.05u $ as xc0
xsx75 e75 skew20 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd75 u12 e75 cap_cmim w=2.05u l=2.05u $ as xc0
xsx76 e76 skew21 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd76 u13 e76 cap_cmim w=2.05u l=2.05u $ as xc0
xsx77 e77 skew21 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd77 u14 e77 cap_cmim w=2.05u l=2.05u $ as xc0
xsx78 e78 skew21 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd78 u15 e78 cap_cmim w=2.05u l=2.05u $ as xc0
xsx79 e79 skew21 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd79 u16 e79 cap_cmim w=2.05u l=2.05u $ as xc0
xsx80 e80 skew22 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd80 u17 e80 cap_cmim w=2.05u l=2.05u $ as xc0
xsx81 e81 skew22 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd81 u18 e81 cap_cmim w=2.05u l=2.05u $ as xc0
xsx82 e82 skew22 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd82 u19 e82 cap_cmim w=2.05u l=2.05u $ as xc0
xsx83 e83 skew22 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd83 u20 e83 cap_cmim w=2.05u l=2.05u $ as xc0
xsx84 e84 skew23 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd84 u21 e84 cap_cmim w=2.05u l=2.05u $ as xc0
xsx85 e85 skew23 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd85 u22 e85 cap_cmim w=2.05u l=2.05u $ as xc0
xsx86 e86 skew23 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd86 u23 e86 cap_cmim w=2.05u l=2.05u $ as xc0
xsx87 e87 skew23 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd87 u24 e87 cap_cmim w=2.05u l=2.05u $ as xc0
xsx88 e88 skew24 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd88 u25 e88 cap_cmim w=2.05u l=2.05u $ as xc0
xsx89 e89 skew24 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd89 u26 e89 cap_cmim w=2.05u l=2.05u $ as xc0
xsx90 e90 skew24 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd90 u27 e90 cap_cmim w=2.05u l=2.05u $ as xc0
xsx91 e91 skew24 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd91 u28 e91 cap_cmim w=2.05u l=2.05u $ as xc0
xsx92 e92 skew1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd92 u30 e92 cap_cmim w=2.05u l=2.05u $ as xc0
xsx93 e93 skew1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd93 u31 e93 cap_cmim w=2.05u l=2.05u $ as xc0
xsx94 e94 skew0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsw0
xd94 u29 e94 cap_cmim w=2.05u l=2.05u $ as xc0

* RESTORE
xnr sin t32 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same load on t32 as on every other node
xpr sin t32 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xpt0
xnrb sinb u32 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of xnr
xprb sinb u32 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of xpr
cwsin sin vss 1f $ about 5 um of Metal1
cwsinb sinb vss 1f $ about 5 um of Metal1

* CLK DRIVER
* The NAND parks both clocks low while en is low.
xnka k sin kx vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ NAND, P and N set for equal rise and fall at clk
xnkb kx en vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ series twin of xnka
xpka k sin vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u $ 2.6 um, so clk does not fall late into its load
xpkb k en vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u $ as xpka
xnkd clk k vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ about 175 fF of nine slicer and capture clock pins and branch wire
xpkd clk k vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ P twice N for equal edges

* CLKB DRIVER
xnkba kb sinb kxb vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ copy of xnka
xnkbb kxb en vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ copy of xnkb
xpkba kb sinb vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u $ copy of xpka
xpkbb kb en vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u $ copy of xpkb
xnkbd clkb kb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ copy of xnkd
xpkbd clkb kb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ copy of xpkd

.ends clkrx
