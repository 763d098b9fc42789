* ---------------------------------------------------------------------------
* kamram_ctrl.spice : clock gating, precharge and self-timed access pulses
* ---------------------------------------------------------------------------
* Diffusions: ad = as = 0.29 w, pd = ps = 2 (w + 0.29), single contact each.

.subckt kamram_ctrl CLK EN PD_N ISO_N RDYIN RTRIP PD ENL WEL CLKL CLKLB ENG PCH_N PCHD_N
+ WLEN SAE WREN WRENN ISO ISON READY RD VVDD VDD VSS

* ---------------------------------------------------------------------------
* Always-on buffers (VDD)
* ---------------------------------------------------------------------------

* Every always-on pfet that is off in sleep has L 0.25. At ff 85 C a
* 0.15 um pfet leaks about 50 nA per um of width, at 0.25 um a few pA.
* The sequencer's PD_N and ISO_N are active low, so a sequencer that has
* not yet been clocked (all outputs low) leaves the macro powered down.

* PD
XPPD   PD    PD_N  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; header and footer drivers, ~5 fF
XNPD   PD    PD_N  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; off in sleep, l=0.25 for leakage

* ISO
XPISO2 ISO   ISO_N VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; 2.0/1.0: 16 clamps, coldec and four out latches, ~45 fF
XNISO2 ISO   ISO_N VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ISON
XPISN1 ISOD  ISO_N VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNISN1 ISOD  ISO_N VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPISN2 ISON  ISOD  VDD  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   ; 1.26/0.64: CLKL and WRENN gates, out latches
XNISN2 ISON  ISOD  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86

* READY
XPRDY1 RDYB  RDYIN VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNRDY1 RDYB  RDYIN VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPRDY2 READY RDYB  VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; 2.0/1.0: 30 fF pin in 0.3 ns at ss
XNRDY2 READY RDYB  VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* CLKL = CLK and ISON, the early tap for the input latches
XPCKA  CLKLN CLK   VDD  VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  ; 3/3: f = 3 into the CLKL inverter
XPCKB  CLKLN ISON  VDD  VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XNCKA  CLKLN CLK   CKS  VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XNCKB  CKS   ISON  VSS  VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XPCKL  CLKL  CLKLN VDD  VDD sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9    as=2.9    pd=20.58 ps=20.58 ; 10/3: 12 latches and ctrl, ~60 fF
XNCKL  CLKL  CLKLN VSS  VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* PCH_N, low (precharge on) while CLKL is low and HOLD is not
* PCHB = not (CLKL or (HOLD and ISON)). HOLD comes from VVDD, so ISON keeps
* it out in sleep, where PCH_N stays low.
XPPC1  PCHP  CLKL  VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; 2.0 series pair: precharge turn-on has the whole low phase
XPPCH  PCHB  HOLD  PCHP VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XPPCI  PCHB  ISON  PCHP VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XNPC1  PCHB  CLKL  VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XNPCH  PCHB  HOLD  PCHS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  ; holds PCHB low, never switches it
XNPCI  PCHS  ISON  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XPPC2  PCH_N PCHB  VDD  VDD sky130_fd_pr__pfet_01v8 w=4    l=0.25 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; 4/1.5: four column precharge gates and the replica's precharge, ~25 fF
XNPC2  PCH_N PCHB  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58

* PCHD_N = not (PCHB and ISON), data-line precharge off in sleep
* In sleep DL and DLB would otherwise sit at VDD and leak through the
* write drivers' off PMOS into the collapsed VVDD.
XPPD1  PCHD_N PCHB VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; 2/2: 12 data-line precharge gates plus wire, ~15 fF
XPPD2  PCHD_N ISON VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58   as=0.58   pd=4.58  ps=4.58
XNPD1  PCHD_N PCHB PDS  VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XNPD2  PDS    ISON VSS  VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* ---------------------------------------------------------------------------
* Access enable and mode (VVDD)
* ---------------------------------------------------------------------------

* ENG = EN and READY
XPENA  ENGN  EN    VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XPENB  ENGN  READY VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNENA  ENGN  EN    ENS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNENB  ENS   READY VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XPENG  ENG   ENGN  VVDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   ; 1.26/0.64: one latch input
XNENG  ENG   ENGN  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86

* read and write qualifiers from the latched ENL, WEL
XPWELB WELB  WEL   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNWELB WELB  WEL   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPRDA  RDN   ENL   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XPRDB  RDN   WELB  VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNRDA  RDN   ENL   RDS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNRDB  RDS   WELB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XPRD   RD    RDN   VVDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   ; 1.26/0.64: replica row gate, SAE gate and wire
XNRD   RD    RDN   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XPWRA  WRN   ENL   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XPWRB  WRN   WEL   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNWRA  WRN   ENL   WRS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNWRB  WRS   WEL   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XPWR   WR    WRN   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNWR   WR    WRN   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* internal clock
XPCKI  CLKB  CLKL  VVDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   ; 1.26/0.64: the delay chain was timed with this edge
XNCKI  CLKB  CLKL  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86

* input latch clock complement
XPCLB  CLKLB CLKL  VVDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; 2.0/4.0: CKN of 12 latches, 12.7 um of gate, ~20 fF
XNCLB  CLKLB CLKL  VSS  VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; the fall closes the latches' nfet side, so it is the strong edge

* ---------------------------------------------------------------------------
* Delay chain (VVDD)
* ---------------------------------------------------------------------------

* Four long-L inverters hold the word line off until precharge has
* ended. Odd stages rise at the clock's rising edge.
XPD1   DLY1  CLKB  VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; 0.84/0.42, 0.42: about 0.2 ns a stage at ss
XND1   DLY1  CLKB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPD2   DLY2  DLY1  VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XND2   DLY2  DLY1  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPD3   DLY3  DLY2  VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XND3   DLY3  DLY2  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPD4   DLY4  DLY3  VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XND4   DLY4  DLY3  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* tap buffers
XPT1   T1    DLY4  VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; sharpens the slow chain edge
XNT1   T1    DLY4  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Write timer
* The replica fires on reads only, so a write's word line and drivers end
* six long-L stages after T1 (WEB falls). That holds WREN about 0.9 ns at
* fs, where a cell flips slowest (0.31 ns after WREN, wdriver_write).
* WEB stays high through a read.
XPWTA  WGO   T1    VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XPWTB  WGO   WR    VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XPWTC  WGO   CLKL  VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNWTA  WGO   T1    WTS1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNWTB  WTS1  WR    WTS2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNWTC  WTS2  CLKL  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPWGB  WGOB  WGO   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNWGB  WGOB  WGO   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPW1   WT1   WGO   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; 0.84/0.42, 0.42: about 0.2 ns a stage at ss
XNW1   WT1   WGO   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPW2   WT2   WT1   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNW2   WT2   WT1   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPW3   WT3   WT2   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNW3   WT3   WT2   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPW4   WT4   WT3   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNW4   WT4   WT3   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPW5   WT5   WT4   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNW5   WT5   WT4   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPW6   WEB   WT5   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNW6   WEB   WT5   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* SAE window from the replica bitline
* SAE rises when the replica trips (RTRIP) and falls nine long-L stages
* later, 1.4 to 1.7 ns at fs, sf and ss, where the extracted amplifier
* resolves slowest. The out latch closes at the fall.
XPS1   SD1   RTRIP VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; 0.84/0.42, 0.42: about 0.2 ns a stage at ss
XNS1   SD1   RTRIP VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPS2   SD2   SD1   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNS2   SD2   SD1   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPS3   SD3   SD2   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNS3   SD3   SD2   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPS4   SD4   SD3   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNS4   SD4   SD3   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPS5   SD5   SD4   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNS5   SD5   SD4   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPS6   SD6   SD5   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNS6   SD6   SD5   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPS7   SD7   SD6   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNS7   SD7   SD6   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPS8   SD8   SD7   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNS8   SD8   SD7   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPS9   T3B   SD8   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNS9   T3B   SD8   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ---------------------------------------------------------------------------
* Access pulses
* ---------------------------------------------------------------------------

* Precharge hold
* HOLD is high while WLEN, its copy WLD two long-L stages later, or WREN is
* high. WLD outlasts the row NAND3 and word-line driver, so every word line
* is down before the precharge may turn on.
XPH1   WLH1  WLEN  VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; 0.84/0.42, 0.42: about 0.2 ns a stage at ss
XNH1   WLH1  WLEN  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPH2   WLD   WLH1  VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNH2   WLD   WLH1  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPHA   HS1   WLEN  VVDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPHB   HS2   WLD   HS1  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPHC   HOLDN WREN  HS2  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNHA   HOLDN WLEN  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XNHB   HOLDN WLD   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XNHC   HOLDN WREN  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPHO   HOLD  HOLDN VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNHO   HOLD  HOLDN VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* WLEN = ENL and T1 and CLKL and WEB and not RTRIP, on VVDD
* T1 falls about 0.8 ns after CLKL at ss, while the input latches are
* already open, so CLKL ends every pulse at the clock fall. Without it a
* new EN or WE after an idle or read cycle fired a word line or WREN
* during precharge.
XPWLA  WLENB T1    VVDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  ; 1.5/2.5: f = 3.4 into the WLEN driver
XPWLB  WLENB ENL   VVDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XPWLC  WLENB WEB   VVDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XPWLD  WLENB CLKL  VVDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XNWLA  WLENB T1    WLS1 VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
XNWLB  WLS1  ENL   WLS2 VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
XNWLC  WLS2  WEB   WLS3 VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
XNWLD  WLS3  CLKL  VSS  VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58

* A read's WLEN falls with the replica trip itself. RTRIP stays low
* through a write, because the replica fires on reads only.
XPWLT  WLT   RTRIP VVDD VDD sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58 ; 10/4: series pair, 16 NAND3 inputs (34 um) plus wire, ~65 fF
XPWLEN WLEN  WLENB WLT  VDD sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XNWLEN WLEN  WLENB VSS  VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XNWLT  WLEN  RTRIP VSS  VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* SAE = RD and RTRIP and not T3, on VVDD
XPSEA  SAEB  RTRIP VVDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  ; 1.5/2.0: f = 2.6 into the SAE driver
XPSEB  SAEB  RD    VVDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XPSEC  SAEB  T3B   VVDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XNSEA  SAEB  RTRIP SES1 VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XNSEB  SES1  RD    SES2 VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XNSEC  SES2  T3B   VSS  VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XPSAE  SAE   SAEB  VVDD VDD sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 ; 6/3: four amplifiers at 8.9 fF, four out latches and wire, ~50 fF
XNSAE  SAE   SAEB  VSS  VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* write pulse on VVDD, the write timer's window
XPWGA  WRPN  WGOB  VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XPWGC  WRPN  WEB   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNWGA  WRPN  WGOB  WES1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNWGC  WES1  WEB   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XPWGO  WRP   WRPN  VVDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNWGO  WRP   WRPN  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86

* WREN = not WRPN and not ISO, on VDD. WRPN floats with VVDD in sleep,
* so the ISO pfet sits on VDD and the ISO nfet holds WREN at 0.
XPWNI  WNS   ISO   VDD  VDD sky130_fd_pr__pfet_01v8 w=2.5  l=0.25 ad=0.725  as=0.725  pd=5.58  ps=5.58  ; 2.5/1.26: series pair, 4 write drivers, ~20 fF
XPWNA  WREN  WRPN  WNS  VDD sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
XNWNA  WREN  WRPN  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNWNI  WREN  ISO   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum: holds WREN at rest

* WRENN = not (WRP and ISON), on VDD, rests at VDD while ISON=0
XPWPA  WRENN WRP   VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; 2.0/2.5: 4 write-driver pfet gates, ~35 fF
XPWPI  WRENN ISON  VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XNWPA  WRENN WRP   WPS  VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
XNWPI  WPS   ISON  VSS  VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58

.ends kamram_ctrl
