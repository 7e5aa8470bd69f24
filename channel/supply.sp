.subckt supply vdd_in vddq_in vss_in vdd vddq vss

* PACKAGE PLANES
* A few hundred pH and tens of mohm for a plane spreading from the balls to the bump field
lpkg_vdd vdd_in pkg_vdd 300p
rpkg_vdd pkg_vdd pv_vdd 30m
lpkg_vddq vddq_in pkg_vddq 300p
rpkg_vddq pkg_vddq pv_vddq 30m
lpkg_vss vss_in pkg_vss 300p
rpkg_vss pkg_vss pv_vss 30m

* BUMP GROUPS
* Each rail lands on its own group of parallel bumps and interposer vias
lbump_vdd pv_vdd bump_vdd 50p
rbump_vdd bump_vdd vdd 20m
lbump_vddq pv_vddq bump_vddq 50p
rbump_vddq bump_vddq vddq 20m
lbump_vss pv_vss bump_vss 50p
rbump_vss bump_vss vss 20m

* ON-DIE DECOUPLING, VDD
xcvdd vdd vss cap_cmim w=50u l=50u m=80 $ 300 pF, 3.76 pF a cell
* A damped bank in parallel takes the peak of the 0.7 nH supply loop from about 20 ohm to about 4 ohm.
xcvdd_damp vdd vdd_damp cap_cmim w=50u l=50u m=40 $ 150 pF
xrvdd_damp vdd_damp vss vss rppd w=19u l=0.5u m=3 $ about 3.5 ohm, near sqrt(L / C) of the loop

* ON-DIE DECOUPLING, VDDQ
xcvddq vddq vss cap_cmim w=50u l=50u m=27 $ 100 pF
* Without the damped bank the vddq loop rings near 720 MHz at about 60 ohm.
xcvddq_damp vddq vddq_damp cap_cmim w=50u l=50u m=27 $ 100 pF
xrvddq_damp vddq_damp vss vss rppd w=18u l=0.5u m=3 $ about 3.7 ohm

.ends supply
