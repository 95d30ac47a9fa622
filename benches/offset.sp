Mid-scale offset and pedestal, and the OTA's own offset in track, one mismatch sample

.param fast=1

* supply and pins
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vvin vins 0 0.8
rvin vins vin 200
cvin vin 0 1p
vvcm vcms 0 0.6
rvcm vcms vcm 1k
vclk clks clkp pwl(0 0 0.5n {vdd} 100n {vdd} 100.5n 0 200n 0 200.5n {vdd} 300n {vdd} 300.5n 0
+ 400n 0 400.5n {vdd} 500n {vdd} 500.5n 0) td={t0}
rclk clks clk 100
cload vout 0 1p

.include benches/warmup.sp
.include benches/core.sp

.include spice/ibahold_core.spice

.options reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear
.csparam stop={t0+590n}
.control
save v(vout) v(clk) v(vdd) v(vin) v(fast) v(ready) v(xdut.p1e) v(xdut.x) v(xdut.vcmf)
tran 0.1n $&stop 0 0.5n
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let clk = v(clk)
let vdd = v(vdd)
let vin = v(vin)
let fast = v(fast)
let ready = v(ready)
let p1e = v(xdut.p1e)
let x = v(xdut.x)
let vcmf = v(xdut.vcmf)
wrdata offset.dat vout clk vdd vin fast ready p1e x vcmf
.endc
.end
