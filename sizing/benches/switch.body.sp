* On-resistance of the boosted switch

* The switch tracks for 100 ns while its input steps through 0.4 to 1.2 V
* and 100 uA is drawn through it.

vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vin in 0 pwl(0 0.4 20n 0.4 20.5n 0.6 35n 0.6 35.5n 0.8 50n 0.8 50.5n 1.0 65n 1.0 65.5n 1.2 80n 1.2)
vclk clk 0 pwl(0 0 5n 0 5.5n {vdd})
vclkb clkb 0 pwl(0 {vdd} 5n {vdd} 5.5n 0)
iload out 0 100u
cout out 0 2p
xsw in out clk clkb vdd 0 bootswitch

.options reltol=1e-5 method=gear

.control
tran 0.05n 80n 0 0.1n
let drop = v(in) - v(out)
meas tran drop_0p4 find drop at=19n
meas tran drop_0p6 find drop at=34n
meas tran drop_0p8 find drop at=49n
meas tran drop_1p0 find drop at=64n
meas tran drop_1p2 find drop at=79n
compose drops values $&drop_0p4 $&drop_0p6 $&drop_0p8 $&drop_1p0 $&drop_1p2
let ron_max_ohm = vecmax(drops) / 100e-6
print ron_max_ohm
.endc
