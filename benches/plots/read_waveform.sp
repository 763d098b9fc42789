read waveform for the datasheet
* ---------------------------------------------------------------------------
* read_waveform.sp : read_access with the read path saved
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/macro_bench.inc
.include $ROOT/benches/gen/storage_access.inc

* The read at the 150 ns edge takes word 63 (row 15, column word 3), whose
* bit 0 is 0, so Q0 falls from the 1 of the read before.
.save v(vdd) v(clk) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(xdut.pd)
+ v(xdut.wl15_3) v(xdut.xslice0.dl) v(xdut.xslice0.dlb)
+ v(xdut.sae)

* XSPICE devices force trtol = 1, which holds the step near its minimum.
* xtrtol = 7 restores the usual truncation-error control.
* As in read_access, the run starts from the storage seeds with uic and
* integrates by gear; the step ceiling stays at 50 ps for the plot.
.option method=gear
.control
set xtrtol=7
tran 10p 235n 0 50p uic
let storage_time = 20n
set wr_singlescale
set wr_vecnames
wrdata read_waveform.txt v(clk) v(xdut.wl15_3) v(xdut.xslice0.dl) v(xdut.xslice0.dlb) v(xdut.sae) v(q0)
.endc

.include $ROOT/benches/gen/read_access_stimulus.inc

* ----------------------------------------------------------------- figures
.include $ROOT/benches/gen/storage_check.inc
.control
if (undecided gt 0) or (checked ne 512)
  echo "figures withheld: $&undecided of $&checked storage nodes undecided at the storage check"
else
  echo "errors = $&errors"
  echo "access_ns = $&access_ns"
end
.endc
.end
