Settling at 1 MS/s after a full-scale step

.param fast=0 period=1000n step=1n
.include spice/ibahold_core.spice
.include benches/warmup.sp
.include benches/core.sp
.include benches/settle.body.sp
.end
