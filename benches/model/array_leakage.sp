model fit: array supply current in power-down
* ---------------------------------------------------------------------------
* array_leakage.sp : 256 cells on the footer and clamp, DC point
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/bench_driver.inc

* ----------------------------------------------------------------- supplies
vsupply vdd      0 {vdd}
vdrive  vdrive   0 {vdd}
vword   word_off 0 0

* ----------------------------------------------------------------- array at rest
* Bitlines sit at VDD under the held precharge, word lines are clamped.
vpower_down source_pd 0 0
xdriver_pd source_pd pd vdrive 0 bench_driver
xfooter pd vssa vdd 0 kamram_footer
.include $ROOT/benches/gen/hold_array.inc

* The default gmin of 1 pS a node would add nanoamperes at this level.
.option gmin=1e-15

* hold_check.inc saves the rails and storage nodes only
.save i(vsupply)

.control
set num_threads=1
op
let cell_span = v(vdd) - v(vssa)
let undecided = 0
let checked = 0
.endc
.include $ROOT/benches/gen/hold_check.inc
.control
let array_ua = -i(vsupply) * 1e6
let lift_mv  = v(vssa) * 1e3
if (undecided gt 0) or (checked ne 512)
  echo "figures withheld: $&undecided of $&checked storage nodes undecided"
else
  echo "array_ua = $&array_ua"
  echo "lift_mv = $&lift_mv"
end
.endc
.end
