* =============================================================================
* mash_analog.spice    whole analog macro of the 1-1 MASH modulator
* =============================================================================

.include integrator1.spice
.include integrator2.spice

* =============================================================================
* Macro
* =============================================================================
.subckt mash_analog vinp vinn refp refn ibias clk pd t t_en y1 y2 vdda vssa
xcore vinp vinn refp refn ibias clk pd t t_en y1 y2 v1p v1n
+ vdda vdda vdda vdda vdda vdda vdda vdda vssa mash_core
.ends mash_analog

* =============================================================================
* Core
* =============================================================================
* Each block has a supply pin of its own, so that the power-cycle bench can
* read each block's current. v1p and v1n are brought out for the benches.
.subckt mash_core vinp vinn refp refn ibias clk pd t t_en y1 y2 v1p v1n
+ vdd_clock vdd_bias vdd_ladder vdd_sample vdd_int1 vdd_cmp1 vdd_int2 vdd_cmp2 vssa

* -----------------------------------------------------------------------------
* Clocks, bias and references
* -----------------------------------------------------------------------------
xclock clk pd t_en phi1 phi1_b phi1d phi1d_b phi1s phi1s_b phi1z phi1z_b
+ phi2 phi2_b phi2d phi2d_b wake wake_b vdd_clock vssa clock_gen
xbias  ibias pd vcmi vcmi1 ib1 ib2 vdd_bias vssa bias
xref   refp refn pd vcm vtp vtn vocm vdd_ladder vssa ref_ladder

* -----------------------------------------------------------------------------
* Stage 1
* -----------------------------------------------------------------------------
xsamplep vinp ap phi1s phi1s_b vdd_sample vssa bootstrap_switch
xsamplen vinn an phi1s phi1s_b vdd_sample vssa bootstrap_switch
xint1    ap an v1p v1n y1 y1_b vcmi1 vcm vocm refp refn ib1
+ phi1 phi1_b phi1z phi1z_b phi2 phi2_b phi2d phi2d_b pd wake wake_b vdd_int1 vssa integrator1
xcmp1    v1p v1n phi1 t t_en vtp vtn vcm y1 y1_b vdd_cmp1 vssa comparator

* -----------------------------------------------------------------------------
* Stage 2
* -----------------------------------------------------------------------------
* Comparator 2 is the same cell with its auxiliary pair held off, so both
* comparators load and kick their integrators alike.
xint2 v1p v1n v2p v2n y1 y1_b y2 y2_b vcmi vcm refp refn ib2
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b pd wake wake_b vdd_int2 vssa integrator2
xcmp2 v2p v2n phi1 vssa vssa vtp vtn vcm y2 y2_b vdd_cmp2 vssa comparator

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
* Clock and bias lines cross the macro (about 150 um, 0.15 fF/um); the
* comparator outputs reach both switch cells and the pins.
xw_phi1    phi1    vssa cparasitic c=25f
xw_phi1_b  phi1_b  vssa cparasitic c=20f
xw_phi1d   phi1d   vssa cparasitic c=20f
xw_phi1d_b phi1d_b vssa cparasitic c=20f
xw_phi1s   phi1s   vssa cparasitic c=10f
xw_phi1s_b phi1s_b vssa cparasitic c=10f
xw_phi1z   phi1z   vssa cparasitic c=10f
xw_phi1z_b phi1z_b vssa cparasitic c=10f
xw_phi2    phi2    vssa cparasitic c=25f
xw_phi2_b  phi2_b  vssa cparasitic c=20f
xw_phi2d   phi2d   vssa cparasitic c=20f
xw_phi2d_b phi2d_b vssa cparasitic c=20f
xw_ap      ap      vssa cparasitic c=5f
xw_an      an      vssa cparasitic c=5f
xw_v1p     v1p     vssa cparasitic c=10f
xw_v1n     v1n     vssa cparasitic c=10f
xw_v2p     v2p     vssa cparasitic c=5f
xw_v2n     v2n     vssa cparasitic c=5f
xw_y1      y1      vssa cparasitic c=20f
xw_y1_b    y1_b    vssa cparasitic c=15f
xw_y2      y2      vssa cparasitic c=20f
xw_y2_b    y2_b    vssa cparasitic c=15f
xw_vcmi    vcmi    vssa cparasitic c=15f
xw_vcm     vcm     vssa cparasitic c=20f
xw_vtp     vtp     vssa cparasitic c=5f
xw_vtn     vtn     vssa cparasitic c=5f
xw_ib1     ib1     vssa cparasitic c=10f
xw_ib2     ib2     vssa cparasitic c=10f
xw_refp    refp    vssa cparasitic c=20f
xw_refn    refn    vssa cparasitic c=20f
xw_wake    wake    vssa cparasitic c=20f
xw_wake_b  wake_b  vssa cparasitic c=20f
.ends mash_core
