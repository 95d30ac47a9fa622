OTA phase margin as a unity-gain follower into 1 pF

* supply, bias and pins
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
ibias ibias 0 20u
vfast fasts 0 {vdd}
rfast fasts fast 1k
vcm cms 0 0.6
rcm cms inp 1k

* follower with the ADC load, broken at the inverting input for injection
xdut inp inn out ibias fast vdd vdd 0 ota
cload out 0 1p
vinj inn out dc 0 ac 0
iinj 0 out dc 0 ac 0

.include spice/ota.spice

.control
save v(inn) v(out) i(vinj)
op
let out_v = v(out)
print out_v

* inject a voltage, then a current, at the break
alter vinj acmag=1
ac dec 40 10 10g
let tv = -v(out) / v(inn)
set injected = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 10g
let ti = -(1 + i(vinj)) / i(vinj)

* combine both into the loop gain and read it at the first 0 dB crossing
let loop = ({$injected}.tv * ti - 1) / ({$injected}.tv + ti + 2)
let loop_db = vdb(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac crossing_hz when loop_db=0 fall=1
meas ac crossing_deg find loop_deg when loop_db=0 fall=1
let gain_db = loop_db[0]
let ugf_mhz = crossing_hz / 1e6
let pm_deg = 180 + crossing_deg
print gain_db ugf_mhz pm_deg
.endc
.end
