# ---------------------------------------------------------------------------
# build_seq.tcl : compile the sequencer for ngspice d_cosim
# ---------------------------------------------------------------------------
# Run from the project root. ngspice loads build/seq/kamram_seq.vvp through
# its ivlng library.

set root   [file normalize [file join [file dirname [info script]] ..]]
set source [file join $root rtl kamram_seq.sv]
set output [file join $root build seq]

file mkdir $output

exec iverilog -g2012 -s kamram_seq -o [file join $output kamram_seq.vvp] $source
puts "wrote [file join $output kamram_seq.vvp]"
