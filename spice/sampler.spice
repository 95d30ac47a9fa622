* Bottom-plate sampling network

.subckt sampler vb x vout vcm vcmf p1e p1eb ready vdd vss

* sampling capacitor, top plate on x
xcs1 x vb sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF unit, four make Cs = 2 pF for kT/C
xcs2 x vb sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs3 x vb sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs4 x vb sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* auto-zero switch
* A transmission gate is used because at ss_cold and 1.62 V an NMOS alone has 0.3 V of overdrive at x.
xmaz1 x p1e vout vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um so that the track loop recovers from a full-scale hold within the track phase at the fs crossing: with the OTA's 5 pF output capacitor and 7.2 pF Cc, 10 um read 0.131 mV of memory at fs_hot, 12 um 0.105, 14 um 0.094 and 16 um 0.087 mV (design notes, output noise with the unused supply current)
xmaz2 x p1eb vout vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cancels part of the NMOS charge

* common-mode filter, about 200 kohm and 20 pF
xrf1 vcm rf1 vss sky130_fd_pr__res_high_po_0p35 l=50
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po_0p35 l=50
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po_0p35 l=50
xrf4 rf3 vcmf vss sky130_fd_pr__res_high_po_0p35 l=50
xcf1 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ 4 pF units, five for 20 pF against input-pair kickback
xcf2 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xcf3 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xcf4 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xcf5 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* filter bypass while ready is low
* The filter's 4 us time constant would leave vcmf moving when the first sample is released,
* so the resistor is shorted until then. The switch is minimum size because its charge, put
* on the filter capacitor when ready rises, then decays with that same 4 us.
xmbp vcm bypass vcmf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 5 kohm at ss_cold and 1.62 V, 0.1 us with the 20 pF
xmbpn bypass ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbpp bypass ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire loads
cwx x vss 20f
cwvb vb vss 30f
cwvout vout vss 20f

.ends sampler
