* =============================================================================
* integrator1.spice    first switched-capacitor integrator
* =============================================================================
* Cs1 samples on ap/an and delivers its charge in phi2 to the summing nodes
* sp/sn. Cf1p sits from sp to v1p, so OTA1 is connected with its outn on v1p:
* v1 = v1p - v1n grows by r1 (vin - y FS) each period, less the leak.

.subckt integrator1 ap an v1p v1n y y_b vcmi vcm vocm refp refn ib
+ phi1 phi1_b phi1z phi1z_b phi2 phi2_b phi2d phi2d_b pd wake wake_b vdda vssa

* -----------------------------------------------------------------------------
* Blocks
* -----------------------------------------------------------------------------
xswitches ap an bp bn sp sn vcmi vcm refp refn y y_b
+ phi1 phi1_b phi1z phi1z_b phi2 phi2_b phi2d phi2d_b wake wake_b pd vdda vssa sc_switches1
xcaps     ap an bp bn sp sn v1p v1n vssa cap_array1
xota      sp sn v1n v1p vocm ib phi1 phi1_b phi2 phi2_b pd wake wake_b vdda vssa ota1

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
* About 0.15 fF per um of Metal2 or Metal3 over the substrate. The plate and
* summing nets stay inside the capacitor array's side; v1 runs to stage 2 and
* comparator 1.
xw_ap  ap  vssa cparasitic c=6f
xw_an  an  vssa cparasitic c=6f
xw_bp  bp  vssa cparasitic c=4f
xw_bn  bn  vssa cparasitic c=4f
xw_sp  sp  vssa cparasitic c=3f
xw_sn  sn  vssa cparasitic c=3f
xw_v1p v1p vssa cparasitic c=8f
xw_v1n v1n vssa cparasitic c=8f
.ends integrator1
