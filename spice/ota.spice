* Two-stage Miller OTA

.subckt ota inp inn out ibias fast vdd vss

* Input pair
* The wells are tied to vdd. Tied to the tail, the low lvt threshold at the fs crossing left
* the pair's drains less than a saturation voltage above the mirror at 105 C and 1.62 V.
xm1 first inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=254.56 l=0.52 nf=16 ad=36.9112 as=36.9112 pd=259.2 ps=259.2   $ width and length set by the sizing tool's six-corner search
xm2 mirror inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=254.56 l=0.52 nf=16 ad=36.9112 as=36.9112 pd=259.2 ps=259.2   $ same as xm1

* Mirror load
* lvt, because the regular device's 0.75 V gate-source drop left the input pair in triode at ff_hot.
xm3 mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=55.12 l=3 nf=4 ad=7.9924 as=7.9924 pd=56.28 ps=56.28   $ long for flicker noise and ro, width set by the sizing tool's six-corner search, lvt for the pair's headroom
xm4 first mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=55.12 l=3 nf=4 ad=7.9924 as=7.9924 pd=56.28 ps=56.28   $ same as xm3

* Reference diode and tail
xm6 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=1 ad=6.96 as=6.96 pd=48.29 ps=48.29   $ 20 uA, low vdsat for the tail
xm5 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=445.44 l=2 nf=8 ad=64.5888 as=64.5888 pd=447.76 ps=447.76   $ 9.28 times xm6, about 186 uA, set by the six-corner search, which runs the fs crossing (444 um by hand before it, for the slew there)

* Bias gate capacitor
* The drawn M8 couples out onto ibias, which only the reference diode restores. The step at
* each hold then upset track memory at ss_hot (0.18 mV), so the shared gate gets about 20 pF,
* which also filters the bias noise. It brings memory back to 0.045 mV.
xcap vdd ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=8 nf=8   $ inverted at every corner, as vsg is a threshold plus the tail's overdrive

* Output stage
xm7 out first vss vss sky130_fd_pr__nfet_01v8 w=173.52 l=1 nf=12 ad=25.1604 as=25.1604 pd=177 ps=177   $ width set by the sizing tool's six-corner search, l=1 for gain
xm8 out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=540.43 l=2 nf=11 ad=85.4862 as=85.4862 pd=593.04 ps=593.04   $ 11.3 times xm6, about 225 uA, width set by the six-corner search

* Nulling resistor
* The kit's res_high_po_0p35 wrapper ignores mult, so the four segments are separate instances.
xrz1 first mid vss sky130_fd_pr__res_high_po_0p35 l=0.52   $ four in parallel, about 370 ohm
xrz2 first mid vss sky130_fd_pr__res_high_po_0p35 l=0.52
xrz3 first mid vss sky130_fd_pr__res_high_po_0p35 l=0.52
xrz4 first mid vss sky130_fd_pr__res_high_po_0p35 l=0.52

* Slow-mode resistor
* In slow mode gm7 drops fivefold, so about 590 ohm is added in series to keep the zero in the left half plane.
* The switch is shorted in fast mode and is an lvt device to keep its resistance low at ss_cold.
xrs1 mid zero vss sky130_fd_pr__res_high_po_0p35 l=0.52   $ two in parallel, 0.52 um being the shortest length that passes DRC
xrs2 mid zero vss sky130_fd_pr__res_high_po_0p35 l=0.52
xms mid fast zero vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ well below xrz at ss_cold

* Miller capacitor
xcc out zero sky130_fd_pr__cap_mim_m3_1 w=53.6198 l=53.6198   $ about 5.8 pF, set by the six-corner search (5.7 pF by hand before it, for the slew at the crossings with resistors and capacitors high); bottom plate on the quiet zero node

.ends ota
