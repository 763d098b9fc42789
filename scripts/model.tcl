# ---------------------------------------------------------------------------
# model.tcl : fit the real-number model and check its read access
# ---------------------------------------------------------------------------
# Runs as a signoff command bench. The block decks in benches/model fit the
# model, and a fresh run of the read_access deck on the same netlist and
# corner judges it. No figure of the whole-path run enters the fit.

source [file join [file dirname [file normalize [info script]]] worst.tcl]

namespace eval model {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # Read windows of the read_access deck: start and end in ns, and the
    # word that Q must hold at the end.
    variable read_windows {
        {129.0 149.0 0x5}
        {149.0 169.0 0xA}
        {169.0 189.0 0x5}
        {189.0 209.0 0xA}
    }

    # Slices in the macro. The sense-timing deck holds one of them.
    variable slices 4
}

# ----------------------------------------------------------------- reading
proc model::check_number {text what} {
    variable number
    if {![regexp "^$number\$" $text]} {
        error "$what: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# The value printed as "NAME = VALUE" on a line of its own, exactly once.
proc model::figure {text name} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp "^[string map {. \\.} $name] = (.*)\$" [string trim $line] -> value]} {
            lappend found [string trim $value]
        }
    }
    if {[llength $found] == 0} {
        error "no figure $name"
    }
    if {[llength $found] > 1} {
        error "figure $name printed [llength $found] times"
    }
    return [check_number [lindex $found 0] $name]
}

proc model::figures {text names} {
    set values [dict create]
    foreach name $names {
        dict set values $name [figure $text $name]
    }
    return $values
}

# Index of the worst value: the lowest or the highest.
proc model::worst {values {direction high}} {
    return [worst::index $values $direction]
}

proc model::worst_value {values {direction high}} {
    return [lindex $values [worst $values $direction]]
}

# ----------------------------------------------------------------- fit
# Every part is a delay, so a zero or negative one means a swapped edge.
proc model::positive {value what} {
    if {!($value > 0)} {
        error "$what is $value, not a positive delay"
    }
    return $value
}

# The macro's current from a deck that holds one slice: the deck's own
# current and that of the slices it lacks.
proc model::macro_current {deck_ua slice_ua slices} {
    if {$slice_ua < 0 || $deck_ua < $slice_ua} {
        error "slice current $slice_ua uA does not fit within the deck's $deck_ua uA"
    }
    return [expr {$deck_ua + ($slices - 1) * $slice_ua}]
}

proc model::error_pct {model transistor what} {
    positive $transistor "transistor $what"
    positive $model "model $what"
    return [expr {abs($model - $transistor) / $transistor * 100.0}]
}

proc model::access_error_pct {model_ns transistor_ns} {
    return [error_pct $model_ns $transistor_ns access]
}

# The measuring window of active_current, read from its generated stimulus,
# so that the model's charge deck averages over the same cycles.
proc model::active_window {path} {
    variable number
    if {![file readable $path]} {
        error "no stimulus $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set pattern "meas tran idd_active avg i\\(vsupply\\) from=($number)n to=($number)n"
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] != 3} {
        error "$path: no single measuring window of idd_active"
    }
    lassign $found -> from to
    if {!($to > $from)} {
        error "$path: window from $from to $to ns is empty"
    }
    return [list [expr {double($from)}] [expr {double($to)}]]
}

# ----------------------------------------------------------------- model trace
# Lines "clk T", "qB T V", "start ..." and "end T" from the model's bench.
proc model::read_trace {text} {
    variable number
    set clocks {}
    set events [dict create 0 {} 1 {} 2 {} 3 {}]
    set ended 0
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp "^clk ($number)\$" $line -> time]} {
            lappend clocks [expr {double($time)}]
        } elseif {[regexp "^q(\[0-3\]) ($number) (\[01xzXZ\])\$" $line -> bit time value]} {
            dict lappend events $bit [list [expr {double($time)}] [string tolower $value]]
        } elseif {[regexp "^end ($number)\$" $line]} {
            set ended 1
        } elseif {[regexp {^start } $line] || [regexp {\$finish called} $line]} {
            continue
        } else {
            error "model trace line $line_number is not understood: '$line'"
        }
    }
    if {!$ended} {
        error "model trace has no end line"
    }
    return [dict create clocks $clocks events $events]
}

# Value of one bit at a time: the last event at or before it.
proc model::value_at {events time} {
    set value ""
    foreach event $events {
        lassign $event when level
        if {$when <= $time} {
            set value $level
        }
    }
    return $value
}

# CLK edge to the first change of each bit that changes in each window,
# the way the deck measures a 50 % crossing. Returns the largest delay.
proc model::trace_access {trace windows} {
    set clocks [dict get $trace clocks]
    set access {}
    foreach window $windows {
        lassign $window start end word
        set clock ""
        foreach time $clocks {
            if {$time >= $start && $time < $end} {
                set clock $time
                break
            }
        }
        if {$clock eq ""} {
            error "no clock edge between $start and $end ns"
        }

        set crossed 0
        for {set bit 0} {$bit < 4} {incr bit} {
            set events [dict get $trace events $bit]
            set before [value_at $events $start]
            set after [value_at $events $end]
            set expected [expr {($word >> $bit) & 1}]
            if {$before ni {0 1}} {
                error "q$bit is '$before' at $start ns"
            }
            if {$after ne $expected} {
                error "q$bit is '$after' at $end ns, not $expected"
            }
            if {$before == $after} continue
            foreach event $events {
                lassign $event when level
                if {$when > $start && $when <= $end && $level in {0 1} && $level != $before} {
                    set delay [expr {$when - $clock}]
                    if {$delay <= 0} {
                        error "q$bit changes at $when ns, before the edge at $clock ns"
                    }
                    lappend access $delay
                    incr crossed
                    break
                }
            }
        }
        if {$crossed == 0} {
            error "no bit changes between $start and $end ns"
        }
    }
    return [worst_value $access high]
}

# ----------------------------------------------------------------- decks
# Deck text with $ROOT set and every include written out, less the cells
# that the netlist already holds.
proc model::expand {path root cells {depth 0}} {
    if {$depth > 8} {
        error "includes nest too deep at $path"
    }
    if {![file readable $path]} {
        error "no deck $path"
    }
    set handle [open $path r]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle

    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> included]} {
            set name [file rootname [file tail $included]]
            if {[file tail [file dirname $included]] eq "cells" && $name in $cells} {
                lappend lines "* $name from the netlist"
                continue
            }
            lappend lines "* $included"
            lappend lines [expand $included $root $cells [expr {$depth + 1}]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines "\n"]
}

proc model::netlist_cells {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set cells {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend cells $name
        }
    }
    if {[llength $cells] == 0} {
        error "netlist $path holds no subcircuit"
    }
    return $cells
}

# Writes the deck with the corner's header and netlist after its title
# line, runs it and returns the log.
proc model::run_deck {folder name path root header netlist cells {params {}}} {
    set text [expand $path $root $cells]
    set title [lindex [split $text "\n"] 0]
    set body [join [lrange [split $text "\n"] 1 end] "\n"]

    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle $title
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    foreach {param value} $params {
        puts $handle ".param $param=$value"
    }
    puts $handle $body
    close $handle

    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $deck >& $log < /dev/null} message]} {
        error "ngspice failed on $name, see $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^Error.*$} $text line]} {
        error "$name: $line"
    }
    if {[regexp -line {^.*figures withheld.*$} $text line]} {
        error "$name: $line"
    }
    return $text
}

# ----------------------------------------------------------------- Icarus
proc model::run_model {folder root parts} {
    set image [file join $folder read_access_tb.vvp]
    set command [list iverilog -g2012 -s read_access_tb -o $image]
    foreach {name value} $parts {
        lappend command -Pread_access_tb.[string toupper $name]=$value
    }
    lappend command [file join $root benches model read_access_tb.sv] \
        [file join $root model kamram.sv] [file join $root rtl kamram_seq.sv]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} trace]} {
        error "vvp failed: $trace"
    }
    set handle [open [file join $folder read_access_model.log] w]
    puts $handle $trace
    close $handle
    return $trace
}

# ----------------------------------------------------------------- main
# Every command bench needs these from signoff.
proc model::require_env {names} {
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
}

proc model::main {} {
    variable read_windows
    variable slices

    require_env {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER}
    set root [file dirname [file dirname [file normalize [info script]]]]
    set folder $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set cells [netlist_cells $netlist]
    set decks [file join $root benches model]
    cd $folder

    # ngspice reads its start-up lines from the run folder.
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    close $handle

    set run [list run_deck $folder]
    set tail [list $root $header $netlist $cells]

    # clock to word line, the later of the two rows
    set text [{*}$run decoder [file join $decks decoder.sp] {*}$tail]
    set clk_wl [worst_value [list [figure $text clk_wl_row15_ns] [figure $text clk_wl_row0_ns]] high]
    positive $clk_wl "clock to word line"

    # word line to sense enable, and the split that the amplifier sees
    set text [{*}$run sense_timing [file join $decks sense_timing.sp] {*}$tail]
    set timing [figures $text {wl_sae_ns split_mv written_ok deck_idle_ua slice_idle_ua}]
    set wl_sae [positive [dict get $timing wl_sae_ns] "word line to sense enable"]
    set split_mv [positive [dict get $timing split_mv] "split at sense enable"]
    if {[dict get $timing written_ok] != 1} {
        error "sense_timing: the written 0 did not read back"
    }

    # The idle figure is the sense-timing deck's EN-low cycle, with the
    # metered slice counted for the three slices that the deck leaves out.
    set idle_ua [macro_current [dict get $timing deck_idle_ua] [dict get $timing slice_idle_ua] $slices]

    # The specification states active current at the typical corner, so the
    # model's active current and the whole-macro active_current run that
    # checks it are made there alone.
    set active_check [expr {$::env(SIGNOFF_CORNER) eq "tt"}]

    # Active current from one slice toggled as active_current toggles the
    # macro, over the same window, counted the same way.
    if {$active_check} {
        lassign [active_window [file join $root benches gen active_current_stimulus.inc]] from to
        set text [{*}$run active_charge [file join $decks active_charge.sp] {*}$tail \
            [list window_from ${from}n window_to ${to}n]]
        set charge [figures $text {deck_active_ua slice_active_ua}]
        set active_ua [macro_current [dict get $charge deck_active_ua] [dict get $charge slice_active_ua] $slices]
    }

    # sense enable to Q, the slower of a rising and a falling Q
    set text [{*}$run sense_output [file join $decks sense_output.sp] {*}$tail \
        [list split [format %.4f [expr {$split_mv / 1000.0}]]]]
    set sae_q [worst_value [list [figure $text sae_q_rise_ns] [figure $text sae_q_fall_ns]] high]
    positive $sae_q "sense enable to Q"

    # wake and power-down current
    set text [{*}$run wake [file join $decks wake.sp] {*}$tail]
    set wake [positive [figure $text wake_ns] "wake"]
    set text [{*}$run array_leakage [file join $decks array_leakage.sp] {*}$tail]
    set array_ua [figure $text array_ua]
    set text [{*}$run periphery_leakage [file join $decks periphery_leakage.sp] {*}$tail]
    set periphery_ua [figure $text periphery_ua]
    set pd_ua [expr {$array_ua + $periphery_ua}]
    positive $pd_ua "power-down current"

    # model in Icarus, the read_access sequence
    set parts [list clk_wl_ns [format %.4f $clk_wl] wl_sae_ns [format %.4f $wl_sae] \
        sae_q_ns [format %.4f $sae_q] wake_ns [format %.4f $wake]]
    set trace [run_model $folder $root $parts]
    set model_ns [trace_access [read_trace $trace] $read_windows]

    # transistors, a fresh whole-path run
    set text [{*}$run read_access [file join $root benches read_access.sp] {*}$tail]
    if {[figure $text errors] != 0} {
        error "read_access read wrong data"
    }
    set transistor_ns [figure $text access_ns]

    if {$active_check} {
        set text [{*}$run active_current [file join $root benches active_current.sp] {*}$tail]
        if {[figure $text errors] != 0} {
            error "active_current read wrong data"
        }
        set transistor_ua [figure $text iavg_ua]
    }

    foreach {name value} $parts {
        puts "$name = $value"
    }
    puts [format "split_mv = %.1f" $split_mv]
    puts [format "pd_ua = %.4g" $pd_ua]
    puts [format "idle_ua = %.2f" $idle_ua]
    puts [format "model_access_ns = %.4f" $model_ns]
    puts [format "transistor_access_ns = %.4f" $transistor_ns]
    puts [format "access_error_pct = %.2f" [access_error_pct $model_ns $transistor_ns]]
    if {$active_check} {
        puts [format "active_ua = %.2f" $active_ua]
        puts [format "transistor_active_ua = %.2f" $transistor_ua]
        puts [format "active_error_pct = %.2f" [error_pct $active_ua $transistor_ua "active current"]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
