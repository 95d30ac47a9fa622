* ota, extracted, with one finger on a net that the schematic does not give it (written for the tests)
.subckt ota inp inn out ibias fast vdd vss
X0 vss first out vss sky130_fd_pr__nfet_01v8 w=13.21 l=1
X1 out mirror vss vss sky130_fd_pr__nfet_01v8 w=13.21 l=1
.ends
