whole-macro retention through power-down
* ---------------------------------------------------------------------------
* macro_retention.sp : 1 us power-down hold from the DC point, wake, reads
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/macro_bench.inc
* Seeds held by switches through the DC point and released 20 ps into the
* transient (storage_held.inc says why not by .ic).
.include $ROOT/benches/gen/storage_held.inc

.save v(vdd) v(clk) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(xdut.pd)
+ v(xdut.vvdd) i(vsupply)

* ngspice's default gmin of 1 pS a junction adds nanoamperes to the hold
* current, so it is set far below it, as in pd_current.
.option gmin=1e-15

* A 1 fS shunt on every node lets the DC point of the sleeping macro
* converge by dynamic gmin stepping at the cold corners, where without it
* true gmin stepping ran past 40 minutes. It adds a few picoamperes to the
* supply current (about 8 pA at tt in a standalone run of the deck), far
* below the limit.
.option rshunt=1e15

* XSPICE devices force trtol = 1, which holds the step near its minimum.
* xtrtol = 7 restores the usual truncation-error control.
.control
set xtrtol=7
tran 20p 1395n 0 400p
let storage_time = 1n
.endc

.include $ROOT/benches/gen/macro_retention_stimulus.inc

* ----------------------------------------------------------------- figures
.include $ROOT/benches/gen/storage_check.inc
.control
if (undecided gt 0) or (checked ne 512)
  echo "figures withheld: $&undecided of $&checked storage nodes undecided at the storage check"
else
  echo "errors = $&errors"
  echo "wake_ns = $&wake_ns"
  echo "idd_hold_ua = $&idd_hold_ua"
  echo "vvdd_mv = $&vvdd_mv"
end
.endc
.end
