* ibahold track-and-hold

.subckt ibahold vdd vss vin vcm clk speed vout rst_n ready

xctrl clk rst_n speed fast ready vdd vss ibahold_ctrl
xphases clk p1 p1b p1e p1eb p2 p2b vdd vss phases
xsample vin vb p1 p1b vdd vss bootswitch
xflip vout vb p2 p2b vdd vss bootswitch
xsampler vb x vout vcm vcmf p1e p1eb ready vdd vss sampler
xota vcmf x vout ibias fast vdd vss ota
xbias ibias fast vdd vss bias

.ends ibahold
