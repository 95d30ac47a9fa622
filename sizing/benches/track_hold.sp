Track memory, hold settling and supply current of one mode

* Sequence of five samples (period {period}): 1.2, 0.8, 0.4, 0.8, 1.2 V.
* X is read as p1e falls after each 0.8 V track, and the last hold runs 2 us.

* supply and pins
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vvin vins 0 pwl(0 1.2 {0.75*period} 1.2 {0.75*period+1n} 0.8 {1.75*period} 0.8 {1.75*period+1n} 0.4
+ {2.75*period} 0.4 {2.75*period+1n} 0.8 {3.75*period} 0.8 {3.75*period+1n} 1.2)
rvin vins vin 200
cvin vin 0 1p
vvcm vcms 0 0.6
rvcm vcms vcm 1k
vclk clks 0 pwl(0 {vdd} {0.5*period} {vdd} {0.5*period+0.5n} 0 {period} 0 {period+0.5n} {vdd}
+ {1.5*period} {vdd} {1.5*period+0.5n} 0 {2*period} 0 {2*period+0.5n} {vdd}
+ {2.5*period} {vdd} {2.5*period+0.5n} 0 {3*period} 0 {3*period+0.5n} {vdd}
+ {3.5*period} {vdd} {3.5*period+0.5n} 0 {4*period} 0 {4*period+0.5n} {vdd}
+ {4.5*period} {vdd} {4.5*period+0.5n} 0)
rclk clks clk 100
vspeed speeds 0 {speed}
rspeed speeds speed 1k
cload vout 0 1p

xdut vdd 0 vin vcm clk speed vout ibahold

.options reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear
.csparam period={period}
.csparam settle={settle}
.csparam half={vdd/2}

.control
let stop = 4.5 * period + 2.01u
let step_max = period / 200
tran 0.1n $&stop 0 $&step_max
meas tran p1e_first when v(xdut.p1e)=$&half fall=2
meas tran p1e_second when v(xdut.p1e)=$&half fall=4
meas tran x_first find v(xdut.x) at=$&p1e_first
meas tran x_second find v(xdut.x) at=$&p1e_second
let early = 4.5 * period + settle
let late = 4.5 * period + 2u
let average_end = 4 * period
meas tran held_early find v(vout) at=$&early
meas tran held_late find v(vout) at=$&late
meas tran supply_avg avg i(vsupply) from=0 to=$&average_end
let memory_mv = abs(x_first - x_second) * 1e3
let settle_mv = abs(held_early - held_late) * 1e3
let idd_ma = -supply_avg * 1e3
print memory_mv settle_mv idd_ma
echo sizing_run_complete
.endc
.end
