ctrl_pulses: latches, control and decoders through one read, one write and one idle cycle
* ---------------------------------------------------------------------------
* ctrl_pulses.sp : access timing from CLK through the word line
* ---------------------------------------------------------------------------
* Cycle 1 (edge at 5 ns) reads row 5, word 2. Every address bit flips 0.3 ns
* after that edge, so a late latch shows up as a second word line. Cycle 2
* (25 ns) writes row 10, word 1. Cycle 3 (45 ns) has EN low. The column
* select moves from word 2 to word 1 when the latches open at 15 ns. Cycles
* 4 to 7 (65, 85, 105 and 125 ns) write, read, write and read row 5 with CLK
* high for only 1.0 ns (4, 5) and 1.9 ns (6, 7), so CLK falls while the word
* line or WREN is still up, at ff in the first pair and at ss in the second.
* The precharge must wait for them.
* Wire and gate loads are kit MIM capacitors and kit MOS gates.

.subckt benchinv in out vs
XP out in vs vs sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XN out in 0  0  sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends benchinv

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
VDD  vdd  0 {vdd}
VVDD vvdd 0 {vdd}
VDRV vdrv 0 {vdd}

* ---------------------------------------------------------------------------
* Stimulus, complement levels into the bench inverters
* ---------------------------------------------------------------------------
* tchg is when the inputs change after the first edge (source at 4.95 ns).
.param tchg=5.3n
VSCLK sclk 0 PWL(0 {vdd} 4.95n {vdd} 5.05n 0 14.95n 0 15.05n {vdd}
+ 24.95n {vdd} 25.05n 0 34.95n 0 35.05n {vdd}
+ 44.95n {vdd} 45.05n 0 54.95n 0 55.05n {vdd}
+ 64.95n {vdd} 65.05n 0 65.95n 0 66.05n {vdd}
+ 84.95n {vdd} 85.05n 0 85.95n 0 86.05n {vdd}
+ 104.95n {vdd} 105.05n 0 106.85n 0 106.95n {vdd}
+ 124.95n {vdd} 125.05n 0 126.85n 0 126.95n {vdd})
VSISO siso 0 {vdd}
VSRDY srdy 0 0
VSA0 sa0 0 PWL(0 {vdd} {tchg} {vdd} {tchg+0.1n} 0 25.3n 0 25.4n {vdd})
VSA1 sa1 0 PWL(0 0 {tchg} 0 {tchg+0.1n} {vdd} 25.3n {vdd} 25.4n 0)
VSA2 sa2 0 PWL(0 0 {tchg} 0 {tchg+0.1n} {vdd} 25.3n {vdd} 25.4n 0)
VSA3 sa3 0 PWL(0 {vdd} {tchg} {vdd} {tchg+0.1n} 0 25.3n 0 25.4n {vdd})
VSA4 sa4 0 PWL(0 0 {tchg} 0 {tchg+0.1n} {vdd} 25.3n {vdd} 25.4n 0)
VSA5 sa5 0 PWL(0 {vdd} {tchg} {vdd} {tchg+0.1n} 0 25.3n 0 25.4n {vdd})
VSD0 sd0 0 PWL(0 {vdd} {tchg} {vdd} {tchg+0.1n} 0 25.3n 0 25.4n {vdd})
VSD1 sd1 0 PWL(0 0 {tchg} 0 {tchg+0.1n} {vdd} 25.3n {vdd} 25.4n 0)
VSD2 sd2 0 PWL(0 {vdd} {tchg} {vdd} {tchg+0.1n} 0 25.3n 0 25.4n {vdd})
VSD3 sd3 0 PWL(0 0 {tchg} 0 {tchg+0.1n} {vdd} 25.3n {vdd} 25.4n 0)
VSWE swe 0 PWL(0 {vdd} {tchg} {vdd} {tchg+0.1n} 0 25.3n 0 25.4n {vdd} 55.3n {vdd} 55.4n 0
+ 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0 115n 0 115.1n {vdd})
VSEN sen 0 PWL(0 0 25.3n 0 25.4n {vdd} 55.3n {vdd} 55.4n 0)

XBCLK sclk clk   vdrv benchinv
XBISO siso isoin vdrv benchinv
XBISN isoin iso_n vdrv benchinv
XBPDN isoin pd_n  vdrv benchinv
XBRDY srdy rdyin vdrv benchinv
XBA0  sa0  a0    vdrv benchinv
XBA1  sa1  a1    vdrv benchinv
XBA2  sa2  a2    vdrv benchinv
XBA3  sa3  a3    vdrv benchinv
XBA4  sa4  a4    vdrv benchinv
XBA5  sa5  a5    vdrv benchinv
XBD0  sd0  d0    vdrv benchinv
XBD1  sd1  d1    vdrv benchinv
XBD2  sd2  d2    vdrv benchinv
XBD3  sd3  d3    vdrv benchinv
XBWE  swe  we    vdrv benchinv
XBEN  sen  en    vdrv benchinv

* ---------------------------------------------------------------------------
* Macro periphery under test
* ---------------------------------------------------------------------------
XLA0 a0  clkl clklb la0 la0n vvdd vdd 0 kamram_inlatch
XLA1 a1  clkl clklb la1 la1n vvdd vdd 0 kamram_inlatch
XLA2 a2  clkl clklb la2 la2n vvdd vdd 0 kamram_inlatch
XLA3 a3  clkl clklb la3 la3n vvdd vdd 0 kamram_inlatch
XLA4 a4  clkl clklb la4 la4n vvdd vdd 0 kamram_inlatch
XLA5 a5  clkl clklb la5 la5n vvdd vdd 0 kamram_inlatch
XLD0 d0  clkl clklb ld0 ld0n vvdd vdd 0 kamram_inlatch
XLD1 d1  clkl clklb ld1 ld1n vvdd vdd 0 kamram_inlatch
XLD2 d2  clkl clklb ld2 ld2n vvdd vdd 0 kamram_inlatch
XLD3 d3  clkl clklb ld3 ld3n vvdd vdd 0 kamram_inlatch
XLWE we  clkl clklb wel weln vvdd vdd 0 kamram_inlatch
XLEN eng clkl clklb enl enln vvdd vdd 0 kamram_inlatch

XCTRL clk en pd_n iso_n rdyin rtrip pd enl wel clkl clklb eng pch_n pchd_n wlen sae wren wrenn iso ison ready rd
+ vvdd vdd 0 kamram_ctrl
XREP wlen rd rdecn rwl pch_n rtrip vvdd vdd 0 0 kamram_replica
XRWL rdecn iso rwl vvdd vdd 0 kamram_wldriver

XROW la2 la2n la3 la3n la4 la4n la5 la5n wlen
+ decn0 decn1 decn2 decn3 decn4 decn5 decn6 decn7
+ decn8 decn9 decn10 decn11 decn12 decn13 decn14 decn15 vvdd vdd 0 kamram_rowdec

XWL0  decn0  iso wl0  vvdd vdd 0 kamram_wldriver
XWL1  decn1  iso wl1  vvdd vdd 0 kamram_wldriver
XWL2  decn2  iso wl2  vvdd vdd 0 kamram_wldriver
XWL3  decn3  iso wl3  vvdd vdd 0 kamram_wldriver
XWL4  decn4  iso wl4  vvdd vdd 0 kamram_wldriver
XWL5  decn5  iso wl5  vvdd vdd 0 kamram_wldriver
XWL6  decn6  iso wl6  vvdd vdd 0 kamram_wldriver
XWL7  decn7  iso wl7  vvdd vdd 0 kamram_wldriver
XWL8  decn8  iso wl8  vvdd vdd 0 kamram_wldriver
XWL9  decn9  iso wl9  vvdd vdd 0 kamram_wldriver
XWL10 decn10 iso wl10 vvdd vdd 0 kamram_wldriver
XWL11 decn11 iso wl11 vvdd vdd 0 kamram_wldriver
XWL12 decn12 iso wl12 vvdd vdd 0 kamram_wldriver
XWL13 decn13 iso wl13 vvdd vdd 0 kamram_wldriver
XWL14 decn14 iso wl14 vvdd vdd 0 kamram_wldriver
XWL15 decn15 iso wl15 vvdd vdd 0 kamram_wldriver

XCOL la0 la0n la1 la1n iso sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3
+ vvdd vdd 0 kamram_coldec

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* word lines: 16 cells of access gates plus wire, 25 fF each
XCW0  wl0  0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCW1  wl1  0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCW2  wl2  0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCW3  wl3  0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCW4  wl4  0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCW5  wl5  0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCW6  wl6  0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCW7  wl7  0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCW8  wl8  0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCW9  wl9  0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCW10 wl10 0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCW11 wl11 0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCW12 wl12 0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCW13 wl13 0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCW14 wl14 0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCW15 wl15 0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* decoder wires: predecode lines 5 fF, WLEN 10 fF, address lines 5 fF
XCWLEN wlen 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCPA0  xrow.pa0 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XCLA2  la2  0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XCLA2N la2n 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43

* precharge: 60 pfet gates of 1 um (as 20 x 3 um) plus 20 fF of wire
XPL0  vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL1  vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL2  vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL3  vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL4  vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL5  vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL6  vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL7  vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL8  vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL9  vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL10 vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL11 vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL12 vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL13 vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL14 vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL15 vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL16 vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL17 vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL18 vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL19 vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCPCH pch_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0

* mux selects: per line 8 nfet gates of 1 um on SEL, 8 pfet of 2 um on SELN,
* bitlines at VDD, plus 5 fF of wire
.subckt selload sel seln vb
XN1 vb sel vb 0  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 vb sel vb 0  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 vb sel vb 0  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 vb sel vb 0  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5 vb sel vb 0  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN6 vb sel vb 0  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN7 vb sel vb 0  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN8 vb sel vb 0  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 vb seln vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 vb seln vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3 vb seln vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4 vb seln vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP5 vb seln vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP6 vb seln vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP7 vb seln vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP8 vb seln vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1 sel  0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XC2 seln 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
.ends selload
XSL0 sel0 seln0 vdd selload
XSL1 sel1 seln1 vdd selload
XSL2 sel2 seln2 vdd selload
XSL3 sel3 seln3 vdd selload

* SAE: four amplifiers and out latches, DLB 200 mV below DL
VDLB dlb 0 {vdd-0.2}
XSA0 vdd dlb sae saout0 vvdd vdd 0 kamram_senseamp
XSA1 vdd dlb sae saout1 vvdd vdd 0 kamram_senseamp
XSA2 vdd dlb sae saout2 vvdd vdd 0 kamram_senseamp
XSA3 vdd dlb sae saout3 vvdd vdd 0 kamram_senseamp
XOL0 saout0 sae iso q0 vdd 0 kamram_outlatch
XOL1 saout1 sae iso q1 vdd 0 kamram_outlatch
XOL2 saout2 sae iso q2 vdd 0 kamram_outlatch
XOL3 saout3 sae iso q3 vdd 0 kamram_outlatch
XCQ0 q0 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCQ1 q1 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCQ2 q2 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCQ3 q3 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCSAE sae 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43

* data-line precharge: four pairs
XPD0 vdd vdd pchd_n vdd kamram_precharge
XPD1 vdd vdd pchd_n vdd kamram_precharge
XPD2 vdd vdd pchd_n vdd kamram_precharge
XPD3 vdd vdd pchd_n vdd kamram_precharge

* write enables: four drivers, 2 x 1.5 um nfet on WREN, 2 x 3 um pfet on WRENN
.subckt wrload wren wrenn vb
XN1 0  wren  0  0  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN2 0  wren  0  0  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP1 vb wrenn vb vb sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XP2 vb wrenn vb vb sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
.ends wrload
XWR0 wren wrenn vdd wrload
XWR1 wren wrenn vdd wrload
XWR2 wren wrenn vdd wrload
XWR3 wren wrenn vdd wrload

* ISO: four out-latch clamps; READY: 30 fF pin
XISL0 0 iso 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XISL1 0 iso 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XISL2 0 iso 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XISL3 0 iso 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCRDY ready 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
save vdd clk clkl pch_n sel2 seln2 sel1 wlen sae wren wrenn ready wl5 wl10 wl0 wl15 wl7 wl13
+ seln1 eng enl wel clklb xla2.x la2 saout0 rtrip
tran 5p 140n
let vh = v(vdd)[0]/2
meas tran t_clk    when v(clk)=vh   rise=1
meas tran t_clkl   when v(clkl)=vh  rise=1
meas tran t_ckn    when v(clklb)=vh fall=1
meas tran t_pch    when v(pch_n)=vh rise=1
meas tran t_wlen_r when v(wlen)=vh  rise=1
meas tran t_wl_r   when v(wl5)=vh   rise=1
meas tran t_sae_r  when v(sae)=vh   rise=1
meas tran t_sae_f  when v(sae)=vh   fall=1
meas tran t_sae_10 when v(sae)='0.1*vh*2' rise=1
meas tran t_sae_90 when v(sae)='0.9*vh*2' rise=1
meas tran t_saout  when v(saout0)=vh rise=1
meas tran t_wlen_f when v(wlen)=vh  fall=1
meas tran t_wl_f   when v(wl5)=vh   fall=1
meas tran t_clk_f  when v(clk)=vh   fall=1
meas tran t_sel    when v(sel1)=vh  rise=1
meas tran t_seln   when v(seln1)=vh fall=1
meas tran t_sel_off when v(sel2)=vh fall=1
meas tran t_clk2   when v(clk)=vh   rise=2
meas tran t_wl2_r  when v(wl10)=vh  rise=1
meas tran t_wl2_f  when v(wl10)=vh  fall=1
meas tran t_wren_r when v(wren)=vh  rise=1
meas tran t_wren_f when v(wren)=vh  fall=1
meas tran t_wrenn_f when v(wrenn)=vh fall=1
meas tran wl10_c1  max v(wl10) from=5n  to=24n
meas tran wl5_c2   max v(wl5)  from=25n to=44n
meas tran wlx_max  max v(wl0)  from=1n  to=60n
meas tran wl13_max max v(wl13) from=1n  to=60n
meas tran wl7_max  max v(wl7)  from=1n  to=60n
meas tran sae_c2   max v(sae)  from=25n to=44n
meas tran wl_c3    max v(wl5)  from=45n to=60n
meas tran wren_c1  max v(wren) from=5n  to=24n
let clk_to_clkl   = (t_clkl   - t_clk) * 1e9
let clk_to_close  = (t_ckn    - t_clk) * 1e9
let clk_to_pch    = (t_pch    - t_clk) * 1e9
let clk_to_wlen   = (t_wlen_r - t_clk) * 1e9
let clk_to_wl     = (t_wl_r   - t_clk) * 1e9
let wl_to_sae     = (t_sae_r  - t_wl_r) * 1e9
let sae_width     = (t_sae_f  - t_sae_r) * 1e9
let sae_slew      = (t_sae_90 - t_sae_10) * 1e9
let sae_to_saout  = (t_saout  - t_sae_r) * 1e9
let sae_to_wl_f   = (t_wl_f   - t_sae_f) * 1e9
let wl_width      = (t_wl_f   - t_wl_r) * 1e9
let wl_f_to_clk_f = (t_clk_f  - t_wl_f) * 1e9
let clk_f_to_sel  = (t_sel    - t_clk_f) * 1e9
let clk_f_to_seln = (t_seln   - t_clk_f) * 1e9
let clk_f_to_sel_off = (t_sel_off - t_clk_f) * 1e9
let clk_to_wl_wr  = (t_wl2_r  - t_clk2) * 1e9
let wl_width_wr   = (t_wl2_f  - t_wl2_r) * 1e9
let clk_to_wren   = (t_wren_r - t_clk2) * 1e9
let wren_width    = (t_wren_f - t_wren_r) * 1e9
let clk_to_wrenn  = (t_wrenn_f - t_clk2) * 1e9

echo "clk_to_clkl_ns = $&clk_to_clkl"
echo "clk_to_latch_close_ns = $&clk_to_close"
echo "clk_to_pch_n_ns = $&clk_to_pch"
echo "clk_to_wlen_ns = $&clk_to_wlen"
echo "clk_to_wl_ns = $&clk_to_wl"
echo "wl_to_sae_ns = $&wl_to_sae"
echo "sae_width_ns = $&sae_width"
echo "sae_slew_ns = $&sae_slew"
echo "sae_to_saout_ns = $&sae_to_saout"
echo "sae_fall_to_wl_fall_ns = $&sae_to_wl_f"
echo "wl_width_ns = $&wl_width"
echo "wl_fall_to_clk_fall_ns = $&wl_f_to_clk_f"
echo "clk_fall_to_sel_ns = $&clk_f_to_sel"
echo "clk_fall_to_seln_ns = $&clk_f_to_seln"
echo "clk_fall_to_sel_off_ns = $&clk_f_to_sel_off"
echo "clk_to_wl_write_ns = $&clk_to_wl_wr"
echo "wl_width_write_ns = $&wl_width_wr"
echo "clk_to_wren_ns = $&clk_to_wren"
echo "wren_width_ns = $&wren_width"
echo "clk_to_wrenn_ns = $&clk_to_wrenn"
echo "sae_in_write_v = $&sae_c2"
echo "wren_in_read_v = $&wren_c1"
echo "wl10_in_cycle1_v = $&wl10_c1"
echo "wl5_in_cycle2_v = $&wl5_c2"
echo "wl_in_idle_cycle_v = $&wl_c3"
echo "other_wl_max_v = $&wlx_max $&wl13_max $&wl7_max"

* precharge interlock, cycles 4 to 7
* PCH_N is taken at 80 % of VDD falling, where the precharge starts to
* conduct. The word line and WREN must be down by then. The word line at
* the CLK fall shows whether a cycle had CLK fall during its pulse.
let v80 = 0.8 * v(vdd)[0]
meas tran t_clk_f4  when v(clk)=vh    fall=1 from=65n
meas tran t_pch_on4 when v(pch_n)=v80 fall=1 from=65n
meas tran wl_clk_f4 find v(wl5)  when v(clk)=vh    fall=1 from=65n
meas tran wl_pch4   find v(wl5)  when v(pch_n)=v80 fall=1 from=65n
meas tran wren_pch4 find v(wren) when v(pch_n)=v80 fall=1 from=65n
let clk_f_to_pch4 = (t_pch_on4 - t_clk_f4) * 1e9
echo "cycle4_wl_at_clk_fall_v = $&wl_clk_f4"
echo "cycle4_wl_at_pch_on_v = $&wl_pch4"
echo "cycle4_wren_at_pch_on_v = $&wren_pch4"
echo "cycle4_clk_fall_to_pch_on_ns = $&clk_f_to_pch4"

meas tran t_clk_f5  when v(clk)=vh    fall=1 from=85n
meas tran t_pch_on5 when v(pch_n)=v80 fall=1 from=85n
meas tran wl_clk_f5 find v(wl5)  when v(clk)=vh    fall=1 from=85n
meas tran wl_pch5   find v(wl5)  when v(pch_n)=v80 fall=1 from=85n
meas tran wren_pch5 find v(wren) when v(pch_n)=v80 fall=1 from=85n
let clk_f_to_pch5 = (t_pch_on5 - t_clk_f5) * 1e9
echo "cycle5_wl_at_clk_fall_v = $&wl_clk_f5"
echo "cycle5_wl_at_pch_on_v = $&wl_pch5"
echo "cycle5_wren_at_pch_on_v = $&wren_pch5"
echo "cycle5_clk_fall_to_pch_on_ns = $&clk_f_to_pch5"

meas tran t_clk_f6  when v(clk)=vh    fall=1 from=105n
meas tran t_pch_on6 when v(pch_n)=v80 fall=1 from=105n
meas tran wl_clk_f6 find v(wl5)  when v(clk)=vh    fall=1 from=105n
meas tran wl_pch6   find v(wl5)  when v(pch_n)=v80 fall=1 from=105n
meas tran wren_pch6 find v(wren) when v(pch_n)=v80 fall=1 from=105n
let clk_f_to_pch6 = (t_pch_on6 - t_clk_f6) * 1e9
echo "cycle6_wl_at_clk_fall_v = $&wl_clk_f6"
echo "cycle6_wl_at_pch_on_v = $&wl_pch6"
echo "cycle6_wren_at_pch_on_v = $&wren_pch6"
echo "cycle6_clk_fall_to_pch_on_ns = $&clk_f_to_pch6"

meas tran t_clk_f7  when v(clk)=vh    fall=1 from=125n
meas tran t_pch_on7 when v(pch_n)=v80 fall=1 from=125n
meas tran wl_clk_f7 find v(wl5)  when v(clk)=vh    fall=1 from=125n
meas tran wl_pch7   find v(wl5)  when v(pch_n)=v80 fall=1 from=125n
meas tran wren_pch7 find v(wren) when v(pch_n)=v80 fall=1 from=125n
let clk_f_to_pch7 = (t_pch_on7 - t_clk_f7) * 1e9
echo "cycle7_wl_at_clk_fall_v = $&wl_clk_f7"
echo "cycle7_wl_at_pch_on_v = $&wl_pch7"
echo "cycle7_wren_at_pch_on_v = $&wren_pch7"
echo "cycle7_clk_fall_to_pch_on_ns = $&clk_f_to_pch7"
.endc
.end
