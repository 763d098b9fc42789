# ---------------------------------------------------------------------------
# power.tcl : active current split by block group and cycle
# ---------------------------------------------------------------------------
# Runs as a signoff command bench. The active_current deck runs on the
# metered core, benches/gen/kamram_core_power.inc, beside a plain run of the
# same deck that gives the figure the split must add up to.

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval power {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable period_ns 20.0
    variable rails {VDD VVDD VSS VSSA}

    # Split cells: the group of each device, tried in order on its drain,
    # gate and source. A device on the rails alone is a dummy of the group
    # given for dummies. Capacitors to a supply go to the wire group.
    variable split_rules {
        kamram_slice {
            rules {
                {any {^xcell}}               cells
                {any {^xsense_}}             sense
                {gate {^SAE$}}               sense
                {any {^SAOUT$}}              sense
                {any {^xwrite_}}             write
                {gate {^(DIN|WREN|WRENN)$}}  write
                {gate {^PCHD_N$}}            dataline
                {gate {^PCH_N[0-3]$}}         bitline
                {gate {^SELN?[0-3]$}}        mux
            }
            dummies sense
            wire    slicewire
        }
        kamram_ctrl {
            rules {
                {drain_source {^(CLKLN|CKS|CLKL|PCHB|PCH_N|PCHD_N|PDS)$}} clock
                {any {.}}                                               control
            }
            dummies {}
            wire    {}
        }
    }

    # Schematic instances of the slice by group, for the device check
    variable slice_blocks {
        {^xcell}           cells
        {^xprecharge_data$} dataline
        {^xprecharge[0-9]$} bitline
        {^xmux$}           mux
        {^xwrite$}         write
        {^xsense$}         sense
    }

    # Table rows: label, the metered nets summed into it. HEADER_OWN is the
    # header's own share, its VDD net less every VVDD net.
    variable parts {
        bitline_precharge   "Bitline precharge"            {VDD_BITLINE}
        dataline_precharge  "Data-line precharge"          {VDD_DATALINE}
        mux                 "Column mux wells"             {VDD_MUX}
        write_drivers       "Write drivers"                {VVDD_WRITE VDD_WRITE}
        column_decoder      "Column decoder, mux selects"  {VVDD_COLDEC VDD_COLDEC}
        sense_amplifiers    "Sense amplifiers"             {VVDD_SENSE VDD_SENSE}
        clock_drivers       "Clock and precharge drivers"  {VDD_CLOCK}
        input_latches       "Input latches"                {VVDD_INLATCH VDD_INLATCH}
        output_latches      "Output latches, 30 fF loads"  {VDD_OUTLATCH}
        decode              "Row decoder and word lines"   {VVDD_DECODE VDD_DECODE}
        control             "Control"                      {VVDD_CONTROL VDD_CONTROL}
        replica             "Replica"                      {VVDD_REPLICA VDD_REPLICA}
        cells               "Array cells"                  {VDD_CELLS}
        slice_wiring        "Slice wiring to the supplies" {VVDD_SLICEWIRE VDD_SLICEWIRE}
        header              "Header"                       {HEADER_OWN}
        footer              "Footer"                       {VDD_FOOTER}
    }
    variable groups {
        "Bitlines, 16 columns"                  {bitline_precharge}
        "Data lines and mux selects"            {dataline_precharge mux write_drivers column_decoder}
        "Sense amplifiers"                      {sense_amplifiers}
        "Precharge and clock drivers"           {clock_drivers}
        "Input and output latches, 30 fF loads" {input_latches output_latches}
        "Decode, word lines, control, replica"  {decode control replica}
        "Rest: cells, wiring, header, footer"   {cells slice_wiring header footer}
    }
}

# ----------------------------------------------------------------- netlists
proc power::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Lines of a netlist with continuations joined and comments dropped
proc power::card_lines {text} {
    set cards {}
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "continuation with no card before it"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# Ports and body cards of one subcircuit
proc power::subckt {text name} {
    set inside 0
    set body {}
    set ports {}
    foreach card [card_lines $text] {
        set tokens [regexp -all -inline {\S+} $card]
        set keyword [string tolower [lindex $tokens 0]]
        if {!$inside && $keyword eq ".subckt" && [lindex $tokens 1] eq $name} {
            set inside 1
            set ports [lrange $tokens 2 end]
        } elseif {$inside && $keyword eq ".ends"} {
            return [list $ports $body]
        } elseif {$inside} {
            lappend body $card
        }
    }
    error "no subcircuit $name"
}

# A MOS card: name, drain, gate, source, body, model, width and length
proc power::device {card} {
    set tokens [regexp -all -inline {\S+} $card]
    if {[llength $tokens] < 6 || ![regexp {^sky130_fd_pr__[np]fet_01v8$} [lindex $tokens 5]]} {
        return {}
    }
    set width ""
    set length ""
    foreach token [lrange $tokens 6 end] {
        regexp {^w=(.*)$} $token -> width
        regexp {^l=(.*)$} $token -> length
    }
    if {![string is double -strict $width] || ![string is double -strict $length]} {
        error "device without w and l: $card"
    }
    return [dict create name [lindex $tokens 0] drain [lindex $tokens 1] \
        gate [lindex $tokens 2] source [lindex $tokens 3] body [lindex $tokens 4] \
        model [lindex $tokens 5] w $width l $length rest [lrange $tokens 5 end]]
}

# ----------------------------------------------------------------- split
proc power::rule_holds {device where pattern} {
    switch -- $where {
        gate         { set nets [list [dict get $device gate]] }
        drain_source { set nets [list [dict get $device drain] [dict get $device source]] }
        any          { set nets [list [dict get $device drain] [dict get $device gate] [dict get $device source]] }
        default      { error "unknown rule place $where" }
    }
    foreach net $nets {
        if {[regexp $pattern $net]} {
            return 1
        }
    }
    return 0
}

proc power::is_dummy {device} {
    variable rails
    foreach terminal {drain gate source} {
        if {[dict get $device $terminal] ni $rails} {
            return 0
        }
    }
    return 1
}

proc power::device_group {cell device} {
    variable split_rules
    set spec [dict get $split_rules $cell]
    if {[is_dummy $device]} {
        if {[dict get $spec dummies] eq ""} {
            error "$cell: dummy [dict get $device name] has no group"
        }
        return [dict get $spec dummies]
    }
    foreach {rule group} [dict get $spec rules] {
        if {[rule_holds $device {*}$rule]} {
            return $group
        }
    }
    error "$cell: device [dict get $device name] fits no group"
}

proc power::supply_net {cell net group supplies} {
    if {$net ni {VDD VVDD}} {
        return $net
    }
    set metered "${net}_[string toupper $group]"
    if {$metered ni $supplies} {
        error "$cell: group $group needs $metered, which the metered core does not give it"
    }
    return $metered
}

# The cell with every supply terminal on its group's net. Returns the
# subcircuit text and the devices of each group.
proc power::split_cell {cell text supplies} {
    variable split_rules
    lassign [subckt $text $cell] ports body
    set kept {}
    foreach port $ports {
        if {$port ni {VDD VVDD}} {
            lappend kept $port
        }
    }
    set wire [dict get $split_rules $cell wire]

    set cards {}
    set members [dict create]
    set used {}
    foreach card $body {
        set tokens [regexp -all -inline {\S+} $card]
        set kind [string tolower [string index $card 0]]
        set device [device $card]
        if {$device ne {}} {
            set group [device_group $cell $device]
            dict lappend members $group $device
            set nodes {}
            foreach terminal {drain gate source body} {
                lappend nodes [supply_net $cell [dict get $device $terminal] $group $supplies]
            }
            lappend cards [join [list [dict get $device name] {*}$nodes {*}[dict get $device rest]]]
            lappend used {*}$nodes
        } elseif {$kind eq "c" && [llength $tokens] == 4} {
            set nodes [lrange $tokens 1 2]
            if {[lsearch -regexp $nodes {^V?VDD$}] >= 0} {
                if {$wire eq ""} {
                    error "$cell: capacitor [lindex $tokens 0] on a supply has no group"
                }
                set nodes [lmap net $nodes {supply_net $cell $net $wire $supplies}]
            }
            lappend cards [join [list [lindex $tokens 0] {*}$nodes [lindex $tokens 3]]]
            lappend used {*}$nodes
        } elseif {[regexp {(^|\s)V?VDD(\s|$)} $card]} {
            error "$cell: no group for the supply on '$card'"
        } else {
            lappend cards $card
        }
    }
    foreach net $supplies {
        if {$net ni $used} {
            error "$cell: no device of the split is on $net"
        }
    }

    set out [list "* ${cell}_power, generated by scripts/power.tcl" \
        ".subckt ${cell}_power [join [concat $kept $supplies]]"]
    lappend out {*}$cards ".ends ${cell}_power"
    return [list [join $out "\n"] $members]
}

# ----------------------------------------------------------------- device check
# Total width of each model and length: the fingers of a drawn device
# add up to the schematic device.
proc power::widths {devices} {
    set total [dict create]
    foreach device $devices {
        set key "[dict get $device model] l=[format %g [dict get $device l]]"
        if {![dict exists $total $key]} {
            dict set total $key 0.0
        }
        dict set total $key [expr {[dict get $total $key] + [dict get $device w]}]
    }
    return $total
}

proc power::same_widths {left right} {
    if {[lsort [dict keys $left]] ne [lsort [dict keys $right]]} {
        return 0
    }
    dict for {key width} $left {
        if {abs($width - [dict get $right $key]) > 1e-6} {
            return 0
        }
    }
    return 1
}

# Schematic devices of each slice group, from the slice's schematic and the
# block cells that the netlist holds
proc power::slice_schematic {slice_text cells_text} {
    variable slice_blocks
    lassign [subckt $slice_text kamram_slice] ports body
    set members [dict create]
    foreach card $body {
        set tokens [regexp -all -inline {\S+} $card]
        set instance [lindex $tokens 0]
        if {![string match -nocase x* $instance]} continue
        set group ""
        foreach {pattern name} $slice_blocks {
            if {[regexp $pattern $instance]} {
                set group $name
                break
            }
        }
        if {$group eq ""} {
            error "slice schematic: no group for $instance"
        }
        lassign [subckt $cells_text [lindex $tokens end]] block_ports block_body
        foreach block_card $block_body {
            set device [device $block_card]
            if {$device ne {}} {
                dict lappend members $group $device
            }
        }
    }
    return $members
}

# One line a group. A group whose widths differ from the schematic stops
# the run.
proc power::check_devices {extracted schematic} {
    set lines {}
    foreach group [lsort [dict keys $schematic]] {
        if {![dict exists $extracted $group]} {
            error "extracted slice has no device of group $group"
        }
        set drawn {}
        set dummies 0
        foreach device [dict get $extracted $group] {
            if {[is_dummy $device]} {
                incr dummies
            } else {
                lappend drawn $device
            }
        }
        set expected [dict get $schematic $group]
        if {![same_widths [widths $drawn] [widths $expected]]} {
            error "extracted group $group: widths [widths $drawn] differ from the schematic's [widths $expected]"
        }
        lappend lines [format "  %-9s %3d extracted devices (%d dummies), %3d in the schematic, widths agree" \
            $group [llength [dict get $extracted $group]] $dummies [llength $expected]]
    }
    foreach group [dict keys $extracted] {
        if {![dict exists $schematic $group]} {
            error "extracted group $group is not in the schematic"
        }
    }
    return $lines
}

# ----------------------------------------------------------------- charge
# Times and columns of an ngspice wrdata file written with wr_vecnames
# and wr_singlescale
proc power::read_columns {path} {
    variable number
    set handle [open $path r]
    set header [gets $handle]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2} {
        close $handle
        error "$path: no column names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set count [llength $names]
    set line_number 1
    set times {}
    while {[gets $handle line] >= 0} {
        incr line_number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} continue
        if {[llength $values] != $count} {
            close $handle
            error "$path line $line_number: [llength $values] values, not $count"
        }
        foreach name $names value $values {
            if {![regexp "^$number\$" $value]} {
                close $handle
                error "$path line $line_number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    close $handle
    set times [dict get $columns [lindex $names 0]]
    if {[llength $times] < 2} {
        error "$path holds fewer than two points"
    }
    set previous -Inf
    foreach time $times {
        if {$time < $previous} {
            error "$path: time runs backwards at $time"
        }
        set previous $time
    }
    return [list $times [dict remove $columns [lindex $names 0]]]
}

proc power::value_at {times values index time} {
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Charge of a current between two times, trapezoids on the simulator's
# points with the ends interpolated
proc power::charge {times values from to} {
    if {$to <= $from} {
        error "window $from to $to is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to lies outside the run, [lindex $times 0] to [lindex $times end]"
    }
    set total 0.0
    set last [expr {[llength $times] - 1}]
    for {set index 0} {$index < $last} {incr index} {
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        if {$t1 <= $from} continue
        if {$t0 >= $to} break
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b <= $a} continue
        set va [value_at $times $values $index $a]
        set vb [value_at $times $values $index $b]
        set total [expr {$total + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return $total
}

# Average current of one column over the write and the read cycles, in uA.
# Cycles alternate from the window's start, a write first.
proc power::cycle_currents {times values start_ns cycles} {
    variable period_ns
    if {$cycles < 2 || $cycles % 2} {
        error "$cycles cycles do not pair into writes and reads"
    }
    set write 0.0
    set read 0.0
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set from [expr {($start_ns + $cycle * $period_ns) * 1e-9}]
        set to [expr {$from + $period_ns * 1e-9}]
        set q [charge $times $values $from $to]
        if {$cycle % 2} {
            set read [expr {$read + $q}]
        } else {
            set write [expr {$write + $q}]
        }
    }
    set span [expr {$cycles / 2 * $period_ns * 1e-9}]
    return [list [expr {$write / $span * 1e6}] [expr {$read / $span * 1e6}]]
}

# Write and read currents of every metered net, keyed by net, and of the
# supply, keyed SUPPLY. The supply's source current is negated.
proc power::net_currents {columns times start_ns cycles} {
    set currents [dict create]
    dict for {name values} $columns {
        if {[regexp -nocase {^(?:i\()?vmeter_([a-z]+_[a-z]+)} $name -> net]} {
            dict set currents [string toupper $net] [cycle_currents $times $values $start_ns $cycles]
        } elseif {[regexp -nocase {^(?:i\()?vsupply} $name]} {
            set negated [lmap value $values {expr {-$value}}]
            dict set currents SUPPLY [cycle_currents $times $negated $start_ns $cycles]
        }
    }
    if {![dict exists $currents SUPPLY]} {
        error "no supply current among the columns"
    }
    return $currents
}

# Rows of the parts table: key, label, write, read. The header's own
# share is its VDD net less the VVDD nets that it feeds.
proc power::part_currents {currents} {
    variable parts
    set metered [dict remove $currents SUPPLY]
    set vvdd {0.0 0.0}
    dict for {net pair} $metered {
        if {[string match VVDD_* $net]} {
            set vvdd [list [expr {[lindex $vvdd 0] + [lindex $pair 0]}] [expr {[lindex $vvdd 1] + [lindex $pair 1]}]]
        }
    }
    if {[dict exists $metered VDD_HEADER]} {
        lassign [dict get $metered VDD_HEADER] write read
        dict set metered HEADER_OWN [list [expr {$write - [lindex $vvdd 0]}] [expr {$read - [lindex $vvdd 1]}]]
    }

    set rows {}
    set claimed {VDD_HEADER}
    foreach {key label nets} $parts {
        set write 0.0
        set read 0.0
        foreach net $nets {
            if {![dict exists $metered $net]} {
                error "no metered net $net for $label"
            }
            lassign [dict get $metered $net] w r
            set write [expr {$write + $w}]
            set read [expr {$read + $r}]
            lappend claimed $net
        }
        lappend rows [list $key $label $write $read]
    }
    foreach net [dict keys $metered] {
        if {$net ni $claimed} {
            error "metered net $net is in no part"
        }
    }
    return $rows
}

proc power::group_currents {rows} {
    variable groups
    set out {}
    foreach {label keys} $groups {
        set write 0.0
        set read 0.0
        foreach key $keys {
            set found 0
            foreach row $rows {
                if {[lindex $row 0] eq $key} {
                    set write [expr {$write + [lindex $row 2]}]
                    set read [expr {$read + [lindex $row 3]}]
                    set found 1
                }
            }
            if {!$found} {
                error "no part $key for $label"
            }
        }
        lappend out [list $label $label $write $read]
    }
    return $out
}

proc power::table {title heading rows total} {
    set out [list "" $title ""]
    lappend out [format "| %-38s | %12s | %12s | %12s | %7s |" $heading "Write uA" "Read uA" "Average uA" Share]
    lappend out "|[string repeat - 40]|[string repeat - 14]|[string repeat - 14]|[string repeat - 14]|[string repeat - 9]|"
    set sum_write 0.0
    set sum_read 0.0
    foreach row $rows {
        lassign $row key label write read
        set average [expr {($write + $read) / 2.0}]
        set sum_write [expr {$sum_write + $write}]
        set sum_read [expr {$sum_read + $read}]
        lappend out [format "| %-38s | %12.2f | %12.2f | %12.2f | %6.1f%% |" \
            $label $write $read $average [expr {100.0 * $average / $total}]]
    }
    set average [expr {($sum_write + $sum_read) / 2.0}]
    lappend out [format "| %-38s | %12.2f | %12.2f | %12.2f | %6.1f%% |" \
        Sum $sum_write $sum_read $average [expr {100.0 * $average / $total}]]
    return $out
}

# ----------------------------------------------------------------- deck
# Measuring window of the active_current stimulus, start in ns and cycles
proc power::window {stimulus} {
    variable number
    variable period_ns
    if {![regexp "idd_active avg i\\(vsupply\\) from=($number)n to=($number)n" $stimulus -> from to]} {
        error "active_current stimulus has no measuring window"
    }
    set cycles [expr {($to - $from) / $period_ns}]
    if {abs($cycles - round($cycles)) > 1e-6} {
        error "window $from to $to ns is not whole cycles"
    }
    return [list [expr {double($from)}] [expr {int(round($cycles))}]]
}

# The expanded active_current deck with the metered core in place of the
# product core: a zero-volt source on each group's supply net.
proc power::metered_deck {text core_ports power_ports} {
    set cards [split $text "\n"]
    set start [lsearch -regexp $cards {^xdut\s}]
    if {$start < 0} {
        error "deck has no xdut"
    }
    set end $start
    set nodes [lrange [regexp -all -inline {\S+} [lindex $cards $start]] 1 end]
    while {[string index [lindex $cards [expr {$end + 1}]] 0] eq "+"} {
        incr end
        lappend nodes {*}[lrange [regexp -all -inline {\S+} [string range [lindex $cards $end] 1 end]] 0 end]
    }
    if {[lindex $nodes end] ne "kamram_core" || [llength $nodes] != [llength $core_ports] + 1} {
        error "xdut does not match the kamram_core ports"
    }
    set bench [dict create]
    foreach port $core_ports node [lrange $nodes 0 end-1] {
        dict set bench $port $node
    }

    set meters {}
    set saves {}
    set connections {}
    foreach port $power_ports {
        if {[dict exists $bench $port]} {
            lappend connections [dict get $bench $port]
        } elseif {$port eq "VVDD"} {
            lappend connections vvdd
        } elseif {[regexp {^(V?VDD)_[A-Z]+$} $port -> supply]} {
            set net [string tolower $port]
            lappend meters "vmeter_$net [string tolower $supply] $net 0"
            lappend saves "i(vmeter_$net)"
            lappend connections $net
        } else {
            error "metered core port $port has no bench net"
        }
    }

    set out [list "* group supplies, metered"]
    lappend out {*}$meters
    lappend out "xdut [join $connections] kamram_core_power"
    set cards [lreplace $cards $start $end {*}$out]

    lappend saves "i(vsupply)"
    set last [lsearch -regexp $cards {^\.end\s*$}]
    if {$last < 0} {
        error "deck has no .end"
    }
    set tail [list ".save [join $saves]" ".control" "set wr_singlescale" "set wr_vecnames" \
        "wrdata power_currents.txt [join $saves]" ".endc"]
    set cards [linsert $cards $last {*}$tail]
    return [join $cards "\n"]
}

proc power::write_deck {path title header netlist extra body} {
    set handle [open $path w]
    puts $handle $title
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    foreach include $extra {
        puts $handle ".include $include"
    }
    puts $handle $body
    close $handle
}

# Starts ngspice on each deck at once and waits for all of them. Each
# log is written as it comes, so that neither run stalls on a full pipe.
proc power::collect {name pipe log} {
    variable running
    puts -nonewline $log [read $pipe]
    flush $log
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        set running($name) [expr {[catch {close $pipe}] ? "failed" : "done"}]
        close $log
        incr ::power::finished
    }
}

proc power::run_decks {folder names} {
    variable running
    set ::power::finished 0
    foreach name $names {
        set deck [file join $folder $name.sp]
        set log [open [file join $folder $name.log] w]
        set pipe [open [list | ngspice -b $deck < /dev/null 2>@1] r]
        fconfigure $pipe -blocking 0
        set running($name) ""
        fileevent $pipe readable [list power::collect $name $pipe $log]
    }
    set failed {}
    foreach name $names {
        while {$running($name) eq ""} {
            vwait ::power::finished
        }
        if {$running($name) eq "failed"} {
            lappend failed $name
        }
    }
    if {[llength $failed]} {
        error "ngspice failed on [join $failed {, }], see the logs in $folder"
    }
    set logs [dict create]
    foreach name $names {
        set text [read_text [file join $folder $name.log]]
        if {[regexp -line {^Error.*$} $text line]} {
            error "$name: $line"
        }
        if {[regexp -line {^.*figures withheld.*$} $text line]} {
            error "$name: $line"
        }
        if {[model::figure $text errors] != 0} {
            error "$name read wrong data"
        }
        dict set logs $name $text
    }
    return $logs
}

# ----------------------------------------------------------------- main
proc power::main {} {
    model::require_env {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
    set root [file dirname [file dirname [file normalize [info script]]]]
    set folder $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set cells_text [read_text $netlist]
    set cells [model::netlist_cells $netlist]
    cd $folder

    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    close $handle

    # metered core and its split cells
    set core_path [file join $root benches gen kamram_core_power.inc]
    set core_text [read_text $core_path]
    set split_text {}
    set members [dict create]
    foreach cell {kamram_slice kamram_ctrl} {
        set instance ""
        foreach card [card_lines $core_text] {
            set tokens [regexp -all -inline {\S+} $card]
            if {[lindex $tokens end] eq "${cell}_power"} {
                set instance $tokens
                break
            }
        }
        if {$instance eq ""} {
            error "metered core has no instance of ${cell}_power"
        }
        lassign [subckt $cells_text $cell] ports
        set others [llength [lsearch -all -inline -not -regexp $ports {^V?VDD$}]]
        set supplies [lrange $instance [expr {$others + 1}] end-1]
        lassign [split_cell $cell $cells_text $supplies] text cell_members
        lappend split_text $text
        dict set members $cell $cell_members
    }
    set split_path [file join $folder split_cells.inc]
    set handle [open $split_path w]
    puts $handle [join $split_text "\n\n"]
    close $handle

    set checks [list "Extracted slice devices by group, against the schematic blocks:"]
    set schematic [slice_schematic [read_text [file join $root cells kamram_slice.spice]] $cells_text]
    lappend checks {*}[check_devices [dict get $members kamram_slice] $schematic]
    foreach group [lsort [dict keys [dict get $members kamram_ctrl]]] {
        lappend checks [format "  ctrl %-9s %3d schematic devices" $group [llength [dict get $members kamram_ctrl $group]]]
    }

    # the two decks
    set deck_path [file join $root benches active_current.sp]
    set deck [model::expand $deck_path $root [concat $cells kamram_core]]
    set title [lindex [split $deck "\n"] 0]
    set body [join [lrange [split $deck "\n"] 1 end] "\n"]
    lassign [subckt [read_text [file join $root cells kamram_core.spice]] kamram_core] core_ports
    lassign [subckt $core_text kamram_core_power] power_ports
    # Every meter's current is held to abstol in each Newton step, and at
    # the default 1 pA the nets that carry little current tripled the
    # transient's run time. 1 nA is far below any group's current, and the
    # plain deck keeps the default.
    write_deck [file join $folder power.sp] $title $header $netlist [list $split_path $core_path] \
        ".option abstol=1e-9\n[metered_deck $body $core_ports $power_ports]"
    set plain [model::expand $deck_path $root $cells]
    write_deck [file join $folder active_current.sp] $title $header $netlist {} \
        [join [lrange [split $plain "\n"] 1 end] "\n"]

    set logs [run_decks $folder {power active_current}]
    set active_ua [model::figure [dict get $logs active_current] iavg_ua]
    set deck_ua [model::figure [dict get $logs power] iavg_ua]

    # split by cycle
    lassign [window [read_text [file join $root benches gen active_current_stimulus.inc]]] start_ns cycles
    lassign [read_columns [file join $folder power_currents.txt]] times columns
    set currents [net_currents $columns $times $start_ns $cycles]
    set parts [part_currents $currents]
    set total [expr {([lindex [dict get $currents SUPPLY] 0] + [lindex [dict get $currents SUPPLY] 1]) / 2.0}]
    set sum 0.0
    foreach row $parts {
        set sum [expr {$sum + ([lindex $row 2] + [lindex $row 3]) / 2.0}]
    }

    set error_pct [expr {100.0 * ($sum - $active_ua) / $active_ua}]
    set report $checks
    lappend report {*}[table "Active current by block group, $cycles cycles from $start_ns ns, write first" \
        Group [group_currents $parts] $total]
    lappend report {*}[table "Active current by part" Part $parts $total]
    lappend report "" \
        [format "Sum of the groups %.2f uA, metered deck's supply %.2f uA (its iavg_ua %.2f uA)" $sum $total $deck_ua] \
        [format "active_current iavg_ua %.2f uA from the plain deck: the sum differs by %+.2f %%, %s the 2 %% allowed" \
            $active_ua $error_pct [expr {abs($error_pct) <= 2.0 ? "within" : "OUTSIDE"}]]
    set handle [open [file join $folder power_table.txt] w]
    puts $handle [join $report "\n"]
    close $handle
    puts [join $report "\n"]
    puts ""
    foreach row $parts {
        puts [format "%s_ua = %.3f" [lindex $row 0] [expr {([lindex $row 2] + [lindex $row 3]) / 2.0}]]
    }
    puts [format "sum_ua = %.3f" $sum]
    puts [format "active_current_ua = %.3f" $active_ua]
    puts [format "sum_error_pct = %.3f" $error_pct]
    if {abs($error_pct) > 2.0} {
        error "the groups add up to $sum uA, [format %.2f $error_pct] % from active_current's $active_ua uA"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {power::main} message]} {
        puts stderr "power: $message"
        exit 1
    }
}
