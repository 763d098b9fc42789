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

* ----------------------------------------------------------------- periphery
.include $ROOT/benches/gen/kamram_periphery.inc
xperiphery vdd 0 clk en we addr addr addr addr addr addr data data data data
+ q0 q1 q2 q3 ready pd_n iso_n rdyin kamram_periphery
cq0 q0 0 30f
cq1 q1 0 30f
cq2 q2 0 30f
cq3 q3 0 30f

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
let vvdd_mv      = v(xperiphery.vvdd) * 1e3
echo "periphery_ua = $&periphery_ua"
echo "vvdd_mv = $&vvdd_mv"
.endc
.end
