Supply current at 5 MS/s with a moving input

.param fast=1 period=200n step=0.5n
.include spice/ibahold.spice
.include spice/ibahold_core.spice
.include benches/prologue.sp

.include benches/whole.sp

.include benches/supply.body.sp
.end
