header drop: wake, 3 mA load pulses, sleep
* ---------------------------------------------------------------------------
* header_drop.sp : header wake time, inrush and drop under load
* ---------------------------------------------------------------------------

.include $ROOT/benches/blocks/header_periphery.spi

* ----------------------------------------------------------------- supplies
VDD   vdd   0     {vdd}
VBUF  vbuf  0     {vdd}

* ----------------------------------------------------------------- inputs
* PD falls at 10 ns (wake) and rises at 150 ns (sleep).
VPIN  pd_in 0     pwl(0 0 10n 0 10.1n {vdd} 150n {vdd} 150.1n 0)
XBP1  pd    pd_in vbuf  vbuf  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XBN1  pd    pd_in 0     0     sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
VLO   lo_in 0     0
VHI   hi_in 0     {vdd}
XBP2  high  lo_in vbuf  vbuf  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XBN2  high  lo_in 0     0     sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
XBP3  low   hi_in vbuf  vbuf  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XBN3  low   hi_in 0     0     sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18

* ----------------------------------------------------------------- load
* 2 ns pulses every 20 ns from 40 ns: a 7.5/0.15 NMOS sink draws about
* 3 mA from VVDD at ss, 0.3 mA on average.
VLD   ld_in 0     pwl(0 {vdd} 40n {vdd} 40.1n 0 42n 0 42.1n {vdd} 60n {vdd} 60.1n 0 62n 0 62.1n {vdd} 80n {vdd} 80.1n 0 82n 0 82.1n {vdd} 100n {vdd} 100.1n 0 102n 0 102.1n {vdd} 120n {vdd} 120.1n 0 122n 0 122.1n {vdd})
XBP4  ld    ld_in vbuf  vbuf  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XBN4  ld    ld_in 0     0     sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
XLD   vvdd  ld    lds   0     sky130_fd_pr__nfet_01v8 w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
VLDS  lds   0     0

* ----------------------------------------------------------------- device
XHEAD pd    vvdd  vdd   0     kamram_header
XPER  high  low   vvdd  vdd   0     header_periphery

.save v(vvdd) v(vdd) v(pd) v(xhead.gate) i(vdd) i(vlds)
.tran 10p 190n

.control
run
let vsup  = v(vdd)[0]
let v90   = 0.9 * vsup
let v10   = 0.1 * vsup
let vhalf = 0.5 * vsup
let vok   = vsup - 0.03
meas tran t_gf trig v(xhead.gate) val=$&v90 fall=1 targ v(xhead.gate) val=$&v10 fall=1
meas tran t_wake trig v(pd)         val=$&vhalf fall=1 targ v(vvdd) val=$&vok rise=1
meas tran i_in min  i(vdd) from=10n to=40n
meas tran v_low min  v(vvdd) from=40n to=140n
meas tran i_ldpk max  i(vlds) from=40n to=140n
meas tran i_ldav avg  i(vlds) from=40n to=140n
meas tran t_gr trig v(xhead.gate) val=$&v10 rise=1 targ v(xhead.gate) val=$&v90 rise=1
let gate_fall_ns = t_gf * 1e9
let wake_ns      = t_wake * 1e9
let inrush_ma    = -1000 * i_in
let drop_mv      = 1000 * (vsup - v_low)
let load_peak_ma = 1000 * i_ldpk
let load_avg_ma  = 1000 * i_ldav
let gate_rise_ns = t_gr * 1e9
print gate_fall_ns wake_ns inrush_ma drop_mv load_peak_ma load_avg_ma gate_rise_ns
.endc
.end
