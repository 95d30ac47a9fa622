Loop gains of the track and hold loops at 1 MS/s

.param fast=0
.include benches/loop.body.sp
.end
