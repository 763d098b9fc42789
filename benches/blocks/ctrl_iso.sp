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
XREP wlen rd rdecn rwl pch_n rtrip vvdd vddc 0 0 kamram_replica
XRWL rdecn iso rwl vvdd vddw 0 kamram_wldriver

XROW la2 la2n la3 la3n la4 la4n la5 la5n wlen
+ decn0 decn1 decn2 decn3 decn4 decn5 decn6 decn7
+ decn8 decn9 decn10 decn11 decn12 decn13 decn14 decn15 vvdd vddr 0 kamram_rowdec

XWL0  decn0  iso wl0  vvdd vddw 0 kamram_wldriver
XWL1  decn1  iso wl1  vvdd vddw 0 kamram_wldriver
XWL2  decn2  iso wl2  vvdd vddw 0 kamram_wldriver
XWL3  decn3  iso wl3  vvdd vddw 0 kamram_wldriver
XWL4  decn4  iso wl4  vvdd vddw 0 kamram_wldriver
XWL5  decn5  iso wl5  vvdd vddw 0 kamram_wldriver
XWL6  decn6  iso wl6  vvdd vddw 0 kamram_wldriver
XWL7  decn7  iso wl7  vvdd vddw 0 kamram_wldriver
XWL8  decn8  iso wl8  vvdd vddw 0 kamram_wldriver
XWL9  decn9  iso wl9  vvdd vddw 0 kamram_wldriver
XWL10 decn10 iso wl10 vvdd vddw 0 kamram_wldriver
XWL11 decn11 iso wl11 vvdd vddw 0 kamram_wldriver
XWL12 decn12 iso wl12 vvdd vddw 0 kamram_wldriver
XWL13 decn13 iso wl13 vvdd vddw 0 kamram_wldriver
XWL14 decn14 iso wl14 vvdd vddw 0 kamram_wldriver
XWL15 decn15 iso wl15 vvdd vddw 0 kamram_wldriver

XCOL la0 la0n la1 la1n iso sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3
+ vvdd vddk 0 kamram_coldec

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
op
let v_hi = v(vdrv)
let wl_max = vecmax(v(wl0))
let k = 1
foreach n wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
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
print v(iso) v(ison) v(ready) v(clkl) v(pch_n) v(wren) v(wrenn) v(sel0) v(seln0) v(wl0)
alter VVDD dc = 0.2
op
let wl_max = vecmax(v(wl0))
foreach n wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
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
print v(iso) v(ison) v(ready) v(clkl) v(pch_n) v(wren) v(wrenn) v(sel0) v(seln0) v(wl0)
.endc
.end
