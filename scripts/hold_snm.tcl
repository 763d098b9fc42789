# ---------------------------------------------------------------------------
# hold_snm.tcl : hold margin of a cell at the settled lift
# ---------------------------------------------------------------------------
# Runs as a signoff command bench. The lift comes from the array-only DC
# point, and the butterfly runs in a deck of its own, because 256 idle cells
# in the sweep slow it a thousand times.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts snm.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} {
        puts stderr "hold_snm: $name is not set"
        exit 1
    }
}
set folder $::env(SIGNOFF_DIR)
cd $folder

proc run_deck {name body_path params} {
    global root folder
    set handle [open $body_path r]
    set body [string map [list {$ROOT} $root] [read $handle]]
    close $handle

    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "$name"
    puts $handle ".include $::env(SIGNOFF_HEADER)"
    puts $handle ".include $::env(SIGNOFF_NETLIST)"
    foreach {param value} $params {
        puts $handle ".param $param=$value"
    }
    puts $handle $body
    close $handle

    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $deck >& $log < /dev/null}]} {
        puts stderr "hold_snm: ngspice failed on $name, see $log"
        exit 1
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^Error.*$} $text line]} {
        puts stderr "hold_snm: $name: $line"
        exit 1
    }
    return $text
}

# ----------------------------------------------------------------- lift
set text [run_deck hold_lift [file join $root benches hold_lift.sp] {}]
if {![regexp -line {^lift_mv = (\S+)$} $text -> lift_mv]} {
    puts stderr "hold_snm: no lift from the array DC point"
    exit 1
}

# ----------------------------------------------------------------- butterfly
file delete [file join $folder butterfly.txt]
run_deck hold_butterfly [file join $root benches hold_butterfly.sp] \
    [list lift [expr {$lift_mv / 1000.0}]]
if {[catch {snm::margin_mv [file join $folder butterfly.txt]} margin]} {
    puts stderr $margin
    exit 1
}
puts "lift_mv = $lift_mv"
puts [format "hnm_mv = %.2f" $margin]
