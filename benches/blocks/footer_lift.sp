footer lift: 256 cells on the clamp in power-down
* ---------------------------------------------------------------------------
* footer_lift.sp : settled array-source lift and supply current
* ---------------------------------------------------------------------------

* ----------------------------------------------------------------- array
* Bitlines sit at VDD (precharge held on by ISO), word lines low (clamped).
.subckt array16 VDD VSSA VSS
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

.subckt array256 VDD VSSA VSS
XR0  VDD VSSA VSS array16
XR1  VDD VSSA VSS array16
XR2  VDD VSSA VSS array16
XR3  VDD VSSA VSS array16
XR4  VDD VSSA VSS array16
XR5  VDD VSSA VSS array16
XR6  VDD VSSA VSS array16
XR7  VDD VSSA VSS array16
XR8  VDD VSSA VSS array16
XR9  VDD VSSA VSS array16
XR10 VDD VSSA VSS array16
XR11 VDD VSSA VSS array16
XR12 VDD VSSA VSS array16
XR13 VDD VSSA VSS array16
XR14 VDD VSSA VSS array16
XR15 VDD VSSA VSS array16
.ends

* ----------------------------------------------------------------- supplies
VDD   vdd   0     {vdd}
VBUF  vbuf  0     {vdd}

* ----------------------------------------------------------------- PD input
* Bench inverter on its own supply; its input held low gives PD = 1.
VPIN  pin   0     0
XBP   pd    pin   vbuf  vbuf  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XBN   pd    pin   0     0     sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18

* ----------------------------------------------------------------- device
XFOOT pd    vssa  vdd   0     kamram_footer
XARR  vdd   vssa  0     array256

* ----------------------------------------------------------------- seed
* Checkerboard: Q high where row + column is odd.
.nodeset v(xarr.xr0.xc0.q)=0.3 v(xarr.xr0.xc0.qb)={vdd} v(xarr.xr0.xc1.q)={vdd} v(xarr.xr0.xc1.qb)=0.3 v(xarr.xr0.xc2.q)=0.3 v(xarr.xr0.xc2.qb)={vdd} v(xarr.xr0.xc3.q)={vdd} v(xarr.xr0.xc3.qb)=0.3
.nodeset v(xarr.xr0.xc4.q)=0.3 v(xarr.xr0.xc4.qb)={vdd} v(xarr.xr0.xc5.q)={vdd} v(xarr.xr0.xc5.qb)=0.3 v(xarr.xr0.xc6.q)=0.3 v(xarr.xr0.xc6.qb)={vdd} v(xarr.xr0.xc7.q)={vdd} v(xarr.xr0.xc7.qb)=0.3
.nodeset v(xarr.xr0.xc8.q)=0.3 v(xarr.xr0.xc8.qb)={vdd} v(xarr.xr0.xc9.q)={vdd} v(xarr.xr0.xc9.qb)=0.3 v(xarr.xr0.xc10.q)=0.3 v(xarr.xr0.xc10.qb)={vdd} v(xarr.xr0.xc11.q)={vdd} v(xarr.xr0.xc11.qb)=0.3
.nodeset v(xarr.xr0.xc12.q)=0.3 v(xarr.xr0.xc12.qb)={vdd} v(xarr.xr0.xc13.q)={vdd} v(xarr.xr0.xc13.qb)=0.3 v(xarr.xr0.xc14.q)=0.3 v(xarr.xr0.xc14.qb)={vdd} v(xarr.xr0.xc15.q)={vdd} v(xarr.xr0.xc15.qb)=0.3
.nodeset v(xarr.xr1.xc0.q)={vdd} v(xarr.xr1.xc0.qb)=0.3 v(xarr.xr1.xc1.q)=0.3 v(xarr.xr1.xc1.qb)={vdd} v(xarr.xr1.xc2.q)={vdd} v(xarr.xr1.xc2.qb)=0.3 v(xarr.xr1.xc3.q)=0.3 v(xarr.xr1.xc3.qb)={vdd}
.nodeset v(xarr.xr1.xc4.q)={vdd} v(xarr.xr1.xc4.qb)=0.3 v(xarr.xr1.xc5.q)=0.3 v(xarr.xr1.xc5.qb)={vdd} v(xarr.xr1.xc6.q)={vdd} v(xarr.xr1.xc6.qb)=0.3 v(xarr.xr1.xc7.q)=0.3 v(xarr.xr1.xc7.qb)={vdd}
.nodeset v(xarr.xr1.xc8.q)={vdd} v(xarr.xr1.xc8.qb)=0.3 v(xarr.xr1.xc9.q)=0.3 v(xarr.xr1.xc9.qb)={vdd} v(xarr.xr1.xc10.q)={vdd} v(xarr.xr1.xc10.qb)=0.3 v(xarr.xr1.xc11.q)=0.3 v(xarr.xr1.xc11.qb)={vdd}
.nodeset v(xarr.xr1.xc12.q)={vdd} v(xarr.xr1.xc12.qb)=0.3 v(xarr.xr1.xc13.q)=0.3 v(xarr.xr1.xc13.qb)={vdd} v(xarr.xr1.xc14.q)={vdd} v(xarr.xr1.xc14.qb)=0.3 v(xarr.xr1.xc15.q)=0.3 v(xarr.xr1.xc15.qb)={vdd}
.nodeset v(xarr.xr2.xc0.q)=0.3 v(xarr.xr2.xc0.qb)={vdd} v(xarr.xr2.xc1.q)={vdd} v(xarr.xr2.xc1.qb)=0.3 v(xarr.xr2.xc2.q)=0.3 v(xarr.xr2.xc2.qb)={vdd} v(xarr.xr2.xc3.q)={vdd} v(xarr.xr2.xc3.qb)=0.3
.nodeset v(xarr.xr2.xc4.q)=0.3 v(xarr.xr2.xc4.qb)={vdd} v(xarr.xr2.xc5.q)={vdd} v(xarr.xr2.xc5.qb)=0.3 v(xarr.xr2.xc6.q)=0.3 v(xarr.xr2.xc6.qb)={vdd} v(xarr.xr2.xc7.q)={vdd} v(xarr.xr2.xc7.qb)=0.3
.nodeset v(xarr.xr2.xc8.q)=0.3 v(xarr.xr2.xc8.qb)={vdd} v(xarr.xr2.xc9.q)={vdd} v(xarr.xr2.xc9.qb)=0.3 v(xarr.xr2.xc10.q)=0.3 v(xarr.xr2.xc10.qb)={vdd} v(xarr.xr2.xc11.q)={vdd} v(xarr.xr2.xc11.qb)=0.3
.nodeset v(xarr.xr2.xc12.q)=0.3 v(xarr.xr2.xc12.qb)={vdd} v(xarr.xr2.xc13.q)={vdd} v(xarr.xr2.xc13.qb)=0.3 v(xarr.xr2.xc14.q)=0.3 v(xarr.xr2.xc14.qb)={vdd} v(xarr.xr2.xc15.q)={vdd} v(xarr.xr2.xc15.qb)=0.3
.nodeset v(xarr.xr3.xc0.q)={vdd} v(xarr.xr3.xc0.qb)=0.3 v(xarr.xr3.xc1.q)=0.3 v(xarr.xr3.xc1.qb)={vdd} v(xarr.xr3.xc2.q)={vdd} v(xarr.xr3.xc2.qb)=0.3 v(xarr.xr3.xc3.q)=0.3 v(xarr.xr3.xc3.qb)={vdd}
.nodeset v(xarr.xr3.xc4.q)={vdd} v(xarr.xr3.xc4.qb)=0.3 v(xarr.xr3.xc5.q)=0.3 v(xarr.xr3.xc5.qb)={vdd} v(xarr.xr3.xc6.q)={vdd} v(xarr.xr3.xc6.qb)=0.3 v(xarr.xr3.xc7.q)=0.3 v(xarr.xr3.xc7.qb)={vdd}
.nodeset v(xarr.xr3.xc8.q)={vdd} v(xarr.xr3.xc8.qb)=0.3 v(xarr.xr3.xc9.q)=0.3 v(xarr.xr3.xc9.qb)={vdd} v(xarr.xr3.xc10.q)={vdd} v(xarr.xr3.xc10.qb)=0.3 v(xarr.xr3.xc11.q)=0.3 v(xarr.xr3.xc11.qb)={vdd}
.nodeset v(xarr.xr3.xc12.q)={vdd} v(xarr.xr3.xc12.qb)=0.3 v(xarr.xr3.xc13.q)=0.3 v(xarr.xr3.xc13.qb)={vdd} v(xarr.xr3.xc14.q)={vdd} v(xarr.xr3.xc14.qb)=0.3 v(xarr.xr3.xc15.q)=0.3 v(xarr.xr3.xc15.qb)={vdd}
.nodeset v(xarr.xr4.xc0.q)=0.3 v(xarr.xr4.xc0.qb)={vdd} v(xarr.xr4.xc1.q)={vdd} v(xarr.xr4.xc1.qb)=0.3 v(xarr.xr4.xc2.q)=0.3 v(xarr.xr4.xc2.qb)={vdd} v(xarr.xr4.xc3.q)={vdd} v(xarr.xr4.xc3.qb)=0.3
.nodeset v(xarr.xr4.xc4.q)=0.3 v(xarr.xr4.xc4.qb)={vdd} v(xarr.xr4.xc5.q)={vdd} v(xarr.xr4.xc5.qb)=0.3 v(xarr.xr4.xc6.q)=0.3 v(xarr.xr4.xc6.qb)={vdd} v(xarr.xr4.xc7.q)={vdd} v(xarr.xr4.xc7.qb)=0.3
.nodeset v(xarr.xr4.xc8.q)=0.3 v(xarr.xr4.xc8.qb)={vdd} v(xarr.xr4.xc9.q)={vdd} v(xarr.xr4.xc9.qb)=0.3 v(xarr.xr4.xc10.q)=0.3 v(xarr.xr4.xc10.qb)={vdd} v(xarr.xr4.xc11.q)={vdd} v(xarr.xr4.xc11.qb)=0.3
.nodeset v(xarr.xr4.xc12.q)=0.3 v(xarr.xr4.xc12.qb)={vdd} v(xarr.xr4.xc13.q)={vdd} v(xarr.xr4.xc13.qb)=0.3 v(xarr.xr4.xc14.q)=0.3 v(xarr.xr4.xc14.qb)={vdd} v(xarr.xr4.xc15.q)={vdd} v(xarr.xr4.xc15.qb)=0.3
.nodeset v(xarr.xr5.xc0.q)={vdd} v(xarr.xr5.xc0.qb)=0.3 v(xarr.xr5.xc1.q)=0.3 v(xarr.xr5.xc1.qb)={vdd} v(xarr.xr5.xc2.q)={vdd} v(xarr.xr5.xc2.qb)=0.3 v(xarr.xr5.xc3.q)=0.3 v(xarr.xr5.xc3.qb)={vdd}
.nodeset v(xarr.xr5.xc4.q)={vdd} v(xarr.xr5.xc4.qb)=0.3 v(xarr.xr5.xc5.q)=0.3 v(xarr.xr5.xc5.qb)={vdd} v(xarr.xr5.xc6.q)={vdd} v(xarr.xr5.xc6.qb)=0.3 v(xarr.xr5.xc7.q)=0.3 v(xarr.xr5.xc7.qb)={vdd}
.nodeset v(xarr.xr5.xc8.q)={vdd} v(xarr.xr5.xc8.qb)=0.3 v(xarr.xr5.xc9.q)=0.3 v(xarr.xr5.xc9.qb)={vdd} v(xarr.xr5.xc10.q)={vdd} v(xarr.xr5.xc10.qb)=0.3 v(xarr.xr5.xc11.q)=0.3 v(xarr.xr5.xc11.qb)={vdd}
.nodeset v(xarr.xr5.xc12.q)={vdd} v(xarr.xr5.xc12.qb)=0.3 v(xarr.xr5.xc13.q)=0.3 v(xarr.xr5.xc13.qb)={vdd} v(xarr.xr5.xc14.q)={vdd} v(xarr.xr5.xc14.qb)=0.3 v(xarr.xr5.xc15.q)=0.3 v(xarr.xr5.xc15.qb)={vdd}
.nodeset v(xarr.xr6.xc0.q)=0.3 v(xarr.xr6.xc0.qb)={vdd} v(xarr.xr6.xc1.q)={vdd} v(xarr.xr6.xc1.qb)=0.3 v(xarr.xr6.xc2.q)=0.3 v(xarr.xr6.xc2.qb)={vdd} v(xarr.xr6.xc3.q)={vdd} v(xarr.xr6.xc3.qb)=0.3
.nodeset v(xarr.xr6.xc4.q)=0.3 v(xarr.xr6.xc4.qb)={vdd} v(xarr.xr6.xc5.q)={vdd} v(xarr.xr6.xc5.qb)=0.3 v(xarr.xr6.xc6.q)=0.3 v(xarr.xr6.xc6.qb)={vdd} v(xarr.xr6.xc7.q)={vdd} v(xarr.xr6.xc7.qb)=0.3
.nodeset v(xarr.xr6.xc8.q)=0.3 v(xarr.xr6.xc8.qb)={vdd} v(xarr.xr6.xc9.q)={vdd} v(xarr.xr6.xc9.qb)=0.3 v(xarr.xr6.xc10.q)=0.3 v(xarr.xr6.xc10.qb)={vdd} v(xarr.xr6.xc11.q)={vdd} v(xarr.xr6.xc11.qb)=0.3
.nodeset v(xarr.xr6.xc12.q)=0.3 v(xarr.xr6.xc12.qb)={vdd} v(xarr.xr6.xc13.q)={vdd} v(xarr.xr6.xc13.qb)=0.3 v(xarr.xr6.xc14.q)=0.3 v(xarr.xr6.xc14.qb)={vdd} v(xarr.xr6.xc15.q)={vdd} v(xarr.xr6.xc15.qb)=0.3
.nodeset v(xarr.xr7.xc0.q)={vdd} v(xarr.xr7.xc0.qb)=0.3 v(xarr.xr7.xc1.q)=0.3 v(xarr.xr7.xc1.qb)={vdd} v(xarr.xr7.xc2.q)={vdd} v(xarr.xr7.xc2.qb)=0.3 v(xarr.xr7.xc3.q)=0.3 v(xarr.xr7.xc3.qb)={vdd}
.nodeset v(xarr.xr7.xc4.q)={vdd} v(xarr.xr7.xc4.qb)=0.3 v(xarr.xr7.xc5.q)=0.3 v(xarr.xr7.xc5.qb)={vdd} v(xarr.xr7.xc6.q)={vdd} v(xarr.xr7.xc6.qb)=0.3 v(xarr.xr7.xc7.q)=0.3 v(xarr.xr7.xc7.qb)={vdd}
.nodeset v(xarr.xr7.xc8.q)={vdd} v(xarr.xr7.xc8.qb)=0.3 v(xarr.xr7.xc9.q)=0.3 v(xarr.xr7.xc9.qb)={vdd} v(xarr.xr7.xc10.q)={vdd} v(xarr.xr7.xc10.qb)=0.3 v(xarr.xr7.xc11.q)=0.3 v(xarr.xr7.xc11.qb)={vdd}
.nodeset v(xarr.xr7.xc12.q)={vdd} v(xarr.xr7.xc12.qb)=0.3 v(xarr.xr7.xc13.q)=0.3 v(xarr.xr7.xc13.qb)={vdd} v(xarr.xr7.xc14.q)={vdd} v(xarr.xr7.xc14.qb)=0.3 v(xarr.xr7.xc15.q)=0.3 v(xarr.xr7.xc15.qb)={vdd}
.nodeset v(xarr.xr8.xc0.q)=0.3 v(xarr.xr8.xc0.qb)={vdd} v(xarr.xr8.xc1.q)={vdd} v(xarr.xr8.xc1.qb)=0.3 v(xarr.xr8.xc2.q)=0.3 v(xarr.xr8.xc2.qb)={vdd} v(xarr.xr8.xc3.q)={vdd} v(xarr.xr8.xc3.qb)=0.3
.nodeset v(xarr.xr8.xc4.q)=0.3 v(xarr.xr8.xc4.qb)={vdd} v(xarr.xr8.xc5.q)={vdd} v(xarr.xr8.xc5.qb)=0.3 v(xarr.xr8.xc6.q)=0.3 v(xarr.xr8.xc6.qb)={vdd} v(xarr.xr8.xc7.q)={vdd} v(xarr.xr8.xc7.qb)=0.3
.nodeset v(xarr.xr8.xc8.q)=0.3 v(xarr.xr8.xc8.qb)={vdd} v(xarr.xr8.xc9.q)={vdd} v(xarr.xr8.xc9.qb)=0.3 v(xarr.xr8.xc10.q)=0.3 v(xarr.xr8.xc10.qb)={vdd} v(xarr.xr8.xc11.q)={vdd} v(xarr.xr8.xc11.qb)=0.3
.nodeset v(xarr.xr8.xc12.q)=0.3 v(xarr.xr8.xc12.qb)={vdd} v(xarr.xr8.xc13.q)={vdd} v(xarr.xr8.xc13.qb)=0.3 v(xarr.xr8.xc14.q)=0.3 v(xarr.xr8.xc14.qb)={vdd} v(xarr.xr8.xc15.q)={vdd} v(xarr.xr8.xc15.qb)=0.3
.nodeset v(xarr.xr9.xc0.q)={vdd} v(xarr.xr9.xc0.qb)=0.3 v(xarr.xr9.xc1.q)=0.3 v(xarr.xr9.xc1.qb)={vdd} v(xarr.xr9.xc2.q)={vdd} v(xarr.xr9.xc2.qb)=0.3 v(xarr.xr9.xc3.q)=0.3 v(xarr.xr9.xc3.qb)={vdd}
.nodeset v(xarr.xr9.xc4.q)={vdd} v(xarr.xr9.xc4.qb)=0.3 v(xarr.xr9.xc5.q)=0.3 v(xarr.xr9.xc5.qb)={vdd} v(xarr.xr9.xc6.q)={vdd} v(xarr.xr9.xc6.qb)=0.3 v(xarr.xr9.xc7.q)=0.3 v(xarr.xr9.xc7.qb)={vdd}
.nodeset v(xarr.xr9.xc8.q)={vdd} v(xarr.xr9.xc8.qb)=0.3 v(xarr.xr9.xc9.q)=0.3 v(xarr.xr9.xc9.qb)={vdd} v(xarr.xr9.xc10.q)={vdd} v(xarr.xr9.xc10.qb)=0.3 v(xarr.xr9.xc11.q)=0.3 v(xarr.xr9.xc11.qb)={vdd}
.nodeset v(xarr.xr9.xc12.q)={vdd} v(xarr.xr9.xc12.qb)=0.3 v(xarr.xr9.xc13.q)=0.3 v(xarr.xr9.xc13.qb)={vdd} v(xarr.xr9.xc14.q)={vdd} v(xarr.xr9.xc14.qb)=0.3 v(xarr.xr9.xc15.q)=0.3 v(xarr.xr9.xc15.qb)={vdd}
.nodeset v(xarr.xr10.xc0.q)=0.3 v(xarr.xr10.xc0.qb)={vdd} v(xarr.xr10.xc1.q)={vdd} v(xarr.xr10.xc1.qb)=0.3 v(xarr.xr10.xc2.q)=0.3 v(xarr.xr10.xc2.qb)={vdd} v(xarr.xr10.xc3.q)={vdd} v(xarr.xr10.xc3.qb)=0.3
.nodeset v(xarr.xr10.xc4.q)=0.3 v(xarr.xr10.xc4.qb)={vdd} v(xarr.xr10.xc5.q)={vdd} v(xarr.xr10.xc5.qb)=0.3 v(xarr.xr10.xc6.q)=0.3 v(xarr.xr10.xc6.qb)={vdd} v(xarr.xr10.xc7.q)={vdd} v(xarr.xr10.xc7.qb)=0.3
.nodeset v(xarr.xr10.xc8.q)=0.3 v(xarr.xr10.xc8.qb)={vdd} v(xarr.xr10.xc9.q)={vdd} v(xarr.xr10.xc9.qb)=0.3 v(xarr.xr10.xc10.q)=0.3 v(xarr.xr10.xc10.qb)={vdd} v(xarr.xr10.xc11.q)={vdd} v(xarr.xr10.xc11.qb)=0.3
.nodeset v(xarr.xr10.xc12.q)=0.3 v(xarr.xr10.xc12.qb)={vdd} v(xarr.xr10.xc13.q)={vdd} v(xarr.xr10.xc13.qb)=0.3 v(xarr.xr10.xc14.q)=0.3 v(xarr.xr10.xc14.qb)={vdd} v(xarr.xr10.xc15.q)={vdd} v(xarr.xr10.xc15.qb)=0.3
.nodeset v(xarr.xr11.xc0.q)={vdd} v(xarr.xr11.xc0.qb)=0.3 v(xarr.xr11.xc1.q)=0.3 v(xarr.xr11.xc1.qb)={vdd} v(xarr.xr11.xc2.q)={vdd} v(xarr.xr11.xc2.qb)=0.3 v(xarr.xr11.xc3.q)=0.3 v(xarr.xr11.xc3.qb)={vdd}
.nodeset v(xarr.xr11.xc4.q)={vdd} v(xarr.xr11.xc4.qb)=0.3 v(xarr.xr11.xc5.q)=0.3 v(xarr.xr11.xc5.qb)={vdd} v(xarr.xr11.xc6.q)={vdd} v(xarr.xr11.xc6.qb)=0.3 v(xarr.xr11.xc7.q)=0.3 v(xarr.xr11.xc7.qb)={vdd}
.nodeset v(xarr.xr11.xc8.q)={vdd} v(xarr.xr11.xc8.qb)=0.3 v(xarr.xr11.xc9.q)=0.3 v(xarr.xr11.xc9.qb)={vdd} v(xarr.xr11.xc10.q)={vdd} v(xarr.xr11.xc10.qb)=0.3 v(xarr.xr11.xc11.q)=0.3 v(xarr.xr11.xc11.qb)={vdd}
.nodeset v(xarr.xr11.xc12.q)={vdd} v(xarr.xr11.xc12.qb)=0.3 v(xarr.xr11.xc13.q)=0.3 v(xarr.xr11.xc13.qb)={vdd} v(xarr.xr11.xc14.q)={vdd} v(xarr.xr11.xc14.qb)=0.3 v(xarr.xr11.xc15.q)=0.3 v(xarr.xr11.xc15.qb)={vdd}
.nodeset v(xarr.xr12.xc0.q)=0.3 v(xarr.xr12.xc0.qb)={vdd} v(xarr.xr12.xc1.q)={vdd} v(xarr.xr12.xc1.qb)=0.3 v(xarr.xr12.xc2.q)=0.3 v(xarr.xr12.xc2.qb)={vdd} v(xarr.xr12.xc3.q)={vdd} v(xarr.xr12.xc3.qb)=0.3
.nodeset v(xarr.xr12.xc4.q)=0.3 v(xarr.xr12.xc4.qb)={vdd} v(xarr.xr12.xc5.q)={vdd} v(xarr.xr12.xc5.qb)=0.3 v(xarr.xr12.xc6.q)=0.3 v(xarr.xr12.xc6.qb)={vdd} v(xarr.xr12.xc7.q)={vdd} v(xarr.xr12.xc7.qb)=0.3
.nodeset v(xarr.xr12.xc8.q)=0.3 v(xarr.xr12.xc8.qb)={vdd} v(xarr.xr12.xc9.q)={vdd} v(xarr.xr12.xc9.qb)=0.3 v(xarr.xr12.xc10.q)=0.3 v(xarr.xr12.xc10.qb)={vdd} v(xarr.xr12.xc11.q)={vdd} v(xarr.xr12.xc11.qb)=0.3
.nodeset v(xarr.xr12.xc12.q)=0.3 v(xarr.xr12.xc12.qb)={vdd} v(xarr.xr12.xc13.q)={vdd} v(xarr.xr12.xc13.qb)=0.3 v(xarr.xr12.xc14.q)=0.3 v(xarr.xr12.xc14.qb)={vdd} v(xarr.xr12.xc15.q)={vdd} v(xarr.xr12.xc15.qb)=0.3
.nodeset v(xarr.xr13.xc0.q)={vdd} v(xarr.xr13.xc0.qb)=0.3 v(xarr.xr13.xc1.q)=0.3 v(xarr.xr13.xc1.qb)={vdd} v(xarr.xr13.xc2.q)={vdd} v(xarr.xr13.xc2.qb)=0.3 v(xarr.xr13.xc3.q)=0.3 v(xarr.xr13.xc3.qb)={vdd}
.nodeset v(xarr.xr13.xc4.q)={vdd} v(xarr.xr13.xc4.qb)=0.3 v(xarr.xr13.xc5.q)=0.3 v(xarr.xr13.xc5.qb)={vdd} v(xarr.xr13.xc6.q)={vdd} v(xarr.xr13.xc6.qb)=0.3 v(xarr.xr13.xc7.q)=0.3 v(xarr.xr13.xc7.qb)={vdd}
.nodeset v(xarr.xr13.xc8.q)={vdd} v(xarr.xr13.xc8.qb)=0.3 v(xarr.xr13.xc9.q)=0.3 v(xarr.xr13.xc9.qb)={vdd} v(xarr.xr13.xc10.q)={vdd} v(xarr.xr13.xc10.qb)=0.3 v(xarr.xr13.xc11.q)=0.3 v(xarr.xr13.xc11.qb)={vdd}
.nodeset v(xarr.xr13.xc12.q)={vdd} v(xarr.xr13.xc12.qb)=0.3 v(xarr.xr13.xc13.q)=0.3 v(xarr.xr13.xc13.qb)={vdd} v(xarr.xr13.xc14.q)={vdd} v(xarr.xr13.xc14.qb)=0.3 v(xarr.xr13.xc15.q)=0.3 v(xarr.xr13.xc15.qb)={vdd}
.nodeset v(xarr.xr14.xc0.q)=0.3 v(xarr.xr14.xc0.qb)={vdd} v(xarr.xr14.xc1.q)={vdd} v(xarr.xr14.xc1.qb)=0.3 v(xarr.xr14.xc2.q)=0.3 v(xarr.xr14.xc2.qb)={vdd} v(xarr.xr14.xc3.q)={vdd} v(xarr.xr14.xc3.qb)=0.3
.nodeset v(xarr.xr14.xc4.q)=0.3 v(xarr.xr14.xc4.qb)={vdd} v(xarr.xr14.xc5.q)={vdd} v(xarr.xr14.xc5.qb)=0.3 v(xarr.xr14.xc6.q)=0.3 v(xarr.xr14.xc6.qb)={vdd} v(xarr.xr14.xc7.q)={vdd} v(xarr.xr14.xc7.qb)=0.3
.nodeset v(xarr.xr14.xc8.q)=0.3 v(xarr.xr14.xc8.qb)={vdd} v(xarr.xr14.xc9.q)={vdd} v(xarr.xr14.xc9.qb)=0.3 v(xarr.xr14.xc10.q)=0.3 v(xarr.xr14.xc10.qb)={vdd} v(xarr.xr14.xc11.q)={vdd} v(xarr.xr14.xc11.qb)=0.3
.nodeset v(xarr.xr14.xc12.q)=0.3 v(xarr.xr14.xc12.qb)={vdd} v(xarr.xr14.xc13.q)={vdd} v(xarr.xr14.xc13.qb)=0.3 v(xarr.xr14.xc14.q)=0.3 v(xarr.xr14.xc14.qb)={vdd} v(xarr.xr14.xc15.q)={vdd} v(xarr.xr14.xc15.qb)=0.3
.nodeset v(xarr.xr15.xc0.q)={vdd} v(xarr.xr15.xc0.qb)=0.3 v(xarr.xr15.xc1.q)=0.3 v(xarr.xr15.xc1.qb)={vdd} v(xarr.xr15.xc2.q)={vdd} v(xarr.xr15.xc2.qb)=0.3 v(xarr.xr15.xc3.q)=0.3 v(xarr.xr15.xc3.qb)={vdd}
.nodeset v(xarr.xr15.xc4.q)={vdd} v(xarr.xr15.xc4.qb)=0.3 v(xarr.xr15.xc5.q)=0.3 v(xarr.xr15.xc5.qb)={vdd} v(xarr.xr15.xc6.q)={vdd} v(xarr.xr15.xc6.qb)=0.3 v(xarr.xr15.xc7.q)=0.3 v(xarr.xr15.xc7.qb)={vdd}
.nodeset v(xarr.xr15.xc8.q)={vdd} v(xarr.xr15.xc8.qb)=0.3 v(xarr.xr15.xc9.q)=0.3 v(xarr.xr15.xc9.qb)={vdd} v(xarr.xr15.xc10.q)={vdd} v(xarr.xr15.xc10.qb)=0.3 v(xarr.xr15.xc11.q)=0.3 v(xarr.xr15.xc11.qb)={vdd}
.nodeset v(xarr.xr15.xc12.q)={vdd} v(xarr.xr15.xc12.qb)=0.3 v(xarr.xr15.xc13.q)=0.3 v(xarr.xr15.xc13.qb)={vdd} v(xarr.xr15.xc14.q)={vdd} v(xarr.xr15.xc14.qb)=0.3 v(xarr.xr15.xc15.q)=0.3 v(xarr.xr15.xc15.qb)={vdd}

.save v(vdd) v(vssa) i(vdd) v(xfoot.gate)
.save v(xarr.xr0.xc0.q) v(xarr.xr0.xc0.qb) v(xarr.xr0.xc1.q) v(xarr.xr0.xc1.qb) v(xarr.xr0.xc2.q) v(xarr.xr0.xc2.qb) v(xarr.xr0.xc3.q) v(xarr.xr0.xc3.qb)
.save v(xarr.xr0.xc4.q) v(xarr.xr0.xc4.qb) v(xarr.xr0.xc5.q) v(xarr.xr0.xc5.qb) v(xarr.xr0.xc6.q) v(xarr.xr0.xc6.qb) v(xarr.xr0.xc7.q) v(xarr.xr0.xc7.qb)
.save v(xarr.xr0.xc8.q) v(xarr.xr0.xc8.qb) v(xarr.xr0.xc9.q) v(xarr.xr0.xc9.qb) v(xarr.xr0.xc10.q) v(xarr.xr0.xc10.qb) v(xarr.xr0.xc11.q) v(xarr.xr0.xc11.qb)
.save v(xarr.xr0.xc12.q) v(xarr.xr0.xc12.qb) v(xarr.xr0.xc13.q) v(xarr.xr0.xc13.qb) v(xarr.xr0.xc14.q) v(xarr.xr0.xc14.qb) v(xarr.xr0.xc15.q) v(xarr.xr0.xc15.qb)
.save v(xarr.xr1.xc0.q) v(xarr.xr1.xc0.qb) v(xarr.xr1.xc1.q) v(xarr.xr1.xc1.qb) v(xarr.xr1.xc2.q) v(xarr.xr1.xc2.qb) v(xarr.xr1.xc3.q) v(xarr.xr1.xc3.qb)
.save v(xarr.xr1.xc4.q) v(xarr.xr1.xc4.qb) v(xarr.xr1.xc5.q) v(xarr.xr1.xc5.qb) v(xarr.xr1.xc6.q) v(xarr.xr1.xc6.qb) v(xarr.xr1.xc7.q) v(xarr.xr1.xc7.qb)
.save v(xarr.xr1.xc8.q) v(xarr.xr1.xc8.qb) v(xarr.xr1.xc9.q) v(xarr.xr1.xc9.qb) v(xarr.xr1.xc10.q) v(xarr.xr1.xc10.qb) v(xarr.xr1.xc11.q) v(xarr.xr1.xc11.qb)
.save v(xarr.xr1.xc12.q) v(xarr.xr1.xc12.qb) v(xarr.xr1.xc13.q) v(xarr.xr1.xc13.qb) v(xarr.xr1.xc14.q) v(xarr.xr1.xc14.qb) v(xarr.xr1.xc15.q) v(xarr.xr1.xc15.qb)
.save v(xarr.xr2.xc0.q) v(xarr.xr2.xc0.qb) v(xarr.xr2.xc1.q) v(xarr.xr2.xc1.qb) v(xarr.xr2.xc2.q) v(xarr.xr2.xc2.qb) v(xarr.xr2.xc3.q) v(xarr.xr2.xc3.qb)
.save v(xarr.xr2.xc4.q) v(xarr.xr2.xc4.qb) v(xarr.xr2.xc5.q) v(xarr.xr2.xc5.qb) v(xarr.xr2.xc6.q) v(xarr.xr2.xc6.qb) v(xarr.xr2.xc7.q) v(xarr.xr2.xc7.qb)
.save v(xarr.xr2.xc8.q) v(xarr.xr2.xc8.qb) v(xarr.xr2.xc9.q) v(xarr.xr2.xc9.qb) v(xarr.xr2.xc10.q) v(xarr.xr2.xc10.qb) v(xarr.xr2.xc11.q) v(xarr.xr2.xc11.qb)
.save v(xarr.xr2.xc12.q) v(xarr.xr2.xc12.qb) v(xarr.xr2.xc13.q) v(xarr.xr2.xc13.qb) v(xarr.xr2.xc14.q) v(xarr.xr2.xc14.qb) v(xarr.xr2.xc15.q) v(xarr.xr2.xc15.qb)
.save v(xarr.xr3.xc0.q) v(xarr.xr3.xc0.qb) v(xarr.xr3.xc1.q) v(xarr.xr3.xc1.qb) v(xarr.xr3.xc2.q) v(xarr.xr3.xc2.qb) v(xarr.xr3.xc3.q) v(xarr.xr3.xc3.qb)
.save v(xarr.xr3.xc4.q) v(xarr.xr3.xc4.qb) v(xarr.xr3.xc5.q) v(xarr.xr3.xc5.qb) v(xarr.xr3.xc6.q) v(xarr.xr3.xc6.qb) v(xarr.xr3.xc7.q) v(xarr.xr3.xc7.qb)
.save v(xarr.xr3.xc8.q) v(xarr.xr3.xc8.qb) v(xarr.xr3.xc9.q) v(xarr.xr3.xc9.qb) v(xarr.xr3.xc10.q) v(xarr.xr3.xc10.qb) v(xarr.xr3.xc11.q) v(xarr.xr3.xc11.qb)
.save v(xarr.xr3.xc12.q) v(xarr.xr3.xc12.qb) v(xarr.xr3.xc13.q) v(xarr.xr3.xc13.qb) v(xarr.xr3.xc14.q) v(xarr.xr3.xc14.qb) v(xarr.xr3.xc15.q) v(xarr.xr3.xc15.qb)
.save v(xarr.xr4.xc0.q) v(xarr.xr4.xc0.qb) v(xarr.xr4.xc1.q) v(xarr.xr4.xc1.qb) v(xarr.xr4.xc2.q) v(xarr.xr4.xc2.qb) v(xarr.xr4.xc3.q) v(xarr.xr4.xc3.qb)
.save v(xarr.xr4.xc4.q) v(xarr.xr4.xc4.qb) v(xarr.xr4.xc5.q) v(xarr.xr4.xc5.qb) v(xarr.xr4.xc6.q) v(xarr.xr4.xc6.qb) v(xarr.xr4.xc7.q) v(xarr.xr4.xc7.qb)
.save v(xarr.xr4.xc8.q) v(xarr.xr4.xc8.qb) v(xarr.xr4.xc9.q) v(xarr.xr4.xc9.qb) v(xarr.xr4.xc10.q) v(xarr.xr4.xc10.qb) v(xarr.xr4.xc11.q) v(xarr.xr4.xc11.qb)
.save v(xarr.xr4.xc12.q) v(xarr.xr4.xc12.qb) v(xarr.xr4.xc13.q) v(xarr.xr4.xc13.qb) v(xarr.xr4.xc14.q) v(xarr.xr4.xc14.qb) v(xarr.xr4.xc15.q) v(xarr.xr4.xc15.qb)
.save v(xarr.xr5.xc0.q) v(xarr.xr5.xc0.qb) v(xarr.xr5.xc1.q) v(xarr.xr5.xc1.qb) v(xarr.xr5.xc2.q) v(xarr.xr5.xc2.qb) v(xarr.xr5.xc3.q) v(xarr.xr5.xc3.qb)
.save v(xarr.xr5.xc4.q) v(xarr.xr5.xc4.qb) v(xarr.xr5.xc5.q) v(xarr.xr5.xc5.qb) v(xarr.xr5.xc6.q) v(xarr.xr5.xc6.qb) v(xarr.xr5.xc7.q) v(xarr.xr5.xc7.qb)
.save v(xarr.xr5.xc8.q) v(xarr.xr5.xc8.qb) v(xarr.xr5.xc9.q) v(xarr.xr5.xc9.qb) v(xarr.xr5.xc10.q) v(xarr.xr5.xc10.qb) v(xarr.xr5.xc11.q) v(xarr.xr5.xc11.qb)
.save v(xarr.xr5.xc12.q) v(xarr.xr5.xc12.qb) v(xarr.xr5.xc13.q) v(xarr.xr5.xc13.qb) v(xarr.xr5.xc14.q) v(xarr.xr5.xc14.qb) v(xarr.xr5.xc15.q) v(xarr.xr5.xc15.qb)
.save v(xarr.xr6.xc0.q) v(xarr.xr6.xc0.qb) v(xarr.xr6.xc1.q) v(xarr.xr6.xc1.qb) v(xarr.xr6.xc2.q) v(xarr.xr6.xc2.qb) v(xarr.xr6.xc3.q) v(xarr.xr6.xc3.qb)
.save v(xarr.xr6.xc4.q) v(xarr.xr6.xc4.qb) v(xarr.xr6.xc5.q) v(xarr.xr6.xc5.qb) v(xarr.xr6.xc6.q) v(xarr.xr6.xc6.qb) v(xarr.xr6.xc7.q) v(xarr.xr6.xc7.qb)
.save v(xarr.xr6.xc8.q) v(xarr.xr6.xc8.qb) v(xarr.xr6.xc9.q) v(xarr.xr6.xc9.qb) v(xarr.xr6.xc10.q) v(xarr.xr6.xc10.qb) v(xarr.xr6.xc11.q) v(xarr.xr6.xc11.qb)
.save v(xarr.xr6.xc12.q) v(xarr.xr6.xc12.qb) v(xarr.xr6.xc13.q) v(xarr.xr6.xc13.qb) v(xarr.xr6.xc14.q) v(xarr.xr6.xc14.qb) v(xarr.xr6.xc15.q) v(xarr.xr6.xc15.qb)
.save v(xarr.xr7.xc0.q) v(xarr.xr7.xc0.qb) v(xarr.xr7.xc1.q) v(xarr.xr7.xc1.qb) v(xarr.xr7.xc2.q) v(xarr.xr7.xc2.qb) v(xarr.xr7.xc3.q) v(xarr.xr7.xc3.qb)
.save v(xarr.xr7.xc4.q) v(xarr.xr7.xc4.qb) v(xarr.xr7.xc5.q) v(xarr.xr7.xc5.qb) v(xarr.xr7.xc6.q) v(xarr.xr7.xc6.qb) v(xarr.xr7.xc7.q) v(xarr.xr7.xc7.qb)
.save v(xarr.xr7.xc8.q) v(xarr.xr7.xc8.qb) v(xarr.xr7.xc9.q) v(xarr.xr7.xc9.qb) v(xarr.xr7.xc10.q) v(xarr.xr7.xc10.qb) v(xarr.xr7.xc11.q) v(xarr.xr7.xc11.qb)
.save v(xarr.xr7.xc12.q) v(xarr.xr7.xc12.qb) v(xarr.xr7.xc13.q) v(xarr.xr7.xc13.qb) v(xarr.xr7.xc14.q) v(xarr.xr7.xc14.qb) v(xarr.xr7.xc15.q) v(xarr.xr7.xc15.qb)
.save v(xarr.xr8.xc0.q) v(xarr.xr8.xc0.qb) v(xarr.xr8.xc1.q) v(xarr.xr8.xc1.qb) v(xarr.xr8.xc2.q) v(xarr.xr8.xc2.qb) v(xarr.xr8.xc3.q) v(xarr.xr8.xc3.qb)
.save v(xarr.xr8.xc4.q) v(xarr.xr8.xc4.qb) v(xarr.xr8.xc5.q) v(xarr.xr8.xc5.qb) v(xarr.xr8.xc6.q) v(xarr.xr8.xc6.qb) v(xarr.xr8.xc7.q) v(xarr.xr8.xc7.qb)
.save v(xarr.xr8.xc8.q) v(xarr.xr8.xc8.qb) v(xarr.xr8.xc9.q) v(xarr.xr8.xc9.qb) v(xarr.xr8.xc10.q) v(xarr.xr8.xc10.qb) v(xarr.xr8.xc11.q) v(xarr.xr8.xc11.qb)
.save v(xarr.xr8.xc12.q) v(xarr.xr8.xc12.qb) v(xarr.xr8.xc13.q) v(xarr.xr8.xc13.qb) v(xarr.xr8.xc14.q) v(xarr.xr8.xc14.qb) v(xarr.xr8.xc15.q) v(xarr.xr8.xc15.qb)
.save v(xarr.xr9.xc0.q) v(xarr.xr9.xc0.qb) v(xarr.xr9.xc1.q) v(xarr.xr9.xc1.qb) v(xarr.xr9.xc2.q) v(xarr.xr9.xc2.qb) v(xarr.xr9.xc3.q) v(xarr.xr9.xc3.qb)
.save v(xarr.xr9.xc4.q) v(xarr.xr9.xc4.qb) v(xarr.xr9.xc5.q) v(xarr.xr9.xc5.qb) v(xarr.xr9.xc6.q) v(xarr.xr9.xc6.qb) v(xarr.xr9.xc7.q) v(xarr.xr9.xc7.qb)
.save v(xarr.xr9.xc8.q) v(xarr.xr9.xc8.qb) v(xarr.xr9.xc9.q) v(xarr.xr9.xc9.qb) v(xarr.xr9.xc10.q) v(xarr.xr9.xc10.qb) v(xarr.xr9.xc11.q) v(xarr.xr9.xc11.qb)
.save v(xarr.xr9.xc12.q) v(xarr.xr9.xc12.qb) v(xarr.xr9.xc13.q) v(xarr.xr9.xc13.qb) v(xarr.xr9.xc14.q) v(xarr.xr9.xc14.qb) v(xarr.xr9.xc15.q) v(xarr.xr9.xc15.qb)
.save v(xarr.xr10.xc0.q) v(xarr.xr10.xc0.qb) v(xarr.xr10.xc1.q) v(xarr.xr10.xc1.qb) v(xarr.xr10.xc2.q) v(xarr.xr10.xc2.qb) v(xarr.xr10.xc3.q) v(xarr.xr10.xc3.qb)
.save v(xarr.xr10.xc4.q) v(xarr.xr10.xc4.qb) v(xarr.xr10.xc5.q) v(xarr.xr10.xc5.qb) v(xarr.xr10.xc6.q) v(xarr.xr10.xc6.qb) v(xarr.xr10.xc7.q) v(xarr.xr10.xc7.qb)
.save v(xarr.xr10.xc8.q) v(xarr.xr10.xc8.qb) v(xarr.xr10.xc9.q) v(xarr.xr10.xc9.qb) v(xarr.xr10.xc10.q) v(xarr.xr10.xc10.qb) v(xarr.xr10.xc11.q) v(xarr.xr10.xc11.qb)
.save v(xarr.xr10.xc12.q) v(xarr.xr10.xc12.qb) v(xarr.xr10.xc13.q) v(xarr.xr10.xc13.qb) v(xarr.xr10.xc14.q) v(xarr.xr10.xc14.qb) v(xarr.xr10.xc15.q) v(xarr.xr10.xc15.qb)
.save v(xarr.xr11.xc0.q) v(xarr.xr11.xc0.qb) v(xarr.xr11.xc1.q) v(xarr.xr11.xc1.qb) v(xarr.xr11.xc2.q) v(xarr.xr11.xc2.qb) v(xarr.xr11.xc3.q) v(xarr.xr11.xc3.qb)
.save v(xarr.xr11.xc4.q) v(xarr.xr11.xc4.qb) v(xarr.xr11.xc5.q) v(xarr.xr11.xc5.qb) v(xarr.xr11.xc6.q) v(xarr.xr11.xc6.qb) v(xarr.xr11.xc7.q) v(xarr.xr11.xc7.qb)
.save v(xarr.xr11.xc8.q) v(xarr.xr11.xc8.qb) v(xarr.xr11.xc9.q) v(xarr.xr11.xc9.qb) v(xarr.xr11.xc10.q) v(xarr.xr11.xc10.qb) v(xarr.xr11.xc11.q) v(xarr.xr11.xc11.qb)
.save v(xarr.xr11.xc12.q) v(xarr.xr11.xc12.qb) v(xarr.xr11.xc13.q) v(xarr.xr11.xc13.qb) v(xarr.xr11.xc14.q) v(xarr.xr11.xc14.qb) v(xarr.xr11.xc15.q) v(xarr.xr11.xc15.qb)
.save v(xarr.xr12.xc0.q) v(xarr.xr12.xc0.qb) v(xarr.xr12.xc1.q) v(xarr.xr12.xc1.qb) v(xarr.xr12.xc2.q) v(xarr.xr12.xc2.qb) v(xarr.xr12.xc3.q) v(xarr.xr12.xc3.qb)
.save v(xarr.xr12.xc4.q) v(xarr.xr12.xc4.qb) v(xarr.xr12.xc5.q) v(xarr.xr12.xc5.qb) v(xarr.xr12.xc6.q) v(xarr.xr12.xc6.qb) v(xarr.xr12.xc7.q) v(xarr.xr12.xc7.qb)
.save v(xarr.xr12.xc8.q) v(xarr.xr12.xc8.qb) v(xarr.xr12.xc9.q) v(xarr.xr12.xc9.qb) v(xarr.xr12.xc10.q) v(xarr.xr12.xc10.qb) v(xarr.xr12.xc11.q) v(xarr.xr12.xc11.qb)
.save v(xarr.xr12.xc12.q) v(xarr.xr12.xc12.qb) v(xarr.xr12.xc13.q) v(xarr.xr12.xc13.qb) v(xarr.xr12.xc14.q) v(xarr.xr12.xc14.qb) v(xarr.xr12.xc15.q) v(xarr.xr12.xc15.qb)
.save v(xarr.xr13.xc0.q) v(xarr.xr13.xc0.qb) v(xarr.xr13.xc1.q) v(xarr.xr13.xc1.qb) v(xarr.xr13.xc2.q) v(xarr.xr13.xc2.qb) v(xarr.xr13.xc3.q) v(xarr.xr13.xc3.qb)
.save v(xarr.xr13.xc4.q) v(xarr.xr13.xc4.qb) v(xarr.xr13.xc5.q) v(xarr.xr13.xc5.qb) v(xarr.xr13.xc6.q) v(xarr.xr13.xc6.qb) v(xarr.xr13.xc7.q) v(xarr.xr13.xc7.qb)
.save v(xarr.xr13.xc8.q) v(xarr.xr13.xc8.qb) v(xarr.xr13.xc9.q) v(xarr.xr13.xc9.qb) v(xarr.xr13.xc10.q) v(xarr.xr13.xc10.qb) v(xarr.xr13.xc11.q) v(xarr.xr13.xc11.qb)
.save v(xarr.xr13.xc12.q) v(xarr.xr13.xc12.qb) v(xarr.xr13.xc13.q) v(xarr.xr13.xc13.qb) v(xarr.xr13.xc14.q) v(xarr.xr13.xc14.qb) v(xarr.xr13.xc15.q) v(xarr.xr13.xc15.qb)
.save v(xarr.xr14.xc0.q) v(xarr.xr14.xc0.qb) v(xarr.xr14.xc1.q) v(xarr.xr14.xc1.qb) v(xarr.xr14.xc2.q) v(xarr.xr14.xc2.qb) v(xarr.xr14.xc3.q) v(xarr.xr14.xc3.qb)
.save v(xarr.xr14.xc4.q) v(xarr.xr14.xc4.qb) v(xarr.xr14.xc5.q) v(xarr.xr14.xc5.qb) v(xarr.xr14.xc6.q) v(xarr.xr14.xc6.qb) v(xarr.xr14.xc7.q) v(xarr.xr14.xc7.qb)
.save v(xarr.xr14.xc8.q) v(xarr.xr14.xc8.qb) v(xarr.xr14.xc9.q) v(xarr.xr14.xc9.qb) v(xarr.xr14.xc10.q) v(xarr.xr14.xc10.qb) v(xarr.xr14.xc11.q) v(xarr.xr14.xc11.qb)
.save v(xarr.xr14.xc12.q) v(xarr.xr14.xc12.qb) v(xarr.xr14.xc13.q) v(xarr.xr14.xc13.qb) v(xarr.xr14.xc14.q) v(xarr.xr14.xc14.qb) v(xarr.xr14.xc15.q) v(xarr.xr14.xc15.qb)
.save v(xarr.xr15.xc0.q) v(xarr.xr15.xc0.qb) v(xarr.xr15.xc1.q) v(xarr.xr15.xc1.qb) v(xarr.xr15.xc2.q) v(xarr.xr15.xc2.qb) v(xarr.xr15.xc3.q) v(xarr.xr15.xc3.qb)
.save v(xarr.xr15.xc4.q) v(xarr.xr15.xc4.qb) v(xarr.xr15.xc5.q) v(xarr.xr15.xc5.qb) v(xarr.xr15.xc6.q) v(xarr.xr15.xc6.qb) v(xarr.xr15.xc7.q) v(xarr.xr15.xc7.qb)
.save v(xarr.xr15.xc8.q) v(xarr.xr15.xc8.qb) v(xarr.xr15.xc9.q) v(xarr.xr15.xc9.qb) v(xarr.xr15.xc10.q) v(xarr.xr15.xc10.qb) v(xarr.xr15.xc11.q) v(xarr.xr15.xc11.qb)
.save v(xarr.xr15.xc12.q) v(xarr.xr15.xc12.qb) v(xarr.xr15.xc13.q) v(xarr.xr15.xc13.qb) v(xarr.xr15.xc14.q) v(xarr.xr15.xc14.qb) v(xarr.xr15.xc15.q) v(xarr.xr15.xc15.qb)

* Junction and subthreshold currents here are picoamperes, so the default
* gmin of 1 pS a node would set the lift at cold corners.
.option gmin=1e-15
.op

* ----------------------------------------------------------------- figures
* Every storage node must sit outside 20 to 80 % of its cell's supply, or
* the figures are withheld.
.control
run
let lift  = v(vssa)
let span  = v(vdd) - lift
let split = vector(256)
let split[0] = abs(v(xarr.xr0.xc0.q) - v(xarr.xr0.xc0.qb)) / span
let split[1] = abs(v(xarr.xr0.xc1.q) - v(xarr.xr0.xc1.qb)) / span
let split[2] = abs(v(xarr.xr0.xc2.q) - v(xarr.xr0.xc2.qb)) / span
let split[3] = abs(v(xarr.xr0.xc3.q) - v(xarr.xr0.xc3.qb)) / span
let split[4] = abs(v(xarr.xr0.xc4.q) - v(xarr.xr0.xc4.qb)) / span
let split[5] = abs(v(xarr.xr0.xc5.q) - v(xarr.xr0.xc5.qb)) / span
let split[6] = abs(v(xarr.xr0.xc6.q) - v(xarr.xr0.xc6.qb)) / span
let split[7] = abs(v(xarr.xr0.xc7.q) - v(xarr.xr0.xc7.qb)) / span
let split[8] = abs(v(xarr.xr0.xc8.q) - v(xarr.xr0.xc8.qb)) / span
let split[9] = abs(v(xarr.xr0.xc9.q) - v(xarr.xr0.xc9.qb)) / span
let split[10] = abs(v(xarr.xr0.xc10.q) - v(xarr.xr0.xc10.qb)) / span
let split[11] = abs(v(xarr.xr0.xc11.q) - v(xarr.xr0.xc11.qb)) / span
let split[12] = abs(v(xarr.xr0.xc12.q) - v(xarr.xr0.xc12.qb)) / span
let split[13] = abs(v(xarr.xr0.xc13.q) - v(xarr.xr0.xc13.qb)) / span
let split[14] = abs(v(xarr.xr0.xc14.q) - v(xarr.xr0.xc14.qb)) / span
let split[15] = abs(v(xarr.xr0.xc15.q) - v(xarr.xr0.xc15.qb)) / span
let split[16] = abs(v(xarr.xr1.xc0.q) - v(xarr.xr1.xc0.qb)) / span
let split[17] = abs(v(xarr.xr1.xc1.q) - v(xarr.xr1.xc1.qb)) / span
let split[18] = abs(v(xarr.xr1.xc2.q) - v(xarr.xr1.xc2.qb)) / span
let split[19] = abs(v(xarr.xr1.xc3.q) - v(xarr.xr1.xc3.qb)) / span
let split[20] = abs(v(xarr.xr1.xc4.q) - v(xarr.xr1.xc4.qb)) / span
let split[21] = abs(v(xarr.xr1.xc5.q) - v(xarr.xr1.xc5.qb)) / span
let split[22] = abs(v(xarr.xr1.xc6.q) - v(xarr.xr1.xc6.qb)) / span
let split[23] = abs(v(xarr.xr1.xc7.q) - v(xarr.xr1.xc7.qb)) / span
let split[24] = abs(v(xarr.xr1.xc8.q) - v(xarr.xr1.xc8.qb)) / span
let split[25] = abs(v(xarr.xr1.xc9.q) - v(xarr.xr1.xc9.qb)) / span
let split[26] = abs(v(xarr.xr1.xc10.q) - v(xarr.xr1.xc10.qb)) / span
let split[27] = abs(v(xarr.xr1.xc11.q) - v(xarr.xr1.xc11.qb)) / span
let split[28] = abs(v(xarr.xr1.xc12.q) - v(xarr.xr1.xc12.qb)) / span
let split[29] = abs(v(xarr.xr1.xc13.q) - v(xarr.xr1.xc13.qb)) / span
let split[30] = abs(v(xarr.xr1.xc14.q) - v(xarr.xr1.xc14.qb)) / span
let split[31] = abs(v(xarr.xr1.xc15.q) - v(xarr.xr1.xc15.qb)) / span
let split[32] = abs(v(xarr.xr2.xc0.q) - v(xarr.xr2.xc0.qb)) / span
let split[33] = abs(v(xarr.xr2.xc1.q) - v(xarr.xr2.xc1.qb)) / span
let split[34] = abs(v(xarr.xr2.xc2.q) - v(xarr.xr2.xc2.qb)) / span
let split[35] = abs(v(xarr.xr2.xc3.q) - v(xarr.xr2.xc3.qb)) / span
let split[36] = abs(v(xarr.xr2.xc4.q) - v(xarr.xr2.xc4.qb)) / span
let split[37] = abs(v(xarr.xr2.xc5.q) - v(xarr.xr2.xc5.qb)) / span
let split[38] = abs(v(xarr.xr2.xc6.q) - v(xarr.xr2.xc6.qb)) / span
let split[39] = abs(v(xarr.xr2.xc7.q) - v(xarr.xr2.xc7.qb)) / span
let split[40] = abs(v(xarr.xr2.xc8.q) - v(xarr.xr2.xc8.qb)) / span
let split[41] = abs(v(xarr.xr2.xc9.q) - v(xarr.xr2.xc9.qb)) / span
let split[42] = abs(v(xarr.xr2.xc10.q) - v(xarr.xr2.xc10.qb)) / span
let split[43] = abs(v(xarr.xr2.xc11.q) - v(xarr.xr2.xc11.qb)) / span
let split[44] = abs(v(xarr.xr2.xc12.q) - v(xarr.xr2.xc12.qb)) / span
let split[45] = abs(v(xarr.xr2.xc13.q) - v(xarr.xr2.xc13.qb)) / span
let split[46] = abs(v(xarr.xr2.xc14.q) - v(xarr.xr2.xc14.qb)) / span
let split[47] = abs(v(xarr.xr2.xc15.q) - v(xarr.xr2.xc15.qb)) / span
let split[48] = abs(v(xarr.xr3.xc0.q) - v(xarr.xr3.xc0.qb)) / span
let split[49] = abs(v(xarr.xr3.xc1.q) - v(xarr.xr3.xc1.qb)) / span
let split[50] = abs(v(xarr.xr3.xc2.q) - v(xarr.xr3.xc2.qb)) / span
let split[51] = abs(v(xarr.xr3.xc3.q) - v(xarr.xr3.xc3.qb)) / span
let split[52] = abs(v(xarr.xr3.xc4.q) - v(xarr.xr3.xc4.qb)) / span
let split[53] = abs(v(xarr.xr3.xc5.q) - v(xarr.xr3.xc5.qb)) / span
let split[54] = abs(v(xarr.xr3.xc6.q) - v(xarr.xr3.xc6.qb)) / span
let split[55] = abs(v(xarr.xr3.xc7.q) - v(xarr.xr3.xc7.qb)) / span
let split[56] = abs(v(xarr.xr3.xc8.q) - v(xarr.xr3.xc8.qb)) / span
let split[57] = abs(v(xarr.xr3.xc9.q) - v(xarr.xr3.xc9.qb)) / span
let split[58] = abs(v(xarr.xr3.xc10.q) - v(xarr.xr3.xc10.qb)) / span
let split[59] = abs(v(xarr.xr3.xc11.q) - v(xarr.xr3.xc11.qb)) / span
let split[60] = abs(v(xarr.xr3.xc12.q) - v(xarr.xr3.xc12.qb)) / span
let split[61] = abs(v(xarr.xr3.xc13.q) - v(xarr.xr3.xc13.qb)) / span
let split[62] = abs(v(xarr.xr3.xc14.q) - v(xarr.xr3.xc14.qb)) / span
let split[63] = abs(v(xarr.xr3.xc15.q) - v(xarr.xr3.xc15.qb)) / span
let split[64] = abs(v(xarr.xr4.xc0.q) - v(xarr.xr4.xc0.qb)) / span
let split[65] = abs(v(xarr.xr4.xc1.q) - v(xarr.xr4.xc1.qb)) / span
let split[66] = abs(v(xarr.xr4.xc2.q) - v(xarr.xr4.xc2.qb)) / span
let split[67] = abs(v(xarr.xr4.xc3.q) - v(xarr.xr4.xc3.qb)) / span
let split[68] = abs(v(xarr.xr4.xc4.q) - v(xarr.xr4.xc4.qb)) / span
let split[69] = abs(v(xarr.xr4.xc5.q) - v(xarr.xr4.xc5.qb)) / span
let split[70] = abs(v(xarr.xr4.xc6.q) - v(xarr.xr4.xc6.qb)) / span
let split[71] = abs(v(xarr.xr4.xc7.q) - v(xarr.xr4.xc7.qb)) / span
let split[72] = abs(v(xarr.xr4.xc8.q) - v(xarr.xr4.xc8.qb)) / span
let split[73] = abs(v(xarr.xr4.xc9.q) - v(xarr.xr4.xc9.qb)) / span
let split[74] = abs(v(xarr.xr4.xc10.q) - v(xarr.xr4.xc10.qb)) / span
let split[75] = abs(v(xarr.xr4.xc11.q) - v(xarr.xr4.xc11.qb)) / span
let split[76] = abs(v(xarr.xr4.xc12.q) - v(xarr.xr4.xc12.qb)) / span
let split[77] = abs(v(xarr.xr4.xc13.q) - v(xarr.xr4.xc13.qb)) / span
let split[78] = abs(v(xarr.xr4.xc14.q) - v(xarr.xr4.xc14.qb)) / span
let split[79] = abs(v(xarr.xr4.xc15.q) - v(xarr.xr4.xc15.qb)) / span
let split[80] = abs(v(xarr.xr5.xc0.q) - v(xarr.xr5.xc0.qb)) / span
let split[81] = abs(v(xarr.xr5.xc1.q) - v(xarr.xr5.xc1.qb)) / span
let split[82] = abs(v(xarr.xr5.xc2.q) - v(xarr.xr5.xc2.qb)) / span
let split[83] = abs(v(xarr.xr5.xc3.q) - v(xarr.xr5.xc3.qb)) / span
let split[84] = abs(v(xarr.xr5.xc4.q) - v(xarr.xr5.xc4.qb)) / span
let split[85] = abs(v(xarr.xr5.xc5.q) - v(xarr.xr5.xc5.qb)) / span
let split[86] = abs(v(xarr.xr5.xc6.q) - v(xarr.xr5.xc6.qb)) / span
let split[87] = abs(v(xarr.xr5.xc7.q) - v(xarr.xr5.xc7.qb)) / span
let split[88] = abs(v(xarr.xr5.xc8.q) - v(xarr.xr5.xc8.qb)) / span
let split[89] = abs(v(xarr.xr5.xc9.q) - v(xarr.xr5.xc9.qb)) / span
let split[90] = abs(v(xarr.xr5.xc10.q) - v(xarr.xr5.xc10.qb)) / span
let split[91] = abs(v(xarr.xr5.xc11.q) - v(xarr.xr5.xc11.qb)) / span
let split[92] = abs(v(xarr.xr5.xc12.q) - v(xarr.xr5.xc12.qb)) / span
let split[93] = abs(v(xarr.xr5.xc13.q) - v(xarr.xr5.xc13.qb)) / span
let split[94] = abs(v(xarr.xr5.xc14.q) - v(xarr.xr5.xc14.qb)) / span
let split[95] = abs(v(xarr.xr5.xc15.q) - v(xarr.xr5.xc15.qb)) / span
let split[96] = abs(v(xarr.xr6.xc0.q) - v(xarr.xr6.xc0.qb)) / span
let split[97] = abs(v(xarr.xr6.xc1.q) - v(xarr.xr6.xc1.qb)) / span
let split[98] = abs(v(xarr.xr6.xc2.q) - v(xarr.xr6.xc2.qb)) / span
let split[99] = abs(v(xarr.xr6.xc3.q) - v(xarr.xr6.xc3.qb)) / span
let split[100] = abs(v(xarr.xr6.xc4.q) - v(xarr.xr6.xc4.qb)) / span
let split[101] = abs(v(xarr.xr6.xc5.q) - v(xarr.xr6.xc5.qb)) / span
let split[102] = abs(v(xarr.xr6.xc6.q) - v(xarr.xr6.xc6.qb)) / span
let split[103] = abs(v(xarr.xr6.xc7.q) - v(xarr.xr6.xc7.qb)) / span
let split[104] = abs(v(xarr.xr6.xc8.q) - v(xarr.xr6.xc8.qb)) / span
let split[105] = abs(v(xarr.xr6.xc9.q) - v(xarr.xr6.xc9.qb)) / span
let split[106] = abs(v(xarr.xr6.xc10.q) - v(xarr.xr6.xc10.qb)) / span
let split[107] = abs(v(xarr.xr6.xc11.q) - v(xarr.xr6.xc11.qb)) / span
let split[108] = abs(v(xarr.xr6.xc12.q) - v(xarr.xr6.xc12.qb)) / span
let split[109] = abs(v(xarr.xr6.xc13.q) - v(xarr.xr6.xc13.qb)) / span
let split[110] = abs(v(xarr.xr6.xc14.q) - v(xarr.xr6.xc14.qb)) / span
let split[111] = abs(v(xarr.xr6.xc15.q) - v(xarr.xr6.xc15.qb)) / span
let split[112] = abs(v(xarr.xr7.xc0.q) - v(xarr.xr7.xc0.qb)) / span
let split[113] = abs(v(xarr.xr7.xc1.q) - v(xarr.xr7.xc1.qb)) / span
let split[114] = abs(v(xarr.xr7.xc2.q) - v(xarr.xr7.xc2.qb)) / span
let split[115] = abs(v(xarr.xr7.xc3.q) - v(xarr.xr7.xc3.qb)) / span
let split[116] = abs(v(xarr.xr7.xc4.q) - v(xarr.xr7.xc4.qb)) / span
let split[117] = abs(v(xarr.xr7.xc5.q) - v(xarr.xr7.xc5.qb)) / span
let split[118] = abs(v(xarr.xr7.xc6.q) - v(xarr.xr7.xc6.qb)) / span
let split[119] = abs(v(xarr.xr7.xc7.q) - v(xarr.xr7.xc7.qb)) / span
let split[120] = abs(v(xarr.xr7.xc8.q) - v(xarr.xr7.xc8.qb)) / span
let split[121] = abs(v(xarr.xr7.xc9.q) - v(xarr.xr7.xc9.qb)) / span
let split[122] = abs(v(xarr.xr7.xc10.q) - v(xarr.xr7.xc10.qb)) / span
let split[123] = abs(v(xarr.xr7.xc11.q) - v(xarr.xr7.xc11.qb)) / span
let split[124] = abs(v(xarr.xr7.xc12.q) - v(xarr.xr7.xc12.qb)) / span
let split[125] = abs(v(xarr.xr7.xc13.q) - v(xarr.xr7.xc13.qb)) / span
let split[126] = abs(v(xarr.xr7.xc14.q) - v(xarr.xr7.xc14.qb)) / span
let split[127] = abs(v(xarr.xr7.xc15.q) - v(xarr.xr7.xc15.qb)) / span
let split[128] = abs(v(xarr.xr8.xc0.q) - v(xarr.xr8.xc0.qb)) / span
let split[129] = abs(v(xarr.xr8.xc1.q) - v(xarr.xr8.xc1.qb)) / span
let split[130] = abs(v(xarr.xr8.xc2.q) - v(xarr.xr8.xc2.qb)) / span
let split[131] = abs(v(xarr.xr8.xc3.q) - v(xarr.xr8.xc3.qb)) / span
let split[132] = abs(v(xarr.xr8.xc4.q) - v(xarr.xr8.xc4.qb)) / span
let split[133] = abs(v(xarr.xr8.xc5.q) - v(xarr.xr8.xc5.qb)) / span
let split[134] = abs(v(xarr.xr8.xc6.q) - v(xarr.xr8.xc6.qb)) / span
let split[135] = abs(v(xarr.xr8.xc7.q) - v(xarr.xr8.xc7.qb)) / span
let split[136] = abs(v(xarr.xr8.xc8.q) - v(xarr.xr8.xc8.qb)) / span
let split[137] = abs(v(xarr.xr8.xc9.q) - v(xarr.xr8.xc9.qb)) / span
let split[138] = abs(v(xarr.xr8.xc10.q) - v(xarr.xr8.xc10.qb)) / span
let split[139] = abs(v(xarr.xr8.xc11.q) - v(xarr.xr8.xc11.qb)) / span
let split[140] = abs(v(xarr.xr8.xc12.q) - v(xarr.xr8.xc12.qb)) / span
let split[141] = abs(v(xarr.xr8.xc13.q) - v(xarr.xr8.xc13.qb)) / span
let split[142] = abs(v(xarr.xr8.xc14.q) - v(xarr.xr8.xc14.qb)) / span
let split[143] = abs(v(xarr.xr8.xc15.q) - v(xarr.xr8.xc15.qb)) / span
let split[144] = abs(v(xarr.xr9.xc0.q) - v(xarr.xr9.xc0.qb)) / span
let split[145] = abs(v(xarr.xr9.xc1.q) - v(xarr.xr9.xc1.qb)) / span
let split[146] = abs(v(xarr.xr9.xc2.q) - v(xarr.xr9.xc2.qb)) / span
let split[147] = abs(v(xarr.xr9.xc3.q) - v(xarr.xr9.xc3.qb)) / span
let split[148] = abs(v(xarr.xr9.xc4.q) - v(xarr.xr9.xc4.qb)) / span
let split[149] = abs(v(xarr.xr9.xc5.q) - v(xarr.xr9.xc5.qb)) / span
let split[150] = abs(v(xarr.xr9.xc6.q) - v(xarr.xr9.xc6.qb)) / span
let split[151] = abs(v(xarr.xr9.xc7.q) - v(xarr.xr9.xc7.qb)) / span
let split[152] = abs(v(xarr.xr9.xc8.q) - v(xarr.xr9.xc8.qb)) / span
let split[153] = abs(v(xarr.xr9.xc9.q) - v(xarr.xr9.xc9.qb)) / span
let split[154] = abs(v(xarr.xr9.xc10.q) - v(xarr.xr9.xc10.qb)) / span
let split[155] = abs(v(xarr.xr9.xc11.q) - v(xarr.xr9.xc11.qb)) / span
let split[156] = abs(v(xarr.xr9.xc12.q) - v(xarr.xr9.xc12.qb)) / span
let split[157] = abs(v(xarr.xr9.xc13.q) - v(xarr.xr9.xc13.qb)) / span
let split[158] = abs(v(xarr.xr9.xc14.q) - v(xarr.xr9.xc14.qb)) / span
let split[159] = abs(v(xarr.xr9.xc15.q) - v(xarr.xr9.xc15.qb)) / span
let split[160] = abs(v(xarr.xr10.xc0.q) - v(xarr.xr10.xc0.qb)) / span
let split[161] = abs(v(xarr.xr10.xc1.q) - v(xarr.xr10.xc1.qb)) / span
let split[162] = abs(v(xarr.xr10.xc2.q) - v(xarr.xr10.xc2.qb)) / span
let split[163] = abs(v(xarr.xr10.xc3.q) - v(xarr.xr10.xc3.qb)) / span
let split[164] = abs(v(xarr.xr10.xc4.q) - v(xarr.xr10.xc4.qb)) / span
let split[165] = abs(v(xarr.xr10.xc5.q) - v(xarr.xr10.xc5.qb)) / span
let split[166] = abs(v(xarr.xr10.xc6.q) - v(xarr.xr10.xc6.qb)) / span
let split[167] = abs(v(xarr.xr10.xc7.q) - v(xarr.xr10.xc7.qb)) / span
let split[168] = abs(v(xarr.xr10.xc8.q) - v(xarr.xr10.xc8.qb)) / span
let split[169] = abs(v(xarr.xr10.xc9.q) - v(xarr.xr10.xc9.qb)) / span
let split[170] = abs(v(xarr.xr10.xc10.q) - v(xarr.xr10.xc10.qb)) / span
let split[171] = abs(v(xarr.xr10.xc11.q) - v(xarr.xr10.xc11.qb)) / span
let split[172] = abs(v(xarr.xr10.xc12.q) - v(xarr.xr10.xc12.qb)) / span
let split[173] = abs(v(xarr.xr10.xc13.q) - v(xarr.xr10.xc13.qb)) / span
let split[174] = abs(v(xarr.xr10.xc14.q) - v(xarr.xr10.xc14.qb)) / span
let split[175] = abs(v(xarr.xr10.xc15.q) - v(xarr.xr10.xc15.qb)) / span
let split[176] = abs(v(xarr.xr11.xc0.q) - v(xarr.xr11.xc0.qb)) / span
let split[177] = abs(v(xarr.xr11.xc1.q) - v(xarr.xr11.xc1.qb)) / span
let split[178] = abs(v(xarr.xr11.xc2.q) - v(xarr.xr11.xc2.qb)) / span
let split[179] = abs(v(xarr.xr11.xc3.q) - v(xarr.xr11.xc3.qb)) / span
let split[180] = abs(v(xarr.xr11.xc4.q) - v(xarr.xr11.xc4.qb)) / span
let split[181] = abs(v(xarr.xr11.xc5.q) - v(xarr.xr11.xc5.qb)) / span
let split[182] = abs(v(xarr.xr11.xc6.q) - v(xarr.xr11.xc6.qb)) / span
let split[183] = abs(v(xarr.xr11.xc7.q) - v(xarr.xr11.xc7.qb)) / span
let split[184] = abs(v(xarr.xr11.xc8.q) - v(xarr.xr11.xc8.qb)) / span
let split[185] = abs(v(xarr.xr11.xc9.q) - v(xarr.xr11.xc9.qb)) / span
let split[186] = abs(v(xarr.xr11.xc10.q) - v(xarr.xr11.xc10.qb)) / span
let split[187] = abs(v(xarr.xr11.xc11.q) - v(xarr.xr11.xc11.qb)) / span
let split[188] = abs(v(xarr.xr11.xc12.q) - v(xarr.xr11.xc12.qb)) / span
let split[189] = abs(v(xarr.xr11.xc13.q) - v(xarr.xr11.xc13.qb)) / span
let split[190] = abs(v(xarr.xr11.xc14.q) - v(xarr.xr11.xc14.qb)) / span
let split[191] = abs(v(xarr.xr11.xc15.q) - v(xarr.xr11.xc15.qb)) / span
let split[192] = abs(v(xarr.xr12.xc0.q) - v(xarr.xr12.xc0.qb)) / span
let split[193] = abs(v(xarr.xr12.xc1.q) - v(xarr.xr12.xc1.qb)) / span
let split[194] = abs(v(xarr.xr12.xc2.q) - v(xarr.xr12.xc2.qb)) / span
let split[195] = abs(v(xarr.xr12.xc3.q) - v(xarr.xr12.xc3.qb)) / span
let split[196] = abs(v(xarr.xr12.xc4.q) - v(xarr.xr12.xc4.qb)) / span
let split[197] = abs(v(xarr.xr12.xc5.q) - v(xarr.xr12.xc5.qb)) / span
let split[198] = abs(v(xarr.xr12.xc6.q) - v(xarr.xr12.xc6.qb)) / span
let split[199] = abs(v(xarr.xr12.xc7.q) - v(xarr.xr12.xc7.qb)) / span
let split[200] = abs(v(xarr.xr12.xc8.q) - v(xarr.xr12.xc8.qb)) / span
let split[201] = abs(v(xarr.xr12.xc9.q) - v(xarr.xr12.xc9.qb)) / span
let split[202] = abs(v(xarr.xr12.xc10.q) - v(xarr.xr12.xc10.qb)) / span
let split[203] = abs(v(xarr.xr12.xc11.q) - v(xarr.xr12.xc11.qb)) / span
let split[204] = abs(v(xarr.xr12.xc12.q) - v(xarr.xr12.xc12.qb)) / span
let split[205] = abs(v(xarr.xr12.xc13.q) - v(xarr.xr12.xc13.qb)) / span
let split[206] = abs(v(xarr.xr12.xc14.q) - v(xarr.xr12.xc14.qb)) / span
let split[207] = abs(v(xarr.xr12.xc15.q) - v(xarr.xr12.xc15.qb)) / span
let split[208] = abs(v(xarr.xr13.xc0.q) - v(xarr.xr13.xc0.qb)) / span
let split[209] = abs(v(xarr.xr13.xc1.q) - v(xarr.xr13.xc1.qb)) / span
let split[210] = abs(v(xarr.xr13.xc2.q) - v(xarr.xr13.xc2.qb)) / span
let split[211] = abs(v(xarr.xr13.xc3.q) - v(xarr.xr13.xc3.qb)) / span
let split[212] = abs(v(xarr.xr13.xc4.q) - v(xarr.xr13.xc4.qb)) / span
let split[213] = abs(v(xarr.xr13.xc5.q) - v(xarr.xr13.xc5.qb)) / span
let split[214] = abs(v(xarr.xr13.xc6.q) - v(xarr.xr13.xc6.qb)) / span
let split[215] = abs(v(xarr.xr13.xc7.q) - v(xarr.xr13.xc7.qb)) / span
let split[216] = abs(v(xarr.xr13.xc8.q) - v(xarr.xr13.xc8.qb)) / span
let split[217] = abs(v(xarr.xr13.xc9.q) - v(xarr.xr13.xc9.qb)) / span
let split[218] = abs(v(xarr.xr13.xc10.q) - v(xarr.xr13.xc10.qb)) / span
let split[219] = abs(v(xarr.xr13.xc11.q) - v(xarr.xr13.xc11.qb)) / span
let split[220] = abs(v(xarr.xr13.xc12.q) - v(xarr.xr13.xc12.qb)) / span
let split[221] = abs(v(xarr.xr13.xc13.q) - v(xarr.xr13.xc13.qb)) / span
let split[222] = abs(v(xarr.xr13.xc14.q) - v(xarr.xr13.xc14.qb)) / span
let split[223] = abs(v(xarr.xr13.xc15.q) - v(xarr.xr13.xc15.qb)) / span
let split[224] = abs(v(xarr.xr14.xc0.q) - v(xarr.xr14.xc0.qb)) / span
let split[225] = abs(v(xarr.xr14.xc1.q) - v(xarr.xr14.xc1.qb)) / span
let split[226] = abs(v(xarr.xr14.xc2.q) - v(xarr.xr14.xc2.qb)) / span
let split[227] = abs(v(xarr.xr14.xc3.q) - v(xarr.xr14.xc3.qb)) / span
let split[228] = abs(v(xarr.xr14.xc4.q) - v(xarr.xr14.xc4.qb)) / span
let split[229] = abs(v(xarr.xr14.xc5.q) - v(xarr.xr14.xc5.qb)) / span
let split[230] = abs(v(xarr.xr14.xc6.q) - v(xarr.xr14.xc6.qb)) / span
let split[231] = abs(v(xarr.xr14.xc7.q) - v(xarr.xr14.xc7.qb)) / span
let split[232] = abs(v(xarr.xr14.xc8.q) - v(xarr.xr14.xc8.qb)) / span
let split[233] = abs(v(xarr.xr14.xc9.q) - v(xarr.xr14.xc9.qb)) / span
let split[234] = abs(v(xarr.xr14.xc10.q) - v(xarr.xr14.xc10.qb)) / span
let split[235] = abs(v(xarr.xr14.xc11.q) - v(xarr.xr14.xc11.qb)) / span
let split[236] = abs(v(xarr.xr14.xc12.q) - v(xarr.xr14.xc12.qb)) / span
let split[237] = abs(v(xarr.xr14.xc13.q) - v(xarr.xr14.xc13.qb)) / span
let split[238] = abs(v(xarr.xr14.xc14.q) - v(xarr.xr14.xc14.qb)) / span
let split[239] = abs(v(xarr.xr14.xc15.q) - v(xarr.xr14.xc15.qb)) / span
let split[240] = abs(v(xarr.xr15.xc0.q) - v(xarr.xr15.xc0.qb)) / span
let split[241] = abs(v(xarr.xr15.xc1.q) - v(xarr.xr15.xc1.qb)) / span
let split[242] = abs(v(xarr.xr15.xc2.q) - v(xarr.xr15.xc2.qb)) / span
let split[243] = abs(v(xarr.xr15.xc3.q) - v(xarr.xr15.xc3.qb)) / span
let split[244] = abs(v(xarr.xr15.xc4.q) - v(xarr.xr15.xc4.qb)) / span
let split[245] = abs(v(xarr.xr15.xc5.q) - v(xarr.xr15.xc5.qb)) / span
let split[246] = abs(v(xarr.xr15.xc6.q) - v(xarr.xr15.xc6.qb)) / span
let split[247] = abs(v(xarr.xr15.xc7.q) - v(xarr.xr15.xc7.qb)) / span
let split[248] = abs(v(xarr.xr15.xc8.q) - v(xarr.xr15.xc8.qb)) / span
let split[249] = abs(v(xarr.xr15.xc9.q) - v(xarr.xr15.xc9.qb)) / span
let split[250] = abs(v(xarr.xr15.xc10.q) - v(xarr.xr15.xc10.qb)) / span
let split[251] = abs(v(xarr.xr15.xc11.q) - v(xarr.xr15.xc11.qb)) / span
let split[252] = abs(v(xarr.xr15.xc12.q) - v(xarr.xr15.xc12.qb)) / span
let split[253] = abs(v(xarr.xr15.xc13.q) - v(xarr.xr15.xc13.qb)) / span
let split[254] = abs(v(xarr.xr15.xc14.q) - v(xarr.xr15.xc14.qb)) / span
let split[255] = abs(v(xarr.xr15.xc15.q) - v(xarr.xr15.xc15.qb)) / span
let worst = vecmin(split)
if worst < 0.6
  echo bad storage node, figures withheld
  quit 1
end
let lift_mv  = 1000 * lift
let idd_na   = -1e9 * i(vdd)
let split_pc = 100 * worst
print lift_mv idd_na split_pc

* Same array with the footer on, for the saving.
alter vpin = v(vdd)
op
let idd_on_na = -1e9 * i(vdd)
let saving    = idd_on_na / op1.idd_na
let gate_on   = v(xfoot.gate)
print gate_on
print idd_on_na saving
.endc
.end
