# ---------------------------------------------------------------------------
# gen_stimulus.tcl : pin waveforms and read checks of macro benches
# ---------------------------------------------------------------------------
# tclsh scripts/gen_stimulus.tcl writes benches/gen/BENCH_stimulus.inc for
# macro_rw, macro_retention, read_access and active_current. Each file holds
# the sources behind the bench drivers and a .control block that runs after
# the transient and sets the vector errors (and any timing figures).

set root [file dirname [file dirname [file normalize [info script]]]]

# ----------------------------------------------------------------- timing
set period_ns   20.0
set first_ns    10.0
set setup_ns    0.3
set edge_ns     0.1
set sample_ns   19.0
set pins        {CLK RST_N SLEEP EN WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3}

proc edge_time {cycle} {
    return [expr {$::first_ns + $cycle * $::period_ns}]
}

# ----------------------------------------------------------------- cycles
# A cycle is a dict of the pins' levels for the access at its rising edge,
# set 0.3 ns after the edge before. Keys: clock (0 holds CLK low for the
# cycle), rst_n, sleep, en, we, row, word, data, expect.
set cycles {}

proc cycle {args} {
    set defaults {clock 1 rst_n 1 sleep 0 en 0 we 0 row 0 word 0 data 0 expect {}}
    lappend ::cycles [dict merge $defaults $args]
}

proc idle {count args} {
    for {set index 0} {$index < $count} {incr index} {
        cycle {*}$args
    }
}

proc write_word {row word data args} {
    cycle en 1 we 1 row $row word $word data $data {*}$args
}

proc read_word {row word expect args} {
    cycle en 1 we 0 row $row word $word expect $expect {*}$args
}

proc checkerboard {row word} {
    return [expr {($row + $word) % 2 ? 15 : 0}]
}

# Row r is read at column word (r + floor(r/2)) mod 4, so the reads
# alternate 0xF and 0x0 and cover every row and word.
set read_rows {2 0 3 1 6 4 7 5 10 8 11 9 14 12 15 13}

proc read_word_of {row} {
    return [expr {($row + $row / 2) % 4}]
}

# ----------------------------------------------------------------- output
proc pin_level {cycle pin} {
    switch -- $pin {
        RST_N { return [dict get $cycle rst_n] }
        SLEEP { return [dict get $cycle sleep] }
        EN    { return [dict get $cycle en] }
        WE    { return [dict get $cycle we] }
    }
    set address [expr {[dict get $cycle row] * 4 + [dict get $cycle word]}]
    if {[string index $pin 0] eq "A"} {
        return [expr {($address >> [string range $pin 1 end]) & 1}]
    }
    return [expr {([dict get $cycle data] >> [string range $pin 1 end]) & 1}]
}

proc level_text {level} {
    return [expr {$level ? "{vdd}" : "0"}]
}

# The bench drivers invert, so each source carries the pin's complement.
proc source_points {pin} {
    set points {}
    set previous {}
    set index 0
    foreach cycle $::cycles {
        set edge [edge_time $index]
        if {$pin eq "CLK"} {
            if {[dict get $cycle clock]} {
                lappend points [format %.3fn [expr {$edge - $::edge_ns / 2}]] "{vdd}"
                lappend points [format %.3fn [expr {$edge + $::edge_ns / 2}]] 0
                set fall [expr {$edge + $::period_ns / 2}]
                lappend points [format %.3fn [expr {$fall - $::edge_ns / 2}]] 0
                lappend points [format %.3fn [expr {$fall + $::edge_ns / 2}]] "{vdd}"
            }
        } else {
            set level [expr {![pin_level $cycle $pin]}]
            if {$previous eq ""} {
                lappend points 0 [level_text $level]
            } elseif {$level != $previous} {
                set change [expr {$edge - $::period_ns + $::setup_ns}]
                lappend points [format %.3fn $change] [level_text $previous]
                lappend points [format %.3fn [expr {$change + $::edge_ns}]] [level_text $level]
            }
            set previous $level
        }
        incr index
    }
    if {$pin eq "CLK"} {
        set points [linsert $points 0 0 "{vdd}"]
    }
    return $points
}

proc source_lines {} {
    set out {}
    lappend out "* pin sources behind the bench drivers"
    foreach pin $::pins {
        set name [string tolower $pin]
        lappend out "vsource_$name source_$name 0 pwl("
        set points [source_points $pin]
        for {set index 0} {$index < [llength $points]} {incr index 8} {
            lappend out "+ [join [lrange $points $index [expr {$index + 7}]]]"
        }
        lappend out "+ )"
        lappend out "xdriver_$name source_$name $name vdrive 0 bench_driver"
    }
    return $out
}

# Each read is sampled 19 ns after its edge, while Q still holds it.
proc check_lines {} {
    set out {}
    lappend out ".control"
    lappend out "let half = 0.5 * v(vdd)\[0\]"
    lappend out "let errors = 0"
    set index 0
    set reads 0
    foreach cycle $::cycles {
        set expect [dict get $cycle expect]
        if {$expect ne ""} {
            set time [format %.3fn [expr {[edge_time $index] + $::sample_ns}]]
            for {set bit 0} {$bit < 4} {incr bit} {
                set name read${reads}_q$bit
                set want [expr {($expect >> $bit) & 1}]
                lappend out "meas tran $name find v(q$bit) at=$time"
                lappend out "let errors = errors + (($name gt half) ne $want)"
            }
            incr reads
        }
        incr index
    }
    lappend out "echo \"reads checked: $reads\""
    lappend out ".endc"
    return $out
}

proc stop_time {} {
    return [format %.0fn [expr {[edge_time [llength $::cycles]] + 5}]]
}

proc write_bench {bench description extra} {
    set rule "* [string repeat - 75]"
    set out [list $rule "* ${bench}_stimulus.inc : $description" $rule \
        "* Generated by scripts/gen_stimulus.tcl, do not edit by hand." \
        "* [llength $::cycles] cycles of [format %.0f $::period_ns] ns; the run ends at [stop_time]." ""]
    set out [concat $out [source_lines] [list ""] [check_lines] $extra]
    set path [file join $::root benches gen ${bench}_stimulus.inc]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $out "\n"]
    close $handle
    set ::cycles {}
}

# Reset enters sleep; with SLEEP low the sequencer wakes, and the first
# access is accepted at the fourth edge after reset is released.
proc wake_from_reset {} {
    idle 2 rst_n 0
    idle 4
}

# ----------------------------------------------------------------- macro_rw
proc macro_rw {} {
    wake_from_reset

    for {set row 0} {$row < 16} {incr row} {
        for {set word 0} {$word < 4} {incr word} {
            write_word $row $word [checkerboard $row $word]
        }
    }
    foreach row $::read_rows {
        set word [read_word_of $row]
        read_word $row $word [checkerboard $row $word]
    }

    foreach row $::read_rows {
        set word [read_word_of $row]
        write_word $row $word [expr {15 - [checkerboard $row $word]}]
    }
    foreach row $::read_rows {
        set word [read_word_of $row]
        read_word $row $word [expr {15 - [checkerboard $row $word]}]
    }

    # alias reads of A[1], A[3] and A[4] against rewritten row 0, word 0
    read_word 0 2 [checkerboard 0 2]
    read_word 2 0 [checkerboard 2 0]
    read_word 4 0 [checkerboard 4 0]

    # A[5] pairs are rewritten together, so it gets a write of its own
    write_word 0 1 0
    read_word 8 1 [checkerboard 8 1]
    read_word 0 1 0

    # distinct codes in every bit
    write_word 5 1 3
    write_word 10 2 5
    read_word 5 1 3
    read_word 10 2 5

    # Sleep entry with a write in the SLEEP cycle. The write at the next edge
    # must be ignored, and CLK stops after the one edge that asserts PD.
    write_word 7 2 6 sleep 1
    write_word 9 3 15 sleep 1
    idle 3 clock 0 sleep 1

    # Wake with EN and WE held high; both accesses before READY are ignored.
    write_word 11 1 15
    write_word 11 1 15
    read_word 7 2 6
    read_word 9 3 [checkerboard 9 3]
    read_word 11 1 [checkerboard 11 1]
    idle 1

    set stop_cycle [expr {[llength $::cycles] - 9}]
    set middle [format %.3fn [expr {[edge_time $stop_cycle] + 30}]]
    set extra [list ".control" \
        "meas tran pd_while_stopped find v(xdut.pd) at=$middle" \
        "let errors = errors + (pd_while_stopped lt half)" \
        ".endc"]
    write_bench macro_rw "checkerboard, inverse, alias, sleep and wake" $extra
}

# ----------------------------------------------------------------- retention
# Starts in reset, which is the sleep state, from the DC point. The hold
# runs 1 us with CLK running, then SLEEP falls and the rows are read.
proc macro_retention {} {
    idle 2 rst_n 0 sleep 1
    idle 48 sleep 1
    set wake_cycle [llength $::cycles]
    idle 2 en 1 row 2 word [read_word_of 2]
    foreach row $::read_rows {
        set word [read_word_of $row]
        read_word $row $word [checkerboard $row $word]
    }
    idle 1

    set hold_from [format %.3fn [edge_time 4]]
    set hold_to   [format %.3fn [edge_time $wake_cycle]]
    set sleep_fall [format %.3fn [expr {[edge_time [expr {$wake_cycle - 1}]] + $::setup_ns + $::edge_ns / 2}]]
    set extra [list ".control" \
        "meas tran idd_hold avg i(vsupply) from=$hold_from to=$hold_to" \
        "meas tran vvdd_hold find v(xdut.vvdd) at=$hold_to" \
        "meas tran sleep_fall when v(sleep)=half fall=1 from=[expr {[edge_time [expr {$wake_cycle - 1}]]}]n" \
        "meas tran first_q when v(q0)=half rise=1 from=$hold_to" \
        "let wake_ns = (first_q - sleep_fall) * 1e9" \
        "let idd_hold_ua = -idd_hold * 1e6" \
        "let vvdd_mv = vvdd_hold * 1e3" \
        ".endc"]
    write_bench macro_retention "power-down hold of 1 us, wake and reads" $extra
}

# ----------------------------------------------------------------- read_access
# Words 0x5 at row 0 word 0 and 0xA at row 15 word 3 come from .ic; each is
# read twice so every output rises and falls.
proc read_access {} {
    wake_from_reset
    set first [llength $::cycles]
    read_word 0 0 5
    read_word 15 3 10
    read_word 0 0 5
    read_word 15 3 10
    idle 1

    set extra [list ".control" "let access_ns = 0"]
    for {set index 0} {$index < 4} {incr index} {
        set edge [edge_time [expr {$first + $index}]]
        set from [format %.3fn [expr {$edge - 1}]]
        set to   [format %.3fn [expr {$edge + $::period_ns - 1}]]
        set moving [expr {$index == 0 ? {0 2} : {0 1 2 3}}]
        lappend extra "meas tran clock$index when v(clk)=half rise=1 from=$from to=$to"
        foreach bit $moving {
            set name access${index}_q$bit
            lappend extra "meas tran $name when v(q$bit)=half cross=1 from=$from to=$to"
            lappend extra "let delay = ($name - clock$index) * 1e9"
            lappend extra "if delay gt access_ns" "let access_ns = delay" "end"
        }
    }
    lappend extra ".endc"
    write_bench read_access "far reads of 0x5 and 0xA" $extra
}

# ----------------------------------------------------------------- active
# Twenty cycles of alternating write and read over far addresses.
proc active_current {} {
    wake_from_reset
    set first [llength $::cycles]
    for {set index 0} {$index < 10} {incr index} {
        set row  [expr {($index * 5) % 16}]
        set word [expr {$index % 4}]
        set data [expr {$index % 2 ? 10 : 5}]
        write_word $row $word $data
        read_word $row $word $data
    }
    set last [llength $::cycles]
    idle 1
    set extra [list ".control" \
        "meas tran idd_active avg i(vsupply) from=[format %.3fn [edge_time $first]] to=[format %.3fn [edge_time $last]]" \
        "let iavg_ua = -idd_active * 1e6" \
        ".endc"]
    write_bench active_current "alternating write and read at 50 MHz" $extra
}

macro_rw
macro_retention
read_access
active_current
