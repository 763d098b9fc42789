* ---------------------------------------------------------------------------
* hold_lift.sp : settled array-source lift of the resting array
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/bench_driver.inc

* supplies
vsupply vdd      0 {vdd}
vword   word_off 0 0

* array at rest on the footer and clamp in power-down
vpower_down source_pd 0 0
xdriver_pd source_pd pd vdd 0 bench_driver
xfooter pd vssa vdd 0 kamram_footer
.include $ROOT/benches/gen/hold_array.inc

.control
set num_threads=1
op
let cell_span = v(vdd) - v(vssa)
let undecided = 0
let checked = 0
.endc
.include $ROOT/benches/gen/hold_check.inc
.control
let lift_mv = v(vssa) * 1e3
if (undecided gt 0) or (checked ne 512)
  echo "figures withheld: $&undecided of $&checked storage nodes undecided"
else
  echo "lift_mv = $&lift_mv"
end
.endc
.end
