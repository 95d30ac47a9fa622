* The analog core and its control pins, for the benches in which the control logic does not act

* In these benches speed does not change and ready has risen before the record starts, so the
* logic's outputs are constant: the bench drives fast at {fast} and ready high, each through
* 1 kohm. The mode bench, the start-up bench and the supply benches run the logic itself as
* transistors.
vfast fasts 0 {fast*vdd}
rfast fasts fast 1k
vready readys 0 {vdd}
rready readys ready 1k
cready ready 0 5f

xdut vdd 0 vin vcm clk fast ready vout ibahold_core
