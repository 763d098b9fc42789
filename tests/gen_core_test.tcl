# ---------------------------------------------------------------------------
# gen_core_test.tcl : storage files of the schematic view
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests check.tcl]

set generator [file join $root scripts gen_core.tcl]
set committed [file join $root benches gen]
set storage {storage_access.inc storage_check.inc storage_checkerboard.inc storage_held.inc}

set scratch [file join /tmp gen_core_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------- link kept
# A link in the view folder stands for a file of the project, which must
# be left as it is.
set view [file join $scratch view]
file mkdir $view
set target [file join $scratch target.inc]
set handle [open $target w]
puts $handle "kept"
close $handle
file link -symbolic [file join $view storage_held.inc] $target

# ----------------------------------------------------------------- schematic view
set status [catch {exec tclsh $generator --schematic $view} message]
check "view written" [expr {$status == 0}] $message
check "only storage files" [expr {[lsort [glob -nocomplain -tails -directory $view *]] eq $storage}] \
    "got [lsort [glob -nocomplain -tails -directory $view *]]"
check "link replaced" [expr {[file type [file join $view storage_held.inc]] eq "file"}] \
    "storage_held.inc is still a [file type [file join $view storage_held.inc]]"
check "link target kept" [expr {[read_text $target] eq "kept\n"}] "target.inc was written"

# Rows 0 to 3 lie in the slices and change from xcell0_0_q to xcell0_0.q.
# Every other line is the same as in the committed file.
foreach name $storage {
    set flat [read_text [file join $committed $name]]
    set schematic [read_text [file join $view $name]]
    set mapped [regsub -all {(xdut\.xslice[0-3]\.xcell[0-3]_[0-3])_(qb?)\M} $flat {\1.\2}]
    check "$name names mapped" [expr {$mapped eq $schematic}] "differs from the committed file in more than slice names"
    check "$name no flat name" [expr {![regexp {xslice[0-3]\.xcell[0-9]+_[0-9]+_q} $schematic]}] "a flat slice name is left"
    check "$name slice names" [regexp {xdut\.xslice3\.xcell3_3\.qb?\M} $schematic] "no xdut.xslice3.xcell3_3.q"
}
set check_text [read_text [file join $view storage_check.inc]]
check "checked nodes" [expr {[regexp -all {let level = } $check_text] == 512}] \
    "got [regexp -all {let level = } $check_text] nodes"

# ----------------------------------------------------------------- arguments
set status [catch {exec tclsh $generator --schematic} message]
check "folder needed" [expr {$status != 0 && [string match "*usage*" $message]}] "got $message"

file delete -force $scratch
summary gen_core
