Loop gains of the track and hold loops at 5 MS/s

.param fast=1
.include benches/loop.body.sp
.end
