# ---------------------------------------------------------------------------
# crossings_test.tcl : reading of signoff sim output for crossings
# ---------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts crossings.tcl]

source [file join $here check.tcl]

proc near {value expected {tolerance 0.01}} {
    return [expr {abs($value - $expected) < $tolerance}]
}

proc refused {script} {
    return [catch {uplevel 1 $script}]
}

# ----------------------------------------------------------------- sample output
# Lines as signoff sim prints them, trimmed to a few figures.
set point [crossings::point_label ss 85 1.62]
set plain_output [join [list \
    "read_split $point: sae_rise=3.1885e-08, split_mv=760.49, dlb_at_close=-0.0036455, wrong_output=0" \
    "row bl_split, met on the schematic: 760.488 mV (at least 50) at $point" \
    "Not a sign-off. Schematic of kamram_header, kamram_footer, kamram_ctrl and 11 more; runs in build/x/spec"] "\n"]
set mismatch_output [join [list \
    "sa_offset $point mismatch: offset_mv=-75.5..40.25(sigma 24.1), q_end=1.62" \
    "row sa_offset_mean, measured on the schematic: -17.4 mV (no limit) at $point, mean of 50 samples" \
    "row sa_offset_sigma, measured on the schematic: 24.1 mV (no limit) at $point, sigma of 50 samples" \
    "row read_snm, missed on the schematic: 41.3 mV (at least 60) at $point, 3sigma of 50 samples; 2 values from 41.3 to 281.3, 1 outside" \
    "row read_access, met on the schematic: 4.2912 ns (at most 8) at $point"] "\n"]

# ----------------------------------------------------------------- known answers
check "point label" [expr {[crossings::point_label sf -20 1.62] eq "sf temp=-20.0 vdd=1.62"}] \
    "got '[crossings::point_label sf -20 1.62]'"
check "run name" [expr {[crossings::run_name hold_snm sf -20 1.62 2] eq "hold_snm_sf_m20c_1v62_seed2"}] \
    "got '[crossings::run_name hold_snm sf -20 1.62 2]'"

set figures [crossings::figure_line $plain_output read_split $point 0]
check "plain figure" [near [lindex [dict get $figures split_mv] 0] 760.49] "got [dict get $figures split_mv]"
check "negative figure" [near [lindex [dict get $figures dlb_at_close] 0] -0.0036455 1e-9] \
    "got [dict get $figures dlb_at_close]"
check "plain figure count" [expr {[dict size $figures] == 4}] "got [dict keys $figures]"

set figures [crossings::figure_line $mismatch_output sa_offset $point 1]
lassign [dict get $figures offset_mv] least greatest sigma
check "mismatch range" [expr {[near $least -75.5] && [near $greatest 40.25] && [near $sigma 24.1]}] \
    "got [dict get $figures offset_mv]"

set row [crossings::row_line $plain_output bl_split]
check "row value" [near [dict get $row value] 760.488] "got [dict get $row value]"
check "row limit" [expr {[dict get $row bound] eq "at least" && [near [dict get $row limit] 50]}] \
    "got [dict get $row bound] [dict get $row limit]"
check "row margin above a minimum" [near [crossings::margin $row 760.488] 710.488] \
    "got [crossings::margin $row 760.488]"
check "row on schematic" [dict get $row schematic] "not marked"

set row [crossings::row_line $mismatch_output read_access]
check "row margin below a maximum" [near [crossings::margin $row 4.2912] 3.7088] \
    "got [crossings::margin $row 4.2912]"

# Mean 161.3 and sigma 40 are the middle and a sixth of the two values.
set row [crossings::row_line $mismatch_output read_snm]
lassign [crossings::spread $row 50] mean sigma
check "spread mean" [near $mean 161.3] "got $mean"
check "spread sigma" [near $sigma 40.0] "got $sigma"
check "miss kept" [expr {[dict get $row status] eq "missed" && [dict get $row outside] == 1}] \
    "got [dict get $row status], [dict get $row outside] outside"
check "spread needs its sample count" [refused {crossings::spread $row 5}] "took 5 samples"

set row [crossings::row_line $mismatch_output sa_offset_mean]
check "row without limit" [expr {[dict get $row bound] eq "no limit" && [crossings::margin $row 1] eq ""}] \
    "got [dict get $row bound]"

# |-17.4| + 4 * 24.1 = 113.8, where a lost abs would give 79.0.
set run [dict create bench sa_offset rows [dict create \
    sa_offset_mean [crossings::row_line $mismatch_output sa_offset_mean] \
    sa_offset_sigma [crossings::row_line $mismatch_output sa_offset_sigma]]]
check "offset statistic" [near [crossings::statistic $run 50] 113.8] "got [crossings::statistic $run 50]"

check "view schematic" [expr {[crossings::view $plain_output 14] eq "schematic"}] \
    "got '[crossings::view $plain_output 14]'"
check "view partly extracted" [expr {[crossings::view $plain_output 16] eq "extracted 2 of 16 cells"}] \
    "got '[crossings::view $plain_output 16]'"
check "view extracted" \
    [expr {[crossings::view "Not a sign-off. Extracted netlists; runs in x" 14] eq "extracted"}] "not extracted"

# ----------------------------------------------------------------- worst, both orders
check "lowest second" [expr {[crossings::worst {300.5 232.2} low] == 1}] "picked [crossings::worst {300.5 232.2} low]"
check "lowest first" [expr {[crossings::worst {232.2 300.5} low] == 0}] "picked [crossings::worst {232.2 300.5} low]"
check "highest second" [expr {[crossings::worst {79.0 113.8} high] == 1}] "picked [crossings::worst {79.0 113.8} high]"
check "highest first" [expr {[crossings::worst {113.8 79.0} high] == 0}] "picked [crossings::worst {113.8 79.0} high]"
check "lowest negative" [expr {[crossings::worst {-5 10 -50} low] == 2}] "picked [crossings::worst {-5 10 -50} low]"
check "worst of nothing" [refused {crossings::worst {} low}] "returned"

# A negative mean with the larger size must win the offset's worst.
set small [dict create bench sa_offset rows [dict create \
    sa_offset_mean {value 10.0} sa_offset_sigma {value 20.0}]]
set large [dict create bench sa_offset rows [dict create \
    sa_offset_mean {value -30.0} sa_offset_sigma {value 20.0}]]
foreach {name order expected} {"offset worst second" {small large} 1 "offset worst first" {large small} 0} {
    set values [lmap one $order {crossings::statistic [set $one] 50}]
    check $name [expr {[crossings::worst $values high] == $expected}] "values $values"
}

# ----------------------------------------------------------------- bad input
check "missing figure line" [refused {crossings::figure_line $plain_output read_split $point 1}] "read a mismatch line"
check "other point" [refused {crossings::figure_line $plain_output read_split [crossings::point_label ss -20 1.62] 0}] \
    "read the line of another point"
check "repeated figure line" [refused {crossings::figure_line "$plain_output\n$plain_output" read_split $point 0}] \
    "read one of two lines"
check "garbled figure" [refused {crossings::figure_line "read_split $point: split_mv=7x60" read_split $point 0}] \
    "read 7x60"
check "figure without name" [refused {crossings::figure_line "read_split $point: 760.49" read_split $point 0}] \
    "read a bare number"
check "empty figure line" [refused {crossings::figure_line "read_split $point: " read_split $point 0}] \
    "read an empty line"
check "range without sigma" [refused {crossings::figure_line "sa_offset $point mismatch: offset_mv=-1..2" sa_offset $point 1}] \
    "read a range without sigma"
check "failed runs" [refused {crossings::figure_line \
    "sa_offset $point mismatch: 3 of 50 runs failed: ngspice stopped; see x/run.log" sa_offset $point 1}] \
    "read failed runs"
check "no figures printed" [refused {crossings::figure_line \
    "read_split $point: no line 'name = number' was printed" read_split $point 0}] "read nothing"
check "missing row" [refused {crossings::row_line $plain_output pd_current}] "read an absent row"
check "row not measured" [refused {crossings::row_line \
    "row bl_split, not measured: 1 of 1 runs gave no value" bl_split}] "read an unmeasured row"
check "row garbled value" [refused {crossings::row_line \
    "row bl_split, met: 7,60 mV (at least 50) at $point" bl_split}] "read 7,60"
check "no view line" [refused {crossings::view "read_split $point: split_mv=1" 14}] "found a view"

# ----------------------------------------------------------------- run conditions
set folder [file join $root build crossings test_conditions]
file delete -force $folder
file mkdir $folder
proc write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}
write [file join $folder run.sp] ".temp 85.0\n.param vdd=1.62"
check "conditions without a log" [refused {crossings::check_conditions $folder 85 1.62}] "passed"
write [file join $folder run.log] "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000"
check "conditions met" [expr {![refused {crossings::check_conditions $folder 85 1.62}]}] "refused"
check "other supply" [refused {crossings::check_conditions $folder 85 1.98}] "passed at 1.98 V"
write [file join $folder lift.log] "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000"
check "one log at another temperature" [refused {crossings::check_conditions $folder 85 1.62}] "passed"
file delete -force $folder

# ----------------------------------------------------------------- mismatch record
# One wrong output in 50 samples is a miss, which is written and not dropped.
set cold [crossings::point_label ss -20 1.62]
set mismatch_record [join [list \
    "read_split $cold: split_mv=1602.6, close_split_mv=1610, close_saout_mv=1580, wrong_output=0" \
    "read_split $cold mismatch: split_mv=1500..1700(sigma 40), close_split_mv=1590..1630(sigma 8), close_saout_mv=1570..1590(sigma 4), wrong_output=0..1(sigma 0.141)" \
    "row bl_split, met on the schematic: 1602.6 mV (at least 50) at $cold" \
    "row wrong_output, missed on the schematic: 1 (at most 0) at $cold sample 20007; 50 values from 0 to 1, 1 outside" \
    "row split_spread, measured on the schematic: 1480 mV (no limit) at $cold, 3sigma of 50 samples; 2 values from 1480 to 1720" \
    "row close_split_spread, measured on the schematic: 1586 mV (no limit) at $cold, 3sigma of 50 samples; 2 values from 1586 to 1634" \
    "row close_saout_spread, measured on the schematic: 1568 mV (no limit) at $cold, 3sigma of 50 samples; 2 values from 1568 to 1592" \
    "Not a sign-off. Schematic of kamram_header, kamram_footer and 12 more; runs in build/x/spec"] "\n"]
set out [file join $root build crossings test_mismatch]
file delete -force $out
set folder [file join $out spec read_split ss_temp_-20.0_vdd_1.62_sample_20001]
file mkdir $folder [file join $out netlists]
write [file join $folder run.sp] ".temp -20.0\n.param vdd=1.62"
write [file join $folder run.log] "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000"
set names {bl_split wrong_output split_spread close_split_spread close_saout_spread}
set run [dict create name read_split_mismatch_ss bench read_split process ss temp -20 vdd 1.62 \
    seed 0 out $out output $mismatch_record status 1 command {signoff sim x} seconds 1]
check "mismatch run read" [expr {![catch {crossings::read_run $run $names} read]}] $read
set text [crossings::mismatch_section [list $read] 50 0]
check "mismatch mean" [regexp -line {^ss -20 C 1\.62 V\s+split_mv\s+1600\.0\s+40\.0\s+1500\.0\s+1700\.0\s+1602\.6} $text] \
    "no split_mv line with mean 1600 and sigma 40 in\n$text"
check "wrong output kept" [regexp -line {^ss -20 C 1\.62 V\s+50\s+1\s+MISSED} $text] "no miss in\n$text"
dict set run status 2
check "other exit refused" [refused {crossings::read_run $run $names}] "read a run that exited 2"
dict set run status 1
dict set run output [string map {"missed on the schematic: 1 (at most 0)" "met on the schematic: 0 (at most 0)" ", 1 outside" ""} $mismatch_record]
check "exit 1 without a miss refused" [refused {crossings::read_run $run $names}] "read it"
file delete -force $out

# ----------------------------------------------------------------- runs with no figure
set lost [crossings::make_run sa_offset sf -20 1.62 50]
dict set lost seconds 267.0
dict set lost command {signoff sim signoff/kamram.toml sa_offset}
set section [crossings::crossing_section {} {} 50 0 [list [list $lost "row sa_offset_mean, not measured: 1 of 50 runs gave no value\nsecond line"]]]
check "run with no figure listed" [expr {[string first "counts as a miss" $section] >= 0 && [string first [dict get $lost name] $section] >= 0}] "section: $section"
check "reason cut to its first line" [expr {[string first "second line" $section] < 0 && [string first "not measured" $section] >= 0}] "section: $section"

summary crossings
