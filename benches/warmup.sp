* Clock warm-up of the analog core, for the benches in which the control logic does not act

* Five samples at 5 MS/s settle the auto-zero and the sampling network before the record starts
* at t0, as the reset prologue does for the whole circuit. The operating point is found in track:
* in hold, with X held only by capacitors, ngspice's operating point failed for a mismatch
* sample of the offset testbench and its pseudo-transient start left vcmf 37 mV low. The deck's
* clock source is in series with vclkp and delayed by td={t0}.
.param t0=1u
vclkp clkp 0 pwl(0 {vdd} 100n {vdd} 100.5n 0 200n 0 200.5n {vdd} 300n {vdd} 300.5n 0 400n 0 400.5n {vdd}
+ 500n {vdd} 500.5n 0 600n 0 600.5n {vdd} 700n {vdd} 700.5n 0 800n 0 800.5n {vdd} 900n {vdd} 900.5n 0)
