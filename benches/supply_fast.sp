Supply current at 5 MS/s with a moving input

.param fast=1 period=200n step=0.5n
.include spice/ibahold.spice
.include spice/ibahold_core.spice
.include benches/prologue.sp

* The whole circuit, whose current includes the control logic's
vspeed speeds 0 {fast*vdd}
rspeed speeds speed 1k
xdut vdd 0 vin vcm clk speed vout rst_n ready ibahold

.include benches/supply.body.sp
.end
