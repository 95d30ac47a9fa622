Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation against the requirements and the kit's model parameters. Each finding below has a failing case, and the plan was changed for each one. The last column names the bench, project row or test that now covers the case, or the pending entry that will once the part exists.

Cases 11 and 12 come from a second reading of the plan, made the same way. Cases 20 to 23 come from working the control logic's sequences through the whole circuit when it was added, and case 24 from the CPU time of the sign-off run with the logic in place. Cases 25 to 28 come from the design review of the drawn core, which ran the noise testbench on the extracted core and on the schematic and read the model's testbenches. Cases 29 to 32 come from the review of the noise redesign, which ran the settling testbench under mismatch and at the crossing with resistors and capacitors high, the noise testbench with a slow-mode degeneration of the mirror, and the OTA with its bias with ``fast`` stepped.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Hold settling budgeted as one pole from 0.1 V. At ss_hot in fast mode with a 20 MHz loop and 55 to 60 degrees of hold margin, a 0.4 to 1.2 V step leaves 1.2 to 6 mV at 80 ns, and linear settling only starts 0.55 V from the end.
     - high
     - The track loop sets the compensation, so the hold loop is close to first order. A 24 MHz unity-gain frequency at the slow corners and 30 V/us at ss_cold leave about 67 ns.
     - ``settle_fast`` and ``settle_slow`` at every corner. The sizing tool's ``settle`` error (0.35 mV target).
   * - 2
     - Track settling had no budget. A full-scale step kicks X by about 0.42 V at the start of track, and a 45 to 52 degree track margin leaves 1 to 7 mV when p1e falls. Both points of the settling rows carry it, so they cannot see it.
     - high
     - The error at X when p1e falls is held to 0.1 mV at every corner as a sizing error.
     - ``function.memory_mv`` (one level reached from 0.4 V and from 1.2 V, both modes) under the project row ``memory``. The sizing tool's ``memory`` error.
   * - 3
     - A 55 to 70 degree window placed on the hold loop leaves the track loop 37 to 52 degrees, because the track load is 2.1 to 2.5 times larger and beta is 1.
     - medium
     - The sizing window applies to the track loop. The hold loop lands 15 to 25 degrees higher.
     - ``pm_track_fast``, ``pm_track_slow``, ``pm_hold_fast`` and ``pm_hold_slow`` at every corner. The tool's ``pm_track_low`` and ``pm_track_high`` errors.
   * - 4
     - A minimum-size auto-zero switch is 3.6 to 100 kohm at ss_cold and 1.62 V, a 1 to 20 MHz pole in the track loop, so the track margin falls below 45 degrees.
     - high
     - The switch is sized for a pole at three times the track crossover. It is a transmission gate of 4 um devices.
     - ``loop_fast`` and ``loop_slow`` use the real switch and Cs. The tool's loop benches are the same decks.
   * - 5
     - A transmission gate on vb is off at mid-scale at ss_cold and 1.62 V (thresholds with body effect add to about 1.95 V). It puts a 5 to 13 MHz pole in the hold loop, which benches at 0.4 and 1.2 V never see.
     - high
     - The flip switch is a second boosted switch.
     - ``loop_fast`` and ``loop_slow`` at vout of 0.4, 0.85 and 1.2 V. ``function`` at nine levels.
   * - 6
     - The noise budget summed to 100 uV, but with track noise flipped by 1/beta, the output stage and the 1 kohm vcm source it is 120 to 140 uV at ff_hot.
     - high
     - Cc near 5 pF, gm8 at most a quarter of gm7, a long-channel mirror and an on-chip vcm filter.
     - ``noise_fast`` and ``noise_slow`` (model), pending until the model is built. The sizing tool's ``noise`` error from ``.noise`` at 105 C.
   * - 7
     - 50 V/us held only at typical. At ss_cold with the resistor and Cc high, a constant-gm tail gives 19 to 37 V/us.
     - medium
     - Slew budgeted at ss_cold. The bias sums a constant-gm core and a threshold-over-R core, so ss_cold keeps 85 percent of the typical current.
     - ``settle_fast`` at ss_cold. ``supply_fast`` and ``supply_slow``.
   * - 8
     - ``ready`` rose 16 samples after reset while start-up may take 5 us, and no bench covered a slow to fast change.
     - medium
     - ``ready`` withholds 32 samples. A mode bench measures the slow to fast change.
     - ``startup``. The mode bench and ``ctrl_bench`` are pending until the control logic is built.
   * - 9
     - In an AC loop bench the bootstrap capacitor is open at DC. The boosted gate floats, the switch can read off, and the track margin reads about 20 degrees high.
     - medium
     - Loop benches put DC paths on X and on each boosted gate, and refuse an operating point with a switch off. A transient step is run beside the AC margin.
     - ``loop_fast`` and ``loop_slow`` (the post check fails on a gate below 1 V, and prints ``pm_step_track_deg`` and ``pm_step_hold_deg``). Test ``test_loop_refuses_a_switch_that_is_off``.
   * - 10
     - A wrapped phase turns -200 degrees into +160, so an unstable loop passes. In the tool, a NaN in a list given to max can hide a failed corner.
     - medium
     - The margin is read from the unwrapped phase at the first 0 dB crossing. A failed or non-finite figure scores a fixed error above any real one and is printed as binding.
     - Tests ``test_unstable_three_pole_loop_reads_negative`` and ``test_failed_figure_binds_in_every_position``.
   * - 11
     - ``ready`` stays high for the first fast samples after a mode request. Edges 1 and 2 after ``speed`` rises only fill the synchronizer, so the holds they start run at slow-mode current and are read at 80 ns.
     - high
     - ``ready`` is forced low whenever the synchronized ``speed`` differs from the mode register, and the 32-sample count runs after the register changes.
     - The rule is part of the control logic's description. A simultaneous speed and clock-rate change in ``ctrl_bench`` is pending with the logic.
   * - 12
     - Track-phase settling is measured as ``memory_mv`` but no row limits it. At ss_cold with a 45 degree extracted track margin, about 2 mV can remain at X when p1e falls while every included row passes.
     - high
     - The project row ``memory`` limits ``function.memory_mv`` to 0.1 mV at every corner, measured in both modes.
     - ``memory`` in ``signoff/ibahold.toml``. Its extracted form follows the layout.

Review of the first cut
-----------------------

The first cut on transistors was reviewed with the project's testbenches run on the schematic at the locked corners and at crossings of the supply, temperature and process ranges. The findings are numbered as in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The output stage was budgeted as 53 uV, but its noise integrates to gamma (1 + gm8/gm7) kT/CL, raised by the nulling resistor with M7's gate capacitance. The old estimate was 194 uV.
     - high
     - One estimate by device, with five recorded changes of the circuit. The estimate is still above 120 uV, and M8 on its own bias is not built.
     - ``tests/test_noise.py``, ``noise_fast`` and ``noise_slow`` with the project rows ``noise_estimate_fast`` and ``noise_estimate_slow``, which stand unmet in ``signoff/pending``.
   * - 12
     - M5 and M8 mirror the reference diode through the unfiltered ibias gate, which adds about 50 uV of bias noise.
     - high
     - A capacitor of about 20 pF from ibias to vdd, which the drawn OTA also needed for track memory.
     - The per-device breakdown of ``noise_fast`` (at most 5 uV a bias device).
   * - 13
     - The tool divided all track noise by beta and integrated 1/f noise from 10 kHz.
     - medium
     - One estimate, with the X side scaled by 1 + Cp/Cs, the vb side one for one and correlated-double-sampling weighting, shared by the tool and the noise testbenches.
     - ``test_rc_gives_kt_over_c`` (kT/C at 105 C within 3 percent) and the other cases of ``tests/test_noise.py``.
   * - 14
     - At fs, 1.62 V and 105 C the input pair falls into triode, and ``settle_fast`` reads 1.76 mV.
     - high
     - The pair's wells go to vdd.
     - The crossing table and the project row ``settle_fast_fs_hot``.
   * - 15
     - The search ran at tt only, and the lvt mirror and the 8 um auto-zero switch were set by hand after it.
     - medium
     - The tool runs the five corners and fs_hot in both modes, with the mirror as a fixed input, the auto-zero width as a variable and the drawn blocks' extracted capacitors added to their schematics.
     - ``sizing/size.log``, a search of 180 evaluations over the six corners and both modes, whose sizes are committed except the auto-zero switch, set back to 10 um by hand for the ``memory`` row at fs_hot; ``sizing/corners.log`` for the committed sizes, whose track margin is 0.7 degrees above the window at ss_cold in slow mode (pending).
   * - 16
     - The loop testbenches' 100 Mohm gate holders let ``loop_slow`` find an operating point with the sampling switch off at fs, 1.62 V and 105 C.
     - medium
     - Each boosted gate is driven through a switch that its own phase closes.
     - ``loop_fast`` and ``loop_slow`` in the crossing table.
   * - 17
     - When vcm rises with vdd over 10 us, vcmf is still 45 to 77 mV low when ``ready`` would rise.
     - medium
     - While ``ready`` is low, a switch shorts the filter resistor. The ``startup`` testbench ramps vcm with vdd and watches vcmf as well as the supply current.
     - ``startup`` with the project row ``vcmf_ready`` (vcmf within 1 mV of vcm when the first sample after the ramp is released).
   * - 18
     - p1 falling to p2 rising takes 0.394 ns at ff_cold against 0.5 ns.
     - low
     - Longer delay stages in the phase generator.
     - ``phases`` with the project rows ``phase_nonoverlap``, ``phase_nonoverlap_max`` and ``phase_p1e_lead``.
   * - 19
     - Benches called the optimizer's post script, the tool edited deck text, and fast and slow decks repeated each other.
     - low
     - A ``measure`` package, one deck body a bench family, sizes passed in an included file, and the start-up deck including the top level.
     - ``test_benches_take_their_measurements_from_the_measure_package`` and the tool's tests.
   * - 20
     - ``speed`` raised together with a change of the clock to 5 MS/s. ``speed`` needs two rising edges through the synchronizer, so ready stays high for a sample taken at 5 MS/s in slow mode, whose error is several millivolts.
     - high
     - The datasheet asks for the slow clock for three samples after ``speed`` rises. Taking ``ready`` from the first synchronizer flop was rejected, because a metastable sample could then reach ``ready`` and the mode register differently.
     - The ``mode`` testbench with the project rows ``mode`` and ``mode_ready``, and the clock-rate sequences of ``ctrl_bench``.
   * - 21
     - ``ready`` is decoded from the count and the mode register without a flop of its own. At the edge where the mode register and the count change together it could glitch high.
     - low
     - None, because a registered ``ready`` would be a sample late for the pending-change term. The transistor check of the gate-level netlist at tt and at ss, 1.62 V and -40 C showed at most 6.1 mV on ``ready`` at that edge.
     - ``ctrl_bench`` (checks 1 ns after every edge) and the ``mode``, ``startup`` and supply testbenches, which run the gate-level netlist as transistors.
   * - 22
     - The reset is released asynchronously, so near a clock edge the count can leave reset one edge late.
     - low
     - None. The only effect is that ``ready`` rises one sample later, and the mode register stays in slow mode either way. The flow's constraints drop the removal check on ``rst_n`` for this reason.
     - ``ctrl_reset`` and the reset-in-a-count sequences of ``ctrl_bench``.
   * - 23
     - The switch that bypasses the vcm filter puts its channel charge on the 20 pF filter capacitor when ``ready`` rises, and that step decays with the filter's 4 us.
     - medium
     - A minimum-size switch, about 0.2 fC or 0.01 mV.
     - ``startup`` with the project row ``vcmf_ready``, and the held values of ``mode`` before and after ``ready`` rises.
   * - 24
     - With the logic's 36 cells as transistors and a 7.4 us reset prologue in every transient testbench, each time point costs about nine times as much, and ``signoff run signoff/ibahold.toml`` did not finish in two hours on 8 cores (``function`` about 30 minutes a corner).
     - high
     - An analog-core top level, ``ibahold_core``, whose ``fast`` and ``ready`` the testbenches in which the logic does not act drive directly, after a five-sample warm-up. The logic stays as transistors where it acts.
     - The ``mode``, ``startup``, ``supply_fast`` and ``supply_slow`` testbenches on the whole circuit, and the CI wall time that ``.ci/run`` prints.
   * - 25
     - The pending noise rows said that each of five attempts missed ``settle_fast`` or ``memory`` at tt or ss_hot. The 4 pF attempt met ``settle_fast`` at tt and was reverted before any other corner ran, and the 10 pF attempt read 9.1 mV, a loop left mis-compensated, so the record did not show the rows out of reach.
     - high
     - The old attempts' text corrected (design notes, output noise estimate), and eight new attempts, each re-balanced and run at the six corners that it moves, recorded with their figures (design notes, output noise with the unused supply current).
     - The attempts in the design notes; ``signoff/pending`` names the best figure and the binding limits.
   * - 26
     - The noise analysis read M7's term as kT/C of the output node. It was 2.2 times that in power, the nulling resistor, M8 and the mirror each gave about 50 uV, and 0.24 mA of the fast mode's budget was unused.
     - high
     - A testbench of one device gives the kit's NMOS models a channel-noise factor near 2 and the lvt PMOS near 1, which is why M7 and the mirror lead. The output node got 5 pF and the output stage 1.6 times its current, M8 a bias of its own, the mirror a lower gm (35 instead of 55 um), the nulling resistor six segments and Cc 7.2 pF. Indirect compensation was tried and raised the estimate to 222 uV (design notes). The sizing tool sizes the output capacitor, M8's bias and the mirror's length, and noise is a target that it must reach (``make size``).
     - ``noise_estimate_fast`` and ``noise_estimate_slow`` at tt, ss_hot and ff_hot; the breakdown that ``python3 -m measure.noise`` prints by schematic device.
   * - 27
     - The output's step moved the shared gate of M5 and M8 through M8's drain, and the gate's 20 pF recovered over about 120 ns, a tail in every hold (+0.10 mV at 80 ns at tt).
     - medium
     - M8 on a gate of its own, with its own diode and filter capacitor, so the output's step no longer reaches the tail's gate. The drawn coupling from out to ibias fell from 47 fF to 3.8 fF (extracted OTA), and ``settle_fast`` fell from 0.102 to 0.033 mV at tt and from 0.310 to 0.093 mV at fs_hot (CI runs on 5913964 and 8a89807).
     - ``settle_fast`` and ``settle_slow`` at every corner, fs_hot included.
   * - 28
     - The model's sampling-network testbench ran the phase generator, the sampling network, the OTA and the bias, and its OTA testbench was the hold loop with the flip switch as a resistor. A slip inside those blocks moved the model and the transistors together: the auto-zero switch on p1 changed ``model_fast`` by only 0.088 mV, and the planted model fault had to swap the top level's inputs.
     - medium
     - Each model testbench instances one block (the OTA with its bias), with the other blocks as lumped elements from their own testbenches, and refuses to run with any other block. The model keeps the error that slewing leaves in each direction and fits the slow part first. ``model_fast`` also compares six consecutive full-scale steps. With the auto-zero switch on p1, ``model_fast`` at tt reads 0.367 mV (design notes, model parameters from one block each).
     - ``model_fast`` and ``model_slow`` at every corner (at most 0.097 and 0.077 mV, both at ff_cold, in the CI run on b1cdb23, which caught both planted faults), ``test_each_block_testbench_instances_one_block``, and the planted faults ``fault_circuit_model`` and ``fault_circuit_phase``.
   * - 29
     - ``settle_fast`` at fs_hot passed by a cancellation. It read 0.093 mV at nominal but 0.134 to 0.600 mV over six mismatch samples, and 0.652 and 0.747 mV with M8's current moved by -5 and +5 percent. The 80 ns point fell where an overshoot after a 50 ns slew met an undershoot.
     - high
     - The output stage got its slew margin (case 30), and with it the rise at fs_hot no longer overshoots. It then settled with the hold loop's own time constant, 8.6 ns at a crossover of 13.6 MHz, and read 1.3 mV, so Cc went from 7.2 to 6.0 pF in fast mode with the tail at 160 uA. The sizing tool judges settling with M8's current at +5 and -5 percent in fast mode at every corner.
     - The project row ``settle_fast_mismatch`` (ten samples each at fs_hot and ff_rc_high, every sample within 0.5 mV), unmet by one sample (0.508 mV at fs_hot) and pending; ``settle_fast`` and ``settle_fast_margin`` at the seven corners; the sizing tool's settling target.
   * - 30
     - At the ff process with resistors and capacitors high, 1.62 V and 105 C, M8 carried 1.97 times the tail where the rising slew needs about 2. M7 fell from 275 to 32 uA during the rise, and its gate's recovery left 0.95 mV at 80 ns (``settle_fast``) and 0.986 mV of ``droop``.
     - high
     - M8 at 89 times its diode (about 490 uA at tt) against a tail of 160 uA, so that M8 carries at least 1.25 times the tail times 1 + C_out/Cc at every corner, which leaves M7 a fifth of its current through the rise. The crossing is the sign-off corner ``ff_rc_high`` and a corner of the sizing search, which carries the condition as M7's smallest current over its quiescent one.
     - ``settle_fast`` and ``settle_fast_mismatch`` at ``ff_rc_high``, the project row ``droop_ff_rc_high``, the sizing tool's slew error, and the crossing table.
   * - 31
     - The pending rows called both noise rows out of reach, but a degeneration of the mirror in slow mode alone took ``noise_slow`` at ff_hot from 131.0 to 119.4 uV on the schematic. The notes also took 0.65 mA as the fast mode's supply limit, where the row is 0.7 mA.
     - high
     - In slow mode 5.6 kohm under each mirror device and 1.5 pF more Cc, and the slow-mode series resistor removed. The least supply current that meets 120 uV in fast mode was derived from the measured terms and stands in the pending row (design notes, output stage slew and slow-mode noise).
     - ``noise_estimate_slow`` and ``noise_slow`` at tt, ss_hot and ff_hot; the pending rows of the fast mode's noise.
   * - 32
     - M8's 20 pF gate filter was charged by 5 uA (1 uA in slow mode), so M8's gate settled within 1 mV 4.23 us after ``fast`` rose at fs_hot, and ``startup`` read 4.8 us at ss_cold and ``mode`` 5.88 us at fs_hot.
     - medium
     - While ``ready`` is low a second diode at M9's current density, fed with four times M9's current, is joined to the gate through an lvt transmission gate, and released when ``ready`` rises. A regular PMOS switch there was off at ss_cold, where the gate sits 0.76 V above ground.
     - ``startup`` and ``mode`` at every corner, with the project rows ``startup_margin`` and ``mode_margin``.

