* Output noise of the track and hold loops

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

* blocks as in the top level
* vdiff is an offset in series with the OTA's input, which gives 1 + Cp/Cs in hold.
xsample vin vb p1 p1b vdd 0 bootswitch
xflip vout vb p2 p2b vdd 0 bootswitch
xsampler vb x vout vcm vcmf p1e p1eb vdd vdd 0 sampler
vdiff vcmf inp dc 0 ac 0
xota inp x vout ibias speed vdd vdd 0 ota
xbias ibias speed vdd 0 bias

* sampled value, vb less (1 + Cp/Cs) times x
escale scaled 0 x 0 -1
esample sample scaled vb 0 1

* DC paths
* The bootstrap capacitors are open at DC, so the closed switch's boosted gate is driven at its
* on value through a 1 ohm holder that its own phase closes, as in the loop testbench. Through
* 100 Mohm the flip switch's gate found a second operating point at fs, 1.62 V and 105 C, with
* the switch nearly off and 602 uV of hold noise in slow mode. The servo holds X so that vout
* sits at 0.8 V in hold. All of these are bench elements, and the estimate leaves their noise out.
bsample gsample 0 v = v(vin) + v(vdd)
ssample gsample xsample.gate p1 0 holder
bflip gflip 0 v = v(vout) + v(vdd)
sflip gflip xflip.gate p2 0 holder
.model holder sw vt={vdd/2} vh=0 ron=1 roff=1e12
bservo servo 0 v = v(vcmf) + v(vout) - 0.8
rservo servo x 1g

.options reltol=1e-5 method=gear
.control
set filetype=ascii
op
let supply = v(vsupply)
set supply_volts = $&supply

* hold phases
alter vp1 dc=0
alter vp1e dc=0
alter vp1b dc=$supply_volts
alter vp1eb dc=$supply_volts
alter vp2 dc=$supply_volts
alter vp2b dc=0

* measure 1 + Cp/Cs
op
alter vdiff acmag=1
ac lin 1 10k 10k
let gain_x = mag(v(vout))
alter vdiff acmag=0
set gain_text = "$&gain_x"
alter escale gain=-$gain_text
echo "gain_x = $gain_text"

* hold noise at vout
* The input source only names the analysis, and it must have an AC value.
alter vvcm acmag=1
op
noise v(vout) vvcm dec 20 10k 10g 1
setplot previous
write noise_hold.raw

* track noise of the sampled value
alter vp1 dc=$supply_volts
alter vp1e dc=$supply_volts
alter vp1b dc=0
alter vp1eb dc=0
alter vp2 dc=0
alter vp2b dc=$supply_volts
op
noise v(sample) vvcm dec 20 10k 10g 1
setplot previous
write noise_track.raw
echo noise_run_complete
.endc
