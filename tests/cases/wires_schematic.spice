* The schematic of the small case for the wire-load tests
.subckt ota inp out vdd vss
xm1 out inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xm2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
.ends ota
