* cap_array1 and cap_array2 of known size for model_test.tcl
.subckt cap_array1 ap an bp bn sp sn v1p v1n vssa
XCS1 bp ap cap_cmim l=10u w=10u
XCS2 bp ap cap_cmim l=10u w=10u m=3
XCSN bn an cap_cmim l=10u
+ w=10u m=4
XCFP sp v1p cap_cmim l=10u w=10u m=8
XCFN0 sn v1n cap_cmim l=10u w=10u m=7
Cw1 ap bp 20f
Cw2 sp vssa 3.5f
.ends cap_array1
.subckt cap_array2 xap xan b2p b2n vssa
XCA b2p xap cap_cmim l=5u w=5u m=2
.ends cap_array2
