Supply current at 1 MS/s with a moving input

.param fast=0 period=1000n step=1n
.include spice/ibahold.spice
.include spice/ibahold_core.spice
.include benches/prologue.sp

.include benches/whole.sp

.include benches/supply.body.sp
.end
