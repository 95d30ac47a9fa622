* A small OTA schematic for the naming of extracted noise contributions (written for the tests)
.subckt ota inp inn out ibias fast vdd vss
xm4 first mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=35 l=3 nf=4   $ mirror output
xm7 out first vss vss sky130_fd_pr__nfet_01v8 w=39.63 l=1 nf=3   $ output device
xrz1 first mid vss sky130_fd_pr__res_high_po_0p35 l=0.52   $ two segments in parallel
xrz2 first mid vss sky130_fd_pr__res_high_po_0p35 l=0.52
xcc out mid sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends ota
