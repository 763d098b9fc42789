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
* edge at 10 ns reads row 0 word 0, and the address turns to row 15 word 3
* 0.3 ns after it for the edge at 30 ns.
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
xreplica rwlen rd rdecn rwl pch_n rtrip vvdd vdd vssa 0 kamram_replica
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
xwordline0_0   decn0_0   iso wl0_0   vvdd vdd 0 kamram_wldriver
xwordline0_1   decn0_1   iso wl0_1   vvdd vdd 0 kamram_wldriver
xwordline0_2   decn0_2   iso wl0_2   vvdd vdd 0 kamram_wldriver
xwordline0_3   decn0_3   iso wl0_3   vvdd vdd 0 kamram_wldriver
xwordline1_0   decn1_0   iso wl1_0   vvdd vdd 0 kamram_wldriver
xwordline1_1   decn1_1   iso wl1_1   vvdd vdd 0 kamram_wldriver
xwordline1_2   decn1_2   iso wl1_2   vvdd vdd 0 kamram_wldriver
xwordline1_3   decn1_3   iso wl1_3   vvdd vdd 0 kamram_wldriver
xwordline2_0   decn2_0   iso wl2_0   vvdd vdd 0 kamram_wldriver
xwordline2_1   decn2_1   iso wl2_1   vvdd vdd 0 kamram_wldriver
xwordline2_2   decn2_2   iso wl2_2   vvdd vdd 0 kamram_wldriver
xwordline2_3   decn2_3   iso wl2_3   vvdd vdd 0 kamram_wldriver
xwordline3_0   decn3_0   iso wl3_0   vvdd vdd 0 kamram_wldriver
xwordline3_1   decn3_1   iso wl3_1   vvdd vdd 0 kamram_wldriver
xwordline3_2   decn3_2   iso wl3_2   vvdd vdd 0 kamram_wldriver
xwordline3_3   decn3_3   iso wl3_3   vvdd vdd 0 kamram_wldriver
xwordline4_0   decn4_0   iso wl4_0   vvdd vdd 0 kamram_wldriver
xwordline4_1   decn4_1   iso wl4_1   vvdd vdd 0 kamram_wldriver
xwordline4_2   decn4_2   iso wl4_2   vvdd vdd 0 kamram_wldriver
xwordline4_3   decn4_3   iso wl4_3   vvdd vdd 0 kamram_wldriver
xwordline5_0   decn5_0   iso wl5_0   vvdd vdd 0 kamram_wldriver
xwordline5_1   decn5_1   iso wl5_1   vvdd vdd 0 kamram_wldriver
xwordline5_2   decn5_2   iso wl5_2   vvdd vdd 0 kamram_wldriver
xwordline5_3   decn5_3   iso wl5_3   vvdd vdd 0 kamram_wldriver
xwordline6_0   decn6_0   iso wl6_0   vvdd vdd 0 kamram_wldriver
xwordline6_1   decn6_1   iso wl6_1   vvdd vdd 0 kamram_wldriver
xwordline6_2   decn6_2   iso wl6_2   vvdd vdd 0 kamram_wldriver
xwordline6_3   decn6_3   iso wl6_3   vvdd vdd 0 kamram_wldriver
xwordline7_0   decn7_0   iso wl7_0   vvdd vdd 0 kamram_wldriver
xwordline7_1   decn7_1   iso wl7_1   vvdd vdd 0 kamram_wldriver
xwordline7_2   decn7_2   iso wl7_2   vvdd vdd 0 kamram_wldriver
xwordline7_3   decn7_3   iso wl7_3   vvdd vdd 0 kamram_wldriver
xwordline8_0   decn8_0   iso wl8_0   vvdd vdd 0 kamram_wldriver
xwordline8_1   decn8_1   iso wl8_1   vvdd vdd 0 kamram_wldriver
xwordline8_2   decn8_2   iso wl8_2   vvdd vdd 0 kamram_wldriver
xwordline8_3   decn8_3   iso wl8_3   vvdd vdd 0 kamram_wldriver
xwordline9_0   decn9_0   iso wl9_0   vvdd vdd 0 kamram_wldriver
xwordline9_1   decn9_1   iso wl9_1   vvdd vdd 0 kamram_wldriver
xwordline9_2   decn9_2   iso wl9_2   vvdd vdd 0 kamram_wldriver
xwordline9_3   decn9_3   iso wl9_3   vvdd vdd 0 kamram_wldriver
xwordline10_0  decn10_0  iso wl10_0  vvdd vdd 0 kamram_wldriver
xwordline10_1  decn10_1  iso wl10_1  vvdd vdd 0 kamram_wldriver
xwordline10_2  decn10_2  iso wl10_2  vvdd vdd 0 kamram_wldriver
xwordline10_3  decn10_3  iso wl10_3  vvdd vdd 0 kamram_wldriver
xwordline11_0  decn11_0  iso wl11_0  vvdd vdd 0 kamram_wldriver
xwordline11_1  decn11_1  iso wl11_1  vvdd vdd 0 kamram_wldriver
xwordline11_2  decn11_2  iso wl11_2  vvdd vdd 0 kamram_wldriver
xwordline11_3  decn11_3  iso wl11_3  vvdd vdd 0 kamram_wldriver
xwordline12_0  decn12_0  iso wl12_0  vvdd vdd 0 kamram_wldriver
xwordline12_1  decn12_1  iso wl12_1  vvdd vdd 0 kamram_wldriver
xwordline12_2  decn12_2  iso wl12_2  vvdd vdd 0 kamram_wldriver
xwordline12_3  decn12_3  iso wl12_3  vvdd vdd 0 kamram_wldriver
xwordline13_0  decn13_0  iso wl13_0  vvdd vdd 0 kamram_wldriver
xwordline13_1  decn13_1  iso wl13_1  vvdd vdd 0 kamram_wldriver
xwordline13_2  decn13_2  iso wl13_2  vvdd vdd 0 kamram_wldriver
xwordline13_3  decn13_3  iso wl13_3  vvdd vdd 0 kamram_wldriver
xwordline14_0  decn14_0  iso wl14_0  vvdd vdd 0 kamram_wldriver
xwordline14_1  decn14_1  iso wl14_1  vvdd vdd 0 kamram_wldriver
xwordline14_2  decn14_2  iso wl14_2  vvdd vdd 0 kamram_wldriver
xwordline14_3  decn14_3  iso wl14_3  vvdd vdd 0 kamram_wldriver
xwordline15_0  decn15_0  iso wl15_0  vvdd vdd 0 kamram_wldriver
xwordline15_1  decn15_1  iso wl15_1  vvdd vdd 0 kamram_wldriver
xwordline15_2  decn15_2  iso wl15_2  vvdd vdd 0 kamram_wldriver
xwordline15_3  decn15_3  iso wl15_3  vvdd vdd 0 kamram_wldriver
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
* Rows 0 and 15 carry their 16 cells on four word lines each, with the
* wire of rows 4 to 15 of the core. Word 0 of row 0 and word 3 of row 15
* are read.
xcell0_0 vdd vdd wl0_0 vdd vssa 0 kamram_bitcell
xcell0_1 vdd vdd wl0_1 vdd vssa 0 kamram_bitcell
xcell0_2 vdd vdd wl0_2 vdd vssa 0 kamram_bitcell
xcell0_3 vdd vdd wl0_3 vdd vssa 0 kamram_bitcell
xcell0_4 vdd vdd wl0_0 vdd vssa 0 kamram_bitcell
xcell0_5 vdd vdd wl0_1 vdd vssa 0 kamram_bitcell
xcell0_6 vdd vdd wl0_2 vdd vssa 0 kamram_bitcell
xcell0_7 vdd vdd wl0_3 vdd vssa 0 kamram_bitcell
xcell0_8 vdd vdd wl0_0 vdd vssa 0 kamram_bitcell
xcell0_9 vdd vdd wl0_1 vdd vssa 0 kamram_bitcell
xcell0_10 vdd vdd wl0_2 vdd vssa 0 kamram_bitcell
xcell0_11 vdd vdd wl0_3 vdd vssa 0 kamram_bitcell
xcell0_12 vdd vdd wl0_0 vdd vssa 0 kamram_bitcell
xcell0_13 vdd vdd wl0_1 vdd vssa 0 kamram_bitcell
xcell0_14 vdd vdd wl0_2 vdd vssa 0 kamram_bitcell
xcell0_15 vdd vdd wl0_3 vdd vssa 0 kamram_bitcell
xcell15_0 vdd vdd wl15_0 vdd vssa 0 kamram_bitcell
xcell15_1 vdd vdd wl15_1 vdd vssa 0 kamram_bitcell
xcell15_2 vdd vdd wl15_2 vdd vssa 0 kamram_bitcell
xcell15_3 vdd vdd wl15_3 vdd vssa 0 kamram_bitcell
xcell15_4 vdd vdd wl15_0 vdd vssa 0 kamram_bitcell
xcell15_5 vdd vdd wl15_1 vdd vssa 0 kamram_bitcell
xcell15_6 vdd vdd wl15_2 vdd vssa 0 kamram_bitcell
xcell15_7 vdd vdd wl15_3 vdd vssa 0 kamram_bitcell
xcell15_8 vdd vdd wl15_0 vdd vssa 0 kamram_bitcell
xcell15_9 vdd vdd wl15_1 vdd vssa 0 kamram_bitcell
xcell15_10 vdd vdd wl15_2 vdd vssa 0 kamram_bitcell
xcell15_11 vdd vdd wl15_3 vdd vssa 0 kamram_bitcell
xcell15_12 vdd vdd wl15_0 vdd vssa 0 kamram_bitcell
xcell15_13 vdd vdd wl15_1 vdd vssa 0 kamram_bitcell
xcell15_14 vdd vdd wl15_2 vdd vssa 0 kamram_bitcell
xcell15_15 vdd vdd wl15_3 vdd vssa 0 kamram_bitcell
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
cwordline0_0 wl0_0 0 25.33f
cwordline0_1 wl0_1 0 25.33f
cwordline0_2 wl0_2 0 25.33f
cwordline0_3 wl0_3 0 25.33f
cwordline15_0 wl15_0 0 25.33f
cwordline15_1 wl15_1 0 25.33f
cwordline15_2 wl15_2 0 25.33f
cwordline15_3 wl15_3 0 25.33f
cpch_n  pch_n  0 13.49f
cpchd_n pchd_n 0 13.49f
csae    sae    0 13.49f
cwren   wren   0 13.49f
cwrenn  wrenn  0 13.49f
ciso    iso    0 13.49f
csel0   sel0   0 13.49f
csel1   sel1   0 13.49f
csel2   sel2   0 13.49f
csel3   sel3   0 13.49f
cseln0  seln0  0 13.49f
cseln1  seln1  0 13.49f
cseln2  seln2  0 13.49f
cseln3  seln3  0 13.49f
cal2    al2    0 10.32f
caln2   aln2   0 10.32f
cal3    al3    0 10.32f
caln3   aln3   0 10.32f
cal4    al4    0 10.32f
caln4   aln4   0 10.32f
cal5    al5    0 10.32f
caln5   aln5   0 10.32f
cwlen   wlen   0 10.32f
cdata0  din0   0 13.49f
cdata1  din1   0 13.49f
cdata2  din2   0 13.49f
cdata3  din3   0 13.49f

* ----------------------------------------------------------------- figures
.control
set num_threads=1
save v(vdd) v(clk) v(wl0_0) v(wl15_3)
tran 10p 36n 0 50p
let half = 0.5 * v(vdd)[0]
meas tran clock_row0  when v(clk)=half rise=1
meas tran word_row0   when v(wl0_0)=half rise=1 from=9n to=29n
meas tran clock_row15 when v(clk)=half rise=2
meas tran word_row15  when v(wl15_3)=half rise=1 from=29n to=36n
let clk_wl_row15_ns = (word_row15 - clock_row15) * 1e9
let clk_wl_row0_ns  = (word_row0  - clock_row0)  * 1e9
echo "clk_wl_row15_ns = $&clk_wl_row15_ns"
echo "clk_wl_row0_ns = $&clk_wl_row0_ns"
.endc
.end
