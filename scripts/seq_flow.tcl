# ---------------------------------------------------------------------------
# seq_flow.tcl : sequencer flow run and its slack and routing figures
# ---------------------------------------------------------------------------
# Runs as a signoff command bench. Sourced with seq_flow_library set, it
# only defines the readers, for their tests.

namespace eval seqflow {}

# ----------------------------------------------------------------- readers
proc seqflow::read_text {path} {
    if {![file readable $path]} {
        error "missing $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Lines of the report section whose title line is exactly title. Sections
# of the flow's report are separated by ruled lines.
proc seqflow::section {text title} {
    set found {}
    set count 0
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^=+$} $line]} {
            if {$inside} {
                set found $lines
            }
            set inside 0
            set lines {}
            continue
        }
        if {!$inside && [llength $lines] == 0 && [string trim $line] eq $title} {
            set inside 1
            incr count
            continue
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {$inside} {
        set found $lines
    }
    if {$count != 1} {
        error "report section '$title' found $count times"
    }
    return $found
}

proc seqflow::setup_slack {text} {
    set values {}
    foreach line [section $text "finish report_worst_slack"] {
        if {[string match "*worst slack*" $line]} {
            if {![regexp {^worst slack max (-?[0-9]+\.[0-9]+)$} [string trim $line] -> value]} {
                error "unparsed worst slack line: $line"
            }
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "expected one worst setup slack, found [llength $values]"
    }
    return [lindex $values 0]
}

# The min path report holds the worst path of each path group (clock and
# asynchronous) over both corners, so the hold figure is the smallest.
proc seqflow::hold_slack {text} {
    set values {}
    foreach line [section $text "finish report_checks -path_delay min"] {
        if {[string match "*slack (*" $line]} {
            if {![regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)$} $line -> value]} {
                error "unparsed slack line: $line"
            }
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no hold path in the min path report"
    }
    return [tcl::mathfunc::min {*}$values]
}

# Detailed routing prints a count after every pass; the last one stands.
proc seqflow::route_violations {text} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} $text]
    if {[llength $counts] == 0} {
        error "no violation count in the routing log"
    }
    return [lindex $counts end]
}

proc seqflow::metric {text key} {
    set pattern "\"$key\"\\s*:\\s*(\[-+0-9.eE\]+)\\s*\[,\}\]"
    if {![regexp $pattern $text -> value] || ![string is double -strict $value]} {
        error "no metric $key"
    }
    return $value
}

# Figures of one flow run, each read from a report and checked against
# the flow's own metrics.
proc seqflow::figures {folder} {
    set tail [file join sky130hd kamram_seq base]
    set reports [file join $folder reports $tail]
    set logs    [file join $folder logs $tail]
    set results [file join $folder results $tail]

    set sdc [read_text [file join $results 6_final.sdc]]
    foreach derate {{-early 0.9500} {-late 1.0500}} {
        if {[string first "set_timing_derate $derate" $sdc] < 0} {
            error "the final constraints lack set_timing_derate $derate"
        }
    }
    set report_log [read_text [file join $logs 6_report.log]]
    foreach corner {slow fast} {
        if {![regexp -line "^read_liberty -corner $corner \\S+\\.lib\$" $report_log]} {
            error "the final report did not read the $corner corner"
        }
    }

    set report [read_text [file join $reports 6_finish.rpt]]
    set metrics [read_text [file join $logs 6_report.json]]
    set setup [setup_slack $report]
    set hold  [hold_slack $report]
    foreach {name value key} [list \
            setup $setup finish__timing__setup__ws \
            hold  $hold  finish__timing__hold__ws] {
        set other [metric $metrics $key]
        if {abs($value - $other) > 0.006} {
            error "$name slack $value ns in the report, $other ns in the metrics"
        }
    }

    set route [route_violations [read_text [file join $logs 5_2_route.log]]]
    set other [metric [read_text [file join $logs 5_2_route.json]] detailedroute__route__drc_errors]
    if {$route != $other} {
        error "$route routing violations in the log, $other in the metrics"
    }
    if {![file exists [file join $reports 5_route_drc.rpt]]} {
        error "missing the routing DRC report"
    }

    return [list setup_slack_ns $setup hold_slack_ns $hold route_violations $route]
}

if {[info exists seq_flow_library]} {
    return
}

# ----------------------------------------------------------------- run
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(SIGNOFF_DIR)]} {
    puts stderr "seq_flow: SIGNOFF_DIR is not set"
    exit 1
}
set folder [file join [file normalize $::env(SIGNOFF_DIR)] flow]
file delete -force $folder

if {[catch {exec tclsh [file join $root flow run.tcl] $folder 2>@ stderr} output]} {
    puts stderr "seq_flow: $output"
    exit 1
}
puts $output

if {[catch {seqflow::figures $folder} figures]} {
    puts stderr "seq_flow: $figures"
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
