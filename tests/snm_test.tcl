# ---------------------------------------------------------------------------
# snm_test.tcl : known-answer tests of the butterfly margin
# ---------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts snm.tcl]

source [file join $here check.tcl]

proc case_file {name} {
    return [file join $::here cases $name]
}

proc near {value expected} {
    return [expr {abs($value - $expected) < 0.5}]
}

# ----------------------------------------------------------------- known squares
# Step inverters draw rectangular lobes, so each side can be read off the
# thresholds: 0.5 and 0.4 V, and the margin is the smaller one.
foreach {name expected} {
    butterfly_ideal_1v8.txt          900
    butterfly_small_lower_lobe.txt   400
    butterfly_small_upper_lobe.txt   400
    butterfly_coincident.txt         0
    butterfly_closed_lobe.txt        -50
} {
    set value [snm::margin_mv [case_file $name]]
    check $name [near $value $expected] "got $value mV, expected $expected"
}

# ----------------------------------------------------------------- lobe order
foreach {name upper lower} {
    butterfly_small_lower_lobe.txt   500 400
    butterfly_small_upper_lobe.txt   400 500
} {
    lassign [snm::read_butterfly [case_file $name]] one two
    lassign [snm::lobes $one $two] side_upper side_lower
    set side_upper [expr {1000 * $side_upper}]
    set side_lower [expr {1000 * $side_lower}]
    check "$name lobes" [expr {[near $side_upper $upper] && [near $side_lower $lower]}] \
        "got $side_upper and $side_lower mV, expected $upper and $lower"
}

# ----------------------------------------------------------------- bad input
foreach name {
    butterfly_garbled.txt
    butterfly_three_columns.txt
    butterfly_empty.txt
    butterfly_missing.txt
} {
    set refused [catch {snm::margin_mv [case_file $name]} message]
    check "$name refused" $refused "gave $message"
}

# ----------------------------------------------------------------- command line
set script [file join $root scripts snm.tcl]
set output [exec tclsh $script snm_mv [case_file butterfly_small_lower_lobe.txt]]
check "command prints figure" [regexp {^snm_mv = 400\.00$} $output] "printed '$output'"

set status [catch {exec tclsh $script snm_mv [case_file butterfly_missing.txt]} message]
check "command fails on a missing file" $status "exited 0 with '$message'"

set saved [array get ::env SIGNOFF_DIR]
set ::env(SIGNOFF_DIR) [file join $here cases]
set status [catch {exec tclsh $script hnm_mv} message]
check "command fails without butterfly.txt in SIGNOFF_DIR" $status "exited 0 with '$message'"
unset ::env(SIGNOFF_DIR)
array set ::env $saved

summary snm
