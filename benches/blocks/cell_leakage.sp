bit cell leakage against the array-source lift
* ---------------------------------------------------------------------------
* cell_leakage.sp : cell NMOS and PMOS leakage against VSSA lift
* ---------------------------------------------------------------------------

* retention bias
VDD  vdd  0 {vdd}
VBL  bl   0 {vdd}
VBLB blb  0 {vdd}
VWL  wl   0 0
VSA  vssa 0 0

* cell storing 0
* With Q low, XPU1 is the off pull-up. The PMOS share is its channel and both
* pull-up drain junctions. Everything else drawn from VDD and the bitlines
* (off pull-down, access junctions on the bitlines) is the NMOS share.
X1   bl blb wl vdd vssa 0 kamram_bitcell
.nodeset v(x1.q)=0 v(x1.qb)={vdd}

* lift sweep
.save i(VDD) i(VBL) i(VBLB)
.save @m.x1.xpu1.msky130_fd_pr__pfet_01v8[id] @m.x1.xpu1.msky130_fd_pr__pfet_01v8[ibd]
.save @m.x1.xpu2.msky130_fd_pr__pfet_01v8[ibd]
.dc VSA 0 0.6 0.15
.control
run
let leak_all = -(i(VDD) + i(VBL) + i(VBLB)) * 1e12
let leak_p = (abs(@m.x1.xpu1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xpu1.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.x1.xpu2.msky130_fd_pr__pfet_01v8[ibd])) * 1e12
let leak_n = leak_all - leak_p
let lift = 0
foreach mv 0 150 300 450 600
  let p = leak_p[lift]
  let n = leak_n[lift]
  let a = leak_all[lift]
  echo "leak_p_pa_at_$mv = $&p"
  echo "leak_n_pa_at_$mv = $&n"
  echo "leak_total_pa_at_$mv = $&a"
  let lift = lift + 1
end
.endc

.end
