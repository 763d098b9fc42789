# ---------------------------------------------------------------------------
# run.tcl : sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------
# Usage: tclsh flow/run.tcl FOLDER
# Every result, report and log goes under FOLDER.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/run.tcl FOLDER"
    exit 2
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} {
        puts stderr "run.tcl: $name is not set"
        exit 1
    }
}

set here   [file dirname [file normalize [info script]]]
set folder [file normalize [lindex $argv 0]]
file mkdir $folder

# ----------------------------------------------------------------- flow
set log [file join $folder flow.log]
set start [clock seconds]
set command [list make -C $folder -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$folder finish]
set failed [catch {exec {*}$command >& $log < /dev/null}]
set seconds [expr {[clock seconds] - $start}]

if {$failed} {
    puts stderr "run.tcl: the flow failed after $seconds s, see $log"
    exit 1
}
puts "flow_seconds = $seconds"
