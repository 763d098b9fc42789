whole-macro average current, alternating write and read
* ---------------------------------------------------------------------------
* active_current.sp : supply current of alternating write and read
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/macro_bench.inc
.include $ROOT/benches/gen/storage_checkerboard.inc

.save v(vdd) v(clk) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(xdut.pd)
+ i(vsupply)

* XSPICE devices force trtol = 1, which holds the step near its minimum.
* xtrtol = 7 restores the usual truncation-error control.
* The run starts from the storage seeds with uic. The sleeping macro's DC
* point took about 300 gmin steps at 0.5 s each, and nothing in this deck
* needs it, so the storage check reads the cells at 20 ns, in reset and
* before the first wake.
* Device bypass (bypass.inc says where it is used and why).
.include $ROOT/benches/lib/bypass.inc
.control
set xtrtol=7
tran 20p 555n 0 400p uic
let storage_time = 20n
.endc

.include $ROOT/benches/gen/active_current_stimulus.inc

* ----------------------------------------------------------------- figures
.include $ROOT/benches/gen/storage_check.inc
.control
if (undecided gt 0) or (checked ne 512)
  echo "figures withheld: $&undecided of $&checked storage nodes undecided at the storage check"
else
  echo "errors = $&errors"
  echo "iavg_ua = $&iavg_ua"
end
.endc
.end
