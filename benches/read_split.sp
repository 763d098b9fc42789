bitline split at sense enable, one slice with its control path
* ---------------------------------------------------------------------------
* read_split.sp : data-line split of a read at SAE
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/bench_driver.inc
.include $ROOT/cells/kamram_slice.spice

* drivers as fixtures, drawn nowhere in the slice
.include $ROOT/cells/kamram_header.spice
.include $ROOT/cells/kamram_footer.spice
.include $ROOT/cells/kamram_ctrl.spice
.include $ROOT/cells/kamram_replica.spice
.include $ROOT/cells/kamram_wldriver.spice
.include $ROOT/cells/kamram_inlatch.spice
.include $ROOT/cells/kamram_rowdec.spice
.include $ROOT/cells/kamram_coldec.spice
.include $ROOT/cells/kamram_pchgate.spice
.include $ROOT/cells/kamram_outlatch.spice

* supplies
vsupply vdd    0 {vdd}
vdrive  vdrive 0 {vdd}

* pins: reads of row 0, word 0 with the macro awake
vsource_clk source_clk 0 pulse({vdd} 0 9.95n 0.1n 0.1n 9.9n 20n)
vlow  source_low  0 {vdd}
vhigh source_high 0 0
xdriver_clk   source_clk  clk   vdrive 0 bench_driver
xdriver_en    source_high en    vdrive 0 bench_driver
xdriver_we    source_low  we    vdrive 0 bench_driver
xdriver_addr  source_low  addr  vdrive 0 bench_driver
xdriver_pd_n  source_high pd_n  vdrive 0 bench_driver
xdriver_iso_n source_high iso_n vdrive 0 bench_driver
xdriver_rdyin source_high rdyin vdrive 0 bench_driver

* power gating
xheader pd vvdd vdd 0 kamram_header
xfooter pd vssa vdd 0 kamram_footer

* control and one decoder path to word line 0
xctrl clk en pd_n iso_n rdyin rtrip pd enl wel clkl clklb eng pch_n pchd_n wlen sae wren wrenn iso ison ready rd vvdd vdd 0 kamram_ctrl
xreplica rwlen rd rdecn rwl pch_n rtrip vvdd vdd vssa 0 kamram_replica
xreplica_wordline rdecn iso rwl vvdd vdd 0 kamram_wldriver
xlatch_a0 addr clkl clklb al0 aln0 vvdd vdd 0 kamram_inlatch
xlatch_a1 addr clkl clklb al1 aln1 vvdd vdd 0 kamram_inlatch
xlatch_a2 addr clkl clklb al2 aln2 vvdd vdd 0 kamram_inlatch
xlatch_a3 addr clkl clklb al3 aln3 vvdd vdd 0 kamram_inlatch
xlatch_a4 addr clkl clklb al4 aln4 vvdd vdd 0 kamram_inlatch
xlatch_a5 addr clkl clklb al5 aln5 vvdd vdd 0 kamram_inlatch
xlatch_d0 addr clkl clklb din dinn vvdd vdd 0 kamram_inlatch
xlatch_we we   clkl clklb wel weln vvdd vdd 0 kamram_inlatch
xlatch_en eng  clkl clklb enl enln vvdd vdd 0 kamram_inlatch
xrowdec al2 aln2 al3 aln3 al4 aln4 al5 aln5 wlen sel0 sel1 sel2 sel3 rwlen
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
xwordline0_0 decn0_0  iso wl0_0 vvdd vdd 0 kamram_wldriver
xwordline0_1 decn0_1  iso wl0_1 vvdd vdd 0 kamram_wldriver
xwordline0_2 decn0_2  iso wl0_2 vvdd vdd 0 kamram_wldriver
xwordline0_3 decn0_3  iso wl0_3 vvdd vdd 0 kamram_wldriver
xwordline1_0 vvdd     iso wl1_0 vvdd vdd 0 kamram_wldriver
xwordline1_1 vvdd     iso wl1_1 vvdd vdd 0 kamram_wldriver
xwordline1_2 vvdd     iso wl1_2 vvdd vdd 0 kamram_wldriver
xwordline1_3 vvdd     iso wl1_3 vvdd vdd 0 kamram_wldriver
xwordline2_0 vvdd     iso wl2_0 vvdd vdd 0 kamram_wldriver
xwordline2_1 vvdd     iso wl2_1 vvdd vdd 0 kamram_wldriver
xwordline2_2 vvdd     iso wl2_2 vvdd vdd 0 kamram_wldriver
xwordline2_3 vvdd     iso wl2_3 vvdd vdd 0 kamram_wldriver
xwordline3_0 vvdd     iso wl3_0 vvdd vdd 0 kamram_wldriver
xwordline3_1 vvdd     iso wl3_1 vvdd vdd 0 kamram_wldriver
xwordline3_2 vvdd     iso wl3_2 vvdd vdd 0 kamram_wldriver
xwordline3_3 vvdd     iso wl3_3 vvdd vdd 0 kamram_wldriver
xcoldec al0 aln0 al1 aln1 iso sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3 vvdd vdd 0 kamram_coldec
xpchgate pch_n sel0 sel1 sel2 sel3 pch_n0 pch_n1 pch_n2 pch_n3 vdd 0 kamram_pchgate

* slice under test
xslice bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
+ wl0_0 wl0_1 wl0_2 wl0_3 wl1_0 wl1_1 wl1_2 wl1_3 wl2_0 wl2_1 wl2_2 wl2_3 wl3_0 wl3_1 wl3_2 wl3_3
+ pch_n0 pch_n1 pch_n2 pch_n3 pchd_n sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3 din wren wrenn sae saout
+ vvdd vdd vssa 0 kamram_slice
xoutput saout sae iso q vdd 0 kamram_outlatch
cq q 0 30f

* sense enable load of the three other slices
xsense_load1  vdd vdd sae saout1 vvdd vdd 0 kamram_senseamp
xsense_load2  vdd vdd sae saout2 vvdd vdd 0 kamram_senseamp
xsense_load3  vdd vdd sae saout3 vvdd vdd 0 kamram_senseamp
xoutput_load1 saout1 sae iso q1 vdd 0 kamram_outlatch
xoutput_load2 saout2 sae iso q2 vdd 0 kamram_outlatch
xoutput_load3 saout3 sae iso q3 vdd 0 kamram_outlatch
cq1 q1 0 30f
cq2 q2 0 30f
cq3 q3 0 30f

* the other twelve rows and three slices
* Each cell of the extracted 4 x 4 array loads a bitline with 1.150 fF (1 MHz
* small-signal run of the extracted array at tt), so twelve cells give
* 13.8 fF. A word line meets one cell in each of the three other slices,
* 0.74 fF of access gates, and its track crosses four cells there at
* 1.49 fF each (extracted slice, wiring alone), 20.1 fF in all. It also
* crosses the 2.485 um of supply straps in each of the four slices, 1.5 fF
* more. Control lines carry the three other slices' gates as their wire
* estimate.
cbitline0    bl0  0 13.8f
cbitlinebar0 blb0 0 13.8f
cbitline1    bl1  0 13.8f
cbitlinebar1 blb1 0 13.8f
cbitline2    bl2  0 13.8f
cbitlinebar2 blb2 0 13.8f
cbitline3    bl3  0 13.8f
cbitlinebar3 blb3 0 13.8f
cwordline0_0   wl0_0 0 21.6f
cprecharge   pch_n  0 10.3f
cprecharge0  pch_n0 0 32.5f
cprecharge1  pch_n1 0 32.5f
cprecharge2  pch_n2 0 32.5f
cprecharge3  pch_n3 0 32.5f
cprechargedl pchd_n 0 7.2f
csense       sae  0 7.2f
cselect0     sel0  0 11.1f
cselectbar0  seln0 0 20.9f

* stored data: row 0 holds 1 in pair 0, so BLB falls
.ic v(xslice.xcell0_0.q)={vdd} v(xslice.xcell0_0.qb)=0
.ic v(xslice.xcell0_1.q)=0 v(xslice.xcell0_1.qb)={vdd}
.ic v(xslice.xcell0_2.q)={vdd} v(xslice.xcell0_2.qb)=0
.ic v(xslice.xcell0_3.q)=0 v(xslice.xcell0_3.qb)={vdd}
.ic v(xslice.xcell1_0.q)=0 v(xslice.xcell1_0.qb)={vdd}
.ic v(xslice.xcell1_1.q)={vdd} v(xslice.xcell1_1.qb)=0
.ic v(xslice.xcell1_2.q)=0 v(xslice.xcell1_2.qb)={vdd}
.ic v(xslice.xcell1_3.q)={vdd} v(xslice.xcell1_3.qb)=0
.ic v(xslice.xcell2_0.q)={vdd} v(xslice.xcell2_0.qb)=0
.ic v(xslice.xcell2_1.q)=0 v(xslice.xcell2_1.qb)={vdd}
.ic v(xslice.xcell2_2.q)={vdd} v(xslice.xcell2_2.qb)=0
.ic v(xslice.xcell2_3.q)=0 v(xslice.xcell2_3.qb)={vdd}
.ic v(xslice.xcell3_0.q)=0 v(xslice.xcell3_0.qb)={vdd}
.ic v(xslice.xcell3_1.q)={vdd} v(xslice.xcell3_1.qb)=0
.ic v(xslice.xcell3_2.q)=0 v(xslice.xcell3_2.qb)={vdd}
.ic v(xslice.xcell3_3.q)={vdd} v(xslice.xcell3_3.qb)=0

.control
set num_threads=1
save v(vdd) v(clk) v(sae) v(wl0_0) v(xslice.dl) v(xslice.dlb) v(saout) v(q)
tran 20p 40n
let half = 0.5 * v(vdd)[0]

* split at SAE, the locked figure
meas tran sae_rise when v(sae)=half rise=2
meas tran dl_at_sae  find v(xslice.dl)  when v(sae)=half rise=2
meas tran dlb_at_sae find v(xslice.dlb) when v(sae)=half rise=2
let split_mv = (dl_at_sae - dlb_at_sae) * 1e3
echo "split_mv = $&split_mv"

* read timing of the second cycle
meas tran clk_rise when v(clk)=half rise=2
meas tran wl_rise  when v(wl0_0)=half rise=2
meas tran wl_fall  when v(wl0_0)=half fall=2
let wl_ns  = (wl_rise - clk_rise) * 1e9
let sae_ns = (sae_rise - clk_rise) * 1e9
let wl_width_ns = (wl_fall - wl_rise) * 1e9
echo "wl_ns = $&wl_ns"
echo "sae_ns = $&sae_ns"
echo "wl_width_ns = $&wl_width_ns"

* decision when the out latch closes at the SAE fall
meas tran sae_fall when v(sae)=half fall=2
meas tran dl_at_close    find v(xslice.dl)  when v(sae)=half fall=2
meas tran dlb_at_close   find v(xslice.dlb) when v(sae)=half fall=2
meas tran saout_at_close find v(saout)      when v(sae)=half fall=2
meas tran q_end find v(q) at=39n
let close_split_mv = (dl_at_close - dlb_at_close) * 1e3
let close_saout_mv = saout_at_close * 1e3
let sae_width_ns = (sae_fall - sae_rise) * 1e9
let wrong_output = q_end lt half
echo "close_split_mv = $&close_split_mv"
echo "close_saout_mv = $&close_saout_mv"
echo "sae_width_ns = $&sae_width_ns"
echo "wrong_output = $&wrong_output"
.endc
.end
