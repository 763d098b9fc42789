model fit: return of the periphery supply after power-down release
* ---------------------------------------------------------------------------
* wake.sp : PD_N rise to VVDD within 30 mV of VDD
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/bench_driver.inc
.include $ROOT/benches/blocks/header_periphery.spi

* ----------------------------------------------------------------- supplies
vsupply vdd    0 {vdd}
vdrive  vdrive 0 {vdd}

* ----------------------------------------------------------------- inputs
* PD_N rises at 5 ns. The periphery stand-in's inputs sit high and low.
vsource_pd_n source_pd_n 0 pwl(0 {vdd} 4.95n {vdd} 5.05n 0)
vlow  source_low  0 {vdd}
vhigh source_high 0 0
xdriver_pd_n source_pd_n pd_n vdrive 0 bench_driver
xdriver_high source_low  high vdrive 0 bench_driver
xdriver_low  source_high low  vdrive 0 bench_driver

* ----------------------------------------------------------------- PD driver
* A copy of the control block's always-on PD inverter
xpd_pull_up   pd pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd_pull_down pd pd_n 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------- header, footer and periphery
xheader pd vvdd vdd 0 kamram_header
xfooter pd vssa vdd 0 kamram_footer
xperiphery high low vvdd vdd 0 header_periphery
cvssa vssa 0 100f

* ----------------------------------------------------------------- figures
.control
set num_threads=1
save v(vdd) v(pd_n) v(vvdd)
tran 10p 45n 0 100p
let half  = 0.5 * v(vdd)[0]
let ready = v(vdd)[0] - 0.03
meas tran release when v(pd_n)=half rise=1
meas tran settled when v(vvdd)=ready rise=1 from=5n
let wake_ns = (settled - release) * 1e9
echo "wake_ns = $&wake_ns"
.endc
.end
