# =============================================================================
# text.tcl    whole-file reading shared by the scripts
# =============================================================================

proc read_text {path {what file}} {
    if {![file readable $path]} {
        error "cannot read the $what $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}
