# =============================================================================
# extract.tcl    flat capacitance extraction of the drawn core
# =============================================================================
# Each cell is flattened before it is extracted, as the sign-off command does,
# so that coupling between devices and wires is found across the whole cell.

# One cell a run, so that no subcell of one GDS stands in for another's
if {![info exists env(PEX_CELL)]} {
    error "PEX_CELL names no cell"
}
set cell       $env(PEX_CELL)
set layout_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set pex_dir    [expr {[info exists env(PEX_DIR)]    ? $env(PEX_DIR)    : "build/pex"}]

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

# -----------------------------------------------------------------------------
# Flat read
# -----------------------------------------------------------------------------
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

# -----------------------------------------------------------------------------
# Capacitance only, as the sign-off command extracts
# -----------------------------------------------------------------------------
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

quit -noprompt
