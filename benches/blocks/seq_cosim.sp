sequencer cosimulation: reset, wake, sleep entry, wake
* ---------------------------------------------------------------------------
* seq_cosim.sp : kamram_seq in Icarus driving header and footer
* ---------------------------------------------------------------------------
* Build first: tclsh scripts/build_seq.tcl

.include $ROOT/benches/blocks/header_periphery.spi

* ----------------------------------------------------------------- array
* Bitlines at VDD, word lines low, as in power-down.
.subckt seq_row VDD VSSA VSS
XC0  VDD VDD VSS VDD VSSA VSS kamram_bitcell
XC1  VDD VDD VSS VDD VSSA VSS kamram_bitcell
XC2  VDD VDD VSS VDD VSSA VSS kamram_bitcell
XC3  VDD VDD VSS VDD VSSA VSS kamram_bitcell
XC4  VDD VDD VSS VDD VSSA VSS kamram_bitcell
XC5  VDD VDD VSS VDD VSSA VSS kamram_bitcell
XC6  VDD VDD VSS VDD VSSA VSS kamram_bitcell
XC7  VDD VDD VSS VDD VSSA VSS kamram_bitcell
XC8  VDD VDD VSS VDD VSSA VSS kamram_bitcell
XC9  VDD VDD VSS VDD VSSA VSS kamram_bitcell
XC10 VDD VDD VSS VDD VSSA VSS kamram_bitcell
XC11 VDD VDD VSS VDD VSSA VSS kamram_bitcell
XC12 VDD VDD VSS VDD VSSA VSS kamram_bitcell
XC13 VDD VDD VSS VDD VSSA VSS kamram_bitcell
XC14 VDD VDD VSS VDD VSSA VSS kamram_bitcell
XC15 VDD VDD VSS VDD VSSA VSS kamram_bitcell
.ends

.subckt seq_array VDD VSSA VSS
XR0  VDD VSSA VSS seq_row
XR1  VDD VSSA VSS seq_row
XR2  VDD VSSA VSS seq_row
XR3  VDD VSSA VSS seq_row
XR4  VDD VSSA VSS seq_row
XR5  VDD VSSA VSS seq_row
XR6  VDD VSSA VSS seq_row
XR7  VDD VSSA VSS seq_row
XR8  VDD VSSA VSS seq_row
XR9  VDD VSSA VSS seq_row
XR10 VDD VSSA VSS seq_row
XR11 VDD VSSA VSS seq_row
XR12 VDD VSSA VSS seq_row
XR13 VDD VSSA VSS seq_row
XR14 VDD VSSA VSS seq_row
XR15 VDD VSSA VSS seq_row
.ends

* ----------------------------------------------------------------- supplies
VDD   vdd    0     {vdd}
VBUF  vbuf   0     {vdd}

* ----------------------------------------------------------------- pins
* 50 MHz CLK with edges at 5 + 10k ns, RST_N high from 30 ns, SLEEP high
* from 105.3 to 245.3 ns, 0.3 ns after a rising edge.
VCLK  clk_in 0     pwl(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0
+ 35.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd} 65n {vdd} 65.1n 0 75n 0
+ 75.1n {vdd} 85n {vdd} 85.1n 0 95n 0 95.1n {vdd} 105n {vdd} 105.1n 0 115n 0
+ 115.1n {vdd} 125n {vdd} 125.1n 0 135n 0 135.1n {vdd} 145n {vdd} 145.1n 0 155n 0
+ 155.1n {vdd} 165n {vdd} 165.1n 0 175n 0 175.1n {vdd} 185n {vdd} 185.1n 0 195n 0
+ 195.1n {vdd} 205n {vdd} 205.1n 0 215n 0 215.1n {vdd} 225n {vdd} 225.1n 0 235n 0
+ 235.1n {vdd} 245n {vdd} 245.1n 0 255n 0 255.1n {vdd} 265n {vdd} 265.1n 0 275n 0
+ 275.1n {vdd} 285n {vdd} 285.1n 0 295n 0 295.1n {vdd} 305n {vdd} 305.1n 0 315n 0
+ 315.1n {vdd})
VRST  rst_in 0     pwl(0 {vdd} 30n {vdd} 30.1n 0 400n 0 400.1n {vdd})
VSLP  slp_in 0     pwl(0 {vdd} 105.3n {vdd} 105.4n 0 245.3n 0 245.4n {vdd})
XBCP clk   clk_in vbuf   vbuf   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XBCN clk   clk_in 0      0      sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
XBRP rst_n rst_in vbuf   vbuf   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XBRN rst_n rst_in 0      0      sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
XBSP sleep slp_in vbuf   vbuf   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XBSN sleep slp_in 0      0      sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18

* ----------------------------------------------------------------- sequencer
.model seq_in   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model seq_out  dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model seq_rtl  d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/kamram_seq.vvp"]
AIN   [clk rst_n sleep] [clk_d rst_n_d sleep_d] seq_in
ASEQ  [clk_d rst_n_d sleep_d] [pd_d iso_d rdy_d] seq_rtl
AOUT  [pd_d iso_d rdy_d] [pd iso rdy] seq_out

* ISO and RDY each load one always-on inverter, as in kamram_ctrl.
XLIP  iso_n  iso    vdd    vdd    sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XLIN  iso_n  iso    0      0      sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XLRP  rdy_n  rdy    vdd    vdd    sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XLRN  rdy_n  rdy    0      0      sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------- power
XHEAD pd     vvdd   vdd    0      kamram_header
XFOOT pd     vssa   vdd    0      kamram_footer
XARR  vdd    vssa   0      seq_array

* Periphery on VVDD: 10 of the 50 inverter chains of header_periphery.spi.
* header_drop.sp carries all 50 for the wake time and inrush.
XP0   vdd    vvdd   vdd    0      header_chain
XP1   0      vvdd   vdd    0      header_chain
XP2   vdd    vvdd   vdd    0      header_chain
XP3   0      vvdd   vdd    0      header_chain
XP4   vdd    vvdd   vdd    0      header_chain
XP5   0      vvdd   vdd    0      header_chain
XP6   vdd    vvdd   vdd    0      header_chain
XP7   0      vvdd   vdd    0      header_chain
XP8   vdd    vvdd   vdd    0      header_chain
XP9   0      vvdd   vdd    0      header_chain

* ----------------------------------------------------------------- start
* The sequencer's outputs read 0 at the DC point (Icarus has not run yet),
* which would leave the header on. Start from the power-down state instead:
* VVDD collapsed, the header gate high, cells set in a checkerboard. A
* .nodeset alone left the cells at Q = QB with the footer off.
.ic v(vvdd)=0 v(pd)={vdd} v(xhead.gate)={vdd} v(xhead.pdb)=0 v(xfoot.gate)=0
.ic v(xarr.xr0.xc0.q)=0.3 v(xarr.xr0.xc0.qb)={vdd} v(xarr.xr0.xc1.q)={vdd} v(xarr.xr0.xc1.qb)=0.3 v(xarr.xr0.xc2.q)=0.3 v(xarr.xr0.xc2.qb)={vdd} v(xarr.xr0.xc3.q)={vdd} v(xarr.xr0.xc3.qb)=0.3
.ic v(xarr.xr0.xc4.q)=0.3 v(xarr.xr0.xc4.qb)={vdd} v(xarr.xr0.xc5.q)={vdd} v(xarr.xr0.xc5.qb)=0.3 v(xarr.xr0.xc6.q)=0.3 v(xarr.xr0.xc6.qb)={vdd} v(xarr.xr0.xc7.q)={vdd} v(xarr.xr0.xc7.qb)=0.3
.ic v(xarr.xr0.xc8.q)=0.3 v(xarr.xr0.xc8.qb)={vdd} v(xarr.xr0.xc9.q)={vdd} v(xarr.xr0.xc9.qb)=0.3 v(xarr.xr0.xc10.q)=0.3 v(xarr.xr0.xc10.qb)={vdd} v(xarr.xr0.xc11.q)={vdd} v(xarr.xr0.xc11.qb)=0.3
.ic v(xarr.xr0.xc12.q)=0.3 v(xarr.xr0.xc12.qb)={vdd} v(xarr.xr0.xc13.q)={vdd} v(xarr.xr0.xc13.qb)=0.3 v(xarr.xr0.xc14.q)=0.3 v(xarr.xr0.xc14.qb)={vdd} v(xarr.xr0.xc15.q)={vdd} v(xarr.xr0.xc15.qb)=0.3
.ic v(xarr.xr1.xc0.q)={vdd} v(xarr.xr1.xc0.qb)=0.3 v(xarr.xr1.xc1.q)=0.3 v(xarr.xr1.xc1.qb)={vdd} v(xarr.xr1.xc2.q)={vdd} v(xarr.xr1.xc2.qb)=0.3 v(xarr.xr1.xc3.q)=0.3 v(xarr.xr1.xc3.qb)={vdd}
.ic v(xarr.xr1.xc4.q)={vdd} v(xarr.xr1.xc4.qb)=0.3 v(xarr.xr1.xc5.q)=0.3 v(xarr.xr1.xc5.qb)={vdd} v(xarr.xr1.xc6.q)={vdd} v(xarr.xr1.xc6.qb)=0.3 v(xarr.xr1.xc7.q)=0.3 v(xarr.xr1.xc7.qb)={vdd}
.ic v(xarr.xr1.xc8.q)={vdd} v(xarr.xr1.xc8.qb)=0.3 v(xarr.xr1.xc9.q)=0.3 v(xarr.xr1.xc9.qb)={vdd} v(xarr.xr1.xc10.q)={vdd} v(xarr.xr1.xc10.qb)=0.3 v(xarr.xr1.xc11.q)=0.3 v(xarr.xr1.xc11.qb)={vdd}
.ic v(xarr.xr1.xc12.q)={vdd} v(xarr.xr1.xc12.qb)=0.3 v(xarr.xr1.xc13.q)=0.3 v(xarr.xr1.xc13.qb)={vdd} v(xarr.xr1.xc14.q)={vdd} v(xarr.xr1.xc14.qb)=0.3 v(xarr.xr1.xc15.q)=0.3 v(xarr.xr1.xc15.qb)={vdd}
.ic v(xarr.xr2.xc0.q)=0.3 v(xarr.xr2.xc0.qb)={vdd} v(xarr.xr2.xc1.q)={vdd} v(xarr.xr2.xc1.qb)=0.3 v(xarr.xr2.xc2.q)=0.3 v(xarr.xr2.xc2.qb)={vdd} v(xarr.xr2.xc3.q)={vdd} v(xarr.xr2.xc3.qb)=0.3
.ic v(xarr.xr2.xc4.q)=0.3 v(xarr.xr2.xc4.qb)={vdd} v(xarr.xr2.xc5.q)={vdd} v(xarr.xr2.xc5.qb)=0.3 v(xarr.xr2.xc6.q)=0.3 v(xarr.xr2.xc6.qb)={vdd} v(xarr.xr2.xc7.q)={vdd} v(xarr.xr2.xc7.qb)=0.3
.ic v(xarr.xr2.xc8.q)=0.3 v(xarr.xr2.xc8.qb)={vdd} v(xarr.xr2.xc9.q)={vdd} v(xarr.xr2.xc9.qb)=0.3 v(xarr.xr2.xc10.q)=0.3 v(xarr.xr2.xc10.qb)={vdd} v(xarr.xr2.xc11.q)={vdd} v(xarr.xr2.xc11.qb)=0.3
.ic v(xarr.xr2.xc12.q)=0.3 v(xarr.xr2.xc12.qb)={vdd} v(xarr.xr2.xc13.q)={vdd} v(xarr.xr2.xc13.qb)=0.3 v(xarr.xr2.xc14.q)=0.3 v(xarr.xr2.xc14.qb)={vdd} v(xarr.xr2.xc15.q)={vdd} v(xarr.xr2.xc15.qb)=0.3
.ic v(xarr.xr3.xc0.q)={vdd} v(xarr.xr3.xc0.qb)=0.3 v(xarr.xr3.xc1.q)=0.3 v(xarr.xr3.xc1.qb)={vdd} v(xarr.xr3.xc2.q)={vdd} v(xarr.xr3.xc2.qb)=0.3 v(xarr.xr3.xc3.q)=0.3 v(xarr.xr3.xc3.qb)={vdd}
.ic v(xarr.xr3.xc4.q)={vdd} v(xarr.xr3.xc4.qb)=0.3 v(xarr.xr3.xc5.q)=0.3 v(xarr.xr3.xc5.qb)={vdd} v(xarr.xr3.xc6.q)={vdd} v(xarr.xr3.xc6.qb)=0.3 v(xarr.xr3.xc7.q)=0.3 v(xarr.xr3.xc7.qb)={vdd}
.ic v(xarr.xr3.xc8.q)={vdd} v(xarr.xr3.xc8.qb)=0.3 v(xarr.xr3.xc9.q)=0.3 v(xarr.xr3.xc9.qb)={vdd} v(xarr.xr3.xc10.q)={vdd} v(xarr.xr3.xc10.qb)=0.3 v(xarr.xr3.xc11.q)=0.3 v(xarr.xr3.xc11.qb)={vdd}
.ic v(xarr.xr3.xc12.q)={vdd} v(xarr.xr3.xc12.qb)=0.3 v(xarr.xr3.xc13.q)=0.3 v(xarr.xr3.xc13.qb)={vdd} v(xarr.xr3.xc14.q)={vdd} v(xarr.xr3.xc14.qb)=0.3 v(xarr.xr3.xc15.q)=0.3 v(xarr.xr3.xc15.qb)={vdd}
.ic v(xarr.xr4.xc0.q)=0.3 v(xarr.xr4.xc0.qb)={vdd} v(xarr.xr4.xc1.q)={vdd} v(xarr.xr4.xc1.qb)=0.3 v(xarr.xr4.xc2.q)=0.3 v(xarr.xr4.xc2.qb)={vdd} v(xarr.xr4.xc3.q)={vdd} v(xarr.xr4.xc3.qb)=0.3
.ic v(xarr.xr4.xc4.q)=0.3 v(xarr.xr4.xc4.qb)={vdd} v(xarr.xr4.xc5.q)={vdd} v(xarr.xr4.xc5.qb)=0.3 v(xarr.xr4.xc6.q)=0.3 v(xarr.xr4.xc6.qb)={vdd} v(xarr.xr4.xc7.q)={vdd} v(xarr.xr4.xc7.qb)=0.3
.ic v(xarr.xr4.xc8.q)=0.3 v(xarr.xr4.xc8.qb)={vdd} v(xarr.xr4.xc9.q)={vdd} v(xarr.xr4.xc9.qb)=0.3 v(xarr.xr4.xc10.q)=0.3 v(xarr.xr4.xc10.qb)={vdd} v(xarr.xr4.xc11.q)={vdd} v(xarr.xr4.xc11.qb)=0.3
.ic v(xarr.xr4.xc12.q)=0.3 v(xarr.xr4.xc12.qb)={vdd} v(xarr.xr4.xc13.q)={vdd} v(xarr.xr4.xc13.qb)=0.3 v(xarr.xr4.xc14.q)=0.3 v(xarr.xr4.xc14.qb)={vdd} v(xarr.xr4.xc15.q)={vdd} v(xarr.xr4.xc15.qb)=0.3
.ic v(xarr.xr5.xc0.q)={vdd} v(xarr.xr5.xc0.qb)=0.3 v(xarr.xr5.xc1.q)=0.3 v(xarr.xr5.xc1.qb)={vdd} v(xarr.xr5.xc2.q)={vdd} v(xarr.xr5.xc2.qb)=0.3 v(xarr.xr5.xc3.q)=0.3 v(xarr.xr5.xc3.qb)={vdd}
.ic v(xarr.xr5.xc4.q)={vdd} v(xarr.xr5.xc4.qb)=0.3 v(xarr.xr5.xc5.q)=0.3 v(xarr.xr5.xc5.qb)={vdd} v(xarr.xr5.xc6.q)={vdd} v(xarr.xr5.xc6.qb)=0.3 v(xarr.xr5.xc7.q)=0.3 v(xarr.xr5.xc7.qb)={vdd}
.ic v(xarr.xr5.xc8.q)={vdd} v(xarr.xr5.xc8.qb)=0.3 v(xarr.xr5.xc9.q)=0.3 v(xarr.xr5.xc9.qb)={vdd} v(xarr.xr5.xc10.q)={vdd} v(xarr.xr5.xc10.qb)=0.3 v(xarr.xr5.xc11.q)=0.3 v(xarr.xr5.xc11.qb)={vdd}
.ic v(xarr.xr5.xc12.q)={vdd} v(xarr.xr5.xc12.qb)=0.3 v(xarr.xr5.xc13.q)=0.3 v(xarr.xr5.xc13.qb)={vdd} v(xarr.xr5.xc14.q)={vdd} v(xarr.xr5.xc14.qb)=0.3 v(xarr.xr5.xc15.q)=0.3 v(xarr.xr5.xc15.qb)={vdd}
.ic v(xarr.xr6.xc0.q)=0.3 v(xarr.xr6.xc0.qb)={vdd} v(xarr.xr6.xc1.q)={vdd} v(xarr.xr6.xc1.qb)=0.3 v(xarr.xr6.xc2.q)=0.3 v(xarr.xr6.xc2.qb)={vdd} v(xarr.xr6.xc3.q)={vdd} v(xarr.xr6.xc3.qb)=0.3
.ic v(xarr.xr6.xc4.q)=0.3 v(xarr.xr6.xc4.qb)={vdd} v(xarr.xr6.xc5.q)={vdd} v(xarr.xr6.xc5.qb)=0.3 v(xarr.xr6.xc6.q)=0.3 v(xarr.xr6.xc6.qb)={vdd} v(xarr.xr6.xc7.q)={vdd} v(xarr.xr6.xc7.qb)=0.3
.ic v(xarr.xr6.xc8.q)=0.3 v(xarr.xr6.xc8.qb)={vdd} v(xarr.xr6.xc9.q)={vdd} v(xarr.xr6.xc9.qb)=0.3 v(xarr.xr6.xc10.q)=0.3 v(xarr.xr6.xc10.qb)={vdd} v(xarr.xr6.xc11.q)={vdd} v(xarr.xr6.xc11.qb)=0.3
.ic v(xarr.xr6.xc12.q)=0.3 v(xarr.xr6.xc12.qb)={vdd} v(xarr.xr6.xc13.q)={vdd} v(xarr.xr6.xc13.qb)=0.3 v(xarr.xr6.xc14.q)=0.3 v(xarr.xr6.xc14.qb)={vdd} v(xarr.xr6.xc15.q)={vdd} v(xarr.xr6.xc15.qb)=0.3
.ic v(xarr.xr7.xc0.q)={vdd} v(xarr.xr7.xc0.qb)=0.3 v(xarr.xr7.xc1.q)=0.3 v(xarr.xr7.xc1.qb)={vdd} v(xarr.xr7.xc2.q)={vdd} v(xarr.xr7.xc2.qb)=0.3 v(xarr.xr7.xc3.q)=0.3 v(xarr.xr7.xc3.qb)={vdd}
.ic v(xarr.xr7.xc4.q)={vdd} v(xarr.xr7.xc4.qb)=0.3 v(xarr.xr7.xc5.q)=0.3 v(xarr.xr7.xc5.qb)={vdd} v(xarr.xr7.xc6.q)={vdd} v(xarr.xr7.xc6.qb)=0.3 v(xarr.xr7.xc7.q)=0.3 v(xarr.xr7.xc7.qb)={vdd}
.ic v(xarr.xr7.xc8.q)={vdd} v(xarr.xr7.xc8.qb)=0.3 v(xarr.xr7.xc9.q)=0.3 v(xarr.xr7.xc9.qb)={vdd} v(xarr.xr7.xc10.q)={vdd} v(xarr.xr7.xc10.qb)=0.3 v(xarr.xr7.xc11.q)=0.3 v(xarr.xr7.xc11.qb)={vdd}
.ic v(xarr.xr7.xc12.q)={vdd} v(xarr.xr7.xc12.qb)=0.3 v(xarr.xr7.xc13.q)=0.3 v(xarr.xr7.xc13.qb)={vdd} v(xarr.xr7.xc14.q)={vdd} v(xarr.xr7.xc14.qb)=0.3 v(xarr.xr7.xc15.q)=0.3 v(xarr.xr7.xc15.qb)={vdd}
.ic v(xarr.xr8.xc0.q)=0.3 v(xarr.xr8.xc0.qb)={vdd} v(xarr.xr8.xc1.q)={vdd} v(xarr.xr8.xc1.qb)=0.3 v(xarr.xr8.xc2.q)=0.3 v(xarr.xr8.xc2.qb)={vdd} v(xarr.xr8.xc3.q)={vdd} v(xarr.xr8.xc3.qb)=0.3
.ic v(xarr.xr8.xc4.q)=0.3 v(xarr.xr8.xc4.qb)={vdd} v(xarr.xr8.xc5.q)={vdd} v(xarr.xr8.xc5.qb)=0.3 v(xarr.xr8.xc6.q)=0.3 v(xarr.xr8.xc6.qb)={vdd} v(xarr.xr8.xc7.q)={vdd} v(xarr.xr8.xc7.qb)=0.3
.ic v(xarr.xr8.xc8.q)=0.3 v(xarr.xr8.xc8.qb)={vdd} v(xarr.xr8.xc9.q)={vdd} v(xarr.xr8.xc9.qb)=0.3 v(xarr.xr8.xc10.q)=0.3 v(xarr.xr8.xc10.qb)={vdd} v(xarr.xr8.xc11.q)={vdd} v(xarr.xr8.xc11.qb)=0.3
.ic v(xarr.xr8.xc12.q)=0.3 v(xarr.xr8.xc12.qb)={vdd} v(xarr.xr8.xc13.q)={vdd} v(xarr.xr8.xc13.qb)=0.3 v(xarr.xr8.xc14.q)=0.3 v(xarr.xr8.xc14.qb)={vdd} v(xarr.xr8.xc15.q)={vdd} v(xarr.xr8.xc15.qb)=0.3
.ic v(xarr.xr9.xc0.q)={vdd} v(xarr.xr9.xc0.qb)=0.3 v(xarr.xr9.xc1.q)=0.3 v(xarr.xr9.xc1.qb)={vdd} v(xarr.xr9.xc2.q)={vdd} v(xarr.xr9.xc2.qb)=0.3 v(xarr.xr9.xc3.q)=0.3 v(xarr.xr9.xc3.qb)={vdd}
.ic v(xarr.xr9.xc4.q)={vdd} v(xarr.xr9.xc4.qb)=0.3 v(xarr.xr9.xc5.q)=0.3 v(xarr.xr9.xc5.qb)={vdd} v(xarr.xr9.xc6.q)={vdd} v(xarr.xr9.xc6.qb)=0.3 v(xarr.xr9.xc7.q)=0.3 v(xarr.xr9.xc7.qb)={vdd}
.ic v(xarr.xr9.xc8.q)={vdd} v(xarr.xr9.xc8.qb)=0.3 v(xarr.xr9.xc9.q)=0.3 v(xarr.xr9.xc9.qb)={vdd} v(xarr.xr9.xc10.q)={vdd} v(xarr.xr9.xc10.qb)=0.3 v(xarr.xr9.xc11.q)=0.3 v(xarr.xr9.xc11.qb)={vdd}
.ic v(xarr.xr9.xc12.q)={vdd} v(xarr.xr9.xc12.qb)=0.3 v(xarr.xr9.xc13.q)=0.3 v(xarr.xr9.xc13.qb)={vdd} v(xarr.xr9.xc14.q)={vdd} v(xarr.xr9.xc14.qb)=0.3 v(xarr.xr9.xc15.q)=0.3 v(xarr.xr9.xc15.qb)={vdd}
.ic v(xarr.xr10.xc0.q)=0.3 v(xarr.xr10.xc0.qb)={vdd} v(xarr.xr10.xc1.q)={vdd} v(xarr.xr10.xc1.qb)=0.3 v(xarr.xr10.xc2.q)=0.3 v(xarr.xr10.xc2.qb)={vdd} v(xarr.xr10.xc3.q)={vdd} v(xarr.xr10.xc3.qb)=0.3
.ic v(xarr.xr10.xc4.q)=0.3 v(xarr.xr10.xc4.qb)={vdd} v(xarr.xr10.xc5.q)={vdd} v(xarr.xr10.xc5.qb)=0.3 v(xarr.xr10.xc6.q)=0.3 v(xarr.xr10.xc6.qb)={vdd} v(xarr.xr10.xc7.q)={vdd} v(xarr.xr10.xc7.qb)=0.3
.ic v(xarr.xr10.xc8.q)=0.3 v(xarr.xr10.xc8.qb)={vdd} v(xarr.xr10.xc9.q)={vdd} v(xarr.xr10.xc9.qb)=0.3 v(xarr.xr10.xc10.q)=0.3 v(xarr.xr10.xc10.qb)={vdd} v(xarr.xr10.xc11.q)={vdd} v(xarr.xr10.xc11.qb)=0.3
.ic v(xarr.xr10.xc12.q)=0.3 v(xarr.xr10.xc12.qb)={vdd} v(xarr.xr10.xc13.q)={vdd} v(xarr.xr10.xc13.qb)=0.3 v(xarr.xr10.xc14.q)=0.3 v(xarr.xr10.xc14.qb)={vdd} v(xarr.xr10.xc15.q)={vdd} v(xarr.xr10.xc15.qb)=0.3
.ic v(xarr.xr11.xc0.q)={vdd} v(xarr.xr11.xc0.qb)=0.3 v(xarr.xr11.xc1.q)=0.3 v(xarr.xr11.xc1.qb)={vdd} v(xarr.xr11.xc2.q)={vdd} v(xarr.xr11.xc2.qb)=0.3 v(xarr.xr11.xc3.q)=0.3 v(xarr.xr11.xc3.qb)={vdd}
.ic v(xarr.xr11.xc4.q)={vdd} v(xarr.xr11.xc4.qb)=0.3 v(xarr.xr11.xc5.q)=0.3 v(xarr.xr11.xc5.qb)={vdd} v(xarr.xr11.xc6.q)={vdd} v(xarr.xr11.xc6.qb)=0.3 v(xarr.xr11.xc7.q)=0.3 v(xarr.xr11.xc7.qb)={vdd}
.ic v(xarr.xr11.xc8.q)={vdd} v(xarr.xr11.xc8.qb)=0.3 v(xarr.xr11.xc9.q)=0.3 v(xarr.xr11.xc9.qb)={vdd} v(xarr.xr11.xc10.q)={vdd} v(xarr.xr11.xc10.qb)=0.3 v(xarr.xr11.xc11.q)=0.3 v(xarr.xr11.xc11.qb)={vdd}
.ic v(xarr.xr11.xc12.q)={vdd} v(xarr.xr11.xc12.qb)=0.3 v(xarr.xr11.xc13.q)=0.3 v(xarr.xr11.xc13.qb)={vdd} v(xarr.xr11.xc14.q)={vdd} v(xarr.xr11.xc14.qb)=0.3 v(xarr.xr11.xc15.q)=0.3 v(xarr.xr11.xc15.qb)={vdd}
.ic v(xarr.xr12.xc0.q)=0.3 v(xarr.xr12.xc0.qb)={vdd} v(xarr.xr12.xc1.q)={vdd} v(xarr.xr12.xc1.qb)=0.3 v(xarr.xr12.xc2.q)=0.3 v(xarr.xr12.xc2.qb)={vdd} v(xarr.xr12.xc3.q)={vdd} v(xarr.xr12.xc3.qb)=0.3
.ic v(xarr.xr12.xc4.q)=0.3 v(xarr.xr12.xc4.qb)={vdd} v(xarr.xr12.xc5.q)={vdd} v(xarr.xr12.xc5.qb)=0.3 v(xarr.xr12.xc6.q)=0.3 v(xarr.xr12.xc6.qb)={vdd} v(xarr.xr12.xc7.q)={vdd} v(xarr.xr12.xc7.qb)=0.3
.ic v(xarr.xr12.xc8.q)=0.3 v(xarr.xr12.xc8.qb)={vdd} v(xarr.xr12.xc9.q)={vdd} v(xarr.xr12.xc9.qb)=0.3 v(xarr.xr12.xc10.q)=0.3 v(xarr.xr12.xc10.qb)={vdd} v(xarr.xr12.xc11.q)={vdd} v(xarr.xr12.xc11.qb)=0.3
.ic v(xarr.xr12.xc12.q)=0.3 v(xarr.xr12.xc12.qb)={vdd} v(xarr.xr12.xc13.q)={vdd} v(xarr.xr12.xc13.qb)=0.3 v(xarr.xr12.xc14.q)=0.3 v(xarr.xr12.xc14.qb)={vdd} v(xarr.xr12.xc15.q)={vdd} v(xarr.xr12.xc15.qb)=0.3
.ic v(xarr.xr13.xc0.q)={vdd} v(xarr.xr13.xc0.qb)=0.3 v(xarr.xr13.xc1.q)=0.3 v(xarr.xr13.xc1.qb)={vdd} v(xarr.xr13.xc2.q)={vdd} v(xarr.xr13.xc2.qb)=0.3 v(xarr.xr13.xc3.q)=0.3 v(xarr.xr13.xc3.qb)={vdd}
.ic v(xarr.xr13.xc4.q)={vdd} v(xarr.xr13.xc4.qb)=0.3 v(xarr.xr13.xc5.q)=0.3 v(xarr.xr13.xc5.qb)={vdd} v(xarr.xr13.xc6.q)={vdd} v(xarr.xr13.xc6.qb)=0.3 v(xarr.xr13.xc7.q)=0.3 v(xarr.xr13.xc7.qb)={vdd}
.ic v(xarr.xr13.xc8.q)={vdd} v(xarr.xr13.xc8.qb)=0.3 v(xarr.xr13.xc9.q)=0.3 v(xarr.xr13.xc9.qb)={vdd} v(xarr.xr13.xc10.q)={vdd} v(xarr.xr13.xc10.qb)=0.3 v(xarr.xr13.xc11.q)=0.3 v(xarr.xr13.xc11.qb)={vdd}
.ic v(xarr.xr13.xc12.q)={vdd} v(xarr.xr13.xc12.qb)=0.3 v(xarr.xr13.xc13.q)=0.3 v(xarr.xr13.xc13.qb)={vdd} v(xarr.xr13.xc14.q)={vdd} v(xarr.xr13.xc14.qb)=0.3 v(xarr.xr13.xc15.q)=0.3 v(xarr.xr13.xc15.qb)={vdd}
.ic v(xarr.xr14.xc0.q)=0.3 v(xarr.xr14.xc0.qb)={vdd} v(xarr.xr14.xc1.q)={vdd} v(xarr.xr14.xc1.qb)=0.3 v(xarr.xr14.xc2.q)=0.3 v(xarr.xr14.xc2.qb)={vdd} v(xarr.xr14.xc3.q)={vdd} v(xarr.xr14.xc3.qb)=0.3
.ic v(xarr.xr14.xc4.q)=0.3 v(xarr.xr14.xc4.qb)={vdd} v(xarr.xr14.xc5.q)={vdd} v(xarr.xr14.xc5.qb)=0.3 v(xarr.xr14.xc6.q)=0.3 v(xarr.xr14.xc6.qb)={vdd} v(xarr.xr14.xc7.q)={vdd} v(xarr.xr14.xc7.qb)=0.3
.ic v(xarr.xr14.xc8.q)=0.3 v(xarr.xr14.xc8.qb)={vdd} v(xarr.xr14.xc9.q)={vdd} v(xarr.xr14.xc9.qb)=0.3 v(xarr.xr14.xc10.q)=0.3 v(xarr.xr14.xc10.qb)={vdd} v(xarr.xr14.xc11.q)={vdd} v(xarr.xr14.xc11.qb)=0.3
.ic v(xarr.xr14.xc12.q)=0.3 v(xarr.xr14.xc12.qb)={vdd} v(xarr.xr14.xc13.q)={vdd} v(xarr.xr14.xc13.qb)=0.3 v(xarr.xr14.xc14.q)=0.3 v(xarr.xr14.xc14.qb)={vdd} v(xarr.xr14.xc15.q)={vdd} v(xarr.xr14.xc15.qb)=0.3
.ic v(xarr.xr15.xc0.q)={vdd} v(xarr.xr15.xc0.qb)=0.3 v(xarr.xr15.xc1.q)=0.3 v(xarr.xr15.xc1.qb)={vdd} v(xarr.xr15.xc2.q)={vdd} v(xarr.xr15.xc2.qb)=0.3 v(xarr.xr15.xc3.q)=0.3 v(xarr.xr15.xc3.qb)={vdd}
.ic v(xarr.xr15.xc4.q)={vdd} v(xarr.xr15.xc4.qb)=0.3 v(xarr.xr15.xc5.q)=0.3 v(xarr.xr15.xc5.qb)={vdd} v(xarr.xr15.xc6.q)={vdd} v(xarr.xr15.xc6.qb)=0.3 v(xarr.xr15.xc7.q)=0.3 v(xarr.xr15.xc7.qb)={vdd}
.ic v(xarr.xr15.xc8.q)={vdd} v(xarr.xr15.xc8.qb)=0.3 v(xarr.xr15.xc9.q)=0.3 v(xarr.xr15.xc9.qb)={vdd} v(xarr.xr15.xc10.q)={vdd} v(xarr.xr15.xc10.qb)=0.3 v(xarr.xr15.xc11.q)=0.3 v(xarr.xr15.xc11.qb)={vdd}
.ic v(xarr.xr15.xc12.q)={vdd} v(xarr.xr15.xc12.qb)=0.3 v(xarr.xr15.xc13.q)=0.3 v(xarr.xr15.xc13.qb)={vdd} v(xarr.xr15.xc14.q)={vdd} v(xarr.xr15.xc14.qb)=0.3 v(xarr.xr15.xc15.q)=0.3 v(xarr.xr15.xc15.qb)={vdd}

.save v(clk) v(rst_n) v(sleep) v(pd) v(iso) v(rdy) v(vvdd) v(vssa) v(vdd) i(vdd)
.tran 10p 320n

* ----------------------------------------------------------------- figures
.control
run
let vsup  = v(vdd)[0]
let vhalf = 0.5 * vsup
let vok   = vsup - 0.03
meas tran t_pd_fall1  when v(pd)=$&vhalf  fall=1
meas tran t_iso_fall1 when v(iso)=$&vhalf fall=1
meas tran t_rdy_rise1 when v(rdy)=$&vhalf rise=1
meas tran t_rdy_fall1 when v(rdy)=$&vhalf fall=1
meas tran t_iso_rise1 when v(iso)=$&vhalf rise=1
meas tran t_pd_rise1  when v(pd)=$&vhalf  rise=1
meas tran t_pd_fall2  when v(pd)=$&vhalf  fall=2
meas tran t_iso_fall2 when v(iso)=$&vhalf fall=2
meas tran t_rdy_rise2 when v(rdy)=$&vhalf rise=2
meas tran t_vvdd_ok1  when v(vvdd)=$&vok  rise=1
meas tran t_vssa_ok1  when v(vssa)=0.03   fall=1
meas tran i_inrush    min  i(vdd) from=40n to=75n
let pd_fall1_ns    = 1e9 * t_pd_fall1
let iso_fall1_ns   = 1e9 * t_iso_fall1
let rdy_rise1_ns   = 1e9 * t_rdy_rise1
let rdy_fall1_ns   = 1e9 * t_rdy_fall1
let iso_rise1_ns   = 1e9 * t_iso_rise1
let pd_rise1_ns    = 1e9 * t_pd_rise1
let pd_fall2_ns    = 1e9 * t_pd_fall2
let iso_fall2_ns   = 1e9 * t_iso_fall2
let rdy_rise2_ns   = 1e9 * t_rdy_rise2
let vvdd_wake_ns   = 1e9 * (t_vvdd_ok1 - t_pd_fall1)
let vssa_wake_ns   = 1e9 * (t_vssa_ok1 - t_pd_fall1)
let inrush_ma      = -1000 * i_inrush
let vssa_sleep_mv  = 1000 * v(vssa)[0]
print pd_fall1_ns iso_fall1_ns rdy_rise1_ns rdy_fall1_ns iso_rise1_ns pd_rise1_ns
print pd_fall2_ns iso_fall2_ns rdy_rise2_ns vvdd_wake_ns vssa_wake_ns inrush_ma vssa_sleep_mv
.endc
.end
