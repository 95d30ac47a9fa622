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
     - fs_hot
     - Source
   * - function_tt
     - <= 12
     - mV
     - 2.972
     - 
     - 
     - 
     - 
     - 
     - schematic
   * - function
     - <= 12
     - mV
     - 2.972
     - 2
     - 2.112
     - 4.063
     - 4.052
     - 2.028
     - schematic
   * - settle_fast
     - <= 0.5
     - mV
     - 0.1109
     - 0.1321
     - 0.193
     - 0.07546
     - 0.1222
     - 0.3163
     - schematic
   * - settle_slow
     - <= 0.5
     - mV
     - 0.09463
     - 0.1418
     - 0.1533
     - 0.05617
     - 0.08986
     - 0.2052
     - schematic
   * - pm_hold_fast
     - >= 55
     - deg
     - 80.34
     - 86.36
     - 79.45
     - 81.03
     - 75.19
     - 78.76
     - schematic
   * - pm_hold_slow
     - >= 55
     - deg
     - 77.5
     - 79.95
     - 74.06
     - 79.61
     - 73.15
     - 73.42
     - schematic
   * - pm_track_fast
     - >= 45
     - deg
     - 70.97
     - 74.36
     - 67.84
     - 72.27
     - 65.15
     - 68.08
     - schematic
   * - pm_track_slow
     - >= 45
     - deg
     - 71.47
     - 74.06
     - 66.86
     - 74.08
     - 65.94
     - 66.39
     - schematic
   * - startup
     - <= 5
     - us
     - 0
     - 1.794
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - offset
     - >= -12 and <= 12
     - mV
     - 2.7 to 2.752
     - 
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
     - 0.1304
     - 
     - schematic
   * - supply_fast
     - <= 0.7
     - mA
     - 0.4596
     - 
     - 
     - 
     - 
     - 
     - schematic
   * - supply_slow
     - <= 0.16
     - mA
     - 0.1054
     - 
     - 
     - 
     - 
     - 
     - schematic
   * - memory
     - <= 0.1
     - mV
     - 0.03314
     - 0.04571
     - 0.04553
     - 0.02092
     - 0.03109
     - 0.05767
     - schematic
   * - phase_nonoverlap
     - >= 0.5
     - ns
     - 1.091
     - 1.628
     - 1.586
     - 0.7531
     - 0.8775
     - 1.358
     - schematic
   * - phase_nonoverlap_max
     - <= 3
     - ns
     - 1.193
     - 1.746
     - 1.783
     - 0.7901
     - 0.9783
     - 1.54
     - schematic
   * - phase_p1e_lead
     - >= 0.3
     - ns
     - 0.7913
     - 1.118
     - 1.163
     - 0.5283
     - 0.6567
     - 1.017
     - schematic
   * - noise_estimate_fast
     - <= 120
     - uV
     - 
     - 
     - 
     - 
     - 
     - 
     - schematic
   * - noise_estimate_slow
     - <= 120
     - uV
     - 
     - 
     - 
     - 
     - 
     - 
     - schematic
   * - settle_fast_fs_hot
     - <= 0.5
     - mV
     - 
     - 
     - 
     - 
     - 
     - 
     - schematic

Run: ``signoff run signoff/ibahold.toml, commit e888ea5+changes``.

The OTA and the boosted switch are simulated from their extracted layouts (the Source column names what each row read). The phase generator, the sampling network and the bias are schematics with junction areas on every device and estimated wire capacitance on the longer nets. The corner fs_hot is the fs process with resistors and capacitors high at 1.62 V and 105 C, the crossing where the input pair had the least headroom.

Curves
------

.. image:: loop_gain_tt.png

.. image:: held_error_tt.png

Noise
-----

The noise rows of the specification come from the behavioural model, which is not built yet. ngspice has no periodic noise analysis, so any noise figure of this circuit is an estimate from ``.noise`` and kT/C. The transistor-level estimate (rows noise_estimate_fast and noise_estimate_slow) adds the output noise of the hold loop to the sampled noise of the track loop, with the auto-zeroed low-frequency noise weighted for correlated double sampling. It is above the specification's 120 uV.

Layout
------

.. image:: layout_ota.png

.. image:: layout_bootswitch.png
