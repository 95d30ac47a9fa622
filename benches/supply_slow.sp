Supply current at 1 MS/s with a moving input

* supply and pins
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vvin vins 0 sin(0.8 0.4 0.26M)
rvin vins vin 200
cvin vin 0 1p
vvcm vcms 0 0.6
rvcm vcms vcm 1k
vclk clks 0 pulse({vdd} 0 500n 0.5n 0.5n 499.5n 1000n)
rclk clks clk 100
vspeed speeds 0 0
rspeed speeds speed 1k
cload vout 0 1p

xdut vdd 0 vin vcm clk speed vout ibahold

.include spice/ibahold.spice

.options reltol=1e-4 method=gear
.control
save i(vsupply)
tran 0.2n 12000n 0 1n
set wr_singlescale
set wr_vecnames
let idd = -i(vsupply)
wrdata supply.dat idd
.endc
.end
