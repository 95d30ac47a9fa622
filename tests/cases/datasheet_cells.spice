* ota, extracted
.subckt ota inp inn out ibias fast vdd vss
X0 vss first out vss sky130_fd_pr__nfet_01v8 w=13.21 l=1
X1 out first vss vss sky130_fd_pr__nfet_01v8 w=13.21 l=1
X2 vss first out vss sky130_fd_pr__nfet_01v8 w=13.21 l=1
X3 first mid vss sky130_fd_pr__res_high_po_0p35 l=0.51
X4 vss mirror first vss sky130_fd_pr__nfet_01v8_lvt w=12.28 l=3
.ends

.subckt sampler vb x vout vcm vcmf p1e p1eb ready vdd vss
xmaz1 x p1e vout vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
.ends
