Output noise at 1 MS/s

.param fast=0
.include benches/noise.body.sp
.end
