output latch supply current in sleep
* ---------------------------------------------------------------------------
* outlatch_sleep.sp : output latch VDD current with inputs half-level
* ---------------------------------------------------------------------------
* DC points with ISO high and SAOUT, SAE at 0, half and full VDD.

VDD   vdd   0 {vdd}
VSO   saout 0 0
VSE   sae   0 0
VISO  iso   0 {vdd}
XOL   saout sae iso q vdd 0 kamram_outlatch
CQ    q 0 30f

.dc VSO 0 {vdd} {vdd/2} VSE 0 {vdd} {vdd/2}
.control
run
let idd_pa = -i(VDD) * 1e12
let idd_max_pa = vecmax(idd_pa)
let q_max_v = vecmax(v(q))
echo "idd_max_pa = $&idd_max_pa"
echo "q_max_v = $&q_max_v"
.endc

.end
