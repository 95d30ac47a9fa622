* Non-overlapping phase generator

.subckt phases clk p1 p1b p1e p1eb p2 p2b vdd vss

* input buffer
xma1 clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xma2 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmb1 clkp clkn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmb2 clkp clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* phase 1 gate: high only with clk high and p2 low
xmc1 n1 clkn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmc2 n1 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmc3 c1 clkn vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ series pair, twice the inverter
xmc4 n1 p2 c1 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

* phase 2 gate: high only with clk low and p1 low
xmd1 n2 clkp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd2 n2 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd3 c2 clkp vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xmd4 n2 p1 c2 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

* early phase drivers
xme1 e1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xme2 e1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmf1 p1e e1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the auto-zero NMOS
xmf2 p1e e1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg1 p1eb p1e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the auto-zero PMOS
xmg2 p1eb p1e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 1 delay, sets the lag of p1 behind p1e
xmh1 h1 p1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.8 um long, so the auto-zero switch opens 0.52 ns ahead of p1 at ff_cold
xmh2 h1 p1e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi1 h2 h1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi2 h2 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.244 as=0.244 pd=2.26 ps=2.26

* phase 1 drivers
xmj1 p1b h2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj2 p1b h2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk1 p1 p1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk2 p1 p1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 2 delay, sets the non-overlap after p1
xml1 l1 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1 um long for a 0.73 ns gap at ff_cold and 1.7 ns at ss_cold
xml2 l1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmm1 l2 l1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmm2 l2 l1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* phase 2 drivers
xmn1 p2b l2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 p2b l2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo1 p2 p2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2 p2 p2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads to the switches
cwp1 p1 vss 15f
cwp1b p1b vss 15f
cwp2 p2 vss 15f
cwp2b p2b vss 15f
cwp1e p1e vss 10f
cwp1eb p1eb vss 10f

.ends phases
