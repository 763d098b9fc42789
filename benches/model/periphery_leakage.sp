model fit: periphery supply current in power-down
* ---------------------------------------------------------------------------
* periphery_leakage.sp : gated and always-on periphery, DC point in sleep
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/bench_driver.inc

* ----------------------------------------------------------------- supplies
vsupply vdd    0 {vdd}
vdrive  vdrive 0 {vdd}

* ----------------------------------------------------------------- pins
* The sequencer's sleep state (PD_N, ISO_N and RDY low) and every input
* low. The drivers invert.
vlow  source_low  0 {vdd}
xdriver_clk   source_low clk   vdrive 0 bench_driver
xdriver_en    source_low en    vdrive 0 bench_driver
xdriver_we    source_low we    vdrive 0 bench_driver
xdriver_addr  source_low addr  vdrive 0 bench_driver
xdriver_data  source_low data  vdrive 0 bench_driver
xdriver_pd_n  source_low pd_n  vdrive 0 bench_driver
xdriver_iso_n source_low iso_n vdrive 0 bench_driver
xdriver_rdyin source_low rdyin vdrive 0 bench_driver

* ----------------------------------------------------------------- power gating
xheader pd vvdd vdd 0 kamram_header

* ----------------------------------------------------------------- control and decoders
xctrl clk en pd_n iso_n rdyin rtrip pd enl wel clkl eng pch_n pchd_n colen wlen sae wren wrenn iso ison ready vvdd vdd 0 kamram_ctrl
xreplica wlen rdecn rwl pch_n rtrip vvdd vdd 0 0 kamram_replica
xreplica_wordline rdecn iso rwl vvdd vdd 0 kamram_wldriver
xlatch_a0 addr clkl al0 aln0 vvdd vdd 0 kamram_inlatch
xlatch_a1 addr clkl al1 aln1 vvdd vdd 0 kamram_inlatch
xlatch_a2 addr clkl al2 aln2 vvdd vdd 0 kamram_inlatch
xlatch_a3 addr clkl al3 aln3 vvdd vdd 0 kamram_inlatch
xlatch_a4 addr clkl al4 aln4 vvdd vdd 0 kamram_inlatch
xlatch_a5 addr clkl al5 aln5 vvdd vdd 0 kamram_inlatch
xlatch_d0 data clkl din0 dinn0 vvdd vdd 0 kamram_inlatch
xlatch_d1 data clkl din1 dinn1 vvdd vdd 0 kamram_inlatch
xlatch_d2 data clkl din2 dinn2 vvdd vdd 0 kamram_inlatch
xlatch_d3 data clkl din3 dinn3 vvdd vdd 0 kamram_inlatch
xlatch_we we   clkl wel weln vvdd vdd 0 kamram_inlatch
xlatch_en eng  clkl enl enln vvdd vdd 0 kamram_inlatch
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
xcoldec al0 aln0 al1 aln1 colen iso sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3 vvdd vdd 0 kamram_coldec

* ----------------------------------------------------------------- next stages
* The slices' periphery as schematic cells. Bitlines sit at VDD under the
* held precharge, and each slice's data lines are left to settle, because
* their precharge is off in sleep.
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
xdataline0 dl0 dlb0 pchd_n vdd kamram_precharge
xdataline1 dl1 dlb1 pchd_n vdd kamram_precharge
xdataline2 dl2 dlb2 pchd_n vdd kamram_precharge
xdataline3 dl3 dlb3 pchd_n vdd kamram_precharge
xmux0 vdd vdd vdd vdd vdd vdd vdd vdd dl0 dlb0 sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3 vdd 0 kamram_colmux
xmux1 vdd vdd vdd vdd vdd vdd vdd vdd dl1 dlb1 sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3 vdd 0 kamram_colmux
xmux2 vdd vdd vdd vdd vdd vdd vdd vdd dl2 dlb2 sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3 vdd 0 kamram_colmux
xmux3 vdd vdd vdd vdd vdd vdd vdd vdd dl3 dlb3 sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3 vdd 0 kamram_colmux
xwrite0 din0 wren wrenn dl0 dlb0 vvdd vdd 0 kamram_wdriver
xwrite1 din1 wren wrenn dl1 dlb1 vvdd vdd 0 kamram_wdriver
xwrite2 din2 wren wrenn dl2 dlb2 vvdd vdd 0 kamram_wdriver
xwrite3 din3 wren wrenn dl3 dlb3 vvdd vdd 0 kamram_wdriver
xsense0 dl0 dlb0 sae saout0 vvdd vdd 0 kamram_senseamp
xsense1 dl1 dlb1 sae saout1 vvdd vdd 0 kamram_senseamp
xsense2 dl2 dlb2 sae saout2 vvdd vdd 0 kamram_senseamp
xsense3 dl3 dlb3 sae saout3 vvdd vdd 0 kamram_senseamp
xoutput0 saout0 sae iso q0 vdd 0 kamram_outlatch
xoutput1 saout1 sae iso q1 vdd 0 kamram_outlatch
xoutput2 saout2 sae iso q2 vdd 0 kamram_outlatch
xoutput3 saout3 sae iso q3 vdd 0 kamram_outlatch
cq0 q0 0 30f
cq1 q1 0 30f
cq2 q2 0 30f
cq3 q3 0 30f

* ----------------------------------------------------------------- wire loads
* As in the core
cwordline0  wl0  0 26.25f
cwordline15 wl15 0 26.25f
cpch_n  pch_n  0 14.76f
cpchd_n pchd_n 0 14.76f
csae    sae    0 14.76f
cwren   wren   0 14.76f
cwrenn  wrenn  0 14.76f
ciso    iso    0 14.76f
csel0   sel0   0 14.76f
csel1   sel1   0 14.76f
csel2   sel2   0 14.76f
csel3   sel3   0 14.76f
cseln0  seln0  0 14.76f
cseln1  seln1  0 14.76f
cseln2  seln2  0 14.76f
cseln3  seln3  0 14.76f
cal2    al2    0 10.32f
caln2   aln2   0 10.32f
cal3    al3    0 10.32f
caln3   aln3   0 10.32f
cal4    al4    0 10.32f
caln4   aln4   0 10.32f
cal5    al5    0 10.32f
caln5   aln5   0 10.32f
cwlen   wlen   0 10.32f
cdata0  din0   0 14.76f
cdata1  din1   0 14.76f
cdata2  din2   0 14.76f
cdata3  din3   0 14.76f

* ----------------------------------------------------------------- figures
* The default gmin of 1 pS a node would add nanoamperes at this level.
* Nothing here stores a state in sleep: the input latches sit on the
* collapsed VVDD and the output latches are held open by ISO.
.option gmin=1e-15

* With VVDD held at VSS the gated logic's inner nodes have no path but
* leakage, and the operating point falls back on a transient that can run
* for many minutes at ss. 1 fS a node gives them one at a few femtoamperes.
.option rshunt=1e15

.control
set num_threads=1
op
let periphery_ua = -i(vsupply) * 1e6
let vvdd_mv      = v(vvdd) * 1e3
echo "periphery_ua = $&periphery_ua"
echo "vvdd_mv = $&vvdd_mv"
.endc
.end
