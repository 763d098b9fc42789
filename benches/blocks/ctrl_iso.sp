ctrl_iso: isolation levels and always-on current with VVDD collapsed
* ---------------------------------------------------------------------------
* ctrl_iso.sp : isolation levels and VDD current in sleep
* ---------------------------------------------------------------------------
* DC points with ISOIN=1, RDYIN=0 and CLK high (it may keep running in sleep).
* VVDD is held at 0 V, then at 0.2 V for a header that parks it above ground.
* Each block's VDD pin has its own source, so the currents split by block.

.subckt benchinv in out vs
XP out in vs vs sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XN out in 0  0  sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends benchinv

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
VVDD vvdd 0 0
VDRV vdrv 0 {vdd}
VDDC vddc 0 {vdd}
VDDR vddr 0 {vdd}
VDDW vddw 0 {vdd}
VDDK vddk 0 {vdd}
VDDL vddl 0 {vdd}

* ---------------------------------------------------------------------------
* Inputs, complement levels into the bench inverters
* ---------------------------------------------------------------------------
VSHI shi 0 0
VSLO slo 0 {vdd}
XBCLK shi clk   vdrv benchinv
XBISO shi isoin vdrv benchinv
XBISN isoin iso_n vdrv benchinv
XBPDN isoin pd_n  vdrv benchinv
XBRDY slo rdyin vdrv benchinv
XBEN  shi en    vdrv benchinv
XBA0  shi a0    vdrv benchinv
XBA1  slo a1    vdrv benchinv
XBA2  shi a2    vdrv benchinv
XBA3  slo a3    vdrv benchinv
XBA4  shi a4    vdrv benchinv
XBA5  slo a5    vdrv benchinv
XBWE  shi we    vdrv benchinv

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
XLA0 a0  clkl clklb la0 la0n vvdd vddl 0 kamram_inlatch
XLA1 a1  clkl clklb la1 la1n vvdd vddl 0 kamram_inlatch
XLA2 a2  clkl clklb la2 la2n vvdd vddl 0 kamram_inlatch
XLA3 a3  clkl clklb la3 la3n vvdd vddl 0 kamram_inlatch
XLA4 a4  clkl clklb la4 la4n vvdd vddl 0 kamram_inlatch
XLA5 a5  clkl clklb la5 la5n vvdd vddl 0 kamram_inlatch
XLWE we  clkl clklb wel weln vvdd vddl 0 kamram_inlatch
XLEN eng clkl clklb enl enln vvdd vddl 0 kamram_inlatch

XCTRL clk en pd_n iso_n rdyin rtrip pd enl wel clkl clklb eng pch_n pchd_n wlen sae wren wrenn iso ison ready rd
+ vvdd vddc 0 kamram_ctrl
XREP rwlen rd rdecn rwl pch_n rtrip vvdd vddc 0 0 kamram_replica
XRWL rdecn iso rwl vvdd vddw 0 kamram_wldriver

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
+ vvdd vddr 0 kamram_rowdec

XWL0_0    decn0_0    iso wl0_0    vvdd vddw 0 kamram_wldriver
XWL0_1    decn0_1    iso wl0_1    vvdd vddw 0 kamram_wldriver
XWL0_2    decn0_2    iso wl0_2    vvdd vddw 0 kamram_wldriver
XWL0_3    decn0_3    iso wl0_3    vvdd vddw 0 kamram_wldriver
XWL1_0    decn1_0    iso wl1_0    vvdd vddw 0 kamram_wldriver
XWL1_1    decn1_1    iso wl1_1    vvdd vddw 0 kamram_wldriver
XWL1_2    decn1_2    iso wl1_2    vvdd vddw 0 kamram_wldriver
XWL1_3    decn1_3    iso wl1_3    vvdd vddw 0 kamram_wldriver
XWL2_0    decn2_0    iso wl2_0    vvdd vddw 0 kamram_wldriver
XWL2_1    decn2_1    iso wl2_1    vvdd vddw 0 kamram_wldriver
XWL2_2    decn2_2    iso wl2_2    vvdd vddw 0 kamram_wldriver
XWL2_3    decn2_3    iso wl2_3    vvdd vddw 0 kamram_wldriver
XWL3_0    decn3_0    iso wl3_0    vvdd vddw 0 kamram_wldriver
XWL3_1    decn3_1    iso wl3_1    vvdd vddw 0 kamram_wldriver
XWL3_2    decn3_2    iso wl3_2    vvdd vddw 0 kamram_wldriver
XWL3_3    decn3_3    iso wl3_3    vvdd vddw 0 kamram_wldriver
XWL4_0    decn4_0    iso wl4_0    vvdd vddw 0 kamram_wldriver
XWL4_1    decn4_1    iso wl4_1    vvdd vddw 0 kamram_wldriver
XWL4_2    decn4_2    iso wl4_2    vvdd vddw 0 kamram_wldriver
XWL4_3    decn4_3    iso wl4_3    vvdd vddw 0 kamram_wldriver
XWL5_0    decn5_0    iso wl5_0    vvdd vddw 0 kamram_wldriver
XWL5_1    decn5_1    iso wl5_1    vvdd vddw 0 kamram_wldriver
XWL5_2    decn5_2    iso wl5_2    vvdd vddw 0 kamram_wldriver
XWL5_3    decn5_3    iso wl5_3    vvdd vddw 0 kamram_wldriver
XWL6_0    decn6_0    iso wl6_0    vvdd vddw 0 kamram_wldriver
XWL6_1    decn6_1    iso wl6_1    vvdd vddw 0 kamram_wldriver
XWL6_2    decn6_2    iso wl6_2    vvdd vddw 0 kamram_wldriver
XWL6_3    decn6_3    iso wl6_3    vvdd vddw 0 kamram_wldriver
XWL7_0    decn7_0    iso wl7_0    vvdd vddw 0 kamram_wldriver
XWL7_1    decn7_1    iso wl7_1    vvdd vddw 0 kamram_wldriver
XWL7_2    decn7_2    iso wl7_2    vvdd vddw 0 kamram_wldriver
XWL7_3    decn7_3    iso wl7_3    vvdd vddw 0 kamram_wldriver
XWL8_0    decn8_0    iso wl8_0    vvdd vddw 0 kamram_wldriver
XWL8_1    decn8_1    iso wl8_1    vvdd vddw 0 kamram_wldriver
XWL8_2    decn8_2    iso wl8_2    vvdd vddw 0 kamram_wldriver
XWL8_3    decn8_3    iso wl8_3    vvdd vddw 0 kamram_wldriver
XWL9_0    decn9_0    iso wl9_0    vvdd vddw 0 kamram_wldriver
XWL9_1    decn9_1    iso wl9_1    vvdd vddw 0 kamram_wldriver
XWL9_2    decn9_2    iso wl9_2    vvdd vddw 0 kamram_wldriver
XWL9_3    decn9_3    iso wl9_3    vvdd vddw 0 kamram_wldriver
XWL10_0   decn10_0   iso wl10_0   vvdd vddw 0 kamram_wldriver
XWL10_1   decn10_1   iso wl10_1   vvdd vddw 0 kamram_wldriver
XWL10_2   decn10_2   iso wl10_2   vvdd vddw 0 kamram_wldriver
XWL10_3   decn10_3   iso wl10_3   vvdd vddw 0 kamram_wldriver
XWL11_0   decn11_0   iso wl11_0   vvdd vddw 0 kamram_wldriver
XWL11_1   decn11_1   iso wl11_1   vvdd vddw 0 kamram_wldriver
XWL11_2   decn11_2   iso wl11_2   vvdd vddw 0 kamram_wldriver
XWL11_3   decn11_3   iso wl11_3   vvdd vddw 0 kamram_wldriver
XWL12_0   decn12_0   iso wl12_0   vvdd vddw 0 kamram_wldriver
XWL12_1   decn12_1   iso wl12_1   vvdd vddw 0 kamram_wldriver
XWL12_2   decn12_2   iso wl12_2   vvdd vddw 0 kamram_wldriver
XWL12_3   decn12_3   iso wl12_3   vvdd vddw 0 kamram_wldriver
XWL13_0   decn13_0   iso wl13_0   vvdd vddw 0 kamram_wldriver
XWL13_1   decn13_1   iso wl13_1   vvdd vddw 0 kamram_wldriver
XWL13_2   decn13_2   iso wl13_2   vvdd vddw 0 kamram_wldriver
XWL13_3   decn13_3   iso wl13_3   vvdd vddw 0 kamram_wldriver
XWL14_0   decn14_0   iso wl14_0   vvdd vddw 0 kamram_wldriver
XWL14_1   decn14_1   iso wl14_1   vvdd vddw 0 kamram_wldriver
XWL14_2   decn14_2   iso wl14_2   vvdd vddw 0 kamram_wldriver
XWL14_3   decn14_3   iso wl14_3   vvdd vddw 0 kamram_wldriver
XWL15_0   decn15_0   iso wl15_0   vvdd vddw 0 kamram_wldriver
XWL15_1   decn15_1   iso wl15_1   vvdd vddw 0 kamram_wldriver
XWL15_2   decn15_2   iso wl15_2   vvdd vddw 0 kamram_wldriver
XWL15_3   decn15_3   iso wl15_3   vvdd vddw 0 kamram_wldriver

XCOL la0 la0n la1 la1n iso sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3
+ vvdd vddk 0 kamram_coldec

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
op
let v_hi = v(vdrv)
let wl_max = vecmax(v(wl0_0))
let k = 1
foreach n wl0_1 wl0_2 wl0_3 wl1_0 wl1_1 wl1_2 wl1_3 wl2_0 wl2_1
  if v($n) > wl_max
    let wl_max = v($n)
  end
end
foreach n wl2_2 wl2_3 wl3_0 wl3_1 wl3_2 wl3_3 wl4_0 wl4_1 wl4_2
  if v($n) > wl_max
    let wl_max = v($n)
  end
end
foreach n wl4_3 wl5_0 wl5_1 wl5_2 wl5_3 wl6_0 wl6_1 wl6_2 wl6_3
  if v($n) > wl_max
    let wl_max = v($n)
  end
end
foreach n wl7_0 wl7_1 wl7_2 wl7_3 wl8_0 wl8_1 wl8_2 wl8_3 wl9_0
  if v($n) > wl_max
    let wl_max = v($n)
  end
end
foreach n wl9_1 wl9_2 wl9_3 wl10_0 wl10_1 wl10_2 wl10_3 wl11_0 wl11_1
  if v($n) > wl_max
    let wl_max = v($n)
  end
end
foreach n wl11_2 wl11_3 wl12_0 wl12_1 wl12_2 wl12_3 wl13_0 wl13_1 wl13_2
  if v($n) > wl_max
    let wl_max = v($n)
  end
end
foreach n wl13_3 wl14_0 wl14_1 wl14_2 wl14_3 wl15_0 wl15_1 wl15_2 wl15_3
  if v($n) > wl_max
    let wl_max = v($n)
  end
end
let lo_max = vecmax(v(ison))
foreach n ready clkl pch_n wren sel0 sel1 sel2 sel3
  if v($n) > lo_max
    let lo_max = v($n)
  end
end
let hi_min = v(iso)
foreach n wrenn seln0 seln1 seln2 seln3
  if v($n) < hi_min
    let hi_min = v($n)
  end
end
let low_outputs_max_mv = lo_max * 1e3
let high_outputs_drop_mv = (v_hi - hi_min) * 1e3
let wl_max_mv = wl_max * 1e3
let idd_ctrl_na = -i(VDDC) * 1e9
let idd_rowdec_na = -i(VDDR) * 1e9
let idd_wldriver_na = -i(VDDW) * 1e9
let idd_coldec_na = -i(VDDK) * 1e9
let idd_inlatch_na = -i(VDDL) * 1e9
let idd_total_na = idd_ctrl_na + idd_rowdec_na + idd_wldriver_na + idd_coldec_na + idd_inlatch_na
let ivvdd_na = i(VVDD) * 1e9
echo "low_outputs_max_mv = $&low_outputs_max_mv"
echo "high_outputs_drop_mv = $&high_outputs_drop_mv"
echo "wl_max_mv = $&wl_max_mv"
echo "idd_ctrl_na = $&idd_ctrl_na"
echo "idd_rowdec_na = $&idd_rowdec_na"
echo "idd_wldriver_na = $&idd_wldriver_na"
echo "idd_coldec_na = $&idd_coldec_na"
echo "idd_inlatch_na = $&idd_inlatch_na"
echo "idd_total_na = $&idd_total_na"
echo "ivvdd_na = $&ivvdd_na"
print v(iso) v(ison) v(ready) v(clkl) v(pch_n) v(wren) v(wrenn) v(sel0) v(seln0) v(wl0_0)
alter VVDD dc = 0.2
op
let wl_max = vecmax(v(wl0_0))
foreach n wl0_1 wl0_2 wl0_3 wl1_0 wl1_1 wl1_2 wl1_3 wl2_0 wl2_1
  if v($n) > wl_max
    let wl_max = v($n)
  end
end
foreach n wl2_2 wl2_3 wl3_0 wl3_1 wl3_2 wl3_3 wl4_0 wl4_1 wl4_2
  if v($n) > wl_max
    let wl_max = v($n)
  end
end
foreach n wl4_3 wl5_0 wl5_1 wl5_2 wl5_3 wl6_0 wl6_1 wl6_2 wl6_3
  if v($n) > wl_max
    let wl_max = v($n)
  end
end
foreach n wl7_0 wl7_1 wl7_2 wl7_3 wl8_0 wl8_1 wl8_2 wl8_3 wl9_0
  if v($n) > wl_max
    let wl_max = v($n)
  end
end
foreach n wl9_1 wl9_2 wl9_3 wl10_0 wl10_1 wl10_2 wl10_3 wl11_0 wl11_1
  if v($n) > wl_max
    let wl_max = v($n)
  end
end
foreach n wl11_2 wl11_3 wl12_0 wl12_1 wl12_2 wl12_3 wl13_0 wl13_1 wl13_2
  if v($n) > wl_max
    let wl_max = v($n)
  end
end
foreach n wl13_3 wl14_0 wl14_1 wl14_2 wl14_3 wl15_0 wl15_1 wl15_2 wl15_3
  if v($n) > wl_max
    let wl_max = v($n)
  end
end
let wl_max_mv_vvdd02 = wl_max * 1e3
let idd_total_na_vvdd02 = (-i(VDDC) - i(VDDR) - i(VDDW) - i(VDDK) - i(VDDL)) * 1e9
let idd_ctrl_na_vvdd02 = -i(VDDC) * 1e9
let idd_coldec_na_vvdd02 = -i(VDDK) * 1e9
echo "wl_max_mv_vvdd02 = $&wl_max_mv_vvdd02"
echo "idd_total_na_vvdd02 = $&idd_total_na_vvdd02"
echo "idd_ctrl_na_vvdd02 = $&idd_ctrl_na_vvdd02"
echo "idd_coldec_na_vvdd02 = $&idd_coldec_na_vvdd02"
print v(iso) v(ison) v(ready) v(clkl) v(pch_n) v(wren) v(wrenn) v(sel0) v(seln0) v(wl0_0)
.endc
.end
