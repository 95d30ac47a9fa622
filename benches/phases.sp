Phase timing at 5 MS/s

* supply and pins
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vvin vins 0 pwl(0 0.4 150n 0.4 151n 1.2 350n 1.2 351n 0.8)
rvin vins vin 200
cvin vin 0 1p
vvcm vcms 0 0.6
rvcm vcms vcm 1k
vclk clks 0 pulse({vdd} 0 100n 0.5n 0.5n 99.5n 200n)
rclk clks clk 100
cload vout 0 1p

* threshold reference, half the supply
vhalf half 0 {vdd/2}

* The phases don't depend on the control logic: the analog core runs in fast mode.
.param fast=1
.include benches/core.sp

.include spice/ibahold_core.spice

.options reltol=1e-4 method=gear
.control
save v(xdut.p1) v(xdut.p2) v(xdut.p1e) v(xdut.p1eb) v(half)
tran 10p 620n 0 20p
let level = v(half)[0]
let nonoverlap_ns = 1e9
let nonoverlap_max_ns = -1e9
let p1e_lead_ns = 1e9
let missing = 0

* clk falls at 100, 300 and 500 ns and rises 100 ns later
foreach fall 100n 300n 500n
  let p1e_fall = -1
  let p1eb_rise = -1
  let p1_fall = -1
  let p2_rise = -1
  meas tran p1e_fall when v(xdut.p1e)=$&level fall=1 td=$fall
  meas tran p1eb_rise when v(xdut.p1eb)=$&level rise=1 td=$fall
  meas tran p1_fall when v(xdut.p1)=$&level fall=1 td=$fall
  meas tran p2_rise when v(xdut.p2)=$&level rise=1 td=$fall
  if p1e_fall < 0 | p1eb_rise < 0 | p1_fall < 0 | p2_rise < 0
    echo "error: a phase edge after the clk fall at $fall is missing"
    let missing = missing + 1
  else
    * the auto-zero gate is open only once p1eb has risen too
    let gap = (p2_rise - p1_fall) * 1e9
    let lead = (p1_fall - max(p1e_fall, p1eb_rise)) * 1e9
    if gap < nonoverlap_ns
      let nonoverlap_ns = gap
    end
    if gap > nonoverlap_max_ns
      let nonoverlap_max_ns = gap
    end
    if lead < p1e_lead_ns
      let p1e_lead_ns = lead
    end
  end
end

foreach rise 200n 400n 600n
  let p2_fall = -1
  let p1_rise = -1
  meas tran p2_fall when v(xdut.p2)=$&level fall=1 td=$rise
  meas tran p1_rise when v(xdut.p1)=$&level rise=1 td=$rise
  if p2_fall < 0 | p1_rise < 0
    echo "error: a phase edge after the clk rise at $rise is missing"
    let missing = missing + 1
  else
    let gap = (p1_rise - p2_fall) * 1e9
    if gap < nonoverlap_ns
      let nonoverlap_ns = gap
    end
    if gap > nonoverlap_max_ns
      let nonoverlap_max_ns = gap
    end
  end
end

* print the figures only when every edge was found
if missing = 0
  print nonoverlap_ns
  print nonoverlap_max_ns
  print p1e_lead_ns
end
.endc
.end
