* Two-stage Miller OTA

.subckt ota inp inn out ibias fast ready vdd vss

* Input pair
* The wells are tied to vdd. Tied to the tail, the low lvt threshold at the fs crossing left
* the pair's drains less than a saturation voltage above the mirror at 105 C and 1.62 V.
xm1 first inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=254.56 l=0.52 nf=16 ad=36.9112 as=36.9112 pd=259.2 ps=259.2   $ width and length set by the sizing tool's six-corner search
xm2 mirror inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=254.56 l=0.52 nf=16 ad=36.9112 as=36.9112 pd=259.2 ps=259.2   $ same as xm1

* Mirror load
* lvt, because the regular device's 0.75 V gate-source drop left the input pair in triode at ff_hot.
xm3 mirror mirror s3 vss sky130_fd_pr__nfet_01v8_lvt w=35 l=3 nf=4 ad=5.075 as=5.075 pd=36.16 ps=36.16   $ long for flicker noise and ro, lvt for the pair's headroom; 35 um instead of 55 for a lower gm and so less of the NMOS's thermal noise, as wide as the fs crossing's headroom lets settle_fast pass (25 um missed it)
xm4 first mirror s4 vss sky130_fd_pr__nfet_01v8_lvt w=35 l=3 nf=4 ad=5.075 as=5.075 pd=36.16 ps=36.16   $ same as xm3

* Slow-mode degeneration of the mirror
* In slow mode the mirror has five times the settling time and a fifth of the current, so its
* headroom allows 3.75 kohm under each device, which lowers its gm and so its thermal noise. The
* switches short them in fast mode, where the first stage's swing leaves no room for them.
xrd3 s3 vss vss sky130_fd_pr__res_high_po_0p35 l=1.31   $ about 3.75 kohm, 60 mV at the slow mode's 16 uA; 5.6 kohm left settle_slow at fs_hot at 0.49 mV
xrd4 s4 vss vss sky130_fd_pr__res_high_po_0p35 l=1.31   $ same as xrd3
xmd3 s3 fast vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16   $ under 30 ohm in fast mode at ss_cold
xmd4 s4 fast vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16   $ same as xmd3

* Reference diode and tail
xm6 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=1 ad=6.96 as=6.96 pd=48.29 ps=48.29   $ 20 uA, low vdsat for the tail
xm5 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=383.2 l=2 nf=8 ad=55.564 as=55.564 pd=385.52 ps=385.52   $ 8 times xm6, about 160 uA; 150 uA tripled settle_fast at fs_hot, and more would leave M8 short of the rising slew

* Bias gate capacitor
* It filters the reference's noise, which M5 multiplies by eight. Since M8 has a gate of its own,
* the output's step no longer reaches this gate through M8's drain.
xcap vdd ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=8 nf=8   $ about 20 pF, inverted at every corner, as vsg is a threshold plus the tail's overdrive

* Output stage
xm7 out first vss vss sky130_fd_pr__nfet_01v8 w=325.56 l=1 nf=12 ad=47.2062 as=47.2062 pd=329.04 ps=329.04   $ scaled with xm8's current to keep the non-dominant pole against the output capacitor; l=1 for gain
xm8 out g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=644.16 l=2 nf=11 ad=101.894 as=101.894 pd=706.2 ps=706.2   $ 89 times xm9, about 490 uA at tt, so that M7 keeps its share of the current through the rising slew under mismatch at ff_rc_high and fs_hot; 84 times missed there

* Nulling resistor
* The kit's res_high_po_0p35 wrapper ignores mult, so the six segments are separate instances.
* Six segments follow gm7; eight missed memory at fs_hot. The slow mode carries them alone, as its
* margin stays above 60 degrees without the series resistor that it had, and that resistor's noise is gone.
xrz1 first zero vss sky130_fd_pr__res_high_po_0p35 l=0.52   $ six in parallel, about 250 ohm
xrz2 first zero vss sky130_fd_pr__res_high_po_0p35 l=0.52
xrz3 first zero vss sky130_fd_pr__res_high_po_0p35 l=0.52
xrz4 first zero vss sky130_fd_pr__res_high_po_0p35 l=0.52
xrz5 first zero vss sky130_fd_pr__res_high_po_0p35 l=0.52
xrz6 first zero vss sky130_fd_pr__res_high_po_0p35 l=0.52

* Own bias of M8
* With M5 and M8 on one gate, the output's step reached the tail through M8's drain and the
* 20 pF gate recovered over about 120 ns, a tail in every hold. M8 now has its own diode, fed
* with a copy of the reference, and its own filter.
xm10 n8 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=1 ad=1.74 as=1.74 pd=12.29 ps=12.29   $ a quarter of xm6, 5 uA
xm11 n8 n8 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ long for matching, as the bias block's mirror
xm12 g8 n8 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as xm11, 5 uA into xm9
xm9 g8 g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=2 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98   $ xm8 over 89, the same length
xcap8 vdd g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=8 nf=8   $ about 20 pF: with xm9's 16 kohm at tt (39 kohm at fs_hot) the corner sits near 0.5 MHz (0.2 MHz), where the correlated double sampling removes the bias branch's noise

* Fast charge of M8's gate while ready is low
* The filter's time constant, 0.8 us at fs_hot, set start-up and the mode change. While ready is
* low a second diode at xm9's current density, fed by four times xm12's current, lies beside xm9,
* so the gate settles five times faster and does not step when the diode is released. Its leg is
* off while ready is high.
xm9f g8f g8f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28.8 l=2 nf=4 ad=4.176 as=4.176 pd=29.96 ps=29.96   $ four units of xm9
xm12f g8f n8 kill vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16   $ four units of xm12, 20 uA
xmkill kill readyb vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ wide, so that xm12f keeps four times xm12's current and the gate does not step on release
xmjoin g8 ready g8f vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt with an NMOS beside it, as g8 sits only 0.76 V above ground at ss_cold
xmjoin_n g8 readyb g8f vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xready_p readyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xready_n readyb ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output capacitor
* The output stage's noise lies near gamma kT/C of the output node, and gamma of these NMOS
* models is about 2, so the node gets 5 pF more, with the stage's current raised to keep its pole.
xcout out vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50   $ about 5 pF; bottom plate on vss

* Slow-mode Miller capacitor
* In slow mode a part of Cc is switched in, because the first stage's noise falls as kT/Cc and the
* slow mode's 400 ns leave room for the slower slew. The switch sits on the quiet zero side.
xfast_p fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfast_n fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xccs out zeros sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4   $ 1.5 pF more in slow mode; 3 pF missed settle_slow at fs_hot
xmcs zeros fastb zero vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16   $ in series with Rz for the switched part

* Miller capacitor
xcc out zero sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8   $ about 6 pF in fast mode; 7.2 pF left settle_fast at fs_hot at 1.3 mV, a hold loop of 13.6 MHz there; bottom plate on the quiet zero node

.ends ota
