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
   * - fs_hot
     - fast NMOS, slow PMOS
     - 1.62
     - 105
     - high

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
     - extracted bootswitch and ota, other blocks schematic
   * - function
     - <= 12
     - mV
     - 2.972
     - 1.995
     - 2.11
     - 4.063
     - 4.053
     - 2.03
     - extracted bootswitch and ota, other blocks schematic
   * - settle_fast
     - <= 0.5
     - mV
     - 0.1003
     - 0.1242
     - 0.1374
     - 0.06912
     - 0.1135
     - 0.2413
     - extracted bootswitch and ota, other blocks schematic
   * - settle_slow
     - <= 0.5
     - mV
     - 0.07834
     - 0.1115
     - 0.1215
     - 0.04727
     - 0.07695
     - 0.1331
     - extracted bootswitch and ota, other blocks schematic
   * - pm_hold_fast
     - >= 55
     - deg
     - 77.09
     - 83.31
     - 76.46
     - 77.32
     - 71.76
     - 76.01
     - extracted bootswitch and ota, other blocks schematic
   * - pm_hold_slow
     - >= 55
     - deg
     - 74.85
     - 77.62
     - 71.55
     - 76.69
     - 70.18
     - 71.03
     - extracted bootswitch and ota, other blocks schematic
   * - pm_track_fast
     - >= 45
     - deg
     - 66.21
     - 69.34
     - 63.12
     - 67.15
     - 60.33
     - 63.68
     - extracted bootswitch and ota, other blocks schematic
   * - pm_track_slow
     - >= 45
     - deg
     - 67.59
     - 70.41
     - 63.06
     - 69.9
     - 61.75
     - 62.76
     - extracted bootswitch and ota, other blocks schematic
   * - startup
     - <= 5
     - us
     - 0
     - 1.792
     - 0
     - 0
     - 0
     - 0
     - extracted bootswitch and ota, other blocks schematic
   * - offset
     - >= -12 and <= 12
     - mV
     - 2.7 to 2.751
     - 
     - 
     - 
     - 
     - 
     - extracted bootswitch and ota, other blocks schematic
   * - droop
     - <= 0.25
     - mV
     - 
     - 
     - 
     - 
     - 0.1224
     - 
     - extracted bootswitch and ota, other blocks schematic
   * - supply_fast
     - <= 0.7
     - mA
     - 0.4596
     - 
     - 
     - 
     - 
     - 
     - extracted bootswitch and ota, other blocks schematic
   * - supply_slow
     - <= 0.16
     - mA
     - 0.1054
     - 
     - 
     - 
     - 
     - 
     - extracted bootswitch and ota, other blocks schematic
   * - memory
     - <= 0.1
     - mV
     - 0.02763
     - 0.03542
     - 0.03745
     - 0.01944
     - 0.02735
     - 0.07198
     - extracted bootswitch and ota, other blocks schematic
   * - phase_nonoverlap
     - >= 0.5
     - ns
     - 1.091
     - 1.628
     - 1.586
     - 0.7531
     - 0.8775
     - 1.358
     - extracted bootswitch and ota, other blocks schematic
   * - phase_nonoverlap_max
     - <= 3
     - ns
     - 1.193
     - 1.746
     - 1.783
     - 0.7901
     - 0.9783
     - 1.54
     - extracted bootswitch and ota, other blocks schematic
   * - phase_p1e_lead
     - >= 0.3
     - ns
     - 0.7913
     - 1.118
     - 1.163
     - 0.5283
     - 0.6567
     - 1.017
     - extracted bootswitch and ota, other blocks schematic
   * - noise_estimate_fast
     - <= 120
     - uV
     - 
     - 
     - 
     - 
     - 
     - 
     - extracted bootswitch and ota, other blocks schematic
   * - noise_estimate_slow
     - <= 120
     - uV
     - 
     - 
     - 
     - 
     - 
     - 
     - extracted bootswitch and ota, other blocks schematic
   * - settle_fast_fs_hot
     - <= 0.5
     - mV
     - 
     - 
     - 
     - 
     - 
     - 
     - extracted bootswitch and ota, other blocks schematic

Run: ``signoff run signoff/ibahold.toml, commit 34cf181``.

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
