* Track memory at X

* Four samples (period {period}): 1.2, 0.8, 0.4, 0.8 V.
* X is read as p1e falls after each 0.8 V track.

* supply and pins
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vvin vins 0 pwl(0 1.2 {0.75*period} 1.2 {0.75*period+1n} 0.8 {1.75*period} 0.8 {1.75*period+1n} 0.4
+ {2.75*period} 0.4 {2.75*period+1n} 0.8) td={t0}
rvin vins vin 200
cvin vin 0 1p
vvcm vcms 0 0.6
rvcm vcms vcm 1k
vclk clks clkp pwl(0 0 0.5n {vdd} {0.5*period} {vdd} {0.5*period+0.5n} 0 {period} 0 {period+0.5n} {vdd}
+ {1.5*period} {vdd} {1.5*period+0.5n} 0 {2*period} 0 {2*period+0.5n} {vdd}
+ {2.5*period} {vdd} {2.5*period+0.5n} 0 {3*period} 0 {3*period+0.5n} {vdd}
+ {3.5*period} {vdd} {3.5*period+0.5n} 0) td={t0}
rclk clks clk 100
cload vout 0 1p

.options reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear
.csparam stop={t0+3.75*period}
.csparam step={step}

.control
save v(xdut.x) v(xdut.p1e) v(vdd)
let tstep = step / 5
tran $&tstep $&stop 0 $&step
set wr_singlescale
set wr_vecnames
let x = v(xdut.x)
let p1e = v(xdut.p1e)
let vdd = v(vdd)
wrdata memory.dat x p1e vdd
.endc
