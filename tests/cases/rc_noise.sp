RC noise at 105 C

.temp 105
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p

.control
set filetype=ascii
noise v(out) vin dec 20 10k 10g 1
setplot previous
write rc_noise.raw
.endc
.end
