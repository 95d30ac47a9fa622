.. Written by tools/datasheet.py from doc/datasheet.rst.in. Edit those, not this file.

ibahold datasheet
=================

ibahold is a single-ended, bootstrapped track-and-hold for SKY130. You drive it with a 0.4 to 1.2 V signal, a 0.6 V common mode and a clock, and it holds the sampled input on its output for a 10-bit ADC whose sampling capacitor is about 1 pF. The ``speed`` pin selects 5 MS/s or a 1 MS/s low-power mode.

Operation
---------

While ``clk`` is high the circuit tracks. The input is connected to the bottom plate of the 2 pF sampling capacitor through a boosted switch, and the OTA is closed in unity gain through the auto-zero switch, so the capacitor stores the input less the OTA's offset. When ``clk`` falls, the auto-zero switch opens first, then the sampling switch, and after a non-overlap of 0.5 to 3 ns a second boosted switch connects the bottom plate to the output. The output then settles to the input within 80 ns at 5 MS/s, or 400 ns at 1 MS/s.

You can change ``speed`` at any time. The bias current of the OTA follows within about 2 us, so the first samples after a change to 5 MS/s are not valid until then. The control logic that will mark them is not built yet.

Conditions
----------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8
     - 27
     - typical
   * - ss_cold
     - slow
     - 1.62
     - -40
     - high
   * - ss_hot
     - slow
     - 1.62
     - 105
     - high
   * - ff_cold
     - fast
     - 1.98
     - -40
     - low
   * - ff_hot
     - fast
     - 1.98
     - 105
     - low

Every testbench drives ``vin`` through 200 ohm and 1 pF, ``vcm`` through 1 kohm, ``clk`` through 100 ohm with 0.5 ns edges, ``speed`` through 1 kohm, and ``vdd`` through 1 ohm, and loads ``vout`` with 1 pF.

Characteristics
---------------

The table gives the figure of each row at each corner. Offset is the mean plus or minus three sigma of 30 mismatch samples at tt. Droop is specified at ff_hot and supply current at tt only.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Source
   * - function_tt
     - <= 12
     - mV
     - 2.456
     - 
     - 
     - 
     - 
     - schematic
   * - function
     - <= 12
     - mV
     - 2.456
     - 1.634
     - 1.754
     - 3.329
     - 3.412
     - schematic
   * - settle_fast
     - <= 0.5
     - mV
     - 0.05565
     - 0.02628
     - 0.01883
     - 0.03678
     - 0.06342
     - schematic
   * - settle_slow
     - <= 0.5
     - mV
     - 0.04475
     - 0.04085
     - 0.06957
     - 0.0396
     - 0.04333
     - schematic
   * - pm_hold_fast
     - >= 55
     - deg
     - 81.6
     - 89.38
     - 80.8
     - 82.51
     - 77.52
     - schematic
   * - pm_hold_slow
     - >= 55
     - deg
     - 79.16
     - 82.29
     - 76.09
     - 81.3
     - 75.11
     - schematic
   * - pm_track_fast
     - >= 45
     - deg
     - 72.33
     - 75.63
     - 68.88
     - 74.41
     - 69.06
     - schematic
   * - pm_track_slow
     - >= 45
     - deg
     - 73.52
     - 76
     - 69.33
     - 76.21
     - 68.93
     - schematic
   * - startup
     - <= 5
     - us
     - 0
     - 1.331
     - 0
     - 0
     - 0
     - schematic
   * - offset
     - >= -12 and <= 12
     - mV
     - 2.116 to 2.153
     - 
     - 
     - 
     - 
     - schematic
   * - droop
     - <= 0.25
     - mV
     - 
     - 
     - 
     - 
     - 0.06592
     - schematic
   * - supply_fast
     - <= 0.7
     - mA
     - 0.4592
     - 
     - 
     - 
     - 
     - schematic
   * - supply_slow
     - <= 0.16
     - mA
     - 0.112
     - 
     - 
     - 
     - 
     - schematic
   * - memory
     - <= 0.1
     - mV
     - 0.03271
     - 0.0241
     - 0.04255
     - 0.03195
     - 0.04267
     - schematic

Run: ``signoff run signoff/ibahold.toml, commit b251da3``.

Every figure comes from the schematic, with junction areas on every device and estimated wire capacitance on the longer nets. No layout has been extracted yet.

Curves
------

.. image:: loop_gain_tt.png

.. image:: held_error_tt.png

Noise
-----

The noise rows come from the behavioural model, which is not built yet. ngspice has no periodic noise analysis, so any noise figure of this circuit is an estimate from ``.noise`` and kT/C.
