# =============================================================================
# extract.tcl    flat capacitance extraction of the drawn core
# =============================================================================
# Each cell is flattened before it is extracted, as the sign-off command does,
# so that coupling between devices and wires is found across the whole cell.

set layout_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set pex_dir    [expr {[info exists env(PEX_DIR)]    ? $env(PEX_DIR)    : "build/pex"}]
set cells      [expr {[info exists env(PEX_CELLS)]  ? $env(PEX_CELLS)  : "bootstrap_switch cap_array1 sc_switches1 ota1"}]

# Flatten every subcell while it is read, so that layers drawn in different
# cells make one device. An rppd's body lies in its own cell and its EXTBlock
# in the top cell, and Magic's flatten command would come too late for that.
set most_shapes 1000000

set layout_dir [file normalize $layout_dir]
set pex_dir    [file normalize $pex_dir]
file mkdir $pex_dir
cd $pex_dir
drc off
crashbackups stop

foreach cell $cells {
    # Read flat
    gds flatten $most_shapes
    gds read [file join $layout_dir $cell.gds]
    if {[cellname list exists $cell] eq 0} {
        error "the GDS of $cell holds no cell $cell"
    }
    load $cell
    select top cell
    if {[cellname list children $cell] ne ""} {
        error "$cell keeps subcells after a flat read: [cellname list children $cell]"
    }

    # Extract capacitance only
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o $cell.magic.spice
    puts "EXTRACTED $cell"
}

quit -noprompt
