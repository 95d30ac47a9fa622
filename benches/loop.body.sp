* Loop gains of the track and hold loops

* supply and pins
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vvin vins 0 0.8
rvin vins vin 200
cvin vin 0 1p
vvcm vcms 0 0.6
rvcm vcms vcm 1k
vspeed speeds 0 {fast*vdd}
rspeed speeds speed 1k
cload vout 0 1p

* static phases, track first
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1e 0 {vdd}
vp1eb p1eb 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}

* blocks as in the top level, probe between the OTA and vout
xsample vin vb p1 p1b vdd 0 bootswitch
xflip vout vb p2 p2b vdd 0 bootswitch
xsampler vb x vout vcm vcmf p1e p1eb vdd vdd 0 sampler
xota vcmf x oa ibias speed vdd vdd 0 ota
xbias ibias speed vdd 0 bias
vprobe vout step dc 0 ac 0
vstep step oa dc 0 pulse(0 10m 100n 0.2n 0.2n 1 2)
iprobe 0 vout dc 0 ac 0

* DC paths
* The bootstrap capacitors are open at DC, so the closed switch's boosted gate is driven at its on
* value through a 1 ohm holder that its own phase closes. Through 100 Mohm the gate settled 0.31 V
* above vb at fs, 1.62 V and 105 C, a second operating point with the switch off.
* The servo holds X so that vout sits at vlevel in hold.
bsample gsample 0 v = v(vin) + v(vdd)
ssample gsample xsample.gate p1 0 holder
bflip gflip 0 v = v(vout) + v(vdd)
sflip gflip xflip.gate p2 0 holder
.model holder sw vt={vdd/2} vh=0 ron=1 roff=1e12
vlevel level 0 0.85
bservo servo 0 v = v(vcmf) + v(vout) - v(level)
rservo servo x 1g

.options reltol=1e-5 method=gear
.control
set wr_singlescale
set wr_vecnames

* track loop
op
let supply = v(vsupply)
set supply_volts = $&supply
let gate_sample_v = v(xsample.gate) - v(vb)
let vout_track_v = v(vout)
let tail_v = v(vdd) - v(xota.tail)
wrdata op_track.dat gate_sample_v vout_track_v
print tail_v
alter vprobe acmag=1
ac dec 40 10 10g
let vdr = real(v(oa))
let vdi = imag(v(oa))
let vlr = real(v(vout))
let vli = imag(v(vout))
wrdata loop_v_track.dat vdr vdi vlr vli
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 10g
let ipr = real(i(vprobe))
let ipi = imag(i(vprobe))
wrdata loop_i_track.dat ipr ipi
alter iprobe acmag=0
tran 0.05n 400n 0 0.1n
let vout = v(vout)
wrdata step_track.dat vout

* hold loop at three output levels
alter vp1 dc=0
alter vp1e dc=0
alter vp1b dc=$supply_volts
alter vp1eb dc=$supply_volts
alter vp2 dc=$supply_volts
alter vp2b dc=0
foreach level 0.4 0.85 1.2
  alter vlevel dc=$level
  op
  let gate_flip_v = v(xflip.gate) - v(vb)
  let vout_hold_v = v(vout)
  wrdata op_hold_{$level}.dat gate_flip_v vout_hold_v
  alter vprobe acmag=1
  ac dec 40 10 10g
  let vdr = real(v(oa))
  let vdi = imag(v(oa))
  let vlr = real(v(vout))
  let vli = imag(v(vout))
  wrdata loop_v_hold_{$level}.dat vdr vdi vlr vli
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 10 10g
  let ipr = real(i(vprobe))
  let ipi = imag(i(vprobe))
  wrdata loop_i_hold_{$level}.dat ipr ipi
  alter iprobe acmag=0
end
alter vlevel dc=0.85
tran 0.05n 400n 0 0.1n
let vout = v(vout)
wrdata step_hold.dat vout
.endc
