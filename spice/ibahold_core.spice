* ibahold analog core: phases, boosted switches, sampling network, OTA and bias

* fast and ready come from the control logic (ibahold_ctrl) in the top level. The benches in
* which the logic does not act drive them directly.
.subckt ibahold_core vdd vss vin vcm clk fast ready vout

xphases clk p1 p1b p1e p1eb p2 p2b vdd vss phases
xsample vin vb p1 p1b vdd vss bootswitch
xflip vout vb p2 p2b vdd vss bootswitch
xsampler vb x vout vcm vcmf p1e p1eb ready vdd vss sampler
xota vcmf x vout ibias fast ready vdd vss ota
xbias ibias fast vdd vss bias

.ends ibahold_core
