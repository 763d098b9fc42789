power-down supply current of the whole macro
* ---------------------------------------------------------------------------
* pd_current.sp : DC point of the macro in power-down
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/bench_driver.inc
.include $ROOT/cells/kamram_slice.spice
.include $ROOT/cells/kamram_core.spice

* supplies
vsupply vdd    0 {vdd}
vdrive  vdrive 0 {vdd}

* macro and loads
xdut vdd 0 clk en we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 ready pd isoin rdyin kamram_core
cq0    q0    0 30f
cq1    q1    0 30f
cq2    q2    0 30f
cq3    q3    0 30f
cready ready 0 30f

* pins at rest in the sleep state
* The drivers invert: PD and ISOIN high, every other pin low.
vlow  source_low  0 {vdd}
vhigh source_high 0 0
xdriver_pd    source_high pd    vdrive 0 bench_driver
xdriver_isoin source_high isoin vdrive 0 bench_driver
xdriver_rdyin source_low  rdyin vdrive 0 bench_driver
xdriver_clk   source_low  clk   vdrive 0 bench_driver
xdriver_en    source_low  en    vdrive 0 bench_driver
xdriver_we    source_low  we    vdrive 0 bench_driver
xdriver_a0    source_low  a0    vdrive 0 bench_driver
xdriver_a1    source_low  a1    vdrive 0 bench_driver
xdriver_a2    source_low  a2    vdrive 0 bench_driver
xdriver_a3    source_low  a3    vdrive 0 bench_driver
xdriver_a4    source_low  a4    vdrive 0 bench_driver
xdriver_a5    source_low  a5    vdrive 0 bench_driver
xdriver_d0    source_low  d0    vdrive 0 bench_driver
xdriver_d1    source_low  d1    vdrive 0 bench_driver
xdriver_d2    source_low  d2    vdrive 0 bench_driver
xdriver_d3    source_low  d3    vdrive 0 bench_driver

.include $ROOT/benches/gen/storage_checkerboard.inc

.control
op
.endc
.include $ROOT/benches/gen/storage_check.inc
.control
let idd_ua  = -i(vsupply) * 1e6
let vssa_mv = v(xdut.vssa) * 1e3
let vvdd_mv = v(xdut.vvdd) * 1e3
if (undecided gt 0) or (checked ne 512)
  echo "figures withheld: $&undecided of $&checked storage nodes undecided"
else
  echo "idd_ua = $&idd_ua"
  echo "vssa_mv = $&vssa_mv"
  echo "vvdd_mv = $&vvdd_mv"
end
.endc
.end
