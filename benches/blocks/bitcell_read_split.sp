bitline split and sense at the slow corner
* ---------------------------------------------------------------------------
* bitcell_read_split.sp : cell read split, sense and output latch
* ---------------------------------------------------------------------------
* Run at ss. Pair 0 carries sixteen cells and 15 fF of wire on each line.
* The cell on row 0 holds 1, the other fifteen hold 0. SAE rises 1 ns after
* the word line and the output latch drives 30 fF.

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
VWE   we_in   0 {vdd}
VWEN  wen_in  0 0
VSAE  sae_in  0 pwl 0 {vdd} 2.2n {vdd} 2.3n 0 4.0n 0 4.1n {vdd}
VDIN  din_in  0 {vdd}
XIPCH pch_in  pch_n vdd 0 bench_inv
XISEL sel_in  sel0  vdd 0 bench_inv
XISN  seln_in seln0 vdd 0 bench_inv
XIWL  wl_in   wl0   vdd 0 bench_inv
XIWE  we_in   wren  vdd 0 bench_inv
XIWEN wen_in  wrenn vdd 0 bench_inv
XIDIN din_in  din   vvdd 0 bench_inv
XISAE sae_in  sae   vdd 0 bench_inv

* unselected pairs and rows
VSELX  selx  0 0
VSELNX selnx 0 {vdd}
VWLX   wlx   0 0
VISO   iso   0 0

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
XOL  saout sae iso q vdd 0 kamram_outlatch
CQ   q 0 30f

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

* read
.tran 5p 6n
.control
run
let bl_diff = v(bl0) - v(blb0)
let dl_diff = v(dl) - v(dlb)
meas tran t_wl   when v(wl0)=v(vdd)/2 rise=1
meas tran t_sae  when v(sae)=v(vdd)/2 rise=1
meas tran bl_split_v  find bl_diff when v(sae)=v(vdd)/2 rise=1
meas tran dl_split_v  find dl_diff when v(sae)=v(vdd)/2 rise=1
meas tran t_dl400 when dl_diff=0.4 rise=1
meas tran t_saout when v(saout)=v(vdd)/2 rise=1
meas tran t_q    when v(q)=v(vdd)/2 rise=1
let sa_ns = (t_saout - t_sae) * 1e9
let q_ns  = (t_q - t_sae) * 1e9
let bl_split = bl_split_v * 1000
let dl_split = dl_split_v * 1000
echo "bl_split_mv = $&bl_split"
echo "dl_split_mv = $&dl_split"
let dl_400mv_ns = (t_dl400 - t_wl) * 1e9
echo "dl_400mv_ns = $&dl_400mv_ns"
echo "sa_ns = $&sa_ns"
echo "sae_to_q_ns = $&q_ns"
meas tran q_hold_v find v(q) at=5.9n
meas tran cell_q_v find v(xc0.q) at=5.9n

.endc

.end
