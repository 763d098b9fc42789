inlatch_timing: input setup and hold at the pins, bisection on the data edge
* ---------------------------------------------------------------------------
* inlatch_timing.sp : input latch setup and hold against CLK
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/bench_driver.inc

* ----------------------------------------------------------------- supplies
VDD    vdd    0 {vdd}
VVDD   vvdd   0 {vdd}
VDRIVE vdrive 0 {vdd}

* ----------------------------------------------------------------- stimulus
* The drivers invert, so a source at 0 sets its pin high. CLK rises once,
* near 5 ns. Every data pin follows the one step source (STEP) or its
* complement, so that A, D and WE change in both directions at once. The
* control block moves the edge of UNIT, which STEP follows at VDD scale,
* and its direction.
VCLK   source_clk  0 pwl(0 {vdd} 4.95n {vdd} 5.05n 0)
VUNIT  unit        0 pwl(0 1 1n 1 1.1n 0)
ESTEP  step        0 unit 0 {vdd}
ESTEPN step_n      0 vdd step 1
VHIGH  source_high 0 0

xdriver_clk   source_clk  clk   vdrive 0 bench_driver
xdriver_pd_n  source_high pd_n  vdrive 0 bench_driver
xdriver_iso_n source_high iso_n vdrive 0 bench_driver
xdriver_rdyin source_high rdyin vdrive 0 bench_driver

xdriver_a0 step   a0 vdrive 0 bench_driver
xdriver_a1 step_n a1 vdrive 0 bench_driver
xdriver_a2 step   a2 vdrive 0 bench_driver
xdriver_a3 step_n a3 vdrive 0 bench_driver
xdriver_a4 step   a4 vdrive 0 bench_driver
xdriver_a5 step_n a5 vdrive 0 bench_driver
xdriver_d0 step   d0 vdrive 0 bench_driver
xdriver_d1 step_n d1 vdrive 0 bench_driver
xdriver_d2 step   d2 vdrive 0 bench_driver
xdriver_d3 step_n d3 vdrive 0 bench_driver
xdriver_we step   we vdrive 0 bench_driver
xdriver_en step   en vdrive 0 bench_driver

* ----------------------------------------------------------------- latches
* Every input latch closes on CLKL, the early tap that kamram_ctrl makes
* from CLK, and on its complement CLKLB. EN reaches its latch through the
* ENG gate (EN and READY).
xctrl clk en pd_n iso_n rdyin rtrip pd enl wel clkl clklb eng pch_n pchd_n wlen sae
+ wren wrenn iso ison ready rd vvdd vdd 0 kamram_ctrl

xlatch_a0 a0  clkl clklb al0  aln0  vvdd vdd 0 kamram_inlatch
xlatch_a1 a1  clkl clklb al1  aln1  vvdd vdd 0 kamram_inlatch
xlatch_a2 a2  clkl clklb al2  aln2  vvdd vdd 0 kamram_inlatch
xlatch_a3 a3  clkl clklb al3  aln3  vvdd vdd 0 kamram_inlatch
xlatch_a4 a4  clkl clklb al4  aln4  vvdd vdd 0 kamram_inlatch
xlatch_a5 a5  clkl clklb al5  aln5  vvdd vdd 0 kamram_inlatch
xlatch_d0 d0  clkl clklb din0 dinn0 vvdd vdd 0 kamram_inlatch
xlatch_d1 d1  clkl clklb din1 dinn1 vvdd vdd 0 kamram_inlatch
xlatch_d2 d2  clkl clklb din2 dinn2 vvdd vdd 0 kamram_inlatch
xlatch_d3 d3  clkl clklb din3 dinn3 vvdd vdd 0 kamram_inlatch
xlatch_we we  clkl clklb wel  weln  vvdd vdd 0 kamram_inlatch
xlatch_en eng clkl clklb enl  enln  vvdd vdd 0 kamram_inlatch

* ----------------------------------------------------------------- next stages
xreplica          rwlen rd rdecn rwl pch_n rtrip vvdd vdd 0 0 kamram_replica
xreplica_wordline rdecn iso rwl vvdd vdd 0 kamram_wldriver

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
xcoldec al0 aln0 al1 aln1 iso sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3
+ vvdd vdd 0 kamram_coldec

xwrite0 din0 wren wrenn dl0 dlb0 vvdd vdd 0 kamram_wdriver
xwrite1 din1 wren wrenn dl1 dlb1 vvdd vdd 0 kamram_wdriver
xwrite2 din2 wren wrenn dl2 dlb2 vvdd vdd 0 kamram_wdriver
xwrite3 din3 wren wrenn dl3 dlb3 vvdd vdd 0 kamram_wdriver
xdata0  dl0 dlb0 pchd_n vdd kamram_precharge
xdata1  dl1 dlb1 pchd_n vdd kamram_precharge
xdata2  dl2 dlb2 pchd_n vdd kamram_precharge
xdata3  dl3 dlb3 pchd_n vdd kamram_precharge

* wire loads as in kamram_core
cal2   al2    0 10.32f
caln2  aln2   0 10.32f
cal3   al3    0 10.32f
caln3  aln3   0 10.32f
cal4   al4    0 10.32f
caln4  aln4   0 10.32f
cal5   al5    0 10.32f
caln5  aln5   0 10.32f
cwlen  wlen   0 10.32f
cdata0 din0   0 13.49f
cdata1 din1   0 13.49f
cdata2 din2   0 13.49f
cdata3 din3   0 13.49f
cdl0   dl0    0 20f
cdlb0  dlb0   0 20f
cdl1   dl1    0 20f
cdlb1  dlb1   0 20f
cdl2   dl2    0 20f
cdlb2  dlb2   0 20f
cdl3   dl3    0 20f
cdlb3  dlb3   0 20f
cpch_n pch_n  0 13.49f
cpchdn pchd_n 0 13.49f
csae   sae    0 13.49f
cwren  wren   0 13.49f
cwrenn wrenn  0 13.49f
ciso   iso    0 13.49f
cready ready  0 30f

* ----------------------------------------------------------------- probes
* Each latch output as a fraction of the way to the level that STEP's fall
* gives its pin (EN, A0, A2, A4, D0, D2 and WE high, the rest low), then
* the least and the greatest of the twelve.
bfraction_a0 fraction_a0 0 v = v(al0) / v(vdd)
bfraction_a1 fraction_a1 0 v = 1 - v(al1) / v(vdd)
bfraction_a2 fraction_a2 0 v = v(al2) / v(vdd)
bfraction_a3 fraction_a3 0 v = 1 - v(al3) / v(vdd)
bfraction_a4 fraction_a4 0 v = v(al4) / v(vdd)
bfraction_a5 fraction_a5 0 v = 1 - v(al5) / v(vdd)
bfraction_d0 fraction_d0 0 v = v(din0) / v(vdd)
bfraction_d1 fraction_d1 0 v = 1 - v(din1) / v(vdd)
bfraction_d2 fraction_d2 0 v = v(din2) / v(vdd)
bfraction_d3 fraction_d3 0 v = 1 - v(din3) / v(vdd)
bfraction_we fraction_we 0 v = v(wel) / v(vdd)
bfraction_en fraction_en 0 v = v(enl) / v(vdd)
bleast    least    0 v = min(min(min(min(v(fraction_a0), v(fraction_a1)), min(v(fraction_a2), v(fraction_a3))),
+ min(min(v(fraction_a4), v(fraction_a5)), min(v(fraction_d0), v(fraction_d1)))),
+ min(min(v(fraction_d2), v(fraction_d3)), min(v(fraction_we), v(fraction_en))))
bgreatest greatest 0 v = max(max(max(max(v(fraction_a0), v(fraction_a1)), max(v(fraction_a2), v(fraction_a3))),
+ max(max(v(fraction_a4), v(fraction_a5)), max(v(fraction_d0), v(fraction_d1)))),
+ max(max(v(fraction_d2), v(fraction_d3)), max(v(fraction_we), v(fraction_en))))

.save v(vdd) v(clk) v(wlen) v(least) v(greatest) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5)
+ v(d0) v(d1) v(d2) v(d3) v(we) v(en)

* ----------------------------------------------------------------- search
* A trial moves UNIT's edge to offset ns after the CLK source's edge. It
* passes a setup trial when every latch output is within 10 % of its new
* level at the reference CLK-to-WLEN delay and at the end of the cycle, and
* a hold trial when no latch output leaves its old level by more than 10 %
* after the CLK edge. The offset between the two pin edges of the last
* passing trial is the figure. Each search runs the two ends of its
* bracket first and gives no figure if they do not differ.
* Vectors die with the plot of each tran, so whatever a search carries from
* trial to trial is kept in variables.
.control
* two bracket ends, then ten halvings of 3 ns to 3 ps
set trials  = 12
set bracket = 1.5
set failed  = 0

* reference: inputs 3 ns early, so the cycle is a write with EN high
let edge = 4.95e-9 - 3e-9
let edge_end = edge + 0.1e-9
alter @vunit[pwl] = [ 0 1 $&edge 1 $&edge_end 0 ]
tran 5p 13n
let half = 0.5 * v(vdd)[0]
meas tran reference_clk  when v(clk)=half  rise=1
meas tran reference_wlen when v(wlen)=half rise=1 from=4n
meas tran reference_least find v(least) at=12.5n
let delay_to_wlen = reference_wlen - reference_clk
set delay_to_wlen = "$&delay_to_wlen"
if reference_least lt 0.9
  echo "reference trial did not latch every input: least fraction $&reference_least"
  set failed = 1
end

* kind 0 is setup, 1 hold; direction 0 lets UNIT fall, 1 rise
foreach kind 0 1
  foreach direction 0 1
    set low    = -$bracket
    set high   = $bracket
    set figure = none
    set trial  = 0
    repeat $trials
      if $trial eq 0
        set offset = $low
      else
        if $trial eq 1
          set offset = $high
        else
          let middle = ($low + $high) / 2
          set offset = "$&middle"
        end
      end
      let edge = 4.95e-9 + $offset * 1e-9
      let edge_end = edge + 0.1e-9
      if $direction eq 0
        alter @vunit[pwl] = [ 0 1 $&edge 1 $&edge_end 0 ]
      else
        alter @vunit[pwl] = [ 0 0 $&edge 0 $&edge_end 1 ]
      end
      tran 5p 13n
      let half = 0.5 * v(vdd)[0]
      meas tran clock_edge when v(clk)=half rise=1
      let check_time = clock_edge + $delay_to_wlen

* fraction of the way to the new level, least and greatest over the latches
      if $direction eq 0
        meas tran new_check find v(least) at=$&check_time
        meas tran new_end   find v(least) at=12.5n
        meas tran old_worst max  v(greatest) from=$&clock_edge to=12.5n
        let setup_pass = (new_check gt 0.9) and (new_end gt 0.9)
        let hold_pass  = old_worst lt 0.1
      else
        meas tran new_check find v(greatest) at=$&check_time
        meas tran new_end   find v(greatest) at=12.5n
        meas tran old_worst min  v(least) from=$&clock_edge to=12.5n
        let setup_pass = (new_check lt 0.1) and (new_end lt 0.1)
        let hold_pass  = old_worst gt 0.9
      end

* pin edges, the latest for setup and the earliest for hold
      let latest = 0
      let earliest = 1
      foreach pin a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we en
        meas tran pin_edge when v($pin)=half cross=1 from=0.5n
        if pin_edge gt latest
          let latest = pin_edge
        end
        if pin_edge lt earliest
          let earliest = pin_edge
        end
      end
      if $kind eq 0
        let pass = setup_pass
        let margin = (clock_edge - latest) * 1e9
      else
        let pass = hold_pass
        let margin = (earliest - clock_edge) * 1e9
      end
      echo "trial kind $kind direction $direction offset $offset ns: pass $&pass, pin to CLK $&margin ns"

* setup passes at the low end of the bracket, hold at the high end
      if $trial eq 0
        if pass ne (1 - $kind)
          echo "bracket end $offset ns gave the wrong result"
          set failed = 1
        end
      end
      if $trial eq 1
        if pass ne $kind
          echo "bracket end $offset ns gave the wrong result"
          set failed = 1
        end
      end
      if $trial gt 1
        if pass eq (1 - $kind)
          set low = $offset
        else
          set high = $offset
        end
      end
      if pass
        set figure = "$&margin"
      end
      let next = $trial + 1
      set trial = "$&next"
    end
    echo "search kind $kind direction $direction: $figure ns"
    if $kind eq 0
      set setup_$direction = $figure
    else
      set hold_$direction = $figure
    end
  end
end

if $failed eq 0
  let setup_ns = $setup_0
  if $setup_1 gt setup_ns
    let setup_ns = $setup_1
  end
  let hold_ns = $hold_0
  if $hold_1 gt hold_ns
    let hold_ns = $hold_1
  end
  let wlen_ns = $delay_to_wlen * 1e9
  echo "setup_ns = $&setup_ns"
  echo "hold_ns = $&hold_ns"
  echo "clk_to_wlen_ns = $&wlen_ns"
end
.endc
.end
