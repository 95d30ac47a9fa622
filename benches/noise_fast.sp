Output noise at 5 MS/s

.param fast=1
.include benches/noise.body.sp
.end
