# ---------------------------------------------------------------------------
# signoff_all.tcl : whole sign-off run of every configuration
# ---------------------------------------------------------------------------
# The pending list is printed first so that every open item shows in the
# log. Only SIGNOFF PASS is signed off; SIGNOFF OPEN exits 0 with the open
# items listed.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set pending [file join signoff pending]
if {![file exists $pending]} {
    puts stderr "signoff_all: $pending is missing"
    exit 1
}
puts "---- signoff/pending"
set handle [open $pending r]
puts -nonewline [read $handle]
close $handle

set configurations [lsort [glob -nocomplain -directory signoff *.toml]]
set configurations [lsearch -all -inline -not $configurations *.limits.toml]
if {[llength $configurations] == 0} {
    puts stderr "signoff_all: no configuration in signoff/"
    exit 1
}

set status 0
foreach configuration $configurations {
    puts "---- signoff run $configuration"
    if {[catch {exec signoff run $configuration >@ stdout 2>@ stderr} message options]} {
        puts stderr "signoff_all: $configuration failed: $message"
        set status 1
    }
}
exit $status
