sense amplifier offset
* ---------------------------------------------------------------------------
* sa_offset.sp : sense amplifier DC offset at VDD
* ---------------------------------------------------------------------------

* supplies and inputs
VDD  vdd  0   {vdd}
VDL  dl   0   {vdd}
VDIF dlb  dl  0
VSAE sae  0   {vdd}
VISO iso  0   0
VHLF half 0   {vdd/2}

* amplifier and its real load
XSA  dl dlb sae saout vdd vdd 0   kamram_senseamp
XOL  saout sae iso q vdd 0        kamram_outlatch
C30  q 0 30f

* A 1 pS shunt on every node carries the sweep past the trip in samples
* where gmin and source stepping fail, and the transient fallback then
* stops on a time step too small. It is far below every conductance of the
* amplifier and moves no trip.
.option rshunt=1e12

* Sparse 1.3 in place of KLU. On this small circuit KLU's pivoting failed
* the operating point at many sweep points of cold samples, which then
* converged only through gmin, source and transient stepping.
.option sparse

* sweep
* DLB = DL + v(VDIF) runs a little above DL as well, so a negative offset is found too.
* A 5 mV sweep finds the trip and a 0.1 mV sweep over 10 mV around it
* places it. One 0.5 mV sweep of the whole range fell back on gmin and
* source stepping at up to 150 of its 1800 points in cold samples.
.control
dc VDIF -0.6 0.3 5m
meas dc coarse_trip when v(saout)=v(half) fall=1
let fine_from = coarse_trip - 5m
let fine_to   = coarse_trip + 5m
dc VDIF $&fine_from $&fine_to 0.1m
meas dc dif_trip when v(saout)=v(half) fall=1
let offset_mv = -dif_trip * 1000
echo "offset_mv = $&offset_mv"
.endc

.end
