write through the column mux at the write corner
* ---------------------------------------------------------------------------
* wdriver_write.sp : write driver flips a cell through the mux
* ---------------------------------------------------------------------------
* Run at fs (slow NMOS, fast PMOS, -20 C). Pair 0 carries sixteen cells and
* 15 fF of wire on each line. The cell on row 0 holds 1 and is written with 0.

* bench inverter
.subckt bench_inv IN OUT SUP GND
XP OUT IN SUP SUP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XN OUT IN GND GND sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends

* supplies
VDD   vdd   0 {vdd}
VVDD  vvdd  0 {vdd}

* control inputs, each inverted by its bench inverter
VPCH  pch_in  0 pwl 0 {vdd} 1n {vdd} 1.1n 0
VSEL  sel_in  0 pwl 0 {vdd} 1n {vdd} 1.1n 0
VSELN seln_in 0 pwl 0 0     1n 0     1.1n {vdd}
VWL   wl_in   0 pwl 0 {vdd} 1.2n {vdd} 1.3n 0 4.2n 0 4.3n {vdd}
VWE   we_in   0 pwl 0 {vdd} 1.2n {vdd} 1.3n 0 4.2n 0 4.3n {vdd}
VWEN  wen_in  0 pwl 0 0     1.2n 0     1.3n {vdd} 4.2n {vdd} 4.3n 0
VDIN  din_in  0 {vdd}
XIPCH pch_in  pch_n vdd 0 bench_inv
XISEL sel_in  sel0  vdd 0 bench_inv
XISN  seln_in seln0 vdd 0 bench_inv
XIWL  wl_in   wl0   vdd 0 bench_inv
XIWE  we_in   wren  vdd 0 bench_inv
XIWEN wen_in  wrenn vdd 0 bench_inv
XIDIN din_in  din   vvdd 0 bench_inv

* unselected pairs and rows
VSELX  selx  0 0
VSELNX selnx 0 {vdd}
VWLX   wlx   0 0
VSAE   sae   0 0

* pair 0 with its sixteen cells
XC0  bl0 blb0 wl0 vdd 0 0 kamram_bitcell
XC1  bl0 blb0 wlx vdd 0 0 kamram_bitcell
XC2  bl0 blb0 wlx vdd 0 0 kamram_bitcell
XC3  bl0 blb0 wlx vdd 0 0 kamram_bitcell
XC4  bl0 blb0 wlx vdd 0 0 kamram_bitcell
XC5  bl0 blb0 wlx vdd 0 0 kamram_bitcell
XC6  bl0 blb0 wlx vdd 0 0 kamram_bitcell
XC7  bl0 blb0 wlx vdd 0 0 kamram_bitcell
XC8  bl0 blb0 wlx vdd 0 0 kamram_bitcell
XC9  bl0 blb0 wlx vdd 0 0 kamram_bitcell
XC10 bl0 blb0 wlx vdd 0 0 kamram_bitcell
XC11 bl0 blb0 wlx vdd 0 0 kamram_bitcell
XC12 bl0 blb0 wlx vdd 0 0 kamram_bitcell
XC13 bl0 blb0 wlx vdd 0 0 kamram_bitcell
XC14 bl0 blb0 wlx vdd 0 0 kamram_bitcell
XC15 bl0 blb0 wlx vdd 0 0 kamram_bitcell
CW0  bl0  0 15f
CWB0 blb0 0 15f

* other pairs, precharged and loaded alike
CW1  bl1  0 25f
CWB1 blb1 0 25f
CW2  bl2  0 25f
CWB2 blb2 0 25f
CW3  bl3  0 25f
CWB3 blb3 0 25f

* column slice
XP0  bl0 blb0 pch_n vdd kamram_precharge
XP1  bl1 blb1 pch_n vdd kamram_precharge
XP2  bl2 blb2 pch_n vdd kamram_precharge
XP3  bl3 blb3 pch_n vdd kamram_precharge
XPD  dl  dlb  pch_n vdd kamram_precharge
XMX  bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 dl dlb sel0 selx selx selx seln0 selnx selnx selnx vdd 0 kamram_colmux
XWD  din wren wrenn dl dlb vvdd vdd 0 kamram_wdriver
XSA  dl dlb sae saout vvdd vdd 0 kamram_senseamp

* cell state
.ic v(xc0.q)={vdd} v(xc0.qb)=0
.ic v(xc1.q)=0 v(xc1.qb)={vdd}
.ic v(xc2.q)=0 v(xc2.qb)={vdd}
.ic v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)=0 v(xc4.qb)={vdd}
.ic v(xc5.q)=0 v(xc5.qb)={vdd}
.ic v(xc6.q)=0 v(xc6.qb)={vdd}
.ic v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)=0 v(xc8.qb)={vdd}
.ic v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)=0 v(xc10.qb)={vdd}
.ic v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)=0 v(xc12.qb)={vdd}
.ic v(xc13.q)=0 v(xc13.qb)={vdd}
.ic v(xc14.q)=0 v(xc14.qb)={vdd}
.ic v(xc15.q)=0 v(xc15.qb)={vdd}

* write
.tran 5p 6n
.control
run
meas tran t_we  when v(wren)=v(vdd)/2 rise=1
meas tran t_flip when v(xc0.q)=v(xc0.qb) fall=1
let write_ns = (t_flip - t_we) * 1e9
echo "write_ns = $&write_ns"
meas tran q_end_v  find v(xc0.q)  at=6n
meas tran qb_end_v find v(xc0.qb) at=6n
meas tran bl_min_v min v(bl0) from=1n to=4.5n
.endc

.end
