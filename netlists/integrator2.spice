* =============================================================================
* integrator2.spice    second switched-capacitor integrator
* =============================================================================
* C2a samples v1 in phi1 and C2b, C2d apply the y1 and y2 DAC charges in phi2,
* all onto the shared plates b2p/b2n. OTA2 is connected like OTA1, so
* v2 grows by (C2a v1 - C2b y1 FS - C2d y2 FS) / Cf2 each period.

.subckt integrator2 v1p v1n v2p v2n y1 y1_b y2 y2_b vcmi vcm refp refn ib
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b pd wake wake_b vdda vssa

* -----------------------------------------------------------------------------
* Blocks
* -----------------------------------------------------------------------------
xswitches v1p v1n xap xan xbp xbn xdp xdn b2p b2n s2p s2n vcmi vcm refp refn
+ y1 y1_b y2 y2_b phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b wake wake_b pd vdda vssa sc_switches2
xcaps     xap xan xbp xbn xdp xdn b2p b2n s2p s2n v2p v2n vssa cap_array2
xota      s2p s2n v2n v2p vcm ib phi1 phi1_b phi2 phi2_b pd wake wake_b vdda vssa ota2

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
xw_xap xap vssa cparasitic c=3f
xw_xan xan vssa cparasitic c=3f
xw_xbp xbp vssa cparasitic c=3f
xw_xbn xbn vssa cparasitic c=3f
xw_xdp xdp vssa cparasitic c=3f
xw_xdn xdn vssa cparasitic c=3f
xw_b2p b2p vssa cparasitic c=3f
xw_b2n b2n vssa cparasitic c=3f
xw_s2p s2p vssa cparasitic c=2f
xw_s2n s2n vssa cparasitic c=2f
xw_v2p v2p vssa cparasitic c=6f
xw_v2n v2n vssa cparasitic c=6f
.ends integrator2
