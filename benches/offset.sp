Mid-scale offset and pedestal, and the OTA's own offset in track, one mismatch sample

* supply and pins
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vvin vins 0 0.8
rvin vins vin 200
cvin vin 0 1p
vvcm vcms 0 0.6
rvcm vcms vcm 1k
vclk clks 0 pulse({vdd} 0 100n 0.5n 0.5n 99.5n 200n)
rclk clks clk 100
vspeed speeds 0 {vdd}
rspeed speeds speed 1k
cload vout 0 1p

xdut vdd 0 vin vcm clk speed vout ibahold

.include spice/ibahold.spice

.options reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear
.control
save v(vout) v(clk) v(vdd) v(vin) v(speed) v(xdut.p1e) v(xdut.x) v(xdut.vcmf)
tran 0.1n 590n 0 0.5n
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let clk = v(clk)
let vdd = v(vdd)
let vin = v(vin)
let speed = v(speed)
let p1e = v(xdut.p1e)
let x = v(xdut.x)
let vcmf = v(xdut.vcmf)
wrdata offset.dat vout clk vdd vin speed p1e x vcmf
.endc
.end
