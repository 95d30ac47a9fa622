* ota, extracted by Magic (a small case written for the wire-load tests)
.subckt ota inp out vdd vss
X0 out inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
X1 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
Cw0 out inp 4.7e-14
Cw1 mid vss 1.2e-15
.ends ota
