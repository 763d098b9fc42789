# ---------------------------------------------------------------------------
# model_test.tcl : measurement and fit code of the model bench
# ---------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts model.tcl]

source [file join $here check.tcl]

proc near {value expected {tolerance 0.001}} {
    return [expr {[string is double -strict $value] && abs($value - $expected) < $tolerance}]
}

# A known answer that raises an error gives its message in place of a value.
proc attempt {script} {
    if {[catch {uplevel 1 $script} result]} {
        return "error: $result"
    }
    return $result
}

proc refused {script} {
    return [catch {uplevel 1 $script}]
}

set scratch [file join $root build model_test]
file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------- figures
set log [join [list \
    "clock0              =  1.300677e-07" \
    "access_ns = 3.1974" \
    "access_ns_max = 9.5" \
    "split_mv = -12.5" \
    "array_ua = 2.95875E-05" \
    "errors = 0"] "\n"]

check "figure" [near [model::figure $log access_ns] 3.1974] "got [model::figure $log access_ns]"
check "negative figure" [near [model::figure $log split_mv] -12.5] "got [model::figure $log split_mv]"
check "upper-case exponent" [near [model::figure $log array_ua] 2.95875e-5 1e-10] "got [model::figure $log array_ua]"
check "several figures" [expr {[dict size [model::figures $log {access_ns errors}]] == 2}] "wrong count"
check "missing figure" [refused {model::figure $log wake_ns}] "read a figure that is not there"
check "measure line is no figure" [refused {model::figure $log clock0}] "read a measure line"
check "garbled figure" [refused {model::figure "split_mv = 7x60" split_mv}] "read 7x60"
check "unexpanded figure" [refused {model::figure {wl_sae_ns = $&wl_sae_ns} wl_sae_ns}] "read an unset vector"
check "empty figure" [refused {model::figure "wake_ns = " wake_ns}] "read an empty value"
check "repeated figure" [refused {model::figure "$log\naccess_ns = 3.0" access_ns}] "read one of two values"
check "one of several missing" [refused {model::figures $log {access_ns wake_ns}}] "returned"

# ----------------------------------------------------------------- worst, both orders
check "highest second" [expr {[model::worst {0.99 1.02} high] == 1}] "picked [model::worst {0.99 1.02} high]"
check "highest first" [expr {[model::worst {1.02 0.99} high] == 0}] "picked [model::worst {1.02 0.99} high]"
check "lowest second" [expr {[model::worst {1.22 0.44} low] == 1}] "picked [model::worst {1.22 0.44} low]"
check "lowest first" [expr {[model::worst {0.44 1.22} low] == 0}] "picked [model::worst {0.44 1.22} low]"
check "worst value" [near [model::worst_value {0.44 1.22} high] 1.22] "got [model::worst_value {0.44 1.22} high]"
check "worst of nothing" [refused {model::worst {} high}] "returned"
check "worst of a garbled direction" [refused {model::worst {1.22 0.44} highest}] "returned"

# ----------------------------------------------------------------- fit
check "positive delay" [near [model::positive 0.35 x] 0.35] "changed the value"
check "swapped edge" [refused {model::positive -0.35 "word line to sense enable"}] "took a negative delay"
check "zero delay" [refused {model::positive 0 "sense enable to Q"}] "took a zero delay"

# 92.7 + 3 x 17.1 = 144.0, where one slice too few would give 126.9.
check "macro current" [near [model::macro_current 92.7 17.1 4] 144.0] "got [model::macro_current 92.7 17.1 4]"
check "slice above deck" [refused {model::macro_current 10.0 17.1 4}] "took a slice larger than its deck"
check "negative slice" [refused {model::macro_current 92.7 -1.0 4}] "took a negative slice"

# ----------------------------------------------------------------- error
check "model slow" [near [model::access_error_pct 2.2 2.0] 10.0] "got [model::access_error_pct 2.2 2.0]"
check "model fast" [near [model::access_error_pct 1.8 2.0] 10.0] "got [model::access_error_pct 1.8 2.0]"
check "factor of two" [near [model::access_error_pct 4.0 2.0] 100.0] "got [model::access_error_pct 4.0 2.0]"
check "against the transistors" [near [model::access_error_pct 2.0 4.0] 50.0] "got [model::access_error_pct 2.0 4.0]"
check "no transistor access" [refused {model::access_error_pct 2.0 0}] "divided by zero"
check "negative model access" [refused {model::access_error_pct -2.0 2.0}] "took a negative access"

check "active current high" [near [model::error_pct 165.0 150.0 current] 10.0] "got [model::error_pct 165.0 150.0 current]"
check "active current at half" [near [model::error_pct 75.0 150.0 current] 50.0] "got [model::error_pct 75.0 150.0 current]"
check "no transistor current" [refused {model::error_pct 150.0 0 current}] "divided by zero"

# ----------------------------------------------------------------- active window
proc stimulus_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}
set window_line "meas tran idd_active avg i(vsupply) from=130.000n to=530.000n"
set window [attempt {model::active_window [stimulus_file window.inc "* stimulus\n$window_line\nlet iavg_ua = -idd_active * 1e6"]}]
check "active window" [expr {[llength $window] == 2 && [near [lindex $window 0] 130.0] && [near [lindex $window 1] 530.0]}] "got $window"
check "generated active window" [expr {[llength [attempt {model::active_window [file join $root benches gen active_current_stimulus.inc]}]] == 2}] "no window in the generated stimulus"
check "no window" [refused {model::active_window [stimulus_file none.inc "* stimulus\nlet iavg_ua = 0"]}] "read a window that is not there"
check "two windows" [refused {model::active_window [stimulus_file two.inc "$window_line\n$window_line"]}] "read one of two windows"
check "swapped window" [refused {model::active_window [stimulus_file swapped.inc "meas tran idd_active avg i(vsupply) from=530.000n to=130.000n"]}] "took an empty window"
check "garbled window" [refused {model::active_window [stimulus_file garbled.inc "meas tran idd_active avg i(vsupply) from=13x0n to=530.000n"]}] "read a garbled window"
check "missing stimulus" [refused {model::active_window [file join $scratch nothing.inc]}] "read a missing file"

# ----------------------------------------------------------------- trace
# Two windows: 0x5 from 0 at 2.10 ns, then 0xA at 2.40 ns on q1.
set windows {{9.0 29.0 0x5} {29.0 49.0 0xA}}
proc trace_text {lines} {
    return [join [concat {"q0 0.0000 0" "q1 0.0000 0" "q2 0.0000 0" "q3 0.0000 0" "start 0.5000 q 0000"} \
        $lines {"end 50.0000" "read_access_tb.sv:59: $finish called at 50000 (1ps)"}] "\n"]
}
set good [list \
    "clk 10.0000" "q0 11.5000 x" "q2 11.5000 x" "q0 12.1000 1" "q2 12.1000 1" \
    "clk 30.0000" "q0 31.5000 x" "q1 31.5000 x" "q2 31.5000 x" "q3 31.5000 x" \
    "q0 32.1000 0" "q1 32.4000 1" "q2 32.1000 0" "q3 32.1000 1"]
set access [attempt {model::trace_access [model::read_trace [trace_text $good]] $windows}]
check "trace access, later window" [near $access 2.4] "got $access"

set early [list \
    "clk 10.0000" "q0 11.5000 x" "q0 12.1000 1" "q2 12.4000 1" \
    "clk 30.0000" "q0 32.1000 0" "q1 32.1000 1" "q2 32.1000 0" "q3 32.1000 1"]
set access [attempt {model::trace_access [model::read_trace [trace_text $early]] $windows}]
check "trace access, earlier window" [near $access 2.4] "got $access"

set unchanged [list \
    "clk 10.0000" "q0 11.5000 x" "q1 11.5000 x" "q0 12.1000 1" "q1 12.1000 0" "q2 12.1000 1" \
    "clk 30.0000" "q0 32.1000 0" "q1 32.1000 1" "q2 32.1000 0" "q3 32.1000 1"]
set access [attempt {model::trace_access [model::read_trace [trace_text $unchanged]] $windows}]
check "bit through X to the same value" [near $access 2.1] "got $access"

set swapped [list \
    "q0 9.5000 1" "q2 9.5000 1" "clk 10.0000" \
    "clk 30.0000" "q0 32.1000 0" "q1 32.1000 1" "q2 32.1000 0" "q3 32.1000 1"]
check "change before the edge" [refused {model::trace_access [model::read_trace [trace_text $swapped]] $windows}] \
    "took a change before the clock"

set wrong [list \
    "clk 10.0000" "q0 12.1000 1" "q2 12.1000 1" \
    "clk 30.0000" "q0 32.1000 0" "q1 32.1000 1" "q2 32.1000 0"]
check "wrong word" [refused {model::trace_access [model::read_trace [trace_text $wrong]] $windows}] "took 0x2 for 0xA"

set unknown [list \
    "clk 10.0000" "q0 12.1000 1" "q2 12.1000 1" \
    "clk 30.0000" "q0 32.1000 x" "q1 32.1000 x" "q2 32.1000 x" "q3 32.1000 x"]
check "unknown word" [refused {model::trace_access [model::read_trace [trace_text $unknown]] $windows}] "took X"

set no_clock [list "q0 12.1000 1" "q2 12.1000 1" "clk 30.0000"]
check "window without edge" [refused {model::trace_access [model::read_trace [trace_text $no_clock]] $windows}] \
    "measured without a clock"

set still [list "clk 10.0000" "clk 30.0000"]
check "nothing changes" [refused {model::trace_access [model::read_trace [trace_text $still]] {{9.0 29.0 0x0}}}] \
    "measured a window without a change"

check "garbled trace line" [refused {model::read_trace "clk 10.0000\nq0 1x.5 1\nend 50.0"}] "read 1x.5"
check "unknown trace line" [refused {model::read_trace "clk 10.0000\nwarning: late\nend 50.0"}] "read a warning"
check "trace without end" [refused {model::read_trace "clk 10.0000\nq0 12.1000 1"}] "read a cut trace"

# ----------------------------------------------------------------- model in Icarus
# The model's access is its parts' sum: 1.0 + 0.5 + 0.6 = 2.1 ns, and
# 0.6 + 0.5 + 2.0 = 3.1 ns with the order of sizes reversed.
foreach {parts expected} {
    {clk_wl_ns 1.0 wl_sae_ns 0.5 sae_q_ns 0.6 wake_ns 20.0} 2.1
    {clk_wl_ns 0.6 wl_sae_ns 0.5 sae_q_ns 2.0 wake_ns 20.0} 3.1
} {
    if {[catch {model::run_model $scratch $root $parts} trace]} {
        check "model in Icarus, $expected ns" 0 $trace
        continue
    }
    set access [attempt {model::trace_access [model::read_trace $trace] $model::read_windows}]
    check "model in Icarus, $expected ns" [near $access $expected] "got $access"
}

# A read before the periphery supply is back reads X, which must fail.
if {[catch {model::run_model $scratch $root {clk_wl_ns 1.0 wl_sae_ns 0.5 sae_q_ns 0.6 wake_ns 150.0}} trace]} {
    check "read before the supply" 0 $trace
} else {
    check "read before the supply" [refused {model::trace_access [model::read_trace $trace] $model::read_windows}] \
        "measured a read of X"
}

# ----------------------------------------------------------------- deck expansion
file mkdir [file join $scratch cells]
set handle [open [file join $scratch cells kamram_ctrl.spice] w]
puts $handle ".subckt kamram_ctrl A\n.ends"
close $handle
set handle [open [file join $scratch cells kamram_core.spice] w]
puts $handle ".subckt kamram_core A\nxctrl A kamram_ctrl\n.ends"
close $handle
set handle [open [file join $scratch deck.sp] w]
puts $handle "title line\n.include \$ROOT/cells/kamram_ctrl.spice\n.include \$ROOT/cells/kamram_core.spice\n.end"
close $handle

set text [model::expand [file join $scratch deck.sp] $scratch {kamram_ctrl}]
check "title kept" [string match "title line\n*" $text] "got [lindex [split $text \n] 0]"
check "netlist cell dropped" [expr {![string match "*.subckt kamram_ctrl*" $text]}] "kept the cell's own copy"
check "level above kept" [string match "*.subckt kamram_core*" $text] "dropped the core"
check "root set" [expr {![string match {*$ROOT*} $text]}] "left \$ROOT"

set handle [open [file join $scratch broken.sp] w]
puts $handle "title line\n.include \$ROOT/benches/missing.inc\n.end"
close $handle
check "missing include" [refused {model::expand [file join $scratch broken.sp] $scratch {}}] "expanded a missing file"
check "missing deck" [refused {model::expand [file join $scratch none.sp] $scratch {}}] "expanded a missing deck"

set handle [open [file join $scratch empty.spice] w]
puts $handle "* nothing here"
close $handle
check "netlist cells" [expr {[model::netlist_cells [file join $scratch cells kamram_core.spice]] eq "kamram_core"}] \
    "got [model::netlist_cells [file join $scratch cells kamram_core.spice]]"
check "empty netlist" [refused {model::netlist_cells [file join $scratch empty.spice]}] "read no subcircuit"

# ----------------------------------------------------------------- read windows
# The model's Icarus bench repeats the read_access sequence, so its windows
# must be those of the generated stimulus: each clock window, and the word
# that the error count expects at its end.
proc stimulus_windows {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set windows {}
    foreach {- read start end} [regexp -all -inline {meas tran clock([0-9]+) when v\(clk\)=half rise=1 from=([0-9.]+)n to=([0-9.]+)n} $text] {
        set word 0
        for {set bit 0} {$bit < 4} {incr bit} {
            if {![regexp "\\(\\(read${read}_q${bit} gt half\\) ne (\[01\])\\)" $text -> level]} {
                error "no expected level for read $read bit $bit"
            }
            set word [expr {$word | ($level << $bit)}]
        }
        lappend windows [list [expr {double($start)}] [expr {double($end)}] [format 0x%X $word]]
    }
    return $windows
}

set stimulus [file join $root benches gen read_access_stimulus.inc]
set expected [attempt {stimulus_windows $stimulus}]
set windows_equal [expr {[llength $expected] == [llength $model::read_windows]}]
foreach window $expected held $model::read_windows {
    lassign $window start end word
    lassign $held held_start held_end held_word
    if {$start != $held_start || $end != $held_end || $word != $held_word} {
        set windows_equal 0
    }
}
check "read windows of the stimulus" $windows_equal "stimulus gives {$expected}, model bench holds {$model::read_windows}"

file delete -force $scratch
summary model_test
