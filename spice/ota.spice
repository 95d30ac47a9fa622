* Two-stage Miller OTA

.subckt ota inp inn out ibias fast vdd vss

* Input pair
* The wells are tied to vdd. Tied to the tail, the low lvt threshold at the fs crossing left
* the pair's drains less than a saturation voltage above the mirror at 105 C and 1.62 V.
xm1 first inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=254.56 l=0.52 nf=16 ad=36.9112 as=36.9112 pd=259.2 ps=259.2   $ width and length set by the sizing tool's six-corner search
xm2 mirror inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=254.56 l=0.52 nf=16 ad=36.9112 as=36.9112 pd=259.2 ps=259.2   $ same as xm1

* Mirror load
* lvt, because the regular device's 0.75 V gate-source drop left the input pair in triode at ff_hot.
xm3 mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=35 l=3 nf=4 ad=5.075 as=5.075 pd=36.16 ps=36.16   $ long for flicker noise and ro, lvt for the pair's headroom; 35 um instead of 55 for a lower gm and so less of the NMOS's thermal noise, as wide as the fs crossing's headroom lets settle_fast pass (25 um missed it)
xm4 first mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=35 l=3 nf=4 ad=5.075 as=5.075 pd=36.16 ps=36.16   $ same as xm3

* Reference diode and tail
xm6 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=1 ad=6.96 as=6.96 pd=48.29 ps=48.29   $ 20 uA, low vdsat for the tail
xm5 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=445.44 l=2 nf=8 ad=64.5888 as=64.5888 pd=447.76 ps=447.76   $ 9.28 times xm6, about 186 uA, set by the six-corner search, which runs the fs crossing (444 um by hand before it, for the slew there)

* Bias gate capacitor
* It filters the reference's noise, which M5 multiplies by nine. Since M8 has a gate of its own,
* the output's step no longer reaches this gate through M8's drain.
xcap vdd ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=8 nf=8   $ about 20 pF, inverted at every corner, as vsg is a threshold plus the tail's overdrive

* Output stage
xm7 out first vss vss sky130_fd_pr__nfet_01v8 w=277.68 l=1 nf=12 ad=40.2636 as=40.2636 pd=281.16 ps=281.16   $ 1.6 times the width of the six-corner search with 1.6 times its current, to keep the non-dominant pole against the output capacitor; l=1 for gain
xm8 out g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=518.76 l=2 nf=11 ad=82.0584 as=82.0584 pd=569.4 ps=569.4   $ 72 times xm9, about 360 uA; narrower than with the shared gate for a lower gm8; 600 and 700 um, tried for headroom at 1.2 V out at the fs crossing, raised memory there to 0.11 and 0.13 mV

* Nulling resistor
* The kit's res_high_po_0p35 wrapper ignores mult, so the six segments are separate instances.
* Six instead of four follow gm7, which the output stage's 1.6 times current raised; its noise
* falls with it, and eight segments missed memory at fs_hot.
xrz1 first mid vss sky130_fd_pr__res_high_po_0p35 l=0.52   $ six in parallel, about 250 ohm
xrz2 first mid vss sky130_fd_pr__res_high_po_0p35 l=0.52
xrz3 first mid vss sky130_fd_pr__res_high_po_0p35 l=0.52
xrz4 first mid vss sky130_fd_pr__res_high_po_0p35 l=0.52
xrz5 first mid vss sky130_fd_pr__res_high_po_0p35 l=0.52
xrz6 first mid vss sky130_fd_pr__res_high_po_0p35 l=0.52

* Slow-mode resistor
* In slow mode gm7 drops fivefold, so about 590 ohm is added in series to keep the zero in the left half plane.
* The switch is shorted in fast mode and is an lvt device to keep its resistance low at ss_cold.
xrs1 mid zero vss sky130_fd_pr__res_high_po_0p35 l=0.52   $ two in parallel, 0.52 um being the shortest length that passes DRC
xrs2 mid zero vss sky130_fd_pr__res_high_po_0p35 l=0.52
xms mid fast zero vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ well below xrz at ss_cold

* Own bias of M8
* With M5 and M8 on one gate, the output's step reached the tail through M8's drain and the
* 20 pF gate recovered over about 120 ns, a tail in every hold. M8 now has its own diode, fed
* with a copy of the reference, and its own filter.
xm10 n8 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=1 ad=1.74 as=1.74 pd=12.29 ps=12.29   $ a quarter of xm6, 5 uA
xm11 n8 n8 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ long for matching, as the bias block's mirror
xm12 g8 n8 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as xm11, 5 uA into xm9
xm9 g8 g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=2 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98   $ xm8 over 72, the same length, so 360 uA in xm8 for 5 uA here
xcap8 vdd g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=8 nf=8   $ about 20 pF: with xm9's 16 kohm the corner sits near 0.5 MHz, where the correlated double sampling removes the bias branch's noise

* Output capacitor
* The output stage's noise lies near gamma kT/C of the output node, and gamma of these NMOS
* models is about 2, so the node gets 5 pF more, with the stage's current raised 1.6 times and
* the larger Cc lowering the crossover, so that the output pole keeps its place against it.
xcout out vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50   $ about 5 pF; 60 um with this Cc missed settle_fast at fs_hot; bottom plate on vss

* Miller capacitor
xcc out zero sky130_fd_pr__cap_mim_m3_1 w=60 l=60   $ about 7.2 pF, against 5.8 pF before the output capacitor: the first stage's noise falls as kT/Cc, and settle_fast at fs_hot and ss_hot, which its slew binds, still passes (66 um missed it); bottom plate on the quiet zero node

.ends ota
