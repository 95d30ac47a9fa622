.. Written by tools/datasheet.py from doc/datasheet.rst.in. Edit those, not this file.

ibahold datasheet
=================

ibahold is a single-ended, bootstrapped track-and-hold for SKY130. You drive it with a 0.4 to 1.2 V signal, a 0.6 V common mode and a clock, and it holds the sampled input on its output for a 10-bit ADC whose sampling capacitor is about 1 pF. The ``speed`` pin selects 5 MS/s or a 1 MS/s low-power mode, and a small control block tells you with ``ready`` which samples you may use.

Operation
---------

While ``clk`` is high the circuit tracks. The input is connected to the bottom plate of the 2 pF sampling capacitor through a boosted switch, and the OTA is closed in unity gain through the auto-zero switch, so the capacitor stores the input less the OTA's offset. When ``clk`` falls, the auto-zero switch opens first, then the sampling switch, and a second boosted switch connects the bottom plate to the output. The output then settles to the input, and your ADC samples it before ``clk`` rises again.

In normal operation ``rst_n`` and ``ready`` are high and ``speed`` stays where you set it. Use a sample only if ``ready`` was high at the falling ``clk`` edge that started its hold.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - vin
     - input
     - Signal, 0.4 to 1.2 V
   * - vcm
     - input
     - Common mode, 0.6 V, filtered on chip by 200 kohm and 20 pF
   * - clk
     - input
     - High is track, and the falling edge starts the hold
   * - speed
     - input
     - High selects 5 MS/s, low 1 MS/s. It passes a two-flop synchronizer clocked by the rising ``clk`` edge, so it may change at any time
   * - rst_n
     - input
     - Asynchronous reset, active low. It sets slow mode and pulls ``ready`` low
   * - vout
     - output
     - Held value, into the 1 pF sampling capacitor of the ADC
   * - ready
     - output
     - High when a sample may be used

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Track
     - ``clk`` high
   * - Sample rate
     - 5 MS/s with ``speed`` high, 1 MS/s with ``speed`` low
   * - Duty cycle
     - 50 % (track 100 ns at 5 MS/s, 500 ns at 1 MS/s), with ``vin`` settled by the rising ``clk`` edge that starts the track
   * - Output settled to 0.5 mV
     - 80 ns after the ``clk`` fall at 5 MS/s, 400 ns at 1 MS/s, for nominal devices. Under mismatch it fails for some samples on a rising full-scale step in slow mode at fs_hot and ff_rc_high, and for one of the twenty samples of row settle_fast_mismatch in fast mode at fs_hot (the run of the Characteristics table)
   * - Non-overlap of the sampling and output switches
     - 0.5 to 3 ns
   * - Mode register update
     - At the rising ``clk`` edge (start of track), the third after ``speed`` changes
   * - ``ready`` low
     - For 32 samples after ``rst_n`` rises or the mode register changes, and from the second rising edge after ``speed`` changes until the mode register takes it
   * - Clock after raising ``speed``
     - Keep the 1 MS/s clock for three more samples, then change to 5 MS/s
   * - Clock after lowering ``speed``
     - You may change to 1 MS/s at once
   * - ``rst_n`` at power-up
     - Hold low while the supply ramps, and release while ``clk`` is low

The characteristics in this datasheet hold for this duty cycle and input timing, which the testbenches use for every judged sample. A shorter track leaves part of the previous sample in the next.

You must keep the slow clock for three samples after raising ``speed`` because the mode register takes the change only at the third rising edge, and ``ready`` falls only at the second. A hold clocked at 5 MS/s before then would run on the slow-mode bias and could still be released with ``ready`` high. A change to slow mode has no such window, because a fast-mode sample taken at 1 MS/s only has more time to settle.

``rst_n`` reaches the registers without a synchronizer. Release it in the hold phase, well away from the rising ``clk`` edge, as every testbench does.

Start-up and mode changes
-------------------------

After reset the IP is in slow mode. If ``speed`` is high, the mode register changes at the third rising edge, and ``ready`` rises 32 samples later. The OTA bias settles well within that count. The rows startup, vcmf_ready, mode and mode_ready below check this sequence.

While ``ready`` is low, a switch shorts the 200 kohm resistor of the vcm filter. The filter capacitor then follows ``vcm`` through your source alone, so it has charged by the time the first sample is released even if ``vcm`` comes up with the supply. In the same time a second diode joins the filtered gate of the OTA's output current source, so that gate settles five times faster after a mode change. When ``ready`` rises the filter is restored and the second diode is released, and the held value moves. In slow mode at fs_hot the released samples keep moving over the first samples after ``ready`` rises, by several times the step that they take at tt. Each of them still settles within 0.5 mV in its own hold, but they are not yet steady. Rows mode and mode_ready judge the released samples against their steady value after a change to fast mode, and no testbench judges the first slow-mode samples after ``ready`` rises.

Operating conditions
--------------------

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
   * - ff_rc_high
     - fast
     - 1.62
     - 105
     - high

Every testbench drives ``vin`` through 200 ohm and 1 pF, ``vcm`` through 1 kohm, ``clk`` through 100 ohm with 0.5 ns edges, ``speed`` and ``rst_n`` through 1 kohm, and ``vdd`` through 1 ohm, and loads ``vout`` with 1 pF. The corner fs_hot is the fs process with resistors and capacitors high at 1.62 V and 105 C, the crossing where the input pair had the least headroom. The corner ff_rc_high is the ff process at the same ends, where both bias cores lose current through the high poly resistors and the output stage has the least current to spare for the rising slew.

Characteristics
---------------

The table gives the figure of each row at each corner, and the testbench that made it. The results of a testbench at a corner are in ``spec/TESTBENCH/CORNER`` of the run's output folder, with any fixed setting added to the corner (``tt_temp_105``). Offset is the mean plus or minus three sigma of 30 mismatch samples at tt. Droop is specified at ff_hot and supply current at tt only. The logic rows stand in the tt column, although no transistor corner bears on a logic simulation, and the flow times the routed netlist at its own slow and fast corners.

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
     - ff_rc_high
     - Testbench
     - Source
   * - function_tt
     - <= 12
     - mV
     - 4.431
     -
     -
     -
     -
     -
     -
     - function
     - extracted bootswitch and ota, other blocks schematic
   * - function
     - <= 12
     - mV
     - 4.431
     - 3.03
     - 3.173
     - 5.842
     - 5.813
     - 2.997
     - 3.176
     - function
     - extracted bootswitch and ota, other blocks schematic
   * - settle_fast
     - <= 0.5
     - mV
     - 0.04304
     - 0.04046
     - 0.03537
     - 0.04056
     - 0.04725
     - 0.06004
     - 0.04727
     - settle_fast
     - extracted bootswitch and ota, other blocks schematic
   * - settle_slow
     - <= 0.5
     - mV
     - 0.02316
     - 0.01248
     - 0.01261
     - 0.02467
     - 0.02837
     - 0.396
     - 0.0781
     - settle_slow
     - extracted bootswitch and ota, other blocks schematic
   * - pm_hold_fast
     - >= 55
     - deg
     - 74.13
     - 76.57
     - 73.48
     - 73.83
     - 70.95
     - 73.63
     - 73.78
     - loop_fast
     - extracted bootswitch and ota, other blocks schematic
   * - pm_hold_slow
     - >= 55
     - deg
     - 73.07
     - 74.44
     - 72
     - 73.26
     - 70.47
     - 69.1
     - 71.16
     - loop_slow
     - extracted bootswitch and ota, other blocks schematic
   * - pm_track_fast
     - >= 45
     - deg
     - 67.49
     - 68.48
     - 65.52
     - 67.65
     - 63.73
     - 66.31
     - 67.09
     - loop_fast
     - extracted bootswitch and ota, other blocks schematic
   * - pm_track_slow
     - >= 45
     - deg
     - 69
     - 70.65
     - 67.61
     - 69.21
     - 65.51
     - 64.42
     - 66.94
     - loop_slow
     - extracted bootswitch and ota, other blocks schematic
   * - startup
     - <= 5
     - us
     - 1.4
     - 2.4
     - 1.6
     - 1.4
     - 1.6
     - 1.6
     - 1.6
     - startup
     - extracted bootswitch and ota, other blocks schematic
   * - offset
     - >= -12 and <= 12
     - mV
     - 4.139 to 4.198
     -
     -
     -
     -
     -
     -
     - offset
     - extracted bootswitch and ota, other blocks schematic
   * - droop
     - <= 0.25
     - mV
     -
     -
     -
     -
     - 0.02031
     -
     -
     - droop
     - extracted bootswitch and ota, other blocks schematic
   * - supply_fast
     - <= 0.7
     - mA
     - 0.6878
     -
     -
     -
     -
     -
     -
     - supply_fast
     - extracted bootswitch and ota, other blocks schematic
   * - supply_slow
     - <= 0.16
     - mA
     - 0.1591
     -
     -
     -
     -
     -
     -
     - supply_slow
     - extracted bootswitch and ota, other blocks schematic
   * - noise_fast
     - <= 120
     - uV
     - 122.8
     -
     - 114.9
     -
     - 131.7
     -
     -
     - model_fast
     - behavioural model, parameters from block simulations of extracted bootswitch and ota, other blocks schematic
   * - noise_slow
     - <= 120
     - uV
     - 108.1
     -
     - 101.5
     -
     - 115.8
     -
     -
     - model_slow
     - behavioural model, parameters from block simulations of extracted bootswitch and ota, other blocks schematic
   * - model_fast
     - <= 0.25
     - mV
     - 0.05902
     - 0.04855
     - 0.03623
     - 0.08411
     - 0.06677
     - 0.05622
     - 0.03699
     - model_fast
     - behavioural model, parameters from block simulations of extracted bootswitch and ota, other blocks schematic
   * - model_slow
     - <= 0.25
     - mV
     - 0.01646
     - 0.0108
     - 0.02577
     - 0.0396
     - 0.065
     - 0.05138
     - 0.02862
     - model_slow
     - behavioural model, parameters from block simulations of extracted bootswitch and ota, other blocks schematic
   * - sfdr
     - >= 66
     - dBc
     - 89.11
     - 84.45
     - 82.27
     - 94.51
     - 89.43
     - 82.88
     - 86.11
     - model_fast
     - behavioural model, parameters from block simulations of extracted bootswitch and ota, other blocks schematic
   * - ctrl_bench
     - <= 0
     -
     - 0
     -
     -
     -
     -
     -
     -
     - ctrl_bench
     - RTL (Verilator)
   * - ctrl_reset
     - <= 0
     -
     - 0
     -
     -
     -
     -
     -
     -
     - ctrl_reset
     - RTL (Icarus)
   * - ctrl_setup_slack
     - >= 0
     - ns
     - 9.377
     -
     -
     -
     -
     -
     -
     - ctrl_flow
     - routed netlist (OpenROAD)
   * - ctrl_hold_slack
     - >= 0
     - ns
     - 0.202
     -
     -
     -
     -
     -
     -
     - ctrl_flow
     - routed netlist (OpenROAD)
   * - ctrl_route
     - <= 0
     -
     - 0
     -
     -
     -
     -
     -
     -
     - ctrl_flow
     - routed netlist (OpenROAD)
   * - memory
     - <= 0.1
     - mV
     - 0.00366
     - 0.003878
     - 0.02144
     - 0.005517
     - 0.01063
     - 0.06325
     - 0.04871
     - function
     - extracted bootswitch and ota, other blocks schematic
   * - vcmf_ready
     - <= 1
     - mV
     - 0.002994
     - 0.001252
     - 0.0071
     - 0.01001
     - 0.001313
     - 0.008346
     - 0.0143
     - startup
     - extracted bootswitch and ota, other blocks schematic
   * - mode
     - <= 6.4
     - us
     - 3.078
     - 3.078
     - 3.078
     - 3.078
     - 3.078
     - 3.078
     - 3.678
     - mode
     - extracted bootswitch and ota, other blocks schematic
   * - mode_ready
     - <= 0
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - mode
     - extracted bootswitch and ota, other blocks schematic
   * - phase_nonoverlap
     - >= 0.5
     - ns
     - 1.113
     - 1.664
     - 1.612
     - 0.7719
     - 0.8945
     - 1.379
     - 1.26
     - phases
     - extracted bootswitch and ota, other blocks schematic
   * - phase_nonoverlap_max
     - <= 3
     - ns
     - 1.193
     - 1.747
     - 1.784
     - 0.7904
     - 0.9785
     - 1.54
     - 1.401
     - phases
     - extracted bootswitch and ota, other blocks schematic
   * - phase_p1e_lead
     - >= 0.3
     - ns
     - 0.7832
     - 1.104
     - 1.154
     - 0.5207
     - 0.6496
     - 1.01
     - 0.9125
     - phases
     - extracted bootswitch and ota, other blocks schematic
   * - noise_estimate_fast
     - <= 120
     - uV
     - 122.8
     -
     - 114.9
     -
     - 131.7
     -
     -
     - noise_fast
     - extracted bootswitch and ota, other blocks schematic
   * - noise_estimate_slow
     - <= 120
     - uV
     - 108.1
     -
     - 101.5
     -
     - 115.8
     -
     -
     - noise_slow
     - extracted bootswitch and ota, other blocks schematic
   * - settle_fast_fs_hot
     - <= 0.5
     - mV
     -
     -
     -
     -
     -
     - 0.04438 to 0.06004
     -
     - settle_fast
     - extracted bootswitch and ota, other blocks schematic
   * - settle_fast_mismatch
     - <= 0.5
     - mV
     -
     -
     -
     -
     -
     - 0.05796 to 0.5084
     - 0.04459 to 0.3834
     - settle_fast
     - extracted bootswitch and ota, other blocks schematic
   * - droop_ff_rc_high
     - <= 0.25
     - mV
     -
     -
     -
     -
     -
     -
     - 0.0627
     - droop
     - extracted bootswitch and ota, other blocks schematic
   * - settle_fast_margin
     - <= 0.35
     - mV
     - 0.04304
     - 0.04046
     - 0.03537
     - 0.04056
     - 0.04725
     - 0.06004
     - 0.04727
     - settle_fast
     - extracted bootswitch and ota, other blocks schematic
   * - startup_margin
     - <= 4
     - us
     - 1.4
     - 2.4
     - 1.6
     - 1.4
     - 1.6
     - 1.6
     - 1.6
     - startup
     - extracted bootswitch and ota, other blocks schematic
   * - mode_margin
     - <= 5.1
     - us
     - 3.078
     - 3.078
     - 3.078
     - 3.078
     - 3.078
     - 3.078
     - 3.678
     - mode
     - extracted bootswitch and ota, other blocks schematic

Run: ``signoff run signoff/ibahold.toml`` on commit 53f7070.

The Source column names what each row was computed from. Transistor rows use the extracted layouts of the OTA and the boosted switch, and the schematics of the other blocks, with junction areas on every device and estimated wire capacitance on the longer nets. The control logic is simulated as transistors of its synthesized netlist in the testbenches in which it acts (``mode``, ``startup``, ``supply_fast`` and ``supply_slow``). The others run the analog core with its ``fast`` and ``ready`` inputs driven as the logic drives them, each through 1 kohm. Rows of the model testbenches come from the behavioural model, whose parameters are taken from simulations of one block each at the same corner (see the behavioural model below). Its rows model_fast and model_slow compare it with the analog core on transistors, in records in which the logic does not act.

Behavioural model
-----------------

The behavioural model predicts each held value from the parameters below, for records too long to run on transistors (the SFDR row and ``make linearity``). Every parameter comes from a testbench that instances one analog block of the circuit at the same corner, with the blocks around it as lumped elements taken from the other testbenches, and each testbench refuses to run if it instances any other block. The OTA's testbenches carry the bias generator. The model testbenches run them in the order of the table.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Block
     - Surroundings
     - Parameters
   * - ``switch``
     - boosted switch
     - ideal input source and clocks, 2 pF load with 50 uA drawn each way
     - on-resistance at nine levels, load on clk and clkb
   * - ``ota_dc``
     - OTA and bias
     - follower with a source in series in its feedback, 1 pF load
     - X against vout (gain table and track point), input current, track-loop output impedance (fitted as series R and L with C and R across them), input capacitance
   * - ``sampler_hold``
     - sampling network
     - X, vb and vout held by ideal sources
     - leakage into X, Cs and the capacitance from X, vb and vout to the supplies, load on p1e and p1eb
   * - ``phases``
     - phase generator
     - ideal clock through 100 ohm, each output loaded by its block's capacitance
     - clk fall to p1e fall (release) and to p2 rise (flip), the edges of p1e and p1eb
   * - ``sampler``
     - sampling network
     - p1e and p1eb played back from the phase generator, the OTA as its track-loop network and input capacitance, the switch as its on-resistance
     - pedestal at nine levels, share of a vb step that reaches X, capacitance that vb draws in track
   * - ``ota_step``
     - OTA and bias
     - hold loop of ideal capacitors at the sampling network's values, flip switch as its on-resistance, 1 pF load
     - slew rate each way, small-step time constant, the error that slewing leaves each way with its decay, slow settling part

The model testbenches print each parameter with its block and the lumped elements, and write the parameters to ``parameters_fast.json`` and ``parameters_slow.json`` in their run folders. Rows model_fast and model_slow compare the model with the analog core on transistors at nine input levels. In fast mode the comparison also covers six consecutive full-scale steps (0.4 to 1.2 V and back at 5 MS/s), as an input near Nyquist gives them, and ``agree_mv`` is the larger difference of the two records.

Noise
-----

ngspice has no periodic noise analysis, so every noise figure of this circuit is an estimate from ``.noise`` and kT/C. It adds the output noise of the hold loop to the sampled noise of the track loop, with the low-frequency noise that the auto-zero stores weighted for correlated double sampling.

The specification states noise at 105 C. The model testbenches therefore take noise_uv at 105 C at tt, ss_hot and ff_hot (rows noise_fast and noise_slow), and so do the noise testbenches (rows noise_estimate_fast and noise_estimate_slow). At ss_cold and ff_cold the model testbenches print noise_uv at their own temperature, which no row judges. The estimate meets the specification's 120 uV at every one of these corners in slow mode and at ss_hot in fast mode, and misses it at tt and ff_hot in fast mode. ``signoff/pending`` gives the reason and the least supply current that would meet it.

.. figure:: noise_tt.png

   The ten largest contributions by device, fast mode, tt and 105 C (``spec/noise_fast/tt_temp_105`` of ``signoff run signoff/ibahold.toml`` on commit 53f7070). The fingers of each device of the extracted OTA and switch are summed under the name of their device in the schematic (``xota.xrz*`` is the nulling resistor's parallel segments together), as the noise testbench prints them.

Curves
------

.. figure:: held_error_tt.png

   Held value less input in both modes at tt, for the holds released with ``ready`` high (``spec/function/tt`` of ``signoff run signoff/ibahold.toml`` on commit 53f7070).

.. figure:: settle_tt.png

   Output through the two judged holds of a full-scale step at 5 MS/s and tt, and its distance from the value 2 us into the same hold (``spec/settle_fast/tt`` of ``signoff run signoff/ibahold.toml`` on commit 53f7070).

.. figure:: loop_gain_tt.png

   Loop gain of the OTA in track and in hold at tt, fast mode (``spec/loop_fast/tt`` of ``signoff run signoff/ibahold.toml`` on commit 53f7070).

.. figure:: spectrum_tt.png

   Spectrum of 4096 samples of a full-scale sine near Nyquist, from the behavioural model with the parameters in ``spec/model_fast/tt`` of ``signoff run signoff/ibahold.toml`` on commit 53f7070.

Layout
------

.. figure:: layout_ota.png

   OTA as drawn by ``layout/core.tcl``, picture from ``make layout-png``.

.. figure:: layout_bootswitch.png

   Boosted switch as drawn by ``layout/core.tcl``, picture from ``make layout-png``.
