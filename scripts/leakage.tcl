# ---------------------------------------------------------------------------
# leakage.tcl : one-cell leakage split against the lift, ff 85 C 1.98 V
# ---------------------------------------------------------------------------
# The ff corner of the sign-off limits is exactly ff, 85 C and 1.98 V. The
# figures are kept in build/records/cell_leakage_ff.txt.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {[catch {exec signoff sim benches/blocks/blocks.toml cell_leakage --corner ff 2>@1} output]} {
    puts stderr $output
    puts stderr "leakage: the run failed"
    exit 1
}

set figures {}
foreach line [split $output "\n"] {
    if {[string match "cell_leakage ff:*" $line]} {
        foreach pair [split [string range $line [string first : $line]+1 end] ","] {
            if {[regexp {^\s*(leak_(p|n|total)_pa_at_(\d+))=(\S+)\s*$} $pair -> name - - value]} {
                dict set figures $name $value
            }
        }
    }
}
if {[dict size $figures] != 15} {
    puts stderr $output
    puts stderr "leakage: expected 15 figures, read [dict size $figures]"
    exit 1
}

file mkdir build/records
set handle [open build/records/cell_leakage_ff.txt w]
set table [format "%-10s %12s %12s %12s" lift_mV nmos_pA pmos_pA total_pA]
puts $handle $table
puts $table
foreach lift {0 150 300 450 600} {
    set row [format "%-10s %12.2f %12.2f %12.2f" $lift \
        [dict get $figures leak_n_pa_at_$lift] \
        [dict get $figures leak_p_pa_at_$lift] \
        [dict get $figures leak_total_pa_at_$lift]]
    puts $handle $row
    puts $row
}
close $handle
