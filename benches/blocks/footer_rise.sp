footer rise: one row of 16 cells reading through the footer
* ---------------------------------------------------------------------------
* footer_rise.sp : array-source rise with 16 cells reading
* ---------------------------------------------------------------------------

* ----------------------------------------------------------------- supplies
VDD   vdd    0     {vdd}
VBUF  vbuf   0     {vdd}

* ----------------------------------------------------------------- inputs
* Bench inverters: PD = 0 (footer on) and one word line high. Bitlines
* sit at VDD, the worst case for read current.
VHI   hi_in  0     {vdd}
XBP1  pd     hi_in  vbuf   vbuf   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XBN1  pd     hi_in  0      0      sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
VLO   lo_in  0     0
XBP2  wl     lo_in  vbuf   vbuf   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XBN2  wl     lo_in  0      0      sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18

* ----------------------------------------------------------------- device
XFOOT pd     vssa   vdd    0      kamram_footer
VRD   vdd    bl     0
XC0   bl     bl     wl     vdd    vssa   0      kamram_bitcell
XC1   bl     bl     wl     vdd    vssa   0      kamram_bitcell
XC2   bl     bl     wl     vdd    vssa   0      kamram_bitcell
XC3   bl     bl     wl     vdd    vssa   0      kamram_bitcell
XC4   bl     bl     wl     vdd    vssa   0      kamram_bitcell
XC5   bl     bl     wl     vdd    vssa   0      kamram_bitcell
XC6   bl     bl     wl     vdd    vssa   0      kamram_bitcell
XC7   bl     bl     wl     vdd    vssa   0      kamram_bitcell
XC8   bl     bl     wl     vdd    vssa   0      kamram_bitcell
XC9   bl     bl     wl     vdd    vssa   0      kamram_bitcell
XC10  bl     bl     wl     vdd    vssa   0      kamram_bitcell
XC11  bl     bl     wl     vdd    vssa   0      kamram_bitcell
XC12  bl     bl     wl     vdd    vssa   0      kamram_bitcell
XC13  bl     bl     wl     vdd    vssa   0      kamram_bitcell
XC14  bl     bl     wl     vdd    vssa   0      kamram_bitcell
XC15  bl     bl     wl     vdd    vssa   0      kamram_bitcell

.nodeset v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc3.qb)=0
.nodeset v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)={vdd} v(xc7.qb)=0
.nodeset v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0
.nodeset v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)={vdd} v(xc15.qb)=0

.op

.control
run
let rise_mv  = 1000 * v(vssa)
let iread_ua = 1e6 * i(vrd)
let r_ohm    = v(vssa) / i(vrd)
print rise_mv iread_ua r_ohm
.endc
.end
