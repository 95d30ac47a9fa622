* ibahold track-and-hold: the control logic and the analog core

.subckt ibahold vdd vss vin vcm clk speed vout rst_n ready

xctrl clk rst_n speed fast ready vdd vss ibahold_ctrl
xcore vdd vss vin vcm clk fast ready vout ibahold_core

.ends ibahold
