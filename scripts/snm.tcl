# ---------------------------------------------------------------------------
# snm.tcl : static noise margin from a butterfly curve
# ---------------------------------------------------------------------------
# The file holds the four columns that ngspice's wrdata writes for
# v(yl) and v(yr) swept against x: x yl x yr. Curve one is (x, yl), curve
# two is the mirrored (yr, x). Both are turned 45 degrees, so the side of the
# largest square in a lobe is the largest vertical gap there over sqrt 2.
# A lobe that has closed gives a negative margin, which keeps the
# statistics of a failing sample honest.

namespace eval snm {}

# ----------------------------------------------------------------- reading
proc snm::read_butterfly {path} {
    if {![file readable $path]} {
        error "snm: no butterfly file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set curve_one {}
    set curve_two {}
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 4} {
            error "snm: line $line_number of $path has [llength $line] columns, not 4"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "snm: line $line_number of $path holds '$value'"
            }
        }
        lassign $line x yl x_again yr
        if {abs($x - $x_again) > 1e-9} {
            error "snm: line $line_number of $path has two sweep values"
        }
        lappend curve_one [list $x $yl]
        lappend curve_two [list $yr $x]
    }
    if {[llength $curve_one] < 3} {
        error "snm: $path holds [llength $curve_one] points, too few for a butterfly"
    }
    return [list $curve_one $curve_two]
}

# ----------------------------------------------------------------- rotation
proc snm::rotate {curve} {
    set root2 [expr {sqrt(2.0)}]
    set points {}
    foreach point $curve {
        lassign $point x y
        lappend points [list [expr {($x - $y) / $root2}] [expr {($x + $y) / $root2}]]
    }
    return [lsort -real -index 0 $points]
}

proc snm::interpolate {points u} {
    set count [llength $points]
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $points $middle 0] <= $u} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $points $low] u0 v0
    lassign [lindex $points $high] u1 v1
    if {$u1 == $u0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
}

# ----------------------------------------------------------------- lobes
# Returns the two lobes' square sides in volts, curve one above curve two
# first, and the margin, their smaller.
proc snm::lobes {curve_one curve_two} {
    set one [snm::rotate $curve_one]
    set two [snm::rotate $curve_two]

    set start [expr {max([lindex $one 0 0], [lindex $two 0 0])}]
    set stop  [expr {min([lindex $one end 0], [lindex $two end 0])}]
    if {$stop <= $start} {
        error "snm: the two curves share no range"
    }

    set grid {}
    foreach point [concat $one $two] {
        set u [lindex $point 0]
        if {$u >= $start && $u <= $stop} {
            lappend grid $u
        }
    }
    set grid [lsort -real -unique $grid]

    set above -1e9
    set below -1e9
    foreach u $grid {
        set gap [expr {[snm::interpolate $one $u] - [snm::interpolate $two $u]}]
        set above [expr {max($above, $gap)}]
        set below [expr {max($below, -$gap)}]
    }
    set root2 [expr {sqrt(2.0)}]
    set side_above [expr {$above / $root2}]
    set side_below [expr {$below / $root2}]
    return [list $side_above $side_below [expr {min($side_above, $side_below)}]]
}

proc snm::margin_mv {path} {
    lassign [snm::read_butterfly $path] curve_one curve_two
    return [expr {1000.0 * [lindex [snm::lobes $curve_one $curve_two] 2]}]
}

# ----------------------------------------------------------------- command
# tclsh scripts/snm.tcl FIGURE [FILE]; FILE defaults to butterfly.txt in
# the run folder that signoff names in SIGNOFF_DIR.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 1 || [llength $::argv] > 2} {
        puts stderr "usage: tclsh snm.tcl FIGURE \[FILE\]"
        exit 2
    }
    lassign $::argv figure path
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            puts stderr "snm: SIGNOFF_DIR is not set and no file was given"
            exit 1
        }
        set path [file join $::env(SIGNOFF_DIR) butterfly.txt]
    }
    if {[catch {snm::margin_mv $path} value]} {
        puts stderr $value
        exit 1
    }
    puts [format "%s = %.2f" $figure $value]
}
