# ---------------------------------------------------------------------------
# seq_bench.tcl : sequencer bench and reset test in Icarus
# ---------------------------------------------------------------------------
# Runs as a signoff command bench. While a bench is tried, another model
# file may stand in for model/kamram.sv: tclsh scripts/seq_bench.tcl -model FILE
# Sourced with seq_bench_library set, it only defines the log reader, for
# its tests.

set root [file dirname [file dirname [file normalize [info script]]]]
set model [file join $root model kamram.sv]

# Simulated time that a run may take
set limit_ns 100000

proc fail {message} {
    puts stderr "seq_bench: $message"
    exit 1
}

# ----------------------------------------------------------------- reader
# Every line of the log must be a failed check, an unknown output, a
# figure or the end of the run, and the counts must agree with the lines.
namespace eval seqbench {}

proc seqbench::figures {text} {
    array set figures {}
    set failed_lines  0
    set unknown_lines 0
    set finished      0
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^(checks|failures|unknown_outputs) = ([0-9]+)$} $line -> name value]} {
            if {[info exists figures($name)]} {
                error "$name printed twice"
            }
            set figures($name) $value
        } elseif {[string match "FAIL *" $line]} {
            incr failed_lines
        } elseif {[string match "UNKNOWN *" $line]} {
            incr unknown_lines
        } elseif {[regexp {^\S+: \$finish called at [0-9]+ \(1ps\)$} $line]} {
            incr finished
        } else {
            error "unexpected line: $line"
        }
    }
    foreach name {checks failures unknown_outputs} {
        if {![info exists figures($name)]} {
            error "no $name line"
        }
    }
    if {$finished != 1} {
        error "the bench did not reach its end"
    }
    if {$figures(checks) == 0} {
        error "the bench made no checks"
    }
    if {$figures(failures) != $failed_lines} {
        error "failures = $figures(failures) with $failed_lines FAIL lines"
    }
    if {$figures(unknown_outputs) != $unknown_lines} {
        error "unknown_outputs = $figures(unknown_outputs) with $unknown_lines UNKNOWN lines"
    }
    return [list checks $figures(checks) failures $figures(failures) \
        unknown_outputs $figures(unknown_outputs)]
}

if {[info exists seq_bench_library]} {
    return
}

# ----------------------------------------------------------------- arguments
switch -- [llength $argv] {
    0 {}
    2 {
        if {[lindex $argv 0] ne "-model"} {
            fail "usage: tclsh scripts/seq_bench.tcl ?-model FILE?"
        }
        set model [file normalize [lindex $argv 1]]
    }
    default {
        fail "usage: tclsh scripts/seq_bench.tcl ?-model FILE?"
    }
}
if {![info exists ::env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set folder $::env(SIGNOFF_DIR)
set bench [file join $root tests seq kamram_seq_tb.sv]
foreach path [list $bench $model [file join $root rtl kamram_seq.sv]] {
    if {![file readable $path]} {
        fail "missing $path"
    }
}

# ----------------------------------------------------------------- compile
# The sequencer comes from rtl/ as a library, so a model that includes it
# compiles as well as one that only instantiates it.
set image [file join $folder seq_bench.vvp]
set log   [file join $folder seq_bench_compile.log]
file delete $image
if {[catch {exec iverilog -g2012 -s kamram_seq_tb -o $image \
        -y [file join $root rtl] -Y .sv -I $root $bench $model >& $log}]} {
    fail "iverilog failed, see $log"
}

# ----------------------------------------------------------------- run
set log [file join $folder seq_bench.log]
if {[catch {exec vvp -n $image +limit_ns=$limit_ns \
        >& $log < /dev/null}]} {
    fail "vvp failed or did not end, see $log"
}

# ----------------------------------------------------------------- figures
set handle [open $log r]
set text [read $handle]
close $handle
if {[catch {seqbench::figures $text} figures]} {
    fail "$figures, see $log"
}
foreach {name value} $figures {
    puts "$name = $value"
}
