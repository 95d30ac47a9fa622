* Settling after a full-scale step

* One sample of 0.4 V, then 1.2 V held for 2 us, then 0.4 V held for 2 us.
* The last two holds are judged.

* supply and pins
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vvin vins 0 pwl(0 0.4 {0.75*period} 0.4 {0.75*period+1n} 1.2 {1.5*period+1000n} 1.2 {1.5*period+1001n} 0.4) td={t0}
rvin vins vin 200
cvin vin 0 1p
vvcm vcms 0 0.6
rvcm vcms vcm 1k
vclk clks clkp pwl(0 0 0.5n {vdd} {0.5*period} {vdd} {0.5*period+0.5n} 0 {period} 0 {period+0.5n} {vdd}
+ {1.5*period} {vdd} {1.5*period+0.5n} 0 {1.5*period+2050n} 0 {1.5*period+2050.5n} {vdd}
+ {2*period+2050n} {vdd} {2*period+2050.5n} 0) td={t0}
rclk clks clk 100
cload vout 0 1p

.options reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear
.csparam stop={t0+2*period+4110n}
.csparam step={step}

.control
save v(vout) v(clk) v(vdd) v(ready)
let tstep = step / 5
tran $&tstep $&stop 0 $&step
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let clk = v(clk)
let vdd = v(vdd)
let ready = v(ready)
wrdata settle.dat vout clk vdd ready
.endc
