Settling at 1 MS/s after a full-scale step

.param fast=0 period=1000n step=1n
.include spice/ibahold.spice
.include benches/prologue.sp
.include benches/settle.body.sp
.end
