# ---------------------------------------------------------------------------
# generated_test.tcl : committed generated files match their generators
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set paths {cells/kamram_core.spice benches/gen}
if {[catch {exec git status --porcelain -- {*}$paths} changed]} {
    puts "generated: FAIL, git could not be read: $changed"
    exit 1
}
if {$changed ne ""} {
    puts "generated: FAIL, regenerated files differ from the committed ones:"
    puts $changed
    exit 1
}
puts "generated: committed files match scripts/gen_core.tcl and scripts/gen_stimulus.tcl"
