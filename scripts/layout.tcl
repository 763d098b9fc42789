# ---------------------------------------------------------------------------
# layout.tcl : draw the column slice and write its GDS
# ---------------------------------------------------------------------------
# Magic reads a .mag of the same name from its folder before a generator
# draws into it, so it runs in a fresh folder under build/.

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build layout]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

set gds [file join $root build gds kamram_slice.gds]
file delete -force $work $gds
file mkdir $work [file join $root build gds]
cd $work

set command [list magic -dnull -noconsole -rcfile $rcfile [file join $root layout kamram_slice.tcl]]
if {[catch {exec {*}$command < /dev/null 2>@1} output]} {
    puts $output
    puts stderr "layout: magic failed"
    exit 1
}
set handle [open [file join $work magic.log] w]
puts $handle $output
close $handle

if {![file exists $gds]} {
    puts $output
    puts stderr "layout: $gds was not written"
    exit 1
}
puts "layout: wrote $gds"
