power-down supply current of the whole macro
* ---------------------------------------------------------------------------
* pd_current.sp : supply current at the power-down DC point
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/macro_dut.inc

* ----------------------------------------------------------------- pins
* The sequencer's sleep state (PD_N, ISO_N and RDY low) and every input
* low. The drivers invert.
vlow  source_low  0 {vdd}
xdriver_pd_n  source_low pd_n  vdrive 0 bench_driver
xdriver_iso_n source_low iso_n vdrive 0 bench_driver
xdriver_rdyin source_low rdyin vdrive 0 bench_driver
xdriver_clk   source_low clk   vdrive 0 bench_driver
xdriver_en    source_low en    vdrive 0 bench_driver
xdriver_we    source_low we    vdrive 0 bench_driver
xdriver_a0    source_low a0    vdrive 0 bench_driver
xdriver_a1    source_low a1    vdrive 0 bench_driver
xdriver_a2    source_low a2    vdrive 0 bench_driver
xdriver_a3    source_low a3    vdrive 0 bench_driver
xdriver_a4    source_low a4    vdrive 0 bench_driver
xdriver_a5    source_low a5    vdrive 0 bench_driver
xdriver_d0    source_low d0    vdrive 0 bench_driver
xdriver_d1    source_low d1    vdrive 0 bench_driver
xdriver_d2    source_low d2    vdrive 0 bench_driver
xdriver_d3    source_low d3    vdrive 0 bench_driver

* ----------------------------------------------------------------- storage
* The seeds are held by switches through the DC point and released 20 ps
* into the transient (storage_held.inc says why not by .ic).
.include $ROOT/benches/gen/storage_held.inc

.save v(xdut.vvdd) i(vsupply)

* ngspice's default gmin puts 1 pS across every junction, which at the
* cold corners passes several hundred times the macro's own leakage, so it
* is set far below it.
.option gmin=1e-15

* A 1 fS shunt on every node lets the DC point of the sleeping macro
* converge by dynamic gmin stepping at the cold corners, where without it
* true gmin stepping ran past 40 minutes. It adds a few picoamperes to the
* supply current (about 8 pA at tt in a standalone run of the deck), far
* below the limit.
.option rshunt=1e15

* The DC point is taken with the seeds held, and the current is read over
* the last 10 ns of a 20 ns transient after their switches have opened, so
* that every storage node has settled at its own level. The storage check
* reads the cells at 1 ns, after the release.
.control
tran 100p 20n 0 1n
let storage_time = 1n
.endc

.include $ROOT/benches/gen/storage_check.inc
.control
meas tran idd avg i(vsupply) from=10n to=20n
meas tran vssa find v(xdut.vssa) at=20n
meas tran vvdd find v(xdut.vvdd) at=20n
let idd_ua  = -idd * 1e6
let vssa_mv = vssa * 1e3
let vvdd_mv = vvdd * 1e3
if (undecided gt 0) or (checked ne 512)
  echo "figures withheld: $&undecided of $&checked storage nodes undecided at the storage check"
else
  echo "idd_ua = $&idd_ua"
  echo "vssa_mv = $&vssa_mv"
  echo "vvdd_mv = $&vvdd_mv"
end
.endc
.end
