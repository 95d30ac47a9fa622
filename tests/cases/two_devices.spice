* Two devices
.subckt pair a b c vss
xm1 a b c c sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ pair
xm10 a b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcc a b sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc a c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends pair
