output latch with 30 fF and sleep isolation
* ---------------------------------------------------------------------------
* outlatch_drive.sp : output latch timing, hold and isolation
* ---------------------------------------------------------------------------
* SAOUT and SAE come from bench inverters on a VVDD that collapses to 0.8 V
* and then to 0 while ISO is high. Q must stay low through the collapse.

* bench inverter
.subckt bench_inv IN OUT SUP GND
XP OUT IN SUP SUP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XN OUT IN GND GND sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends

* supplies
VDD   vdd   0 {vdd}
VDDB  vddb  0 {vdd}
VVDD  vvdd  0 pwl 0 {vdd} 20n {vdd} 21n 0.8 30n 0.8 31n 0

* inputs: read 1, hold, read 0, hold, isolate with SAOUT high
VD    d_in   0 pwl 0 {vdd} 1n {vdd} 1.1n 0 6n 0 6.1n {vdd} 12n {vdd} 12.1n 0
VE    e_in   0 pwl 0 {vdd} 2n {vdd} 2.1n 0 3n 0 3.1n {vdd} 7n {vdd} 7.1n 0 8n 0 8.1n {vdd} 14n {vdd} 14.1n 0
VI    i_in   0 pwl 0 {vdd} 16n {vdd} 16.1n 0
XID   d_in   saout vvdd 0 bench_inv
XIE   e_in   sae   vvdd 0 bench_inv
XII   i_in   iso   vddb 0 bench_inv

* latch and load
XOL   saout sae iso q vdd 0 kamram_outlatch
CQ    q 0 30f

.tran 5p 40n
.control
run
meas tran t_sae1 when v(sae)=v(vdd)/2 rise=2
meas tran t_qf   when v(q)=v(vdd)/2   fall=1 td=6.5n
meas tran t_sae2 when v(sae)=v(vdd)/2 rise=3
meas tran t_qr   when v(q)=v(vdd)/2   rise=1 td=13.5n
let fall_ns = (t_qf - t_sae1) * 1e9
let rise_ns = (t_qr - t_sae2) * 1e9
echo "sae_to_q_fall_ns = $&fall_ns"
echo "sae_to_q_rise_ns = $&rise_ns"
meas tran q_hold1_v find v(q) at=5.5n
meas tran q_hold0_v find v(q) at=11.5n
meas tran q_iso_v   max  v(q) from=20n to=40n
.endc

.end
