# ---------------------------------------------------------------------------
# centroid_test.tcl : centroid check on the clean and the AABB layout
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests check.tcl]

set checker [file join $root scripts centroid_check.py]
set python  $::env(PYTHON_EXE)

proc run_check {gds} {
    set code [catch {exec $::python $::checker $gds 2>@1} output]
    return [list $code $output]
}

# ----------------------------------------------------------------- clean
lassign [run_check [file join $root build gds kamram_slice.gds]] code output
check "clean layout passes" [expr {$code == 0}] $output

# ----------------------------------------------------------------- AABB fault
# The slice is redrawn in a copy under build/, so the worktree's GDS stays.
set copy [file join $root build centroid_fault]
file delete -force $copy
file mkdir [file join $copy scripts]
file copy [file join $root layout] [file join $copy layout]
file copy [file join $root scripts layout.tcl] [file join $copy scripts]
exec patch -s -p1 -d $copy < [file join $root tests faults split_centroid.patch]

set drawn [expr {![catch {exec tclsh [file join $copy scripts layout.tcl]} message]}]
check "AABB layout draws" $drawn $message
if {$drawn} {
    lassign [run_check [file join $copy build gds kamram_slice.gds]] code output
    check "AABB layout fails" [expr {$code != 0}] $output
    foreach group {pair mirror output} {
        check "AABB $group centroid named" [string match "*failed:*$group centroid*" $output] $output
    }
}

summary centroid_test
