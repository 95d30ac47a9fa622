* Two-stage Miller OTA

.subckt ota inp inn out ibias fast vdd vss

* Input pair
* The wells are tied to the tail, so the pair has no body effect and keeps 0.2 V on m5 at ss_cold.
xm1 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=18.56 pd=132.64 ps=132.64   $ gm/Id near 10, input capacitance about 0.25 pF
xm2 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=18.56 pd=132.64 ps=132.64   $ same as xm1

* Mirror load
xm3 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=60 l=3 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74   $ long for flicker noise and ro, leaves xm2 in saturation at ff_hot
xm4 first mirror vss vss sky130_fd_pr__nfet_01v8 w=60 l=3 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74   $ same as xm3

* Reference diode and tail
xm6 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=8 ad=6.96 as=6.96 pd=50.32 ps=50.32   $ 20 uA, low vdsat for the tail
xm5 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=2 nf=80 ad=69.6 as=69.6 pd=503.2 ps=503.2   $ ten times xm6, 200 uA

* Output stage
xm7 out first vss vss sky130_fd_pr__nfet_01v8 w=360 l=1 nf=36 ad=52.2 as=52.2 pd=370.44 ps=370.44   $ gm/Id near 18 for a high gm7, l=1 for gain
xm8 out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=624 l=2 nf=104 ad=90.48 as=90.48 pd=654.16 ps=654.16   $ thirteen times xm6, 260 uA

* Nulling resistor
* The kit's res_high_po_0p35 wrapper ignores mult, so the four segments are separate instances.
xrz1 first mid vss sky130_fd_pr__res_high_po_0p35 l=1.1   $ four in parallel, about 510 ohm
xrz2 first mid vss sky130_fd_pr__res_high_po_0p35 l=1.1
xrz3 first mid vss sky130_fd_pr__res_high_po_0p35 l=1.1
xrz4 first mid vss sky130_fd_pr__res_high_po_0p35 l=1.1

* Slow-mode resistor
* In slow mode gm7 drops fivefold, so about 680 ohm is added in series to keep the zero in the left half plane.
* The switch is shorted in fast mode and is an lvt device to keep its resistance low at ss_cold.
xrs1 mid zero vss sky130_fd_pr__res_high_po_0p35 l=0.4   $ two in parallel, about 680 ohm
xrs2 mid zero vss sky130_fd_pr__res_high_po_0p35 l=0.4
xms mid fast zero vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32   $ well below xrz at ss_cold

* Miller capacitor
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=50 l=50   $ 5 pF, set by the noise budget, bottom plate on out

.ends ota
