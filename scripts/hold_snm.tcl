# ---------------------------------------------------------------------------
# hold_snm.tcl : hold margin of a cell at the settled lift
# ---------------------------------------------------------------------------
# Runs as a signoff command bench. The lift comes from the array-only DC
# point, and the butterfly runs in a deck of its own, because 256 idle cells
# in the sweep slow it a thousand times.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts snm.tcl]
source [file join $root scripts model.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} {
        puts stderr "hold_snm: $name is not set"
        exit 1
    }
}
set folder $::env(SIGNOFF_DIR)
cd $folder

# Decks run as the model's block decks do: the corner's header and netlist
# after the title line, includes expanded, a withheld figure an error.
proc run_deck {name params} {
    global root folder
    set deck [file join $root benches $name.sp]
    if {[catch {model::run_deck $folder $name $deck $root $::env(SIGNOFF_HEADER) \
            $::env(SIGNOFF_NETLIST) {} $params} text]} {
        puts stderr "hold_snm: $text"
        exit 1
    }
    return $text
}

# ----------------------------------------------------------------- lift
set text [run_deck hold_lift {}]
if {![regexp -line {^lift_mv = (\S+)$} $text -> lift_mv]} {
    puts stderr "hold_snm: no lift from the array DC point"
    exit 1
}

# ----------------------------------------------------------------- butterfly
file delete [file join $folder butterfly.txt]
run_deck hold_butterfly [list lift [expr {$lift_mv / 1000.0}]]
if {[catch {snm::margin_mv [file join $folder butterfly.txt]} margin]} {
    puts stderr $margin
    exit 1
}
puts "lift_mv = $lift_mv"
puts [format "hnm_mv = %.2f" $margin]
