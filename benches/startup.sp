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

* blocks as in the top level, with the OTA fed through an ammeter
xphases clk p1 p1b p1e p1eb p2 p2b vdd 0 phases
xsample vin vb p1 p1b vdd 0 bootswitch
xflip vout vb p2 p2b vdd 0 bootswitch
xsampler vb x vout vcm vcmf p1e p1eb vdd 0 sampler
xota vcmf x vout ibias speed vdd_ota 0 ota
xbias ibias speed vdd 0 bias
vota vdd vdd_ota 0

.options reltol=1e-4 method=gear
.control
save i(vota)
tran 5n 25u 0 20n uic
set wr_singlescale
set wr_vecnames
let iota = i(vota)
wrdata startup.dat iota
.endc
.end
