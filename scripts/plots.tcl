# ---------------------------------------------------------------------------
# plots.tcl : runs behind the datasheet's curves, then the PNGs
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts snm.tcl]

set config benches/plots/plots.toml
set out    build/plots
set number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}

# ----------------------------------------------------------------- runs
# One run at a time, so that no two whole-macro decks share the memory.
proc run_bench {name bench corner conditions} {
    global config out
    set folder [file join $out $name]
    set command [list signoff sim $config $bench --corner $corner -j 1 --out $folder]
    foreach condition $conditions {
        lappend command --at $condition
    }
    puts "run $name: $command"
    set status [catch {exec {*}$command 2>@1} output]
    file mkdir $folder
    set handle [open [file join $folder signoff.txt] w]
    puts $handle $output
    close $handle
    if {$status} {
        error "plots: $name failed\n$output"
    }
    if {[regexp {no line 'name = number'|runs failed|withheld} $output]} {
        error "plots: $name gave no figures\n$output"
    }
    return $output
}

# Figures of one point, the "name = number" lines of its run.log.
proc point_folder {name bench point} {
    global out
    return [file join $out $name spec $bench [regsub -all {[^\w.+-]} $point _]]
}

proc point_figures {name bench point} {
    global number
    set log [file join [point_folder $name $bench $point] run.log]
    if {![file readable $log]} {
        error "plots: no run log $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^figures withheld.*$} $text line]} {
        error "plots: $bench at $point: $line"
    }
    set figures {}
    foreach {- name value} [regexp -all -line -inline "^(\\w+) = ($number)\$" $text] {
        dict set figures $name $value
    }
    return $figures
}

proc figure {figures name bench point} {
    if {![dict exists $figures $name]} {
        error "plots: $bench at $point printed no $name"
    }
    return [dict get $figures $name]
}

proc point_file {name bench point file} {
    set path [file join [point_folder $name $bench $point] $file]
    if {![file readable $path]} {
        error "plots: $bench at $point wrote no $file"
    }
    return $path
}

proc write_table {path header rows} {
    set handle [open $path w]
    puts $handle $header
    foreach row $rows {
        puts $handle $row
    }
    close $handle
}

# ----------------------------------------------------------------- butterfly
# Each lobe's square is placed where the rotated curves are furthest apart.
# Its diagonal runs from curve two up to curve one along (1, 1), so the
# corner on curve two is the square's lower left.
proc lobe_squares {curve_one curve_two} {
    set one [snm::rotate $curve_one]
    set two [snm::rotate $curve_two]
    set start [expr {max([lindex $one 0 0], [lindex $two 0 0])}]
    set stop  [expr {min([lindex $one end 0], [lindex $two end 0])}]
    set above {-1e9 0}
    set below {-1e9 0}
    foreach point [concat $one $two] {
        set u [lindex $point 0]
        if {$u < $start || $u > $stop} continue
        set gap [expr {[snm::interpolate $one $u] - [snm::interpolate $two $u]}]
        if {$gap > [lindex $above 0]} {
            set above [list $gap $u]
        }
        if {-$gap > [lindex $below 0]} {
            set below [list [expr {-$gap}] $u]
        }
    }
    set root2 [expr {sqrt(2.0)}]
    set squares {}
    foreach {lobe pick lower} [list above $above two below $below one] {
        lassign $pick gap u
        set v [snm::interpolate [set $lower] $u]
        set x [expr {($u + $v) / $root2}]
        set y [expr {($v - $u) / $root2}]
        lappend squares [format "%-6s %.6f %.6f %.6f" $lobe $x $y [expr {$gap / $root2}]]
    }
    return $squares
}

# ----------------------------------------------------------------- command
# Runs only as a script, so that a test can source the procedures.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cd $root
    file mkdir $out

    # --------------------------------------------------------- butterfly
    run_bench read_butterfly read_butterfly sf {vdd=1.62}
    set butterfly [point_file read_butterfly read_butterfly "sf vdd=1.62" butterfly.txt]
    if {[catch {snm::margin_mv $butterfly} snm_mv]} {
        error "plots: $snm_mv"
    }
    lassign [snm::read_butterfly $butterfly] curve_one curve_two
    set squares [lobe_squares $curve_one $curve_two]
    set smaller [expr {1000.0 * min([lindex $squares 0 3], [lindex $squares 1 3])}]
    if {abs($smaller - $snm_mv) > 0.05} {
        error "plots: squares give [format %.2f $smaller] mV, snm.tcl [format %.2f $snm_mv] mV"
    }
    file copy -force $butterfly [file join $out butterfly.txt]
    write_table [file join $out butterfly_squares.txt] "# lobe x_v y_v side_v" $squares

    # -------------------------------------------------------------- read
    run_bench read_waveform read_waveform ss {}
    set figures [point_figures read_waveform read_waveform ss]
    if {[figure $figures errors read_waveform ss] != 0} {
        error "plots: the read at ss gave [dict get $figures errors] bit errors"
    }
    file copy -force [point_file read_waveform read_waveform ss read_waveform.txt] \
        [file join $out read_waveform.txt]
    write_table [file join $out read_figures.txt] "# corner access_ns" \
        [list "ss [figure $figures access_ns read_waveform ss]"]

    # -------------------------------------------------------- power-down
    set temperatures {-20 0 27 50 85}
    set rows {}
    foreach corner {ff tt} {
        run_bench pd_current_$corner pd_current $corner \
            [list temp=[join $temperatures ,] vdd=1.98]
        foreach temp $temperatures {
            set point "$corner temp=[expr {double($temp)}] vdd=1.98"
            set figures [point_figures pd_current_$corner pd_current $point]
            set row [format "%-3s %4d" $corner $temp]
            foreach name {idd_ua vssa_mv vvdd_mv} {
                append row " " [figure $figures $name pd_current $point]
            }
            lappend rows $row
        }
    }
    write_table [file join $out pd_current.txt] "# corner temp_c idd_ua vssa_mv vvdd_mv" $rows

    # -------------------------------------------------------------- wake
    run_bench wake wake ss {}
    set figures [point_figures wake wake ss]
    if {[figure $figures errors wake ss] != 0} {
        error "plots: the wake run at ss gave [dict get $figures errors] bit errors"
    }
    file copy -force [point_file wake wake ss wake.txt] [file join $out wake.txt]
    write_table [file join $out wake_figures.txt] "# corner wake_ns" \
        [list "ss [figure $figures wake_ns wake ss]"]

    # ------------------------------------------------------------ curves
    exec python3 scripts/plot_curves.py $out doc >@ stdout 2>@ stderr
}
