# ---------------------------------------------------------------------------
# power_test.tcl : tests of the active current split
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests check.tcl]
source [file join $root scripts power.tcl]

proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}]
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return 0
    }
    return [string match $pattern $message]
}

set scratch [file join /tmp power_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc write_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ----------------------------------------------------------------- charge
# 2 uA held for 10 ns is 20 fC, a ramp from 0 to 4 uA over 10 ns is 20 fC
set times {0 5e-9 10e-9}
check "constant charge" [near [power::charge $times {2e-6 2e-6 2e-6} 0 10e-9] 20e-15] \
    "got [power::charge $times {2e-6 2e-6 2e-6} 0 10e-9]"
check "ramp charge" [near [power::charge $times {0 2e-6 4e-6} 0 10e-9] 20e-15] \
    "got [power::charge $times {0 2e-6 4e-6} 0 10e-9]"
# the end points fall between simulator points
check "interpolated ends" [near [power::charge $times {0 2e-6 4e-6} 2.5e-9 7.5e-9] 10e-15] \
    "got [power::charge $times {0 2e-6 4e-6} 2.5e-9 7.5e-9]"
check "window outside the run" [fails {power::charge $times {0 0 0} 0 20e-9} "*outside the run*"] "accepted"
check "empty window" [fails {power::charge $times {0 0 0} 5e-9 5e-9} "*empty*"] "accepted"

# ----------------------------------------------------------------- cycles
# 6 uA in the write cycles and 2 uA in the read cycles, with 1 ps edges at
# each boundary, over four cycles from 100 ns
proc stepped {start_ns cycles write read} {
    set times {}
    set values {}
    lappend times 0.0
    lappend values $write
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set level [expr {$cycle % 2 ? $read : $write}]
        set from [expr {($start_ns + $cycle * 20.0) * 1e-9}]
        lappend times [expr {$from + 1e-12}] [expr {$from + 20e-9 - 1e-12}]
        lappend values $level $level
    }
    lappend times [expr {($start_ns + $cycles * 20.0 + 5.0) * 1e-9}]
    lappend values $write
    return [list $times $values]
}
lassign [stepped 100.0 4 6e-6 2e-6] times values
lassign [power::cycle_currents $times $values 100.0 4] write read
check "write cycles" [near $write 6.0 1e-3] "got $write uA, not 6"
check "read cycles" [near $read 2.0 1e-3] "got $read uA, not 2"
check "odd cycle count" [fails {power::cycle_currents $times $values 100.0 3} "*do not pair*"] "accepted"

# the supply's source current is negated, meters are not
set columns [dict create i(vmeter_vdd_bitline) $values i(vsupply) [lmap value $values {expr {-$value}}]]
set currents [power::net_currents $columns $times 100.0 4]
check "meter sign" [near [lindex [dict get $currents VDD_BITLINE] 0] 6.0 1e-3] \
    "got [dict get $currents VDD_BITLINE]"
check "supply sign" [near [lindex [dict get $currents SUPPLY] 1] 2.0 1e-3] \
    "got [dict get $currents SUPPLY]"
check "no supply column" [fails {power::net_currents [dict create i(vmeter_vdd_cells) $values] $times 100.0 4} \
    "*no supply*"] "accepted"

# ----------------------------------------------------------------- parts
# every metered net at 1 uA in writes and 3 uA in reads, the header at
# 10 and 20, which feeds the eight VVDD nets
set currents [dict create SUPPLY {0 0}]
foreach {key label nets} $power::parts {
    foreach net $nets {
        if {$net ne "HEADER_OWN"} {
            dict set currents $net {1.0 3.0}
        }
    }
}
dict set currents VDD_HEADER {10.0 20.0}
set rows [power::part_currents $currents]
set header [lsearch -inline -index 0 $rows header]
check "header less its VVDD nets" [expr {[near [lindex $header 2] 2.0] && [near [lindex $header 3] -4.0]}] \
    "got $header"
set write_drivers [lsearch -inline -index 0 $rows write_drivers]
check "two nets of one part" [expr {[near [lindex $write_drivers 2] 2.0] && [near [lindex $write_drivers 3] 6.0]}] \
    "got $write_drivers"
set groups [power::group_currents $rows]
check "groups cover every part" [llength $groups] 7
set total_write 0.0
foreach row $rows { set total_write [expr {$total_write + [lindex $row 2]}] }
set group_write 0.0
foreach row $groups { set group_write [expr {$group_write + [lindex $row 2]}] }
check "groups add up to the parts" [near $total_write $group_write] "$group_write against $total_write"
dict set currents VDD_SPARE {1.0 1.0}
check "net in no part" [fails {power::part_currents $currents} "*in no part*"] "accepted"
dict unset currents VDD_SPARE
dict unset currents VDD_CELLS
check "part without its net" [fails {power::part_currents $currents} "*no metered net VDD_CELLS*"] "accepted"

# ----------------------------------------------------------------- files
set good [write_file good.txt " time i(vmeter_vdd_cells) i(vsupply)\n 0 1e-6 -2e-6\n 1e-9 1e-6 -2e-6\n"]
lassign [power::read_columns $good] times columns
check "columns read" [expr {[llength $times] == 2 && [dict get $columns i(vsupply)] eq {-2e-6 -2e-6}}] "got $columns"
check "missing file" [fails {power::read_columns [file join $scratch none.txt]} "*"] "accepted"
set garbled [write_file garbled.txt " time i(vsupply)\n 0 -2e-6\n 1e-9 nan\n"]
check "garbled value" [fails {power::read_columns $garbled} "*not a number*"] "accepted"
set short [write_file short.txt " time i(vmeter_vdd_cells) i(vsupply)\n 0 1e-6 -2e-6\n 1e-9 1e-6\n"]
check "short line" [fails {power::read_columns $short} "*not 3*"] "accepted"
set backwards [write_file backwards.txt " time i(vsupply)\n 2e-9 -2e-6\n 1e-9 -2e-6\n"]
check "time runs backwards" [fails {power::read_columns $backwards} "*backwards*"] "accepted"
set empty [write_file empty.txt ""]
check "empty file" [fails {power::read_columns $empty} "*no column names*"] "accepted"

check "window" [expr {[power::window "meas tran idd_active avg i(vsupply) from=130.000n to=530.000n"] eq {130.0 20}}] \
    "got [power::window {meas tran idd_active avg i(vsupply) from=130.000n to=530.000n}]"
check "no window" [fails {power::window "meas tran other avg i(vsupply)"} "*no measuring window*"] "accepted"
check "part cycle" [fails {power::window "idd_active avg i(vsupply) from=130.000n to=535.000n"} "*whole cycles*"] "accepted"

# ----------------------------------------------------------------- split
set netlist {
.subckt kamram_slice BL PCH_N0 SAE SAOUT VVDD VDD VSS
X0 BL PCH_N0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.42 l=0.25
X1 BL PCH_N0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.42 l=0.25
X2 SAOUT SAE VVDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X3 VVDD VVDD VVDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
C0 BL VDD 1e-15
C1 BL SAOUT 1e-16
.ends kamram_slice
.subckt kamram_precharge BL BLB PCH_N VDD
XPBL BL PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2 as=0.2 pd=2 ps=2 ; a comment
.ends
}
set supplies {VDD_BITLINE VVDD_SENSE VDD_SENSE VDD_SLICEWIRE}
lassign [power::split_cell kamram_slice $netlist $supplies] text members
check "split ports" [string match "*.subckt kamram_slice_power BL PCH_N0 SAE SAOUT VSS VDD_BITLINE VVDD_SENSE VDD_SENSE VDD_SLICEWIRE\n*" $text] \
    "got $text"
check "precharge on its net" [string match "*X0 BL PCH_N0 VDD_BITLINE VDD_BITLINE *" $text] "got $text"
check "amplifier on its nets" [string match "*X2 SAOUT SAE VVDD_SENSE VDD_SENSE *" $text] "got $text"
check "dummy with the amplifier" [expr {[llength [dict get $members sense]] == 2}] "got [dict keys $members]"
check "wire capacitor" [string match "*C0 BL VDD_SLICEWIRE 1e-15*" $text] "got $text"
check "signal capacitor kept" [string match "*C1 BL SAOUT 1e-16*" $text] "got $text"
check "supply not given" [fails {power::split_cell kamram_slice $netlist {VDD_BITLINE VDD_SENSE VDD_SLICEWIRE}} \
    "*needs VVDD_SENSE*"] "accepted"
check "supply not used" [fails {power::split_cell kamram_slice $netlist [concat $supplies VDD_CELLS]} \
    "*no device of the split is on VDD_CELLS*"] "accepted"
set stray [string map {"X0 BL PCH_N0" "X0 BL STRAY"} $netlist]
check "device in no group" [fails {power::split_cell kamram_slice $stray $supplies} "*fits no group*"] "accepted"

# two precharge fingers of 0.42 make one schematic device of 0.84
set schematic [dict create bitline [list [power::device "XPBL BL PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25"]]]
set drawn [dict create bitline [dict get $members bitline]]
check "fingers agree" [expr {[llength [power::check_devices $drawn $schematic]] == 1}] "rejected"
set wide [dict create bitline [list [power::device "XPBL BL PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25"]]]
check "widths differ" [fails {power::check_devices $drawn $wide} "*differ*"] "accepted"
check "group missing" [fails {power::check_devices [dict create] $schematic} "*no device of group*"] "accepted"

# ----------------------------------------------------------------- deck
set deck "title\nvsupply vdd 0 1.8\nxdut vdd 0 a\n+ q kamram_core\n.save i(vsupply)\n.end\n"
set metered [power::metered_deck $deck {VDD VSS A Q} {VSS A Q VVDD VDD_CELLS VVDD_SENSE}]
check "meters" [expr {[string match "*vmeter_vdd_cells vdd vdd_cells 0\n*" $metered] \
    && [string match "*vmeter_vvdd_sense vvdd vvdd_sense 0\n*" $metered]}] "got $metered"
check "metered instance" [string match "*xdut 0 a q vvdd vdd_cells vvdd_sense kamram_core_power\n*" $metered] "got $metered"
check "saved and written" [string match "*.save i(vmeter_vdd_cells) i(vmeter_vvdd_sense) i(vsupply)*wrdata*.endc\n.end*" $metered] \
    "got $metered"
check "xdut ports differ" [fails {power::metered_deck $deck {VDD VSS A} {VSS A VVDD}} "*does not match*"] "accepted"

file delete -force $scratch
summary power
