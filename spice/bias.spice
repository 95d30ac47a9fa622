* Bias reference

.subckt bias ibias fast vdd vss

* set 2 uA with a constant-gm core
xgm_diode gm_pgate gm_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the same type as the OTA pair, 2 uA
xgm_wide1 gm_ngate gm_pgate gm_source vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units give K = 4
xgm_wide2 gm_ngate gm_pgate gm_source vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm_wide3 gm_ngate gm_pgate gm_source vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm_wide4 gm_ngate gm_pgate gm_source vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm_res vdd gm_source vss sky130_fd_pr__res_high_po_0p35 l=52.5 $ about 52 kohm sets 2 uA at tt
xgm_nd gm_ngate gm_ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low lambda
xgm_nm gm_pgate gm_ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* set 2 uA with a threshold-over-R core
* Its current rises at cold and falls when hot, the opposite of the
* constant-gm core, so the two are summed 1:1 to flatten the corners.
xvt_res1 vdd vt_r1 vss sky130_fd_pr__res_high_po_0p35 l=68 $ four segments, about 270 kohm for 2 uA
xvt_res2 vt_r1 vt_r2 vss sky130_fd_pr__res_high_po_0p35 l=68
xvt_res3 vt_r2 vt_r3 vss sky130_fd_pr__res_high_po_0p35 l=68
xvt_res4 vt_r3 vt_sense vss sky130_fd_pr__res_high_po_0p35 l=68
xvt_sense vt_drive vt_sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ wide so its vsg stays near vth
xvt_follow vt_ngate vt_drive vt_sense vt_sense sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ own well and large W keep vt_drive above 0.15 V at ss_cold
xvt_nd vt_ngate vt_ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvt_nm vt_drive vt_ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* compensate the threshold loop
* Without this capacitor the loop through xvt_sense and xvt_follow does not
* settle at tt, ss_hot and ff_hot. A quarter of it still settles.
xvt_comp vt_drive vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* sum both cores into the mirror reference
xsum_gm ngate gm_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xgm_diode
xsum_vt ngate vt_sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ copy of xvt_sense
xsum_nd ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as one output leg, 4 uA

* bias the output cascodes
xcasc_p vcasc gm_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA
xcasc_n vcasc vcasc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode, about 0.3 V above a cascode gate-source drop

* mirror 4 uA into each output leg
xleg0 leg0 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on
xcas0 ibias vcasc leg0 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for little headroom
xleg1 leg1 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas1 ibias casc_fast leg1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg2 leg2 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas2 ibias casc_fast leg2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg3 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas3 ibias casc_fast leg3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg4 leg4 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas4 ibias casc_fast leg4 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate the four fast-mode cascodes
* Switching the cascode gates, not the mirror gates, leaves ngate and the
* drain voltage of xleg0 undisturbed, so the 5:1 ratio rests on matching alone.
xfast_invp fast_b fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfast_invn fast_b fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass_n casc_fast fast vcasc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass_p casc_fast fast_b vcasc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcasc_off casc_fast fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start both cores
* The pull-up stays on, so it is two minimum-width 20 um devices in
* series (0.15 to 0.5 uA). The kick is released only once both cores run.
xstart_up1 start_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_up2 start vss start_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_gm start gm_ngate start_low vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt trips below the core gate voltages at every corner
xsense_vt start_low vt_ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick_gm gm_pgate start gm_ngate vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_vt vt_drive start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vt_drive low, which turns xvt_follow on hard

* estimated wire load to the OTA
cwibias ibias vss 10f

.ends bias
