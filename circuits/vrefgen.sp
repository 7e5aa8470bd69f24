.subckt vrefgen vddq vref vss

* DIVIDER
* Four equal rhigh segments of about 25 kohm, so about 4 uA from vddq at typical and a
* 25 kohm source that recharges the reservoir within the settling time.
xrt1 vddq mid1 vss rhigh w=1u l=17.5u
xrt2 mid1 vref vss rhigh w=1u l=17.5u
xrb1 vref mid2 vss rhigh w=1u l=17.5u
xrb2 mid2 vss vss rhigh w=1u l=17.5u

* RESERVOIR
xcres vref vss cap_cmim w=58u l=58u $ about 5 pF, halves the slicer kickback of 2.4 pF
cw1 vref vss 40f $ about 0.5 mm of Metal3 along the eight pins

.ends vrefgen
