# ---------------------------------------------------------------------------
# worst.tcl : index of the worst value in a list
# ---------------------------------------------------------------------------

namespace eval worst {}

# The lowest value with direction low, the highest with high. The first of
# equal values wins.
proc worst::index {values direction} {
    if {$direction ni {low high}} {
        error "direction $direction is neither low nor high"
    }
    if {[llength $values] == 0} {
        error "no values to pick a worst from"
    }
    set pick 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        set value [lindex $values $index]
        set held  [lindex $values $pick]
        if {($direction eq "low" && $value < $held) || ($direction eq "high" && $value > $held)} {
            set pick $index
        }
    }
    return $pick
}
