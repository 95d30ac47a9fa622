Settling at 1 MS/s after a full-scale step

* supply and pins
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vvin vins 0 pwl(0 0.4 750n 0.4 751n 1.2 2500n 1.2 2501n 0.4)
rvin vins vin 200
cvin vin 0 1p
vvcm vcms 0 0.6
rvcm vcms vcm 1k
vclk clks 0 pwl(0 {vdd} 500n {vdd} 500.5n 0 1000n 0 1000.5n {vdd} 1500n {vdd} 1500.5n 0 3550n 0 3550.5n {vdd} 4050n {vdd} 4050.5n 0)
rclk clks clk 100
vspeed speeds 0 0
rspeed speeds speed 1k
cload vout 0 1p

xdut vdd 0 vin vcm clk speed vout ibahold

.include spice/ibahold.spice

.options reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear
.control
save v(vout) v(clk) v(vdd)
tran 0.2n 6110n 0 1n
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let clk = v(clk)
let vdd = v(vdd)
wrdata settle.dat vout clk vdd
.endc
.end
