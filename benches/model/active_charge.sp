model fit: active supply charge of alternating write and read
* ---------------------------------------------------------------------------
* active_charge.sp : one slice toggled as in active_current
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
* The pins of active_current's stimulus, awake from the start. A5 and A4
* are held low, so its rows fall on rows 0 to 3 of the drawn slice with
* the same A3:A2, column words and data. Its sleep, reset and D3:D1
* drivers load nothing.
vhigh source_high 0 0
vlow  source_low  0 {vdd}
xdriver_row   source_low  row_high vdrive 0 bench_driver
xdriver_pd_n  source_high pd_n  vdrive 0 bench_driver
xdriver_iso_n source_high iso_n vdrive 0 bench_driver
xdriver_rdyin source_high rdyin vdrive 0 bench_driver

* measuring window of active_current, from the model bench
vwindow_from window_from 0 {window_from}
vwindow_to   window_to   0 {window_to}

* ----------------------------------------------------------------- power gating
xheader pd vvdd vdd 0 kamram_header
xfooter pd vssa vdd 0 kamram_footer

* ----------------------------------------------------------------- control and one decoder path
xctrl clk en pd_n iso_n rdyin rtrip pd enl wel clkl clklb eng pch_n pchd_n wlen sae wren wrenn iso ison ready rd vvdd vdd 0 kamram_ctrl
xreplica rwlen rd rdecn rwl pch_n rtrip vvdd vdd vssa 0 kamram_replica
xreplica_wordline rdecn iso rwl vvdd vdd 0 kamram_wldriver
xlatch_a0 a0   clkl clklb al0 aln0 vvdd vdd 0 kamram_inlatch
xlatch_a1 a1   clkl clklb al1 aln1 vvdd vdd 0 kamram_inlatch
xlatch_a2 a2   clkl clklb al2 aln2 vvdd vdd 0 kamram_inlatch
xlatch_a3 a3   clkl clklb al3 aln3 vvdd vdd 0 kamram_inlatch
xlatch_a4 row_high clkl clklb al4 aln4 vvdd vdd 0 kamram_inlatch
xlatch_a5 row_high clkl clklb al5 aln5 vvdd vdd 0 kamram_inlatch
xlatch_d0 d0   clkl clklb din dinn vvdd vdd 0 kamram_inlatch
xlatch_d1 d1   clkl clklb din1 dinn1 vvdd vdd 0 kamram_inlatch
xlatch_d2 d2   clkl clklb din2 dinn2 vvdd vdd 0 kamram_inlatch
xlatch_d3 d3   clkl clklb din3 dinn3 vvdd vdd 0 kamram_inlatch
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
xwordline1_0 decn1_0  iso wl1_0 vvdd vdd 0 kamram_wldriver
xwordline1_1 decn1_1  iso wl1_1 vvdd vdd 0 kamram_wldriver
xwordline1_2 decn1_2  iso wl1_2 vvdd vdd 0 kamram_wldriver
xwordline1_3 decn1_3  iso wl1_3 vvdd vdd 0 kamram_wldriver
xwordline2_0 decn2_0  iso wl2_0 vvdd vdd 0 kamram_wldriver
xwordline2_1 decn2_1  iso wl2_1 vvdd vdd 0 kamram_wldriver
xwordline2_2 decn2_2  iso wl2_2 vvdd vdd 0 kamram_wldriver
xwordline2_3 decn2_3  iso wl2_3 vvdd vdd 0 kamram_wldriver
xwordline3_0 decn3_0  iso wl3_0 vvdd vdd 0 kamram_wldriver
xwordline3_1 decn3_1  iso wl3_1 vvdd vdd 0 kamram_wldriver
xwordline3_2 decn3_2  iso wl3_2 vvdd vdd 0 kamram_wldriver
xwordline3_3 decn3_3  iso wl3_3 vvdd vdd 0 kamram_wldriver
xcoldec al0 aln0 al1 aln1 iso sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3 vvdd vdd 0 kamram_coldec
xpchgate pch_n sel0 sel1 sel2 sel3 pch_n0 pch_n1 pch_n2 pch_n3 vdd 0 kamram_pchgate

* ----------------------------------------------------------------- slice
xslice bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
+ wl0_0 wl0_1 wl0_2 wl0_3 wl1_0 wl1_1 wl1_2 wl1_3 wl2_0 wl2_1 wl2_2 wl2_3 wl3_0 wl3_1 wl3_2 wl3_3
+ pch_n0 pch_n1 pch_n2 pch_n3 pchd_n sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3 din wren wrenn sae saout
+ slice_vvdd slice_vdd vssa 0 kamram_slice
xoutput saout sae iso q0 vdd 0 kamram_outlatch
cq0 q0 0 30f

* ----------------------------------------------------------------- the three other slices
* Their amplifiers and output latches load SAE, and their data latches
* CLKL. The output latches take this slice's SAOUT, because the 0x5 and
* 0xA words of the stimulus turn every bit over on every read. The other
* twelve rows load
* bitlines and the word line as in the bitline-split bench: 1.150 fF a cell
* on a bitline, from the extracted array, and 21.6 fF on a word line, its
* cell and track in the three other slices and its wire across the four
* slices' periphery.
xsense_load1  vdd vdd sae saout1 standin vdd 0 kamram_senseamp
xsense_load2  vdd vdd sae saout2 standin vdd 0 kamram_senseamp
xsense_load3  vdd vdd sae saout3 standin vdd 0 kamram_senseamp
xoutput_load1 saout sae iso q1 vdd 0 kamram_outlatch
xoutput_load2 saout sae iso q2 vdd 0 kamram_outlatch
xoutput_load3 saout sae iso q3 vdd 0 kamram_outlatch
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
cwordline0_0 wl0_0  0 21.6f
cwordline0_1 wl0_1  0 21.6f
cwordline0_2 wl0_2  0 21.6f
cwordline0_3 wl0_3  0 21.6f
cwordline1_0 wl1_0  0 21.6f
cwordline1_1 wl1_1  0 21.6f
cwordline1_2 wl1_2  0 21.6f
cwordline1_3 wl1_3  0 21.6f
cwordline2_0 wl2_0  0 21.6f
cwordline2_1 wl2_1  0 21.6f
cwordline2_2 wl2_2  0 21.6f
cwordline2_3 wl2_3  0 21.6f
cwordline3_0 wl3_0  0 21.6f
cwordline3_1 wl3_1  0 21.6f
cwordline3_2 wl3_2  0 21.6f
cwordline3_3 wl3_3  0 21.6f
cprecharge   pch_n  0 10.3f
cprecharge0  pch_n0 0 32.5f
cprecharge1  pch_n1 0 32.5f
cprecharge2  pch_n2 0 32.5f
cprecharge3  pch_n3 0 32.5f
cprechargedl pchd_n 0 17.44f
csense       sae    0 13.49f
cwrite       wren   0 22.44f
cwritebar    wrenn  0 19.44f
caddress2    al2    0 10.32f
caddressbar2 aln2   0 10.32f
caddress3    al3    0 10.32f
caddressbar3 aln3   0 10.32f
caddress4    al4    0 10.32f
caddressbar4 aln4   0 10.32f
caddress5    al5    0 10.32f
caddressbar5 aln5   0 10.32f
cwordenable  wlen   0 10.32f
cselect0     sel0   0 11.1f
cselect1     sel1   0 11.1f
cselect2     sel2   0 11.1f
cselect3     sel3   0 11.1f
cselectbar0  seln0  0 20.9f
cselectbar1  seln1  0 20.9f
cselectbar2  seln2  0 20.9f
cselectbar3  seln3  0 20.9f
cdata0       din    0 13.49f
cdata1       din1   0 13.49f
cdata2       din2   0 13.49f
cdata3       din3   0 13.49f
* The control lines carry the core's wire estimates (13.49 fF across the
* four slices, 10.32 fF along the decoder), and WREN, WRENN and PCHD_N the
* gates of the three other slices' write drivers and data-line precharge.

* ----------------------------------------------------------------- stored data
* A checkerboard to start from; every access writes before it reads.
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

* ----------------------------------------------------------------- run
.control
set num_threads=1
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(window_from) v(window_to)
+ i(vsupply) i(vslice_vdd) i(vslice_vvdd) i(vstandin)
tran 20p 555n 0 400p
.endc

* The stimulus also checks the read data on Q3:Q0. Only Q0 comes from a
* real slice here, so its error count is not a figure of this deck.
.include $ROOT/benches/gen/active_current_stimulus.inc

* ----------------------------------------------------------------- figures
.control
let from = v(window_from)[0]
let to   = v(window_to)[0]
meas tran total_active  avg i(vsupply)     from=$&from to=$&to
meas tran slice_vdd_a   avg i(vslice_vdd)  from=$&from to=$&to
meas tran slice_vvdd_a  avg i(vslice_vvdd) from=$&from to=$&to
meas tran standin_a     avg i(vstandin)    from=$&from to=$&to
let deck_active_ua  = -1e6 * (total_active + standin_a)
let slice_active_ua = 1e6 * (slice_vdd_a + slice_vvdd_a)
echo "deck_active_ua = $&deck_active_ua"
echo "slice_active_ua = $&slice_active_ua"
.endc
.end
