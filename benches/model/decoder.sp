model fit: clock to word line through latches, control and row decoder
* ---------------------------------------------------------------------------
* decoder.sp : CLK to word line of rows 0 and 15
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/bench_driver.inc

* ----------------------------------------------------------------- supplies
vsupply vdd    0 {vdd}
vdrive  vdrive 0 {vdd}

* ----------------------------------------------------------------- pins
* Sources are inverted by the drivers. The macro is awake throughout. The
* edge at 10 ns reads row 0, and the address turns to row 15 0.3 ns after
* it for the edge at 30 ns.
vsource_clk  source_clk  0 pulse({vdd} 0 9.95n 0.1n 0.1n 9.9n 20n)
vsource_addr source_addr 0 pwl(0 {vdd} 10.3n {vdd} 10.4n 0)
vlow  source_low  0 {vdd}
vhigh source_high 0 0
xdriver_clk   source_clk  clk   vdrive 0 bench_driver
xdriver_en    source_high en    vdrive 0 bench_driver
xdriver_we    source_low  we    vdrive 0 bench_driver
xdriver_addr  source_addr addr  vdrive 0 bench_driver
xdriver_data  source_low  data  vdrive 0 bench_driver
xdriver_pd_n  source_high pd_n  vdrive 0 bench_driver
xdriver_iso_n source_high iso_n vdrive 0 bench_driver
xdriver_rdyin source_high rdyin vdrive 0 bench_driver

* ----------------------------------------------------------------- power gating
xheader pd vvdd vdd 0 kamram_header
xfooter pd vssa vdd 0 kamram_footer

* ----------------------------------------------------------------- control and decoders
xctrl clk en pd_n iso_n rdyin rtrip pd enl wel clkl clklb eng pch_n pchd_n wlen sae wren wrenn iso ison ready rd vvdd vdd 0 kamram_ctrl
xreplica wlen rd rdecn rwl pch_n rtrip vvdd vdd vssa 0 kamram_replica
xreplica_wordline rdecn iso rwl vvdd vdd 0 kamram_wldriver
xlatch_a0 addr clkl clklb al0 aln0 vvdd vdd 0 kamram_inlatch
xlatch_a1 addr clkl clklb al1 aln1 vvdd vdd 0 kamram_inlatch
xlatch_a2 addr clkl clklb al2 aln2 vvdd vdd 0 kamram_inlatch
xlatch_a3 addr clkl clklb al3 aln3 vvdd vdd 0 kamram_inlatch
xlatch_a4 addr clkl clklb al4 aln4 vvdd vdd 0 kamram_inlatch
xlatch_a5 addr clkl clklb al5 aln5 vvdd vdd 0 kamram_inlatch
xlatch_d0 data clkl clklb din0 dinn0 vvdd vdd 0 kamram_inlatch
xlatch_d1 data clkl clklb din1 dinn1 vvdd vdd 0 kamram_inlatch
xlatch_d2 data clkl clklb din2 dinn2 vvdd vdd 0 kamram_inlatch
xlatch_d3 data clkl clklb din3 dinn3 vvdd vdd 0 kamram_inlatch
xlatch_we we   clkl clklb wel weln vvdd vdd 0 kamram_inlatch
xlatch_en eng  clkl clklb enl enln vvdd vdd 0 kamram_inlatch
xrowdec al2 aln2 al3 aln3 al4 aln4 al5 aln5 wlen
+ decn0 decn1 decn2 decn3 decn4 decn5 decn6 decn7 decn8 decn9 decn10 decn11 decn12 decn13 decn14 decn15
+ vvdd vdd 0 kamram_rowdec
xwordline0  decn0  iso wl0  vvdd vdd 0 kamram_wldriver
xwordline1  decn1  iso wl1  vvdd vdd 0 kamram_wldriver
xwordline2  decn2  iso wl2  vvdd vdd 0 kamram_wldriver
xwordline3  decn3  iso wl3  vvdd vdd 0 kamram_wldriver
xwordline4  decn4  iso wl4  vvdd vdd 0 kamram_wldriver
xwordline5  decn5  iso wl5  vvdd vdd 0 kamram_wldriver
xwordline6  decn6  iso wl6  vvdd vdd 0 kamram_wldriver
xwordline7  decn7  iso wl7  vvdd vdd 0 kamram_wldriver
xwordline8  decn8  iso wl8  vvdd vdd 0 kamram_wldriver
xwordline9  decn9  iso wl9  vvdd vdd 0 kamram_wldriver
xwordline10 decn10 iso wl10 vvdd vdd 0 kamram_wldriver
xwordline11 decn11 iso wl11 vvdd vdd 0 kamram_wldriver
xwordline12 decn12 iso wl12 vvdd vdd 0 kamram_wldriver
xwordline13 decn13 iso wl13 vvdd vdd 0 kamram_wldriver
xwordline14 decn14 iso wl14 vvdd vdd 0 kamram_wldriver
xwordline15 decn15 iso wl15 vvdd vdd 0 kamram_wldriver
xcoldec al0 aln0 al1 aln1 iso sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3 vvdd vdd 0 kamram_coldec

* ----------------------------------------------------------------- next stages
* The slices' periphery as schematic cells on bitlines and data lines held
* at VDD, so every control line carries its four slices' gates.
xprecharge0  vdd vdd pch_n vdd kamram_precharge
xprecharge1  vdd vdd pch_n vdd kamram_precharge
xprecharge2  vdd vdd pch_n vdd kamram_precharge
xprecharge3  vdd vdd pch_n vdd kamram_precharge
xprecharge4  vdd vdd pch_n vdd kamram_precharge
xprecharge5  vdd vdd pch_n vdd kamram_precharge
xprecharge6  vdd vdd pch_n vdd kamram_precharge
xprecharge7  vdd vdd pch_n vdd kamram_precharge
xprecharge8  vdd vdd pch_n vdd kamram_precharge
xprecharge9  vdd vdd pch_n vdd kamram_precharge
xprecharge10 vdd vdd pch_n vdd kamram_precharge
xprecharge11 vdd vdd pch_n vdd kamram_precharge
xprecharge12 vdd vdd pch_n vdd kamram_precharge
xprecharge13 vdd vdd pch_n vdd kamram_precharge
xprecharge14 vdd vdd pch_n vdd kamram_precharge
xprecharge15 vdd vdd pch_n vdd kamram_precharge
xdataline0 vdd vdd pchd_n vdd kamram_precharge
xdataline1 vdd vdd pchd_n vdd kamram_precharge
xdataline2 vdd vdd pchd_n vdd kamram_precharge
xdataline3 vdd vdd pchd_n vdd kamram_precharge
xmux0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3 vdd 0 kamram_colmux
xmux1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3 vdd 0 kamram_colmux
xmux2 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3 vdd 0 kamram_colmux
xmux3 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3 vdd 0 kamram_colmux
xwrite0 din0 wren wrenn vdd vdd vvdd vdd 0 kamram_wdriver
xwrite1 din1 wren wrenn vdd vdd vvdd vdd 0 kamram_wdriver
xwrite2 din2 wren wrenn vdd vdd vvdd vdd 0 kamram_wdriver
xwrite3 din3 wren wrenn vdd vdd vvdd vdd 0 kamram_wdriver
xsense0 vdd vdd sae saout0 vvdd vdd 0 kamram_senseamp
xsense1 vdd vdd sae saout1 vvdd vdd 0 kamram_senseamp
xsense2 vdd vdd sae saout2 vvdd vdd 0 kamram_senseamp
xsense3 vdd vdd sae saout3 vvdd vdd 0 kamram_senseamp
xoutput0 saout0 sae iso q0 vdd 0 kamram_outlatch
xoutput1 saout1 sae iso q1 vdd 0 kamram_outlatch
xoutput2 saout2 sae iso q2 vdd 0 kamram_outlatch
xoutput3 saout3 sae iso q3 vdd 0 kamram_outlatch
cq0 q0 0 30f
cq1 q1 0 30f
cq2 q2 0 30f
cq3 q3 0 30f

* ----------------------------------------------------------------- rows 0 and 15
* Both read rows carry 16 cells and the wire of rows 4 to 15 of the core.
xcell0_0 vdd vdd wl0 vdd vssa 0 kamram_bitcell
xcell0_1 vdd vdd wl0 vdd vssa 0 kamram_bitcell
xcell0_2 vdd vdd wl0 vdd vssa 0 kamram_bitcell
xcell0_3 vdd vdd wl0 vdd vssa 0 kamram_bitcell
xcell0_4 vdd vdd wl0 vdd vssa 0 kamram_bitcell
xcell0_5 vdd vdd wl0 vdd vssa 0 kamram_bitcell
xcell0_6 vdd vdd wl0 vdd vssa 0 kamram_bitcell
xcell0_7 vdd vdd wl0 vdd vssa 0 kamram_bitcell
xcell0_8 vdd vdd wl0 vdd vssa 0 kamram_bitcell
xcell0_9 vdd vdd wl0 vdd vssa 0 kamram_bitcell
xcell0_10 vdd vdd wl0 vdd vssa 0 kamram_bitcell
xcell0_11 vdd vdd wl0 vdd vssa 0 kamram_bitcell
xcell0_12 vdd vdd wl0 vdd vssa 0 kamram_bitcell
xcell0_13 vdd vdd wl0 vdd vssa 0 kamram_bitcell
xcell0_14 vdd vdd wl0 vdd vssa 0 kamram_bitcell
xcell0_15 vdd vdd wl0 vdd vssa 0 kamram_bitcell
xcell15_0 vdd vdd wl15 vdd vssa 0 kamram_bitcell
xcell15_1 vdd vdd wl15 vdd vssa 0 kamram_bitcell
xcell15_2 vdd vdd wl15 vdd vssa 0 kamram_bitcell
xcell15_3 vdd vdd wl15 vdd vssa 0 kamram_bitcell
xcell15_4 vdd vdd wl15 vdd vssa 0 kamram_bitcell
xcell15_5 vdd vdd wl15 vdd vssa 0 kamram_bitcell
xcell15_6 vdd vdd wl15 vdd vssa 0 kamram_bitcell
xcell15_7 vdd vdd wl15 vdd vssa 0 kamram_bitcell
xcell15_8 vdd vdd wl15 vdd vssa 0 kamram_bitcell
xcell15_9 vdd vdd wl15 vdd vssa 0 kamram_bitcell
xcell15_10 vdd vdd wl15 vdd vssa 0 kamram_bitcell
xcell15_11 vdd vdd wl15 vdd vssa 0 kamram_bitcell
xcell15_12 vdd vdd wl15 vdd vssa 0 kamram_bitcell
xcell15_13 vdd vdd wl15 vdd vssa 0 kamram_bitcell
xcell15_14 vdd vdd wl15 vdd vssa 0 kamram_bitcell
xcell15_15 vdd vdd wl15 vdd vssa 0 kamram_bitcell
.ic v(xcell0_0.q)=0 v(xcell0_0.qb)={vdd}
.ic v(xcell0_1.q)={vdd} v(xcell0_1.qb)=0
.ic v(xcell0_2.q)=0 v(xcell0_2.qb)={vdd}
.ic v(xcell0_3.q)={vdd} v(xcell0_3.qb)=0
.ic v(xcell0_4.q)=0 v(xcell0_4.qb)={vdd}
.ic v(xcell0_5.q)={vdd} v(xcell0_5.qb)=0
.ic v(xcell0_6.q)=0 v(xcell0_6.qb)={vdd}
.ic v(xcell0_7.q)={vdd} v(xcell0_7.qb)=0
.ic v(xcell0_8.q)=0 v(xcell0_8.qb)={vdd}
.ic v(xcell0_9.q)={vdd} v(xcell0_9.qb)=0
.ic v(xcell0_10.q)=0 v(xcell0_10.qb)={vdd}
.ic v(xcell0_11.q)={vdd} v(xcell0_11.qb)=0
.ic v(xcell0_12.q)=0 v(xcell0_12.qb)={vdd}
.ic v(xcell0_13.q)={vdd} v(xcell0_13.qb)=0
.ic v(xcell0_14.q)=0 v(xcell0_14.qb)={vdd}
.ic v(xcell0_15.q)={vdd} v(xcell0_15.qb)=0
.ic v(xcell15_0.q)={vdd} v(xcell15_0.qb)=0
.ic v(xcell15_1.q)=0 v(xcell15_1.qb)={vdd}
.ic v(xcell15_2.q)={vdd} v(xcell15_2.qb)=0
.ic v(xcell15_3.q)=0 v(xcell15_3.qb)={vdd}
.ic v(xcell15_4.q)={vdd} v(xcell15_4.qb)=0
.ic v(xcell15_5.q)=0 v(xcell15_5.qb)={vdd}
.ic v(xcell15_6.q)={vdd} v(xcell15_6.qb)=0
.ic v(xcell15_7.q)=0 v(xcell15_7.qb)={vdd}
.ic v(xcell15_8.q)={vdd} v(xcell15_8.qb)=0
.ic v(xcell15_9.q)=0 v(xcell15_9.qb)={vdd}
.ic v(xcell15_10.q)={vdd} v(xcell15_10.qb)=0
.ic v(xcell15_11.q)=0 v(xcell15_11.qb)={vdd}
.ic v(xcell15_12.q)={vdd} v(xcell15_12.qb)=0
.ic v(xcell15_13.q)=0 v(xcell15_13.qb)={vdd}
.ic v(xcell15_14.q)={vdd} v(xcell15_14.qb)=0
.ic v(xcell15_15.q)=0 v(xcell15_15.qb)={vdd}

* ----------------------------------------------------------------- wire loads
* As in the core
cwordline0  wl0  0 41.04f
cwordline15 wl15 0 41.04f
cpch_n  pch_n  0 29.55f
cpchd_n pchd_n 0 29.55f
csae    sae    0 29.55f
cwren   wren   0 29.55f
cwrenn  wrenn  0 29.55f
ciso    iso    0 29.55f
csel0   sel0   0 29.55f
csel1   sel1   0 29.55f
csel2   sel2   0 29.55f
csel3   sel3   0 29.55f
cseln0  seln0  0 29.55f
cseln1  seln1  0 29.55f
cseln2  seln2  0 29.55f
cseln3  seln3  0 29.55f
cal2    al2    0 10.32f
caln2   aln2   0 10.32f
cal3    al3    0 10.32f
caln3   aln3   0 10.32f
cal4    al4    0 10.32f
caln4   aln4   0 10.32f
cal5    al5    0 10.32f
caln5   aln5   0 10.32f
cwlen   wlen   0 10.32f
cdata0  din0   0 29.55f
cdata1  din1   0 29.55f
cdata2  din2   0 29.55f
cdata3  din3   0 29.55f

* ----------------------------------------------------------------- figures
.control
set num_threads=1
save v(vdd) v(clk) v(wl0) v(wl15)
tran 10p 36n 0 50p
let half = 0.5 * v(vdd)[0]
meas tran clock_row0  when v(clk)=half rise=1
meas tran word_row0   when v(wl0)=half rise=1 from=9n to=29n
meas tran clock_row15 when v(clk)=half rise=2
meas tran word_row15  when v(wl15)=half rise=1 from=29n to=36n
let clk_wl_row15_ns = (word_row15 - clock_row15) * 1e9
let clk_wl_row0_ns  = (word_row0  - clock_row0)  * 1e9
echo "clk_wl_row15_ns = $&clk_wl_row15_ns"
echo "clk_wl_row0_ns = $&clk_wl_row0_ns"
.endc
.end
