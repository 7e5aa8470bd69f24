.subckt clkload near far vss
xcnear near vss cap_cmim w=3.48u l=3.48u $ 150 fF of near pad over 8
xrline near far vss rppd w=4u l=1.95u $ 18 ohm of line times 8
xcfar far vss cap_cmim w=8.64u l=8.64u $ far end over 8, less the 22 fF of clkamp input
.ends clkload
