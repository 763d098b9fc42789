whole-macro write and read at 50 MHz
* ---------------------------------------------------------------------------
* macro_rw.sp : checkerboard, inverse, alias reads, sleep and wake
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/macro_bench.inc
.include $ROOT/benches/gen/storage_checkerboard.inc

.save v(vdd) v(clk) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(xdut.pd)

* XSPICE devices force trtol = 1, which holds the step near its minimum.
* xtrtol sets it back; this bench takes 14, twice the usual 7, for the same
* reason as its relative tolerance below.
* The run starts from the storage seeds with uic. The sleeping macro's DC
* point took about 300 gmin steps at 0.5 s each, and nothing in this deck
* needs it, so the storage check reads the cells at 20 ns, in reset and
* before the first wake.
*
* The bench judges bit errors, whose margins are hundreds of millivolts, so
* it solves to a relative tolerance of 0.2 % in place of 0.1 %. In a copy run
* by ngspice at ss that took a fifth fewer Newton iterations (72288 against
* 90396) and time points (13823 against 17032), with 0 errors both ways
* (failure note 27). read_access and active_current keep 0.1 %. The
* truncation-error factor of 14 in place of 7 then took 58644 iterations
* and 11574 time points against 72156 and 13817 (copies at ss, with device
* bypass, 0 errors both ways).
.option reltol=2e-3
* Device bypass (bypass.inc says where it is used and why).
.include $ROOT/benches/lib/bypass.inc
.control
set xtrtol=14
tran 20p 2795n 0 400p uic
let storage_time = 20n
.endc

.include $ROOT/benches/gen/macro_rw_stimulus.inc

* ----------------------------------------------------------------- figures
.include $ROOT/benches/gen/storage_check.inc
.control
if (undecided gt 0) or (checked ne 512)
  echo "figures withheld: $&undecided of $&checked storage nodes undecided at the storage check"
else
  echo "errors = $&errors"
end
.endc
.end
