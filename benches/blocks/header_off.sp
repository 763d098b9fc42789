header off: periphery supply in power-down
* ---------------------------------------------------------------------------
* header_off.sp : settled VVDD and supply current, header off
* ---------------------------------------------------------------------------

.include $ROOT/benches/blocks/header_periphery.spi

* ----------------------------------------------------------------- supplies
VDD   vdd   0     {vdd}
VBUF  vbuf  0     {vdd}

* ----------------------------------------------------------------- inputs
* Bench inverters on their own supply: PD = 1, and the periphery's
* high and low inputs.
VLO   lo_in 0     0
VHI   hi_in 0     {vdd}
XBP1  pd    lo_in vbuf  vbuf  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XBN1  pd    lo_in 0     0     sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
XBP2  high  lo_in vbuf  vbuf  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XBN2  high  lo_in 0     0     sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
XBP3  low   hi_in vbuf  vbuf  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XBN3  low   hi_in 0     0     sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18

* ----------------------------------------------------------------- device
XHEAD pd    vvdd  vdd   0     kamram_header
XPER  high  low   vvdd  vdd   0     header_periphery

* Picoampere currents: the default gmin of 1 pS a node would hold VVDD up.
.option gmin=1e-15
.save v(vvdd) i(vdd) i(vbuf) v(xhead.gate)
.op

.control
run
let vvdd_mv  = 1000 * v(vvdd)
let idd_na   = -1e9 * i(vdd)
let gate_v   = v(xhead.gate)
print vvdd_mv idd_na gate_v
.endc
.end
