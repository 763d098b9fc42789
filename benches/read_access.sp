whole-macro read access at far addresses
* ---------------------------------------------------------------------------
* read_access.sp : clock edge to Q at 50 %, 30 fF loads
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/macro_bench.inc
.include $ROOT/benches/gen/storage_access.inc

.save v(vdd) v(clk) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(xdut.pd)

* XSPICE devices force trtol = 1, which holds the step near its minimum.
* xtrtol = 7 restores the usual truncation-error control.
* The run starts from the storage seeds with uic. The sleeping macro's DC
* point took about 300 gmin steps at 0.5 s each, and nothing in this deck
* needs it, so the storage check reads the cells at 20 ns, in reset and
* before the first wake.
*
* Gear integration with a 1 ns step ceiling. With trapezoidal integration
* the access time grew with the ceiling (at ss: 3.977 ns at 50 ps, 4.023 ns
* at 100 ps, 4.132 ns from 200 ps to 5 ns), a sign of its ringing on the
* stiff nodes; with gear it held at 3.996 ns from 200 ps to 5 ns, against
* 3.967 ns with trapezoidal integration at reltol 1e-4, in 1332 time points
* where the 50 ps ceiling took 4935 (failure note 27).
.option method=gear
* Device bypass (bypass.inc says where it is used and why).
.include $ROOT/benches/lib/bypass.inc
.control
set xtrtol=7
tran 10p 235n 0 1n uic
let storage_time = 20n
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
