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

* sweep
* DLB = DL + v(VDIF) runs a little above DL as well, so a negative offset is found too.
.control
dc VDIF -0.6 0.3 0.5m
meas dc dif_trip when v(saout)=v(half) fall=1
let offset_mv = -dif_trip * 1000
echo "offset_mv = $&offset_mv"
.endc

.end
