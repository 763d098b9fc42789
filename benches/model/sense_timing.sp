model fit: word line to sense enable through the replica, and the read and write charge
* ---------------------------------------------------------------------------
* sense_timing.sp : WL to SAE, split at SAE and active supply charge
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/bench_driver.inc

* ----------------------------------------------------------------- supplies
* The slice and the three stand-in amplifiers draw through their own
* meters, so that the charge of one slice can be told from the rest.
vsupply      vdd       0          {vdd}
vdrive       vdrive    0          {vdd}
vslice_vdd   vdd       slice_vdd  0
vslice_vvdd  vvdd      slice_vvdd 0
vstandin     vvdd      standin    0

* ----------------------------------------------------------------- pins
* Edges at 10 and 30 ns read row 0 word 0, which holds 1. The edge at
* 50 ns writes 0 there, 70 ns reads it back and 90 ns is idle.
vsource_clk source_clk 0 pulse({vdd} 0 9.95n 0.1n 0.1n 9.9n 20n)
vsource_we  source_we  0 pwl(0 {vdd} 30.3n {vdd} 30.4n 0 50.3n 0 50.4n {vdd})
vsource_en  source_en  0 pwl(0 0 70.3n 0 70.4n {vdd})
vlow  source_low  0 {vdd}
vhigh source_high 0 0
xdriver_clk   source_clk  clk   vdrive 0 bench_driver
xdriver_en    source_en   en    vdrive 0 bench_driver
xdriver_we    source_we   we    vdrive 0 bench_driver
xdriver_addr  source_low  addr  vdrive 0 bench_driver
xdriver_pd_n  source_high pd_n  vdrive 0 bench_driver
xdriver_iso_n source_high iso_n vdrive 0 bench_driver
xdriver_rdyin source_high rdyin vdrive 0 bench_driver

* ----------------------------------------------------------------- power gating
xheader pd vvdd vdd 0 kamram_header
xfooter pd vssa vdd 0 kamram_footer

* ----------------------------------------------------------------- control and one decoder path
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

* ----------------------------------------------------------------- slice
xslice bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
+ wl0_0 wl0_1 wl0_2 wl0_3 wl1_0 wl1_1 wl1_2 wl1_3 wl2_0 wl2_1 wl2_2 wl2_3 wl3_0 wl3_1 wl3_2 wl3_3
+ pch_n0 pch_n1 pch_n2 pch_n3 pchd_n sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3 din wren wrenn sae saout
+ slice_vvdd slice_vdd vssa 0 kamram_slice
xoutput saout sae iso q vdd 0 kamram_outlatch
cq q 0 30f

* ----------------------------------------------------------------- the three other slices
* Their amplifiers and output latches load SAE. The other twelve rows load
* bitlines and the word line as in the bitline-split bench: 1.150 fF a cell
* on a bitline, from the extracted array, and 21.6 fF on a word line, its
* cell and track in the three other slices and its wire across the four
* slices' periphery.
xsense_load1  vdd vdd sae saout1 standin vdd 0 kamram_senseamp
xsense_load2  vdd vdd sae saout2 standin vdd 0 kamram_senseamp
xsense_load3  vdd vdd sae saout3 standin vdd 0 kamram_senseamp
xoutput_load1 saout1 sae iso q1 vdd 0 kamram_outlatch
xoutput_load2 saout2 sae iso q2 vdd 0 kamram_outlatch
xoutput_load3 saout3 sae iso q3 vdd 0 kamram_outlatch
cq1 q1 0 30f
cq2 q2 0 30f
cq3 q3 0 30f
cbitline0    bl0    0 13.8f
cbitlinebar0 blb0   0 13.8f
cbitline1    bl1    0 13.8f
cbitlinebar1 blb1   0 13.8f
cbitline2    bl2    0 13.8f
cbitlinebar2 blb2   0 13.8f
cbitline3    bl3    0 13.8f
cbitlinebar3 blb3   0 13.8f
cwordline0_0   wl0_0 0 21.6f
cprecharge   pch_n  0 10.3f
cprecharge0  pch_n0 0 32.5f
cprecharge1  pch_n1 0 32.5f
cprecharge2  pch_n2 0 32.5f
cprecharge3  pch_n3 0 32.5f
cprechargedl pchd_n 0 7.2f
csense       sae    0 7.2f
cselect0     sel0   0 11.1f
cselectbar0  seln0  0 20.9f

* ----------------------------------------------------------------- stored data
* Row 0 holds 1 in pair 0, so BLB falls on the reads.
.ic v(xslice.xcell0_0_q)={vdd} v(xslice.xcell0_0_qb)=0
.ic v(xslice.xcell0_1_q)=0 v(xslice.xcell0_1_qb)={vdd}
.ic v(xslice.xcell0_2_q)={vdd} v(xslice.xcell0_2_qb)=0
.ic v(xslice.xcell0_3_q)=0 v(xslice.xcell0_3_qb)={vdd}
.ic v(xslice.xcell1_0_q)=0 v(xslice.xcell1_0_qb)={vdd}
.ic v(xslice.xcell1_1_q)={vdd} v(xslice.xcell1_1_qb)=0
.ic v(xslice.xcell1_2_q)=0 v(xslice.xcell1_2_qb)={vdd}
.ic v(xslice.xcell1_3_q)={vdd} v(xslice.xcell1_3_qb)=0
.ic v(xslice.xcell2_0_q)={vdd} v(xslice.xcell2_0_qb)=0
.ic v(xslice.xcell2_1_q)=0 v(xslice.xcell2_1_qb)={vdd}
.ic v(xslice.xcell2_2_q)={vdd} v(xslice.xcell2_2_qb)=0
.ic v(xslice.xcell2_3_q)=0 v(xslice.xcell2_3_qb)={vdd}
.ic v(xslice.xcell3_0_q)=0 v(xslice.xcell3_0_qb)={vdd}
.ic v(xslice.xcell3_1_q)={vdd} v(xslice.xcell3_1_qb)=0
.ic v(xslice.xcell3_2_q)=0 v(xslice.xcell3_2_qb)={vdd}
.ic v(xslice.xcell3_3_q)={vdd} v(xslice.xcell3_3_qb)=0

* ----------------------------------------------------------------- figures
.control
set num_threads=1
save v(vdd) v(clk) v(sae) v(wl0_0) v(xslice.dl) v(xslice.dlb) v(q)
+ i(vsupply) i(vslice_vdd) i(vslice_vvdd) i(vstandin)
tran 20p 110n 0 50p
let half = 0.5 * v(vdd)[0]

* second read
meas tran word_rise  when v(wl0_0)=half rise=2
meas tran sense_rise when v(sae)=half rise=2
meas tran dl_at_sae  find v(xslice.dl)  when v(sae)=half rise=2
meas tran dlb_at_sae find v(xslice.dlb) when v(sae)=half rise=2
let wl_sae_ns = (sense_rise - word_rise) * 1e9
let split_mv  = (dl_at_sae - dlb_at_sae) * 1e3
echo "wl_sae_ns = $&wl_sae_ns"
echo "split_mv = $&split_mv"

* write and read back
meas tran q_written find v(q) at=89n
let written_ok = q_written lt half
echo "written_ok = $&written_ok"

* supply current, write and read cycles and the idle cycle
meas tran total_active  avg i(vsupply)     from=50n to=90n
meas tran slice_vdd_a   avg i(vslice_vdd)  from=50n to=90n
meas tran slice_vvdd_a  avg i(vslice_vvdd) from=50n to=90n
meas tran standin_a     avg i(vstandin)    from=50n to=90n
meas tran total_idle    avg i(vsupply)     from=90n to=110n
meas tran slice_vdd_i   avg i(vslice_vdd)  from=90n to=110n
meas tran slice_vvdd_i  avg i(vslice_vvdd) from=90n to=110n
meas tran standin_i     avg i(vstandin)    from=90n to=110n
let deck_active_ua  = -1e6 * (total_active + standin_a)
let slice_active_ua = 1e6 * (slice_vdd_a + slice_vvdd_a)
let deck_idle_ua    = -1e6 * (total_idle + standin_i)
let slice_idle_ua   = 1e6 * (slice_vdd_i + slice_vvdd_i)
echo "deck_active_ua = $&deck_active_ua"
echo "slice_active_ua = $&slice_active_ua"
echo "deck_idle_ua = $&deck_idle_ua"
echo "slice_idle_ua = $&slice_idle_ua"
.endc
.end
