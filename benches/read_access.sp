whole-macro read access at far addresses
* ---------------------------------------------------------------------------
* read_access.sp : clock edge to Q at 50 %, 30 fF loads
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/macro_bench.inc
.include $ROOT/benches/gen/storage_access.inc

.save v(vdd) v(clk) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(xdut.pd)

* XSPICE devices force trtol = 1, which holds the step near its minimum.
* xtrtol = 7 restores the usual truncation-error control.
.control
set xtrtol=7
tran 10p 235n 0 50p
.endc

.include $ROOT/benches/gen/read_access_stimulus.inc

* ----------------------------------------------------------------- figures
.include $ROOT/benches/gen/storage_check.inc
.control
if (undecided gt 0) or (checked ne 512)
  echo "figures withheld: $&undecided of $&checked storage nodes undecided after the DC point"
else
  echo "errors = $&errors"
  echo "access_ns = $&access_ns"
end
.endc
.end
