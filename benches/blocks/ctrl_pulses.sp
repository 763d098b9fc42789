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
XREP rwlen rd rdecn rwl pch_n rtrip vvdd vdd 0 0 kamram_replica
XRWL rdecn iso rwl vvdd vdd 0 kamram_wldriver

XROW la2 la2n la3 la3n la4 la4n la5 la5n wlen sel0 sel1 sel2 sel3 rwlen
+ decn0_0 decn0_1 decn0_2 decn0_3
+ decn1_0 decn1_1 decn1_2 decn1_3
+ decn2_0 decn2_1 decn2_2 decn2_3
+ decn3_0 decn3_1 decn3_2 decn3_3
+ decn4_0 decn4_1 decn4_2 decn4_3
+ decn5_0 decn5_1 decn5_2 decn5_3
+ decn6_0 decn6_1 decn6_2 decn6_3
+ decn7_0 decn7_1 decn7_2 decn7_3
+ decn8_0 decn8_1 decn8_2 decn8_3
+ decn9_0 decn9_1 decn9_2 decn9_3
+ decn10_0 decn10_1 decn10_2 decn10_3
+ decn11_0 decn11_1 decn11_2 decn11_3
+ decn12_0 decn12_1 decn12_2 decn12_3
+ decn13_0 decn13_1 decn13_2 decn13_3
+ decn14_0 decn14_1 decn14_2 decn14_3
+ decn15_0 decn15_1 decn15_2 decn15_3
+ vvdd vdd 0 kamram_rowdec

XWL0_0    decn0_0    iso wl0_0    vvdd vdd 0 kamram_wldriver
XWL0_1    decn0_1    iso wl0_1    vvdd vdd 0 kamram_wldriver
XWL0_2    decn0_2    iso wl0_2    vvdd vdd 0 kamram_wldriver
XWL0_3    decn0_3    iso wl0_3    vvdd vdd 0 kamram_wldriver
XWL1_0    decn1_0    iso wl1_0    vvdd vdd 0 kamram_wldriver
XWL1_1    decn1_1    iso wl1_1    vvdd vdd 0 kamram_wldriver
XWL1_2    decn1_2    iso wl1_2    vvdd vdd 0 kamram_wldriver
XWL1_3    decn1_3    iso wl1_3    vvdd vdd 0 kamram_wldriver
XWL2_0    decn2_0    iso wl2_0    vvdd vdd 0 kamram_wldriver
XWL2_1    decn2_1    iso wl2_1    vvdd vdd 0 kamram_wldriver
XWL2_2    decn2_2    iso wl2_2    vvdd vdd 0 kamram_wldriver
XWL2_3    decn2_3    iso wl2_3    vvdd vdd 0 kamram_wldriver
XWL3_0    decn3_0    iso wl3_0    vvdd vdd 0 kamram_wldriver
XWL3_1    decn3_1    iso wl3_1    vvdd vdd 0 kamram_wldriver
XWL3_2    decn3_2    iso wl3_2    vvdd vdd 0 kamram_wldriver
XWL3_3    decn3_3    iso wl3_3    vvdd vdd 0 kamram_wldriver
XWL4_0    decn4_0    iso wl4_0    vvdd vdd 0 kamram_wldriver
XWL4_1    decn4_1    iso wl4_1    vvdd vdd 0 kamram_wldriver
XWL4_2    decn4_2    iso wl4_2    vvdd vdd 0 kamram_wldriver
XWL4_3    decn4_3    iso wl4_3    vvdd vdd 0 kamram_wldriver
XWL5_0    decn5_0    iso wl5_0    vvdd vdd 0 kamram_wldriver
XWL5_1    decn5_1    iso wl5_1    vvdd vdd 0 kamram_wldriver
XWL5_2    decn5_2    iso wl5_2    vvdd vdd 0 kamram_wldriver
XWL5_3    decn5_3    iso wl5_3    vvdd vdd 0 kamram_wldriver
XWL6_0    decn6_0    iso wl6_0    vvdd vdd 0 kamram_wldriver
XWL6_1    decn6_1    iso wl6_1    vvdd vdd 0 kamram_wldriver
XWL6_2    decn6_2    iso wl6_2    vvdd vdd 0 kamram_wldriver
XWL6_3    decn6_3    iso wl6_3    vvdd vdd 0 kamram_wldriver
XWL7_0    decn7_0    iso wl7_0    vvdd vdd 0 kamram_wldriver
XWL7_1    decn7_1    iso wl7_1    vvdd vdd 0 kamram_wldriver
XWL7_2    decn7_2    iso wl7_2    vvdd vdd 0 kamram_wldriver
XWL7_3    decn7_3    iso wl7_3    vvdd vdd 0 kamram_wldriver
XWL8_0    decn8_0    iso wl8_0    vvdd vdd 0 kamram_wldriver
XWL8_1    decn8_1    iso wl8_1    vvdd vdd 0 kamram_wldriver
XWL8_2    decn8_2    iso wl8_2    vvdd vdd 0 kamram_wldriver
XWL8_3    decn8_3    iso wl8_3    vvdd vdd 0 kamram_wldriver
XWL9_0    decn9_0    iso wl9_0    vvdd vdd 0 kamram_wldriver
XWL9_1    decn9_1    iso wl9_1    vvdd vdd 0 kamram_wldriver
XWL9_2    decn9_2    iso wl9_2    vvdd vdd 0 kamram_wldriver
XWL9_3    decn9_3    iso wl9_3    vvdd vdd 0 kamram_wldriver
XWL10_0   decn10_0   iso wl10_0   vvdd vdd 0 kamram_wldriver
XWL10_1   decn10_1   iso wl10_1   vvdd vdd 0 kamram_wldriver
XWL10_2   decn10_2   iso wl10_2   vvdd vdd 0 kamram_wldriver
XWL10_3   decn10_3   iso wl10_3   vvdd vdd 0 kamram_wldriver
XWL11_0   decn11_0   iso wl11_0   vvdd vdd 0 kamram_wldriver
XWL11_1   decn11_1   iso wl11_1   vvdd vdd 0 kamram_wldriver
XWL11_2   decn11_2   iso wl11_2   vvdd vdd 0 kamram_wldriver
XWL11_3   decn11_3   iso wl11_3   vvdd vdd 0 kamram_wldriver
XWL12_0   decn12_0   iso wl12_0   vvdd vdd 0 kamram_wldriver
XWL12_1   decn12_1   iso wl12_1   vvdd vdd 0 kamram_wldriver
XWL12_2   decn12_2   iso wl12_2   vvdd vdd 0 kamram_wldriver
XWL12_3   decn12_3   iso wl12_3   vvdd vdd 0 kamram_wldriver
XWL13_0   decn13_0   iso wl13_0   vvdd vdd 0 kamram_wldriver
XWL13_1   decn13_1   iso wl13_1   vvdd vdd 0 kamram_wldriver
XWL13_2   decn13_2   iso wl13_2   vvdd vdd 0 kamram_wldriver
XWL13_3   decn13_3   iso wl13_3   vvdd vdd 0 kamram_wldriver
XWL14_0   decn14_0   iso wl14_0   vvdd vdd 0 kamram_wldriver
XWL14_1   decn14_1   iso wl14_1   vvdd vdd 0 kamram_wldriver
XWL14_2   decn14_2   iso wl14_2   vvdd vdd 0 kamram_wldriver
XWL14_3   decn14_3   iso wl14_3   vvdd vdd 0 kamram_wldriver
XWL15_0   decn15_0   iso wl15_0   vvdd vdd 0 kamram_wldriver
XWL15_1   decn15_1   iso wl15_1   vvdd vdd 0 kamram_wldriver
XWL15_2   decn15_2   iso wl15_2   vvdd vdd 0 kamram_wldriver
XWL15_3   decn15_3   iso wl15_3   vvdd vdd 0 kamram_wldriver

XCOL la0 la0n la1 la1n iso sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3
+ vvdd vdd 0 kamram_coldec

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* word lines: 8 access gates plus wire across four slices, 46 fF each
XCW0_0    wl0_0    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW0_1    wl0_1    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW0_2    wl0_2    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW0_3    wl0_3    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW1_0    wl1_0    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW1_1    wl1_1    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW1_2    wl1_2    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW1_3    wl1_3    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW2_0    wl2_0    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW2_1    wl2_1    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW2_2    wl2_2    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW2_3    wl2_3    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW3_0    wl3_0    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW3_1    wl3_1    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW3_2    wl3_2    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW3_3    wl3_3    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW4_0    wl4_0    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW4_1    wl4_1    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW4_2    wl4_2    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW4_3    wl4_3    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW5_0    wl5_0    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW5_1    wl5_1    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW5_2    wl5_2    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW5_3    wl5_3    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW6_0    wl6_0    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW6_1    wl6_1    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW6_2    wl6_2    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW6_3    wl6_3    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW7_0    wl7_0    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW7_1    wl7_1    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW7_2    wl7_2    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW7_3    wl7_3    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW8_0    wl8_0    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW8_1    wl8_1    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW8_2    wl8_2    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW8_3    wl8_3    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW9_0    wl9_0    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW9_1    wl9_1    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW9_2    wl9_2    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW9_3    wl9_3    0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW10_0   wl10_0   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW10_1   wl10_1   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW10_2   wl10_2   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW10_3   wl10_3   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW11_0   wl11_0   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW11_1   wl11_1   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW11_2   wl11_2   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW11_3   wl11_3   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW12_0   wl12_0   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW12_1   wl12_1   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW12_2   wl12_2   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW12_3   wl12_3   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW13_0   wl13_0   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW13_1   wl13_1   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW13_2   wl13_2   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW13_3   wl13_3   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW14_0   wl14_0   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW14_1   wl14_1   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW14_2   wl14_2   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW14_3   wl14_3   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW15_0   wl15_0   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW15_1   wl15_1   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW15_2   wl15_2   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCW15_3   wl15_3   0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6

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
save vdd clk clkl pch_n sel2 seln2 sel1 wlen sae wren wrenn ready wl5_2 wl10_1 wl5_0 wl15_2 wl7_2 wl13_1
+ seln1 eng enl wel clklb xla2.x la2 saout0 rtrip
tran 5p 140n
let vh = v(vdd)[0]/2
meas tran t_clk    when v(clk)=vh   rise=1
meas tran t_clkl   when v(clkl)=vh  rise=1
meas tran t_ckn    when v(clklb)=vh fall=1
meas tran t_pch    when v(pch_n)=vh rise=1
meas tran t_wlen_r when v(wlen)=vh  rise=1
meas tran t_wl_r   when v(wl5_2)=vh   rise=1
meas tran t_sae_r  when v(sae)=vh   rise=1
meas tran t_sae_f  when v(sae)=vh   fall=1
meas tran t_sae_10 when v(sae)='0.1*vh*2' rise=1
meas tran t_sae_90 when v(sae)='0.9*vh*2' rise=1
meas tran t_saout  when v(saout0)=vh rise=1
meas tran t_wlen_f when v(wlen)=vh  fall=1
meas tran t_wl_f   when v(wl5_2)=vh   fall=1
meas tran t_clk_f  when v(clk)=vh   fall=1
meas tran t_sel    when v(sel1)=vh  rise=1
meas tran t_seln   when v(seln1)=vh fall=1
meas tran t_sel_off when v(sel2)=vh fall=1
meas tran t_clk2   when v(clk)=vh   rise=2
meas tran t_wl2_r  when v(wl10_1)=vh  rise=1
meas tran t_wl2_f  when v(wl10_1)=vh  fall=1
meas tran t_wren_r when v(wren)=vh  rise=1
meas tran t_wren_f when v(wren)=vh  fall=1
meas tran t_wrenn_f when v(wrenn)=vh fall=1
meas tran wl10_c1  max v(wl10_1) from=5n  to=24n
meas tran wl5_c2   max v(wl5_2)  from=25n to=44n
meas tran wlx_max  max v(wl5_0)  from=1n  to=60n
meas tran wl13_max max v(wl13_1) from=1n  to=60n
meas tran wl7_max  max v(wl7_2)  from=1n  to=60n
meas tran sae_c2   max v(sae)  from=25n to=44n
meas tran wl_c3    max v(wl5_2)  from=45n to=60n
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
