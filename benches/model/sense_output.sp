model fit: sense enable to Q through the extracted amplifier, output latch and 30 fF
* ---------------------------------------------------------------------------
* sense_output.sp : SAE to Q for a rising and a falling Q
* ---------------------------------------------------------------------------
* The pair of bitlines is held apart by split (V), set from the split at SAE
* of the sense-timing run. The word line ends at the replica trip, so the
* split grows little while SAE is high.
.include $ROOT/benches/lib/bench_driver.inc
.param split=0.3

* ----------------------------------------------------------------- supplies
vsupply vdd    0 {vdd}
vdrive  vdrive 0 {vdd}
vvirtual vvdd  0 {vdd}

* ----------------------------------------------------------------- data
* Reads of 1, 0 and 1 at the SAE rises of 5, 15 and 25 ns
vbitline    bl0  0 pwl(0 {vdd} 11.5n {vdd} 11.8n {vdd-split} 21.5n {vdd-split} 21.8n {vdd})
vbitlinebar blb0 0 pwl(0 {vdd} 1.5n {vdd} 1.8n {vdd-split} 11.5n {vdd-split} 11.8n {vdd}
+ 21.5n {vdd} 21.8n {vdd-split})

* ----------------------------------------------------------------- sense enable
* A copy of the control block's SAE driver, fed by a bench driver
vsource_sae source_sae 0 pulse(0 {vdd} 4.9n 0.1n 0.1n 2.9n 10n)
xdriver_sae source_sae saeb vdrive 0 bench_driver
xsae_pull_up   sae saeb vvdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsae_pull_down sae saeb 0    0   sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58

* ----------------------------------------------------------------- static controls
vprecharge   pch_n  0 {vdd}
vdataline    pchd_n 0 {vdd}
vselect0     sel0   0 {vdd}
vselect1     sel1   0 0
vselect2     sel2   0 0
vselect3     sel3   0 0
vselectbar0  seln0  0 0
vselectbar1  seln1  0 {vdd}
vselectbar2  seln2  0 {vdd}
vselectbar3  seln3  0 {vdd}
vwrite       wren   0 0
vwritebar    wrenn  0 {vdd}
vdata        din    0 0
vword        word   0 0
viso         iso    0 0
vfooter      vssa   0 0

* ----------------------------------------------------------------- slice and output
xslice bl0 blb0 vdd vdd vdd vdd vdd vdd
+ word word word word word word word word word word word word word word word word
+ pch_n pch_n pch_n pch_n pchd_n sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3 din wren wrenn sae saout
+ vvdd vdd vssa 0 kamram_slice
xoutput saout sae iso q vdd 0 kamram_outlatch
cq q 0 30f

* ----------------------------------------------------------------- SAE load of the other slices
xsense_load1  vdd vdd sae saout1 vvdd vdd 0 kamram_senseamp
xsense_load2  vdd vdd sae saout2 vvdd vdd 0 kamram_senseamp
xsense_load3  vdd vdd sae saout3 vvdd vdd 0 kamram_senseamp
xoutput_load1 saout1 sae iso q1 vdd 0 kamram_outlatch
xoutput_load2 saout2 sae iso q2 vdd 0 kamram_outlatch
xoutput_load3 saout3 sae iso q3 vdd 0 kamram_outlatch
cq1 q1  0 30f
cq2 q2  0 30f
cq3 q3  0 30f
csae sae 0 13.49f

* ----------------------------------------------------------------- figures
.control
set num_threads=1
save v(vdd) v(sae) v(saout) v(q)
tran 5p 30n 0 20p
let half = 0.5 * v(vdd)[0]
meas tran sense_fall_read when v(sae)=half rise=2
meas tran q_fall          when v(q)=half fall=1 from=14n to=24n
meas tran sense_rise_read when v(sae)=half rise=3
meas tran q_rise          when v(q)=half rise=1 from=24n to=30n
let sae_q_fall_ns = (q_fall - sense_fall_read) * 1e9
let sae_q_rise_ns = (q_rise - sense_rise_read) * 1e9
echo "sae_q_fall_ns = $&sae_q_fall_ns"
echo "sae_q_rise_ns = $&sae_q_rise_ns"
.endc
.end
