Start-up from a 10 us supply ramp

* supply and pins
vsupply vsupply 0 pwl(0 0 10u {vdd})
rsupply vsupply vdd 1
vvin vins 0 0.8
rvin vins vin 200
cvin vin 0 1p
vvcm vcms 0 0.6
rvcm vcms vcm 1k
rspeed vdd speed 1k

* clock tied high so that the loop tracks
rclk vdd clk 100
cload vout 0 1p

xdut vdd 0 vin vcm clk speed vout ibahold

.include spice/ibahold.spice

* The clock stands still, so the supply current is the OTA and bias current alone.
.options reltol=1e-4 method=gear
.control
save i(vsupply) v(xdut.vcmf)
tran 5n 40u 0 20n uic
set wr_singlescale
set wr_vecnames
let idd = -i(vsupply)
let vcmf = v(xdut.vcmf)
wrdata startup.dat idd vcmf
.endc
.end
