Settling at 5 MS/s after a full-scale step

* supply and pins
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vvin vins 0 pwl(0 0.4 350n 0.4 351n 1.2 1500n 1.2 1501n 0.4)
rvin vins vin 200
cvin vin 0 1p
vvcm vcms 0 0.6
rvcm vcms vcm 1k
vclk clks 0 pwl(0 {vdd} 100n {vdd} 100.5n 0 200n 0 200.5n {vdd} 300n {vdd} 300.5n 0 400n 0 400.5n {vdd} 500n {vdd} 500.5n 0 2550n 0 2550.5n {vdd} 2650n {vdd} 2650.5n 0)
rclk clks clk 100
vspeed speeds 0 {vdd}
rspeed speeds speed 1k
cload vout 0 1p

xdut vdd 0 vin vcm clk speed vout ibahold

.include spice/ibahold.spice

.options reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear
.control
save v(vout) v(clk) v(vdd)
tran 0.1n 4710n 0 0.5n
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let clk = v(clk)
let vdd = v(vdd)
wrdata settle.dat vout clk vdd
.endc
.end
