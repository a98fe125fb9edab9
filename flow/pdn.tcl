# =============================================================================
# pdn.tcl    macro power grid of the engine
# =============================================================================
# Leave out the platform's TopMetal rings, which need a core of some 60 um
# whatever the logic holds. The parent reaches the grid on its TopMetal1
# stripes, which are the block's supply pins.

# -----------------------------------------------------------------------------
# Global connections
# -----------------------------------------------------------------------------
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}

add_pdn_stripe  -grid {grid} -layer {Metal1}    -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe  -grid {grid} -layer {TopMetal1} -width {2.20} -pitch {75.6} -offset {13.6}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
