* Clock-boosted sampling switch

.subckt bootswitch in out clk clkb vdd vss

* main switch
xswitch out gate in vss sky130_fd_pr__nfet_01v8 w=23.28 l=0.15 nf=4 ad=3.3756 as=3.3756 pd=24.44 ps=24.44 $ about 40 ohm at tt, width set by the sizing tool's six-corner search

* bootstrap capacitor
xboot top bottom sky130_fd_pr__cap_mim_m3_1 w=20.8944 l=20.8944 $ 0.87 pF typical, about ten times the boosted load, side set by the six-corner search

* recharge while clk is low
xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long to cut leakage off top in track
xbottom bottom hold vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ off within 1 ns at ss_cold, 1.2 V

* delay the bottom plate pull-down
* The bottom plate is held low until the pass device has charged the gate, and released only after the
* gate has been dumped onto it, so the plate never floats while top moves. The slow edges are deliberate.
xdelay_p delay clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise, late turn-off of bottom
xdelay_n delay clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_p hold delay vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_n hold delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall, late turn-off of bottom

* boost while clk is high
* Bulk of input, follow and discharge is the bottom plate, so their gate-to-bulk stays within vdd.
* The three sit in an isolated p-well over deep n-well tied to vdd.
xstart pass_gate clk bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass gate pass_gate top top sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carries the gate down with top at clk fall
xinput in gate bottom bottom sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow pass_gate gate bottom bottom sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to release at clk fall

* dump the gate onto the bottom plate at clk fall
xrelease pass_gate clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdischarge gate pass_gate bottom bottom sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ never pulls the gate below the plate

.ends bootswitch
