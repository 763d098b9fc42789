# ---------------------------------------------------------------------------
# readers_test.tcl : known-answer tests of the sequencer log readers
# ---------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]

set seq_bench_library 1
set seq_flow_library  1
source [file join $root scripts seq_bench.tcl]
source [file join $root scripts seq_flow.tcl]
source [file join $root tests check.tcl]

proc reads {name script expected} {
    if {[catch {uplevel 1 $script} value]} {
        check $name 0 "failed: $value"
    } else {
        check $name [expr {$value eq $expected}] "got $value, expected $expected"
    }
}

proc refuses {name script} {
    check $name [catch {uplevel 1 $script}] "read a value from a bad input"
}

# ----------------------------------------------------------------- bench log
set finish {tests/seq/kamram_seq_tb.sv:426: $finish called at 6540400 (1ps)}
set clean [join [list "checks = 444" "failures = 0" "unknown_outputs = 0" $finish] \n]
set faulty [join [list \
    "FAIL 120.5 ns \[power-up\]: RDY is 1, expected 0" \
    "FAIL 125.0 ns \[power-up\]: READY is 1, expected 0" \
    "UNKNOWN 10.0 ns \[reset\]: output bit 4 is x" \
    "checks = 444" "failures = 2" "unknown_outputs = 1" $finish] \n]

reads bench_clean   {seqbench::figures $clean}  {checks 444 failures 0 unknown_outputs 0}
reads bench_faulty  {seqbench::figures $faulty} {checks 444 failures 2 unknown_outputs 1}
refuses bench_empty     {seqbench::figures ""}
refuses bench_no_finish {seqbench::figures [join [lrange [split $clean \n] 0 2] \n]}
refuses bench_no_failures {seqbench::figures [join [list "checks = 444" "unknown_outputs = 0" $finish] \n]}
refuses bench_garbled   {seqbench::figures [string map {"failures = 0" "failures = none"} $clean]}
refuses bench_stray     {seqbench::figures "warning: something\n$clean"}
refuses bench_twice     {seqbench::figures "failures = 0\n$clean"}
refuses bench_fewer_lines {seqbench::figures [string map {"failures = 2" "failures = 3"} $faulty]}
refuses bench_no_checks {seqbench::figures [string map {"checks = 444" "checks = 0"} $clean]}

# ----------------------------------------------------------------- flow report
proc report {setup hold_paths} {
    set rule [string repeat = 74]
    set text "\n$rule\nfinish report_worst_slack\n[string repeat - 74]\nworst slack max $setup\n\n"
    append text "$rule\nfinish report_checks -path_delay min\n[string repeat - 74]\n"
    foreach slack $hold_paths {
        set state [expr {$slack < 0 ? "VIOLATED" : "MET"}]
        append text "Startpoint: a\nEndpoint: b\nCorner: fast\n"
        append text [format "%34.2f   slack (%s)\n\n" $slack $state]
    }
    append text "$rule\nfinish report_checks -path_delay min reg to reg\n[string repeat - 74]\n"
    append text [format "%34.2f   slack (MET)\n" -9.00]
    append text "$rule\nfinish report_checks -path_delay max\n[string repeat - 74]\n"
    append text [format "%34.2f   slack (MET)\n" 3.65]
    return $text
}

reads setup_positive {seqflow::setup_slack [report 3.65 {0.44}]} 3.65
reads setup_negative {seqflow::setup_slack [report -0.12 {0.44}]} -0.12
reads hold_order_one {seqflow::hold_slack [report 3.65 {0.44 0.25}]} 0.25
reads hold_order_two {seqflow::hold_slack [report 3.65 {0.25 0.44}]} 0.25
reads hold_violated  {seqflow::hold_slack [report 3.65 {0.44 -0.10}]} -0.10
refuses setup_garbled {seqflow::setup_slack [report abc {0.44}]}
refuses setup_missing {seqflow::setup_slack [string map {"finish report_worst_slack" "finish other"} [report 3.65 {0.44}]]}
refuses hold_no_path  {seqflow::hold_slack [report 3.65 {}]}
refuses hold_garbled  {seqflow::hold_slack [string map {"0.44   slack" "x.44   slack"} [report 3.65 {0.44}]]}
refuses report_twice  {seqflow::setup_slack "[report 3.65 {0.44}][report 3.65 {0.44}]"}

# ----------------------------------------------------------------- routing log
set route "\[INFO DRT-0199\]   Number of violations = 4.\n\[INFO DRT-0199\]   Number of violations = 0.\n"
reads route_last {seqflow::route_violations $route} 0
reads route_left {seqflow::route_violations "$route\[INFO DRT-0199\]   Number of violations = 2.\n"} 2
refuses route_missing {seqflow::route_violations "Completing 100% with 0 violations.\n"}

# ----------------------------------------------------------------- metrics
set metrics "{\n  \"finish__timing__setup__ws\": 3.65422,\n  \"finish__timing__hold__ws\": -0.0123\n}"
reads metric_setup {seqflow::metric $metrics finish__timing__setup__ws} 3.65422
reads metric_hold  {seqflow::metric $metrics finish__timing__hold__ws} -0.0123
refuses metric_missing {seqflow::metric $metrics detailedroute__route__drc_errors}
refuses metric_garbled {seqflow::metric [string map {3.65422 fast} $metrics] finish__timing__setup__ws}

# ----------------------------------------------------------------- whole run
# A run folder laid out as the flow leaves it, then spoilt one file at a time.
set folder [file join $root build seq_readers_test]
proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
proc lay_out {folder} {
    file delete -force $folder
    set tail [file join sky130hd kamram_seq base]
    write_file [file join $folder results $tail 6_final.sdc] \
        "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    write_file [file join $folder logs $tail 6_report.log] \
        "read_liberty -corner slow /pdk/ss.lib\nread_liberty -corner fast /pdk/ff.lib\n"
    write_file [file join $folder reports $tail 6_finish.rpt] [report 3.65 {0.44 0.25}]
    write_file [file join $folder logs $tail 6_report.json] \
        "{\"finish__timing__setup__ws\": 3.65422, \"finish__timing__hold__ws\": 0.248891}"
    write_file [file join $folder logs $tail 5_2_route.log] $::route
    write_file [file join $folder logs $tail 5_2_route.json] "{\"detailedroute__route__drc_errors\": 0}"
    write_file [file join $folder reports $tail 5_route_drc.rpt] ""
    return [file join sky130hd kamram_seq base]
}

set tail [lay_out $folder]
reads run_clean {seqflow::figures $folder} {setup_slack_ns 3.65 hold_slack_ns 0.25 route_violations 0}

foreach {name path text} {
    run_no_derate    results/6_final.sdc    "set_timing_derate -late 1.0500\n"
    run_one_corner   logs/6_report.log      "read_liberty -corner slow /pdk/ss.lib\n"
    run_setup_apart  logs/6_report.json     "{\"finish__timing__setup__ws\": 1.2, \"finish__timing__hold__ws\": 0.248891}"
    run_hold_apart   logs/6_report.json     "{\"finish__timing__setup__ws\": 3.65422, \"finish__timing__hold__ws\": 0.30}"
    run_route_apart  logs/5_2_route.json    "{\"detailedroute__route__drc_errors\": 3}"
} {
    lay_out $folder
    lassign [file split $path] kind file
    write_file [file join $folder $kind $tail $file] $text
    refuses $name {seqflow::figures $folder}
}
foreach {name kind file} {
    run_no_report   reports 6_finish.rpt
    run_no_metrics  logs    6_report.json
    run_no_route    logs    5_2_route.log
    run_no_drc      reports 5_route_drc.rpt
} {
    lay_out $folder
    file delete [file join $folder $kind $tail $file]
    refuses $name {seqflow::figures $folder}
}
file delete -force $folder

summary readers_test
