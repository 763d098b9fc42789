# ---------------------------------------------------------------------------
# check.tcl : pass and fail counting for the Tcl tests
# ---------------------------------------------------------------------------
set passed 0
set failed 0

proc check {name condition detail} {
    if {$condition} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: $detail"
    }
}

proc summary {suite} {
    puts "$suite: $::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}
