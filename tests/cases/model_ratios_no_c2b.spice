* model_ratios.spice with no C2b on either side, for model_test.tcl
.subckt cap_array1 ap an bp bn sp sn v1p v1n vssa
XCSP bp ap cap_cmim w=10u l=10u m=4
XCSN bn an cap_cmim w=10u l=10u m=4
XCFP sp v1p cap_cmim w=10u l=10u m=8
XCFN sn v1n cap_cmim w=10u l=10u m=8
.ends cap_array1
.subckt cap_array2 xap xan xbp xbn xdp xdn b2p b2n s2p s2n v2p v2n vssa
XCAP0 b2p xap cap_cmim w=3.28e-6 l=3.28e-6 m=9
XCAN0 b2n xan cap_cmim w=3.28e-6 l=3.28e-6 m=4
XCAN1 b2n xan cap_cmim w=3.28e-6 l=3.28e-6 m=1
XCEP0 b2p xdp cap_cmim w=3.28e-6 l=3.28e-6 m=3
XCEN0 b2n xdn cap_cmim w=3.28u l=3.28u m=3
XCFP0 s2p v2p cap_cmim w=3.28e-6 l=3.28e-6 m=48
XCFN0 s2n v2n cap_cmim w=3.28e-6 l=3.28e-6 m=48
XCD0 vssa vssa cap_cmim w=3.28e-6 l=3.28e-6 m=67
.ends cap_array2
