Held-value droop over 500 ns

.param fast=1

* supply and pins
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vvin vins 0 pwl(0 0.4 400n 0.4 401n 1.2) td={t0}
rvin vins vin 200
cvin vin 0 1p
vvcm vcms 0 0.6
rvcm vcms vcm 1k
vclk clks clkp pwl(0 0 0.5n {vdd} 100n {vdd} 100.5n 0 700n 0 700.5n {vdd} 800n {vdd} 800.5n 0) td={t0}
rclk clks clk 100
cload vout 0 1p

.include benches/warmup.sp
.include benches/core.sp

.include spice/ibahold_core.spice

.options reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear
.csparam stop={t0+1390n}
.control
save v(vout) v(clk) v(vdd) v(ready)
tran 0.1n $&stop 0 0.5n
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let clk = v(clk)
let vdd = v(vdd)
let ready = v(ready)
wrdata droop.dat vout clk vdd ready
.endc
.end
