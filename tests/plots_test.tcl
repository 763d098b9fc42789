# ---------------------------------------------------------------------------
# plots_test.tcl : butterfly squares drawn on the datasheet curve
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plots.tcl]
source [file join $root tests check.tcl]

# ----------------------------------------------------------------- known sides
# Lobes of unequal size in both orders, and a symmetric pair.
foreach {name upper lower} {
    butterfly_small_lower_lobe.txt   0.5 0.4
    butterfly_small_upper_lobe.txt   0.4 0.5
    butterfly_ideal_1v8.txt          0.9 0.9
} {
    lassign [snm::read_butterfly [file join $root tests cases $name]] one two
    set squares [lobe_squares $one $two]
    lassign [lindex $squares 0] - x y side
    check "$name upper side" [expr {abs($side - $upper) < 0.001}] "got $side"
    lassign [lindex $squares 1] - x y side
    check "$name lower side" [expr {abs($side - $lower) < 0.001}] "got $side"
}

summary plots_test
