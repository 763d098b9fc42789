sense amplifier speed and SAE load
* ---------------------------------------------------------------------------
* sa_speed.sp : sense amplifier SAE to SAOUT delay and SAE load
* ---------------------------------------------------------------------------
* Two amplifiers see the same SAE edge with opposite 150 mV splits. The SAE
* charge of the first one is integrated over the rising edge and divided by
* VDD, so the load includes Miller charge and junctions of the gates it drives.

* bench inverter
.subckt bench_inv IN OUT SUP GND
XP OUT IN SUP SUP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XN OUT IN GND GND sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends

* supplies and data lines
VDD   vdd   0    {vdd}
VDLH  dlh   0    {vdd}
VDLL  dll   0    {vdd-0.15}
VISO  iso   0    0

* SAE from an inverter, one amplifier and latch on each side
VE    e_in  0    pwl 0 {vdd} 2n {vdd} 2.1n 0 5n 0 5.1n {vdd}
XIE   e_in  sae  vdd 0 bench_inv
VSEN  sae   sae1 0

* SAOUT rises: DL above DLB
XSA1  dlh dll sae1 saout1 vdd vdd 0 kamram_senseamp
XOL1  saout1 sae iso q1 vdd 0 kamram_outlatch
CQ1   q1 0 30f

* SAOUT stays low: DLB above DL
XSA2  dll dlh sae saout2 vdd vdd 0 kamram_senseamp
XOL2  saout2 sae iso q2 vdd 0 kamram_outlatch
CQ2   q2 0 30f

.tran 2p 7n
.control
run
meas tran t_sae    when v(sae)=v(vdd)/2    rise=1
meas tran t_out    when v(saout1)=v(vdd)/2 rise=1
meas tran t_sae10  when v(sae)=0.1*v(vdd)  rise=1
meas tran t_sae90  when v(sae)=0.9*v(vdd)  rise=1
meas tran q_sae    integ i(vsen) from=1.9n to=3.5n
meas tran low_max  max v(saout2) from=2n to=5n
meas tran vdd_v    find v(vdd) at=1n
let sae_to_saout_ns = (t_out - t_sae) * 1e9
let sae_rise_ns     = (t_sae90 - t_sae10) * 1e9
let sae_cap_ff      = q_sae / vdd_v * 1e15
let wrong_side_mv   = low_max * 1000
echo "sae_to_saout_ns = $&sae_to_saout_ns"
echo "sae_rise_ns = $&sae_rise_ns"
echo "sae_cap_ff = $&sae_cap_ff"
echo "wrong_side_mv = $&wrong_side_mv"
.endc

.end
