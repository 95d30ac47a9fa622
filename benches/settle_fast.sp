Settling at 5 MS/s after a full-scale step

.param fast=1 period=200n step=0.5n
.include spice/ibahold_core.spice
.include benches/warmup.sp
.include benches/core.sp
.include benches/settle.body.sp
.end
