* The whole circuit, control logic included, with speed held at {fast} through 1 kohm

* For the supply benches, whose current includes the logic's. The mode and start-up benches
* drive speed themselves.
vspeed speeds 0 {fast*vdd}
rspeed speeds speed 1k
xdut vdd 0 vin vcm clk speed vout rst_n ready ibahold
