# ---------------------------------------------------------------------------
# crossings.tcl : short benches at corner crossings and under mismatch
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] worst.tcl]

namespace eval crossings {
    variable number {-?[0-9]+(?:\.[0-9]+)?(?:e[-+][0-9]+)?}
    variable samples 50
    variable seed    2

    # ------------------------------------------------------------- benches
    # Rows of the specification that each bench answers, and their kind.
    variable rows {
        read_snm    {read_snm margin}
        hold_snm    {hold_snm margin}
        sa_offset   {sa_offset_mean offset sa_offset_sigma offset}
        read_split  {bl_split plain}
        pd_current  {pd_current plain pd_current_stretch plain}
        read_access {read_access plain read_access_stretch plain}
    }
    variable sampled {read_snm hold_snm sa_offset}
    variable stretch {pd_current_stretch read_access_stretch}

    # The sign-off corners pair each process with one end of the range, so
    # these are the pairings that none of them runs.
    variable crossings {
        {ss  85 1.62} {ff  85 1.62} {sf -20 1.62} {fs  85 1.62}
    }
    variable high_supply {
        {sf 85 1.98} {fs 85 1.98} {ss 85 1.98} {tt 85 1.98}
    }
    variable mismatch_corners {ss fs}
}

# ----------------------------------------------------------------- naming
proc crossings::label {process temp vdd} {
    return "$process [format %g $temp] C [format %.2f $vdd] V"
}

proc crossings::run_name {bench process temp vdd {seed 0}} {
    set degrees [string map {- m} [expr {int($temp)}]]
    set volts [string map {. v} [format %.2f $vdd]]
    set name "${bench}_${process}_${degrees}c_${volts}"
    if {$seed} {
        append name _seed$seed
    }
    return $name
}

# How signoff names a point: the corner, then the changed conditions in
# name order, each value printed as a float.
proc crossings::point_label {process temp vdd} {
    return "$process temp=[expr {double($temp)}] vdd=[expr {double($vdd)}]"
}

# ----------------------------------------------------------------- parsing
proc crossings::check_number {text what} {
    variable number
    if {![regexp "^$number\$" $text]} {
        error "$what: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Figure line "BENCH POINT[ mismatch]: name=value, ..." as a dict of
# name to {value} or {least greatest sigma}.
proc crossings::figure_line {output bench point mismatch} {
    variable number
    set prefix "$bench $point[expr {$mismatch ? { mismatch} : {}}]: "
    set found {}
    foreach line [split $output "\n"] {
        if {[string first $prefix $line] == 0} {
            lappend found [string range $line [string length $prefix] end]
        }
    }
    if {[llength $found] != 1} {
        error "expected one line '$prefix...', found [llength $found]"
    }
    set text [lindex $found 0]
    if {[regexp {runs failed|no line 'name = number'} $text]} {
        error "$bench at $point did not run: $text"
    }
    regexp {^(.*?)( and [0-9]+ more)?$} $text -> text -
    set figures {}
    foreach item [split $text ","] {
        set item [string trim $item]
        if {[regexp "^(\\w+)=($number)\$" $item -> name value]} {
            dict set figures $name [list [expr {double($value)}]]
        } elseif {[regexp "^(\\w+)=($number)\\.\\.($number)(?:\\(sigma ($number)\\))?\$" \
                $item -> name least greatest sigma]} {
            if {$sigma eq ""} {
                error "figure '$item' of $bench at $point has a range and no sigma"
            }
            dict set figures $name [list [expr {double($least)}] \
                [expr {double($greatest)}] [expr {double($sigma)}]]
        } elseif {[regexp {^(\w+)=none$} $item -> name]} {
            dict set figures $name none
        } else {
            error "cannot read figure '$item' of $bench at $point"
        }
    }
    if {[dict size $figures] == 0} {
        error "figure line of $bench at $point holds no figure"
    }
    return $figures
}

# Row line "row NAME, STATUS: VALUE UNIT (LIMIT) at WHERE[; N values from A
# to B[, K outside]]" as a dict.
proc crossings::row_line {output name} {
    variable number
    set found {}
    foreach line [split $output "\n"] {
        if {[string first "row $name, " $line] == 0} {
            lappend found $line
        }
    }
    if {[llength $found] != 1} {
        error "expected one line for row $name, found [llength $found]"
    }
    set line [lindex $found 0]
    set pattern "^row \\S+, (met|missed|measured)( on the schematic)?: ($number)(?: (\\S+))?"
    append pattern { \((at least|at most|no limit)(?: (\S+))?\) at (.+?)}
    append pattern "(?:; (\[0-9\]+) values from ($number) to ($number)(?:, (\[0-9\]+) outside)?)?\$"
    if {![regexp $pattern $line -> status schematic value unit bound limit where \
            count least greatest outside]} {
        error "cannot read '$line'"
    }
    if {$bound ne "no limit"} {
        set limit [check_number $limit "limit of row $name"]
    }
    return [dict create status $status value [expr {double($value)}] unit $unit \
        bound $bound limit $limit where $where count $count \
        least $least greatest $greatest outside [expr {$outside eq "" ? 0 : $outside}] \
        schematic [expr {$schematic ne ""}]]
}

# Mean and sigma of a 3sigma row, whose two values are mean -/+ 3 sigma.
proc crossings::spread {row samples} {
    if {![regexp "3sigma of $samples samples\$" [dict get $row where]] \
            || [dict get $row count] ne "2"} {
        error "row is not mean -/+ 3 sigma of $samples samples: [dict get $row where]"
    }
    set least [dict get $row least]
    set greatest [dict get $row greatest]
    return [list [expr {($least + $greatest) / 2.0}] [expr {($greatest - $least) / 6.0}]]
}

proc crossings::margin {row value} {
    switch -- [dict get $row bound] {
        "at least" { return [expr {$value - [dict get $row limit]}] }
        "at most"  { return [expr {[dict get $row limit] - $value}] }
        default    { return "" }
    }
}

# View from the closing line, against the netlists that the run used.
proc crossings::view {output netlists} {
    if {[regexp -line {^Not a sign-off\. Extracted netlists;} $output]} {
        return extracted
    }
    if {![regexp -line {^Not a sign-off\. Schematic of (.*?)(?: and ([0-9]+) more)?; runs in } \
            $output -> names more]} {
        error "no closing line 'Not a sign-off. ...' that names the view"
    }
    set plain [expr {[llength [split $names ,]] + ($more eq "" ? 0 : $more)}]
    if {$netlists == 0 || $plain == $netlists} {
        return schematic
    }
    return "extracted [expr {$netlists - $plain}] of $netlists cells"
}

# Index of the worst entry: the lowest value, or the highest with "high".
proc crossings::worst {values {direction low}} {
    return [worst::index $values $direction]
}

# ----------------------------------------------------------------- run checks
# The run's own deck or header must set the crossing, and every ngspice log
# in that folder must report it.
proc crossings::check_conditions {folder temp vdd} {
    set given [glob -nocomplain -directory $folder run.sp header.spice]
    if {[llength $given] == 0} {
        error "$folder holds no run.sp or header.spice"
    }
    set text ""
    foreach file $given {
        set handle [open $file r]
        append text [read $handle]
        close $handle
    }
    set temps [regexp -all -line -inline {^\.temp\s+(\S+)} $text]
    set supplies [regexp -all -line -inline {^\.param\s+vdd\s*=\s*(\S+)} $text]
    if {[llength $temps] == 0 || [llength $supplies] == 0} {
        error "$folder sets no .temp or no vdd"
    }
    foreach {- value} $temps {
        if {abs($value - $temp) > 0.01} {
            error "$folder was set to $value C, not $temp C"
        }
    }
    foreach {- value} $supplies {
        if {abs($value - $vdd) > 1e-6} {
            error "$folder was set to $value V, not $vdd V"
        }
    }
    set seen 0
    foreach log [glob -nocomplain -directory $folder *.log] {
        set handle [open $log r]
        set text [read $handle]
        close $handle
        foreach {- used} [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text] {
            incr seen
            if {abs($used - $temp) > 0.01} {
                error "$log ran at $used C, not $temp C"
            }
        }
    }
    if {!$seen} {
        error "no log in $folder says at which temperature it ran"
    }
}

proc crossings::first_run_folder {out bench point} {
    set base [file join $out spec $bench [regsub -all {[^\w.+-]} $point _]]
    set folders [lsort [glob -nocomplain -types d $base ${base}_sample_*]]
    if {[llength $folders] == 0} {
        error "no run folder $base"
    }
    return [lindex $folders 0]
}

# ----------------------------------------------------------------- runs
proc crossings::command {config run} {
    set command [list signoff sim $config [dict get $run bench] \
        --corner [dict get $run process] \
        --at temp=[dict get $run temp] --at vdd=[dict get $run vdd]]
    if {[dict exists $run samples]} {
        lappend command --samples [dict get $run samples]
    }
    if {[dict get $run seed]} {
        lappend command --seed [dict get $run seed]
    }
    lappend command -j 1 --out [dict get $run out]
    return $command
}

proc crossings::make_run {bench process temp vdd samples {seed 0}} {
    set name [run_name $bench $process $temp $vdd $seed]
    set run [dict create name $name bench $bench process $process temp $temp vdd $vdd \
        seed $seed out build/crossings/$name]
    if {$samples ne ""} {
        dict set run samples $samples
    }
    return $run
}

proc crossings::first_pass {samples} {
    variable rows
    variable sampled
    variable crossings
    variable high_supply
    set runs {}
    foreach crossing $crossings {
        foreach bench [dict keys $rows] {
            lassign $crossing process temp vdd
            set count [expr {$bench in $sampled ? $samples : 0}]
            lappend runs [make_run $bench $process $temp $vdd $count]
        }
    }
    foreach crossing $high_supply {
        lassign $crossing process temp vdd
        lappend runs [make_run pd_current $process $temp $vdd 0]
    }
    return $runs
}

proc crossings::mismatch_runs {samples} {
    variable mismatch_corners
    set runs {}
    foreach process $mismatch_corners {
        lassign [corner_of $process] temp vdd
        set name read_split_mismatch_$process
        set run [dict create name $name bench read_split process $process \
            temp $temp vdd $vdd seed 0 out build/crossings/$name]
        if {$samples != $crossings::samples} {
            dict set run samples $samples
        }
        lappend runs $run
    }
    return $runs
}

# Temperature and supply of a sign-off corner, read from the locked limits.
proc crossings::corner_of {process} {
    set handle [open signoff/kamram.limits.toml r]
    set text [read $handle]
    close $handle
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        if {[regexp -line "^name\\s*=\\s*\"$process\"" $block]
                && [regexp -line {^temp\s*=\s*(\S+)} $block -> temp]
                && [regexp -line {^vdd\s*=\s*(\S+)} $block -> vdd]} {
            return [list $temp $vdd]
        }
    }
    error "no corner $process in signoff/kamram.limits.toml"
}

# Up to $jobs runs at once, each with one ngspice thread.
proc crossings::run_all {config runs jobs} {
    variable pending $runs
    variable active 0
    variable finished {}
    variable slots $jobs
    start_next $config
    while {$active > 0} {
        vwait [namespace current]::active
    }
    return $finished
}

proc crossings::start_next {config} {
    variable pending
    variable active
    variable slots
    while {$active < $slots && [llength $pending] > 0} {
        set run [lindex $pending 0]
        set pending [lrange $pending 1 end]
        set command [command $config $run]
        puts "start [dict get $run name]: $command"
        set started [clock milliseconds]
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list [namespace current]::collect $config $channel $run \
            $command $started]
        variable output_$channel ""
        incr active
    }
}

proc crossings::collect {config channel run command started} {
    variable active
    variable finished
    variable output_$channel
    append output_$channel [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set output [set output_$channel]
    unset output_$channel
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    file mkdir [dict get $run out]
    set handle [open [file join [dict get $run out] signoff.txt] w]
    puts -nonewline $handle $output
    close $handle
    set handle [open [file join [dict get $run out] run.info] w]
    puts $handle [list status $status seconds $seconds command $command]
    close $handle
    puts "done  [dict get $run name]: exit $status, [format %.0f $seconds] s"
    dict set run output $output
    dict set run status $status
    dict set run command $command
    dict set run seconds $seconds
    lappend finished $run
    incr active -1
    start_next $config
}

proc crossings::load_run {run} {
    set folder [dict get $run out]
    foreach name {signoff.txt run.info} {
        if {![file exists [file join $folder $name]]} {
            error "[dict get $run name] has no $name to keep in $folder"
        }
    }
    set handle [open [file join $folder signoff.txt] r]
    dict set run output [read $handle]
    close $handle
    set handle [open [file join $folder run.info] r]
    set info [read $handle]
    close $handle
    foreach key {status seconds command} {
        if {![dict exists $info $key]} {
            error "[dict get $run name]: run.info has no $key"
        }
        dict set run $key [dict get $info $key]
    }
    puts "kept  [dict get $run name]: exit [dict get $run status]"
    return $run
}

# ----------------------------------------------------------------- reading
# A miss is kept; a run that did not give every figure stops the script.
proc crossings::read_run {run rows_of_bench} {
    variable sampled
    set output [dict get $run output]
    set bench [dict get $run bench]
    set point [point_label [dict get $run process] [dict get $run temp] [dict get $run vdd]]
    set mismatch [expr {[dict exists $run samples] ? [dict get $run samples] > 0 : 1}]
    set figures [figure_line $output $bench $point $mismatch]
    set results {}
    set missed 0
    foreach name $rows_of_bench {
        set row [row_line $output $name]
        if {[string first $point [dict get $row where]] != 0} {
            error "row $name is about [dict get $row where], not $point"
        }
        if {[dict get $row status] eq "missed"} {
            incr missed
        }
        dict set results $name $row
    }
    set status [dict get $run status]
    if {$status != 0 && !($status == 1 && $missed)} {
        error "signoff sim exited $status for [dict get $run name] with no row missed"
    }
    set folder [first_run_folder [dict get $run out] $bench $point]
    check_conditions $folder [dict get $run temp] [dict get $run vdd]
    set netlists [llength [glob -nocomplain -directory [file join [dict get $run out] netlists] *.spice]]
    dict set run view [view $output $netlists]
    dict set run figures $figures
    dict set run rows $results
    return $run
}

proc crossings::format_value {value} {
    if {$value eq ""} {
        return ""
    }
    return [format %.1f $value]
}

# One table row a locked row: mean, sigma, figure, limit, margin, result.
proc crossings::entries {run samples} {
    variable rows
    variable stretch
    set bench [dict get $run bench]
    set crossing [label [dict get $run process] [dict get $run temp] [dict get $run vdd]]
    set results [dict get $run rows]
    set entries {}
    if {$bench eq "sa_offset"} {
        set mean [dict get $results sa_offset_mean value]
        set sigma [dict get $results sa_offset_sigma value]
        set figure [expr {abs($mean) + 4 * $sigma}]
        lappend entries [list $bench $crossing "\\|mean\\| + 4 sigma" [format_value $mean] \
            [format_value $sigma] [format_value $figure] mV none "" measured $run]
        return $entries
    }
    foreach {name kind} [dict get $rows $bench] {
        set row [dict get $results $name]
        set value [dict get $row value]
        set mean ""
        set sigma ""
        set what $name
        if {$kind eq "margin"} {
            lassign [spread $row $samples] mean sigma
            set what "$name, mean - 3 sigma"
        }
        set limit [expr {[dict get $row bound] eq "no limit" ? "none" \
            : "[dict get $row bound] [format %g [dict get $row limit]]"}]
        if {$name in $stretch} {
            append limit " (stretch)"
        }
        set result [lindex [dict get $row status] 0]
        if {$result eq "missed"} {
            set result MISSED
        }
        lappend entries [list $bench $crossing $what [format_value $mean] [format_value $sigma] \
            [format %.4g $value] [dict get $row unit] $limit [format_value [margin $row $value]] \
            $result $run]
    }
    return $entries
}

# The figure that picks the worst crossing and shows a seed's move.
proc crossings::statistic {run samples} {
    set results [dict get $run rows]
    switch -- [dict get $run bench] {
        sa_offset {
            set mean [dict get $results sa_offset_mean value]
            return [expr {abs($mean) + 4 * [dict get $results sa_offset_sigma value]}]
        }
        default {
            return [dict get $results [dict get $run bench] value]
        }
    }
}

# ----------------------------------------------------------------- document
proc crossings::table {header lines} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach line $lines {
        set index 0
        foreach cell $line {
            if {[string length $cell] > [lindex $widths $index]} {
                lset widths $index [string length $cell]
            }
            incr index
        }
    }
    set widths [lmap width $widths {expr {max($width, 1)}}]
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set text "$rule\n"
    foreach line [list $header] {
        append text [string trimright [join [lmap cell $line width $widths {format %-*s $width $cell}] "  "]] "\n"
    }
    append text "$rule\n"
    foreach line $lines {
        set cells $line
        append text [string trimright [join [lmap cell $cells width $widths {format %-*s $width $cell}] "  "]] "\n"
    }
    append text "$rule\n"
    return $text
}

proc crossings::views {runs} {
    set views [lsort -unique [lmap run $runs {dict get $run view}]]
    return [join $views ", "]
}

proc crossings::paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return "[join $lines \n]\n\n"
}

proc crossings::run_table {runs} {
    set lines {}
    foreach run $runs {
        lappend lines [list [dict get $run name] [format %.0f [dict get $run seconds]] \
            [join [dict get $run command] " "]]
    }
    return [table {Run {Elapsed (s)} Command} $lines]
}

proc crossings::crossing_section {runs reruns samples trial {unmeasured {}}} {
    variable rows
    set lines {}
    foreach bench [dict keys $rows] {
        foreach run $runs {
            if {[dict get $run bench] ne $bench} {
                continue
            }
            foreach entry [entries $run $samples] {
                lassign $entry bench crossing what mean sigma figure unit limit margin result
                lappend lines [list $bench $crossing $what $mean $sigma $figure $unit $limit \
                    $margin $result [dict get [lindex $entry end] name]]
            }
        }
    }
    set text "1 Crossings\n===========\n\n"
    append text [paragraph "The sign-off corners pair each process with one end of the\
        temperature and supply range. make crossings runs every short testbench of the\
        sign-off configuration at the crossings that those corners leave out (ss, ff and\
        fs at 85 C and 1.62 V, sf at -20 C and 1.62 V, and pd_current also at 85 C and\
        1.98 V at sf, fs, ss and tt). The runs below were made on the [views $runs] view,\
        with $samples mismatch samples for the rows that have samples."]
    if {$trial} {
        append text [paragraph "Note that this is a trial. Only the runs listed below\
            were made, and the rest of the sweep has not been run."]
    }
    append text [paragraph "The results are listed in the table below. The limit is the\
        specification's where the row has one, and a figure outside it is marked MISSED.\
        The sampled margins give mean - 3 sigma and the amplifier offset gives \\|mean\\| + 4\
        sigma, which enters the sense margin."]
    append text [table {Bench Crossing Figure Mean Sigma Value Unit Limit Margin Result Run} $lines]
    append text \n
    if {[llength $reruns]} {
        set seed [dict get [lindex $reruns 1] seed]
        set moves {}
        foreach {first second} $reruns {
            set before [statistic $first $samples]
            set after [statistic $second $samples]
            lappend moves [list [dict get $first bench] \
                [label [dict get $first process] [dict get $first temp] [dict get $first vdd]] \
                [format %.1f $before] [format %.1f $after] [format %.1f [expr {$after - $before}]] \
                [dict get $second name]]
        }
        append text [paragraph "Each sampled testbench was run again at its worst crossing\
            with seed $seed. The table below shows how far its statistic (mV) moves between\
            two draws of $samples samples."]
        append text [table [list Bench Crossing {Seed 0} "Seed $seed" Move Run] $moves]
        append text \n
    }
    if {[llength $unmeasured]} {
        set misses {}
        foreach pair $unmeasured {
            lassign $pair run reason
            lappend misses [list [dict get $run bench] \
                [label [dict get $run process] [dict get $run temp] [dict get $run vdd]] \
                [string range [lindex [split $reason \n] 0] 0 119] [dict get $run name]]
        }
        append text [paragraph "The runs below gave no figure, and each counts as a miss.\
            The reason is the first line of what the script read from the run."]
        append text [table {Bench Crossing Reason Run} $misses]
        append text \n
    }
    append text [paragraph "The runs were made with the commands below. The elapsed time\
        is that of the whole signoff sim call."]
    append text [run_table [concat $runs [lmap pair $unmeasured {lindex $pair 0}] \
        [lmap {first second} $reruns {set second}]]]
    return $text
}

proc crossings::mismatch_section {runs samples trial} {
    set lines {}
    set wrong {}
    foreach run $runs {
        set results [dict get $run rows]
        set crossing [label [dict get $run process] [dict get $run temp] [dict get $run vdd]]
        set nominal [dict get $results bl_split value]
        foreach {name figure} {split_spread split_mv close_split_spread close_split_mv
                close_saout_spread close_saout_mv} {
            lassign [spread [dict get $results $name] $samples] mean sigma
            lassign [dict get [dict get $run figures] $figure] least greatest
            if {$greatest eq ""} {
                error "$figure of [dict get $run name] is the same in every sample"
            }
            lappend lines [list $crossing $figure [format %.1f $mean] [format %.1f $sigma] \
                [format %.1f $least] [format %.1f $greatest] \
                [expr {$figure eq "split_mv" ? [format %.1f $nominal] : ""}] [dict get $run name]]
        }
        set row [dict get $results wrong_output]
        if {[dict get $row count] ne $samples} {
            error "wrong_output of [dict get $run name] has [dict get $row count] values, not $samples"
        }
        lappend wrong [list $crossing [dict get $row count] [dict get $row outside] \
            [expr {[dict get $row status] eq "missed" ? "MISSED" : "met"}] [dict get $run name]]
    }
    set text "2 Read split under mismatch\n===========================\n\n"
    append text [paragraph "The read is decided when the output latch closes at the fall\
        of SAE, because the static amplifier follows the growing split while the latch is\
        open. The read_split testbench was therefore run over $samples mismatch samples at\
        the ss and fs corners, on the [views $runs] view. It gives the split at the 50 %\
        point of SAE (split_mv), and the split and the amplifier output when the latch\
        closes (close_split_mv, close_saout_mv)."]
    if {$trial} {
        append text [paragraph "Note that this is a trial. Only the runs listed below\
            were made."]
    }
    append text [paragraph "The figures are listed below in mV. The nominal column is the\
        run without mismatch."]
    append text [table {Corner Figure Mean Sigma Least Greatest Nominal Run} $lines]
    append text \n
    append text [paragraph "A sample whose Q is wrong at the end of the read counts as a\
        wrong output (wrong_output = 1). Any wrong output misses the limit of none, which\
        is the project's own and not the specification's."]
    append text [table {Corner Samples {Wrong outputs} Result Run} $wrong]
    append text \n
    append text [paragraph "The runs were made with the commands below."]
    append text [run_table $runs]
    return $text
}

# Each target rewrites its own section and keeps the other as it stands.
proc crossings::write_document {path part section} {
    set sections [dict create \
        1 "1 Crossings\n===========\n\n[paragraph {The crossings (make crossings) have not been run yet.}]" \
        2 "2 Read split under mismatch\n===========================\n\n[paragraph {The read split under mismatch (make read_split_mismatch) has not been run yet.}]"]
    if {[file exists $path]} {
        set handle [open $path r]
        set old [read $handle]
        close $handle
        set first [string first "1 Crossings\n" $old]
        set second [string first "2 Read split under mismatch\n" $old]
        if {$first >= 0 && $second > $first} {
            dict set sections 1 "[string trimright [string range $old $first [expr {$second - 1}]]]\n\n"
            dict set sections 2 "[string trimright [string range $old $second end]]\n"
        }
    }
    dict set sections $part $section
    set text ".. Generated by scripts/crossings.tcl (make crossings, make read_split_mismatch).\n\n"
    append text "=======================\nKAMRAM corner crossings\n=======================\n\n"
    append text [paragraph "KAMRAM is a 64-word by 4-bit SRAM hard macro in SKY130 for the\
        always-on domain. The figures below come from its short testbenches, run with\
        signoff sim outside CI at conditions that the sign-off corners do not reach."]
    append text "[string trimright [dict get $sections 1]]\n\n[string trimright [dict get $sections 2]]\n"
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ----------------------------------------------------------------- main
proc crossings::main {arguments} {
    variable rows
    variable sampled
    variable seed
    set samples $crossings::samples
    set jobs 3
    set dry 0
    set only {}
    set keep {}
    set part [lindex $arguments 0]
    if {$part ni {crossings mismatch}} {
        error "usage: crossings.tcl crossings|mismatch \[--dry-run\] \[--only RUN,RUN\] \[--keep RUN,RUN\] \[--samples N\] \[-j N\]"
    }
    set options [lrange $arguments 1 end]
    while {[llength $options]} {
        set options [lassign $options option]
        if {$option eq "--dry-run"} {
            set dry 1
            continue
        }
        if {[llength $options] == 0} {
            error "$option needs a value"
        }
        set options [lassign $options value]
        switch -- $option {
            --only    { set only [split $value ,] }
            --keep    { set keep [split $value ,] }
            --samples { set samples [check_number $value --samples] }
            -j        { set jobs [check_number $value -j] }
            default   { error "unknown option $option" }
        }
    }
    if {$jobs < 1 || $jobs > 3} {
        error "-j takes 1 to 3: the machine is shared"
    }
    set samples [expr {int($samples)}]

    if {$part eq "mismatch"} {
        set config benches/crossings/mismatch.toml
        set runs [mismatch_runs $samples]
    } else {
        set config signoff/kamram.toml
        set runs [first_pass $samples]
    }
    if {[llength $only]} {
        set runs [lmap run $runs {expr {[dict get $run name] in $only ? $run : [continue]}}]
        if {[llength $runs] != [llength $only]} {
            error "--only names a run that this target does not make"
        }
    }

    if {$dry} {
        foreach run $runs {
            puts [join [command $config $run] " "]
        }
        set count [llength $runs]
        if {$part eq "crossings" && ![llength $only]} {
            foreach bench $sampled {
                puts "signoff sim $config $bench at its worst crossing with --samples $samples --seed $seed"
            }
            incr count [llength $sampled]
        }
        puts "$count runs"
        return
    }

    # Runs named by --keep are read back from their folders instead of run
    # again, for benches that a design change does not reach.
    set kept {}
    foreach name $keep {
        set found [lmap run $runs {expr {[dict get $run name] eq $name ? $run : [continue]}}]
        if {[llength $found] != 1} {
            error "--keep names a run that this target does not make: $name"
        }
        lappend kept [load_run [lindex $found 0]]
    }
    set runs [lmap run $runs {expr {[dict get $run name] in $keep ? [continue] : $run}}]
    set finished [concat $kept [run_all $config $runs $jobs]]
    set runs [concat $kept $runs]
    set order [lmap run $runs {dict get $run name}]
    set finished [lsort -command [list apply {{order one two} {
        expr {[lsearch $order [dict get $one name]] - [lsearch $order [dict get $two name]]}
    }} $order] $finished]

    set read {}
    set unmeasured {}
    set failures 0
    foreach run $finished {
        if {$part eq "mismatch"} {
            set names {bl_split wrong_output split_spread close_split_spread close_saout_spread}
        } else {
            set names [lmap {name kind} [dict get $rows [dict get $run bench]] {set name}]
        }
        if {[catch {read_run $run $names} result]} {
            puts stderr "crossings: [dict get $run name] failed: $result"
            puts stderr "crossings: see [dict get $run out]/signoff.txt"
            lappend unmeasured [list $run $result]
            incr failures
        } else {
            lappend read $result
        }
    }
    # A crossing run that gave no figure is written down as a miss, and the
    # target still fails. The mismatch section takes only complete runs.
    if {$failures && $part eq "mismatch"} {
        puts stderr "crossings: $failures of [llength $finished] runs failed; doc/crossings.rst not written"
        exit 1
    }

    set trial [expr {[llength $only] > 0 || $samples != $crossings::samples}]
    if {$part eq "mismatch"} {
        write_document doc/crossings.rst 2 [mismatch_section $read $samples $trial]
        puts "crossings: wrote section 2 of doc/crossings.rst"
        return
    }

    # Second draw at each sampled bench's worst crossing
    set reruns {}
    foreach bench $sampled {
        set candidates [lmap run $read {expr {[dict get $run bench] eq $bench ? $run : [continue]}}]
        if {[llength $candidates] == 0} {
            continue
        }
        set values [lmap run $candidates {statistic $run $samples}]
        set worst [lindex $candidates [worst $values [expr {$bench eq "sa_offset" ? "high" : "low"}]]]
        lappend reruns $worst [make_run $bench [dict get $worst process] [dict get $worst temp] \
            [dict get $worst vdd] $samples $seed]
    }
    if {[llength $reruns]} {
        set again [run_all $config [lmap {first second} $reruns {set second}] $jobs]
        set paired {}
        foreach {first second} $reruns {
            foreach candidate $again {
                if {[dict get $candidate name] eq [dict get $second name]} {
                    set done $candidate
                }
            }
            set bench [dict get $first bench]
            set names [lmap {name kind} [dict get $rows $bench] {set name}]
            if {[catch {read_run $done $names} result]} {
                puts stderr "crossings: [dict get $second name] failed: $result"
                exit 1
            }
            lappend paired $first $result
        }
        set reruns $paired
    }

    write_document doc/crossings.rst 1 [crossing_section $read $reruns $samples $trial $unmeasured]
    puts "crossings: wrote section 1 of doc/crossings.rst"
    if {$failures} {
        puts stderr "crossings: $failures of [llength $finished] runs gave no figure, listed as misses"
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cd [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {crossings::main $::argv} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
