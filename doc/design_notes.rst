Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures name the run that showed them. All runs are schematic simulations.

Slow-mode settling spoiled by common-mode kickback
--------------------------------------------------

``settle_slow`` read 0.70 mV at tt against 0.5 mV (``signoff sim signoff/ibahold.toml settle_slow --corner tt``), and ``droop`` read 0.15 mV at tt. The held output drifted for the whole 2 us hold. A probe of the inner nodes showed vcmf pulled 13 mV low while X swings away from the common mode at the start of hold. The input pair couples the tail step into its other gate, and the 200 kohm and 5 pF filter then recovers with a 1 us time constant, so X and the output follow the recovery.

The filter capacitor was raised to 20 pF with the resistor unchanged. The kick is four times smaller and recovers with a 4 us time constant, so it barely moves between the early and the late reading. ``settle_slow`` fell to 0.042 mV, ``settle_fast`` to 0.076 mV and ``droop`` at tt to 0.072 mV in the same runs. The larger capacitor also makes the vcm noise more strongly correlated between track and hold.

Slow-mode track margin of the OTA
---------------------------------

With one nulling resistor sized for fast mode, the slow-mode track margin was 49.7 degrees at ff_hot, because gm7 falls fivefold and the zero moves into the right half plane. About 680 ohm of res_high_po is now in series with the nulling resistor and is shorted by an lvt switch on ``fast``. The block check gave 57.6 degrees at ff_hot in slow mode.

Poly resistor multiplier ignored
--------------------------------

The kit's ``res_high_po_0p35`` wrapper passes ``mult`` to an inner device that ignores it. One instance with ``mult=4`` measured 1958 ohm, the same as ``mult=1``. Parallel resistors are therefore separate instances (``xrz1`` to ``xrz4``).

Bias current at ss_cold
-----------------------

A single constant-gm core on pfet_01v8_lvt gave 63 percent of its typical current at ss_cold, which would cut the slew rate below 30 V/us. A second core, whose current is a threshold voltage over a poly resistor, runs the other way with temperature. Summing the two 1:1 gave 85 percent at ss_cold and 111 percent at ff_hot. The threshold core oscillated at tt until a 0.8 pF capacitor was placed on ``vt_drive`` to make it the dominant pole.

Boosted switch stress
---------------------

In the textbook form, the clamp that discharges the boosted gate to ground saw more than vdd at the falling clock edge, and the bootstrap capacitor's bottom plate fell to -0.45 V at turn-on. The gate is now dumped onto the bottom plate through an NMOS driven from the gate of the PMOS that passes the top plate. The bottom-plate pull-down is driven through a two-inverter delay from ``clkb``. The three NMOS devices that carry the boosted gate have their body on the bottom plate, so the layout must place them in an isolated p-well over a deep n-well tied to vdd. That junction capacitance is not in the schematic.

Still open: at the clock edges the input, follow and discharge devices see up to 0.17 V above vdd for less than 0.5 ns (ss_cold, block check of the switch). A stronger pull-down halves the excess but slows turn-off at ss_cold beyond 1 ns.

Settling bench hold too short
-----------------------------

The first ``settle_fast`` deck held for exactly 2 us, so the reading 2 us into the hold fell on the next rising clock edge, and the post script refused the record. The hold now lasts 2.05 us.

Loop bench control variables
----------------------------

In the loop deck a vector made after ``op`` is lost once an AC analysis makes a new plot, so the hold phase could not be set from it. The supply value is now copied into a control variable with ``set`` right after ``op``.

Time-step check
---------------

The plan suspected that ngspice's step control could hide a sub-millivolt settling error. ``settle_fast`` at tt was rerun from the sign-off deck with the maximum step halved from 0.5 ns to 0.25 ns. The error moved from 0.07617 mV to 0.07616 mV, so the benches keep their steps. This was run on the design before the first sizing run, at tt only.

First sizing run at tt
----------------------

``make size`` ran the minimax search at tt in both modes for its full 300 evaluations (``sizing/size.log``). Noise bound at every step. The tool's estimate fell from 238 uV to 194 uV in fast mode against 120 uV, with Cc at the top of its range (6.8 pF) and the nulling resistor cut from about 510 to 370 ohm. Most of that noise lies between 100 MHz and 1 GHz. It comes from the output stage's noise current, which flows through the nulling resistor and 1/gm7 into the output capacitance. The budget's output-stage term assumed a gm-limited output and is about half of this.

Because noise could not be met, the search was free to spend every other margin up to the noise error. The DC gain fell to 64 dB at tt against the 70 dB budget. At the other corners, which the run did not see, ``settle_fast`` rose from 0.111 to 0.540 mV at ff_hot, ``droop`` from 0.109 to 0.538 mV at ff_hot, and ``memory`` at ss_hot from 0.118 to 0.301 mV (full ``signoff run`` before the sizes were written, and again after they were written and the OTA wire loads added). The same runs show every other row still met at every corner. The next two entries give the causes of the three misses and their fixes.

The noise term still has to come down in the circuit rather than in the optimizer. A separate bias for M8 (gm8 is about half of gm7) and a smaller nulling resistor with more Cc are the candidates.

Input pair in triode at ff_hot
------------------------------

The ``settle_fast`` miss at ff_hot (0.540 mV) was a slow climb of the output, at about 13 V/us against 25 V/us at tt, and the 0.538 mV of ``droop`` was the end of the same climb. A transient with the device currents saved (``settle_fast`` deck at ff_hot, run by hand) showed that the off-side input device still carried 52 uA of the 196 uA tail while X was 0.4 V below vcmf at the start of the hold. At rest the mirror diode sat at 0.75 V and the tail at 0.87 V, because the lvt PMOS threshold is only 0.17 V at ff_hot. The on-side device thus had 0.12 V across it against a saturation voltage of 0.16 V: it was in triode even with no signal, and with X low it could not take the tail current alone. The OTA also had a 24 mV systematic offset at ff_hot (X at 0.576 V against vcmf at 0.600 V), which the auto-zero removes.

Three changes were tried, each with ``settle_fast`` at ff_hot and ``function`` at ss_hot run by ``signoff sim``:

1. Tail and output-stage currents raised 1.35 times: ``settle_fast`` at ff_hot grew to 0.845 mV, because the higher tail voltage opened the off-side device further. ``memory`` at ss_hot fell to 0.124 mV. Reverted.
2. Mirror widened from 52.6 to 120 um: the pair regained 0.07 V of margin at ff_hot and ``settle_fast`` read 0.074 mV, but the larger mirror pole capacitance slowed the track loop and ``memory`` at ss_hot rose to 0.430 mV. Reverted.
3. Mirror made of nfet_01v8_lvt at the same size, with the raised currents of the first try still in place: the pair had 0.08 V of margin at ff_hot, ``settle_fast`` at ff_hot read 0.098 mV and ``memory`` at ss_hot 0.150 mV. Kept, and the currents were then set back to the sizing tool's values.

With the lvt mirror, the sizing tool's currents and the wider auto-zero switch of the next entry, the mirror diode sits at 0.60 V at ff_hot and the on-side device has 0.25 V across it against a saturation voltage of 0.13 V (the ``settle_fast`` deck at ff_hot, run by hand). The full ``signoff run`` on commit b251da3 gives ``settle_fast`` 0.063 mV and ``droop`` 0.066 mV at ff_hot.

Track settling after a full-scale hold at ss_hot
------------------------------------------------

The ``memory`` miss at ss_hot (0.301 mV) came from the track phase that follows a 1.2 V hold. When the track phase starts, the sampling switch pulls the bottom plate from 1.2 V to the input and kicks X down, the OTA slews its output up, and X then overshoots to 0.96 V through the auto-zero switch before it comes back. With X and vout near 0.9 V the 4 um transmission gate has little overdrive on either device at ss_hot, so its resistance with Cs formed a slow pole in the large-signal recovery. Read at the falling edge of p1e, X was still moving by 0.1 mV/ns, 1.3 mV off 10 ns earlier.

Both devices of the auto-zero switch were widened from 4 to 8 um, with the lvt mirror above and the sizing tool's currents. ``memory`` at ss_hot fell to 0.043 mV (``signoff sim`` of ``function`` at ss_hot; 0.043 mV at worst over the corners in the full run on b251da3) and the fast-mode track margin at ss_hot rose from 63.2 to 68.9 degrees. The larger switch injects more charge, but X is always near vcm when it opens, so the injection mostly adds an offset: the held-value error at tt rose from 1.3 to 2.5 mV, against 12 mV allowed.

Output noise estimate
---------------------

The estimate is ``measure/noise.py``, read by the ``noise_fast`` and ``noise_slow`` testbenches and by the sizing tool. Each testbench runs ``.noise`` twice on the track and hold loops with the real blocks. In hold it reads vout with the 1 pF ADC load. In track it reads vb less (1 + Cp/Cs) times X, where 1 + Cp/Cs is measured in the same deck as the hold-loop gain from an offset source in series with the OTA's input. Every device of the OTA, the bias, the vcm filter and the pins' source resistors is weighted in both parts by a smooth form of the correlated-double-sampling factor 4 sin^2(pi f T), because the auto-zero stores their low-frequency noise and finds it again. T is 80 ns in fast mode and 400 ns in slow mode. The two parts add in power. The gate holders and the X servo of the testbench are left out.

On the circuit of commit befee30 the estimate at tt and 105 C is 170.9 uV in fast mode (142.6 uV in hold, 94.2 uV in track) and 168.8 uV in slow mode. The sizing tool's older figure of 194 uV integrated the OTA's 1/f noise from 10 kHz without the weighting.

With the input pair's wells moved to vdd (the entry below), the figure at 105 C is the following (``signoff sim`` of ``noise_fast`` and ``noise_slow`` with ``--at temp=105``):

======  ========  ========
Corner  Fast, uV  Slow, uV
======  ========  ========
tt      171.5     170.9
ss_hot  165.4     164.4
ff_hot  178.5     178.5
======  ========  ========

In fast mode at tt the hold part was then 139 uV, of which M7 gave 96 uV, M8 52 uV, the four nulling resistor segments 54 uV together and the input pair and mirror 56 uV together. The track part was 100 uV, with M7 at 54 uV, the input pair and mirror 56 uV, the auto-zero switch 31 uV and the 200 ohm source resistance of the testbench 24 uV. This entry first read M7's term as gamma kT/C of the output node, so that only more capacitance at vout would lower it; the next entry shows that reading was wrong.

Five changes were tried on top of the wells on vdd, each with ``noise_fast`` and ``noise_slow`` at tt and 105 C, all by ``signoff sim`` on the schematic. Each changed the output capacitance or the nulling resistor alone, without scaling the second stage, so what they show is a loop left mis-compensated, not a floor:

1. A 2 pF MIM capacitor from vout to vss: 139.9 uV fast and 143.9 uV slow, with the track margin at tt down from 72 to 66 degrees. ``settle_fast`` missed at ss_hot with 0.82 mV, and ``droop`` read the same 0.82 mV. Reverted.
2. A 4 pF output capacitor: 129.0 uV fast and 134.4 uV slow, and ``settle_fast`` at tt rose from 0.033 to 0.207 mV, which meets its row. It was reverted before any other corner ran, so this attempt did not show a miss.
3. The 2 pF output capacitor with Cc raised from 6.8 to 10 pF and the tail current and pair width raised 1.5 times: 130.2 uV fast and 134.4 uV slow, but ``settle_fast`` at tt read 9.1 mV, a loop left without a search for its compensation. Reverted.
4. The 2 pF output capacitor with the nulling resistor cut from four to six parallel segments: 141.4 uV fast and 145.0 uV slow; ``memory`` at ss_hot read 0.525 mV in ``function``. Reverted.
5. A 1 pF output capacitor with six segments: 150.3 uV fast and 153.5 uV slow, with ``memory`` at ss_hot 0.305 mV. Reverted.

Input pair wells
----------------

With the input pair's wells on the tail, the lvt threshold at the fs process, 1.62 V and 105 C left the pair's drains less than a saturation voltage above the mirror, so ``settle_fast`` missed there by more than three times. The wells now go to vdd. The body effect raises the pair's source-gate drop and gives the pair back its headroom. The cost is more capacitance at X, since the gate-to-well capacitance is no longer bootstrapped by the tail, and 1 + Cp/Cs rose from 1.022 to 1.109 at tt. On the five corners ``memory`` at ss_hot reads 0.036 mV (``function`` by ``signoff sim``).

Loop bench gate holders
-----------------------

The loop testbenches held each boosted gate at vin + vdd or vout + vdd through 100 Mohm, because the bootstrap capacitor is open at DC. The switch's DC equations also have a solution with the switch off, and ngspice found it at the fs process with 1.62 V and 105 C: the sampling switch's gate sat 0.31 V above vb, and ``loop_slow`` refused its operating point. Each gate is now driven through a voltage-controlled switch (1 ohm closed, 1 Tohm open) that its own phase closes, p1 for the sampling switch and p2 for the flip switch. Against the old holders every margin at the five corners is the same to three decimals. At fs, 1.62 V and 105 C ``loop_slow`` reads 66.7 and 74.3 degrees (track and hold) and ``loop_fast`` 66.4 and 78.7 degrees. The fs and sf runs were made from the ss_hot deck of ``signoff sim`` with the fs or sf model files, at high, nominal and low resistors and capacitors. With ``--at vdd=1.62,1.98 --at temp=-40,105`` on the five corners, all 40 runs converge, with the lowest track margin 64.2 degrees at ff, 1.62 V and 105 C.

Phase timing
------------

The first phase generator's delay stages were 0.5 um long, and p1 falling to p2 rising took only 0.394 ns at ff_cold. The p2 delay devices are now 1 um long and the p1 delay devices 0.8 um. The ``phases`` testbench measures the gaps at half the supply, and it counts the lead of the auto-zero phase from the later of the p1e fall and the p1eb rise, because the auto-zero switch is a transmission gate that opens only once both have moved. ``signoff sim`` of ``phases`` at the five corners gives the following.

======================  ====================  ===============
Figure                  Worst                 Row
======================  ====================  ===============
Shortest gap            0.727 ns at ff_cold   at least 0.5 ns
Longest gap             1.746 ns at ss_hot    at most 3 ns
Auto-zero lead over p1  0.517 ns at ff_cold   at least 0.3 ns
======================  ====================  ===============

The 3 ns bound keeps the phases within the 3 ns that the hold budget leaves them out of 80 ns at ss_cold. At the fs and sf crossings the shortest gap is 0.78 ns and the shortest lead 0.56 ns.

Drawn OTA and switch
--------------------

``layout/core.tcl`` draws both blocks from the PDK's device generators, and ``signoff/ota.toml`` and ``signoff/bootswitch.toml`` pass DRC and LVS on them. ``signoff/ibahold.toml`` simulates both extractions, the switch in both of its places. Four changes to the schematic came with the drawing.

1. The estimated wire loads of the OTA (20 fF on out, 10 fF on first and on tail) were removed, because LVS refuses ideal elements and the extraction now gives the loads. It gives about 300 fF on out, 150 fF on first and 210 fF on tail. The sizing tool's schematic testbenches no longer see any of these.
2. The slow-mode resistor segments were lengthened from 0.4 to 0.52 um, since 0.5 um and less fails the poly rule P+poly.1a. The slow-mode resistance rose from about 515 to 590 ohm and the slow-mode margin at tt from 78.2 to 79.2 degrees (a unity-gain testbench of the OTA alone).
3. The first drawing put Cc over the current sources with its bottom plate on out. The extraction then held 90 fF from out to ibias, and ``settle_fast`` at ss_hot rose to 0.529 mV with ``droop`` at 0.533 mV there. Deleting that one capacitor from the extracted netlist brought ``settle_fast`` back to 0.016 mV, so the output step upset the shared gate of M5 and M8, which only the reference diode restores. The capacitor is now connected with its bottom plate on the quiet zero node. ``settle_fast`` at ss_hot then read 0.236 mV.
4. About 47 fF from out to ibias remained in M8's own drain wiring, and ``memory`` at ss_hot read 0.182 mV in ``function``. Deleting the out or the ibias couplings from the extraction gave 0.049 and 0.052 mV. A capacitor from ibias to vdd was tried by adding it to the extracted netlist: 5 pF gave 0.101 mV and 20 pF 0.047 mV. The OTA now has a pfet_01v8_lvt capacitor of 360 by 8 um (about 20 pF) on the gate, drawn as four units so that no diffusion lies 15 um from its ring. With it ``memory`` reads 0.052 mV at worst (ss_cold), ``settle_fast`` 0.120 mV at worst (ff_hot) and ``droop`` 0.126 mV at ff_hot, all with ``signoff sim`` at the five corners on the extracted core. The capacitor also filters the bias block's noise, which now adds at most 5 uV a device to the estimate, against 15 uV before.

On the extracted core the noise estimate is lower than on the schematic (162.2 against 173.3 uV at tt, 105 C, fast mode), because the extracted wiring adds capacitance at out.

Settling at the fs crossing
---------------------------

With both blocks extracted, ``settle_fast`` at the fs process with high resistors and capacitors, 1.62 V and 105 C read 0.527 mV. The 0.4 to 1.2 V hold was still 132 mV short 40 ns into the hold, so the output was slew limited: that crossing has the slow PMOS, the lowest bias current and the largest Cc. Widening the tail device in the extracted netlist from 404 to 444 um gave 0.070 mV and to 480 um 0.280 mV, where the faster step overshoots. The tail device is now 444 um, by hand after the sizing run, and ``settle_fast`` there reads 0.316 mV on the redrawn layout. ``memory`` at the same crossing then read 0.110 mV, so both devices of the auto-zero switch were widened from 8 to 10 um (12 um gave 0.042 mV with 0.5 mV more injection at tt). The crossing is kept as the sign-off corner ``fs_hot`` with the project row ``settle_fast_fs_hot`` at both supply ends. At the six corners on the extracted core (``signoff sim`` of every row's testbench), ``memory`` reads 0.058 mV at worst (fs_hot), ``settle_fast`` 0.316 mV (fs_hot), the held-value error 4.06 mV (ff_cold) and the fast-mode supply current 0.551 mA (ff_cold).

Mismatch
--------

The ``offset`` testbench prints the held-value offset (``offset_mv``) and the OTA's own input offset in track, X less vcmf 1 ns before p1e falls (``ota_offset_mv``). The second spread shows that the sampled mismatch reaches the input pair and the mirror, and the first shows how much of it the auto-zero removes. Each corner below is one ``signoff sim`` of ``offset`` with 30 samples, on the extracted OTA and switch of commit e888ea5 for ss_cold and ff_hot, and on the schematic of the first refactored testbench (before the OTA was drawn) for tt.

=======  ===========================  ==========================
Corner   ``offset_mv``, mean, sigma   ``ota_offset_mv``, mean, sigma
=======  ===========================  ==========================
tt       2.107 mV, 0.006 mV           2.968 mV, 0.93 mV
ss_cold  1.771 mV, 0.010 mV           2.743 mV, 1.23 mV
ff_hot   3.760 mV, 0.011 mV           0.850 mV, 1.21 mV
=======  ===========================  ==========================

The auto-zero reduces the spread about a hundred times. What is left of the held-value offset is mostly the auto-zero switch's charge injection, which does not depend on the mismatch.

Slew at the crossings with resistors and capacitors high
--------------------------------------------------------

The crossing run on commit e888ea5 met every row that binds at its conditions, but ``settle_fast`` at the ff process with resistors and capacitors high, 1.62 V and 105 C read 0.4965 mV against 0.5 mV, and ``droop`` read 0.28 to 0.51 mV at 1.62 V and 105 C with high resistors and capacitors at tt, ff and fs. ``droop`` binds only at ff_hot, and at these crossings it measures the end of the same slew-limited settling. Cc was cut in the extracted netlists of those runs: 55.4 um sides gave 0.402 mV at the ff crossing and 0.360 mV at the fs one, 53 um 0.238 and 0.254 mV, and 50 um 0.101 and 0.124 mV. Each step costs noise, as the first stage's share grows with kT/Cc. With the layout redrawn, a full ``signoff run`` gave a noise estimate at ff_hot, fast mode, of 170.2 uV with 58 um, 177.5 uV with 53 um and 182.9 uV with 50 um, and a fast track margin at ff_hot of 65.1, 60.3 and 57.0 degrees. Cc is now 53 um (5.7 pF), by hand after the sizing run, which keeps twice the margin at the worst crossing for 4 percent more noise.

The crossing run on commit 41711f1 (``python3 tools/crossings.py --jobs 6 --commit HEAD``) met every row in all 360 cases. Its worst figures are 0.241 mV of ``settle_fast`` and 0.072 mV of ``memory`` at the fs process with high resistors and capacitors, 1.62 V and 105 C, and 57.3 degrees of fast track margin at the ss process with low resistors and capacitors, 1.62 V and 105 C.

Control logic in the whole circuit
----------------------------------

The control logic (``rtl/ibahold_ctrl.sv``) now drives the bias and the OTA's ``fast`` input, and its gate-level netlist from the flow's synthesis step runs as sky130_fd_sc_hd transistors in the whole circuit (since then only in the testbenches in which it acts; see the analog core below). Its mode register resets to slow mode, and ``ready`` stays low for 32 samples after reset. Each testbench of the whole circuit therefore starts with a prologue (``benches/prologue.sp``): ``rst_n`` is released in the first hold, 37 samples run at 5 MS/s, and the measured record starts at 7.4 us, where ``ready`` has been high for two samples. The prologue now clocks those samples at 20 MS/s (run time of the testbenches in which the logic acts, below). The post scripts judge only holds in which ``ready`` is high, and the settling post script refuses a record in which ``ready`` is low during a judged hold.

A slow to fast change cannot be marked by ``ready`` at once, because ``speed`` passes a two-flop synchronizer. ``ready`` falls at the second rising edge after ``speed`` rises, and the mode register takes it at the third. If the clock were raised to 5 MS/s together with ``speed``, the samples in between would be taken at 5 MS/s in slow mode with ``ready`` high. Taking ``ready`` from the first synchronizer flop would close that gap but lets ``ready`` and the mode register resolve a metastable sample differently. The datasheet therefore asks you to keep the slow clock for three samples after raising ``speed``. The ``function`` and ``mode`` testbenches follow that rule. A change to slow mode has no such window, since a fast-mode sample taken at 1 MS/s only settles sooner.

``ready`` is decoded from registers without a flop of its own, because a registered copy would be one sample late for the pending-change term. The flow's transistor check of the gate-level netlist (scratch decks at tt and at ss, 1.62 V and -40 C) showed no glitch on ``ready`` at the edge where the mode register and the count change together (at most 6.1 mV).

Filter bypass while the IP is not ready
---------------------------------------

When vcm rises with vdd, the 200 kohm, 20 pF filter left vcmf 45 to 77 mV low when the first sample would be released. A minimum-size NMOS now shorts the filter resistor while ``ready`` is low, with an inverter in the sampling network. Its charge, about 0.2 fC onto 20 pF, moves vcmf by 0.01 mV when ``ready`` rises. The ``startup`` testbench ramps vcm with vdd, runs the clock from the same supply and releases ``rst_n`` at the end of the ramp. At tt it gives vcmf within 0.010 mV of its final value when ``ready`` rises, 6.8 us after the ramp, and the supply current averaged over each clock period within 2 percent after 1.2 us (``signoff sim`` of ``startup`` at tt, extracted OTA and switch).

While the bypass is closed, the input pair's kickback onto vcmf decays through the 1 kohm vcm source within tens of nanoseconds instead of 4 us. The held value at 1.2 V in fast mode therefore moves by 0.10 mV when ``ready`` rises (``signoff sim`` of ``mode`` at tt), which is one reason why the testbenches judge only holds released with ``ready`` high. Since M8's gate got its second diode, its release moves the held value too (output stage slew, settling under mismatch and slow-mode noise, below).

Mode change
-----------

The ``mode`` testbench raises ``speed`` 2 ns after the clock falls for a slow-mode hold of a full-scale step, keeps the 1 MS/s clock for three samples and then runs at 5 MS/s. At tt the held error is within 0.5 mV of its steady fast-mode value from the first fast-mode hold on, 3.08 us after ``speed`` rose, and no sample is released with ``ready`` high while it is off by more (``signoff sim`` of ``mode`` at tt). The bias current has settled well before ``ready`` rises, 32 samples later.

Five-corner sizing run
----------------------

``make size EVALUATIONS=150`` ran the minimax search over the five corners in both modes from the sizes above (``sizing/size.log``, tool of commit 782c660 on the circuit before the control logic). Its testbenches are schematic, with the mirror fixed to lvt. Because noise binds every corner and no size brings it near 120 uV, the search runs with a guard. Every error except the binding noise error may not pass the larger of zero and its value at the start point, so the search cannot buy a little noise with a memory or settling miss, as the first tt-only search did. A point that breaks the guard scores above every point that keeps it, and 56 of the 150 evaluations did.

The largest error fell from 0.5633 to 0.5437 (noise at ff_cold, 187.6 to 185.2 uV in the sizing testbenches, 179.4 to 176.2 uV at tt). The best error was 0.5619 after 50 evaluations, 0.5549 after 100 and 0.5437 after 150, so the search was still improving by about 0.006 each 25 evaluations when it stopped. It was stopped at 150 of the allowed 300 evaluations to keep the run at 84 minutes, and at that rate the remaining 150 would not have brought noise below about 175 uV. The best point gave up settling margin at ss_hot (0.020 to 0.165 mV against the 0.35 mV target) and kept every other row of its five corners met.

The best point was first taken with two sizes set back by hand, because the search does not see the fs_hot corner that set them: the auto-zero switch went back from 8.32 to 10 um, and the tail device from 499 to 444 um, since 480 um already overshot at fs_hot and fingers of 60 um or more break the drawn row (DRC of ``signoff/ota.toml`` fails from 60 um, at 55.5 um it passes). The OTA and the switch were redrawn with the other sizes and passed DRC and LVS. ``settle_fast`` at fs_hot and 1.62 V then read 0.636 mV against 0.5 mV (``signoff sim`` of ``settle_fast`` at fs_hot on the redrawn core), against 0.241 mV before. The search's smaller output load device (522.6 against 545.0 um) and larger Cc (54.9 against 53 um) both slow the output slew, which binds at that crossing. The search's sizes were therefore not kept: the circuit and the layout stay at the sizes of the entries above, and ``sizing/size.log`` is the record of the run. A search that is to set the sizes needs fs_hot as a sixth corner, and with the reset prologue and the logic as transistors each evaluation now costs several times more than in this run, so it was listed in ``signoff/pending``. It has since been run (six-corner sizing run, below).

Behavioural model
-----------------

The model (``model/``) predicts each held value from the input, the boosted switch's on-resistance at that level, the auto-zero switch's charge at that level, the OTA's finite gain, slewing and a linear settling with a slow pole-zero doublet, and the leakage at X. Each parameter comes from a simulation of one block at the same corner, so the agreement with the whole circuit tests the model and the wiring of the top level rather than a fit. Without the doublet (about 3e-4 of the step, with a time constant of 120 to 270 ns) the model was off by up to 0.09 mV. A first version read Cs 9 percent low from the sampling network's simulation, which only moved the droop term and the long records.

The doublet also explains most of the ``droop`` row. At ff_hot the leakage into X is about 5 pA, or 3 uV/us, while the doublet's tail predicts about 0.10 mV of the 0.122 mV that the ``droop`` testbench reads.

A circuit slip inside a block moves the model's block simulations and the whole circuit alike, so the agreement row can only catch a slip in the wiring of the top level. The planted fault for the model therefore swaps the OTA's inputs in the top level, which the block simulations wire themselves. ``model_fast`` at tt then reads an agreement of 1397 mV (``signoff sim`` on a patched copy). A first try, the auto-zero switch on p1 instead of the advanced p1e, moved the agreement only to 0.088 mV, and a flip switch on p1 made the testbench refuse its record, because the input itself was pulled. The block simulations of that time ran most of the circuit, which the model's parameters from one block each (below) replaced, and with them the auto-zero switch on p1 is now the second planted model fault.

The gate-level logic makes each solver iteration of a whole-circuit run several times costlier. The ``settle_fast`` deck at tt took 293 s with it and 72 s with the logic replaced by two controlled sources (scratch copies of the sign-off deck, one ngspice thread each on an otherwise idle machine). Raising the maximum step from 0.5 to 2 ns saved 8 percent, and looser ``abstol`` and ``vntol`` 11 percent, so neither was kept. Every transient testbench must also run 37 clock periods before ``ready`` rises, and these periods, not the record, take most of the time.

Analog core for the testbenches in which the logic does not act
----------------------------------------------------------------

With the logic as transistors and the reset prologue in every transient testbench, the one clean-clone ``.ci/run`` on commit 41489cf did not finish ``signoff run signoff/ibahold.toml`` in two hours on 8 cores. Scratch copies of the ``settle_fast`` deck at tt (eight ngspice runs at once, one thread each) showed where the time goes: the whole deck took 515 s, its 7.4 us prologue alone 463 s, and the same prologue with the logic replaced by two sources 50 s. The logic hardly changes the number of time points (44 000 against 42 000 accepted in the prologue), but its 36 cells add about 450 transistors to the matrix, so each point costs about nine times as much. A ``reltol`` of 1e-4 instead of 1e-5 saved 21 percent and trapezoidal integration 4 percent, and neither was kept.

The top level is now split: ``ibahold_core`` holds the analog blocks with ``fast`` and ``ready`` as inputs, and ``ibahold`` is the control logic and the core. The logic acts as transistors in the testbenches in which it does something: ``mode`` (the slow to fast change, with ``ready`` judged against the held error), ``startup`` (reset, ``ready`` and the filter bypass) and the two supply testbenches, whose current includes the logic's. The other transient testbenches (``function``, ``settle_fast``, ``settle_slow``, ``offset``, ``droop``, ``phases``, the model's nine-level record and the sizing tool's settling and memory runs) drive the core's ``fast`` and ``ready`` through 1 kohm. In ``function`` the two follow the logic's sequence for its mode change (``ready`` falls at the second rising edge after ``speed``, ``fast`` rises at the third, and ``ready`` rises 32 edges later), written by the stimulus script from the logic's description. Instead of the prologue these testbenches start with five samples at 5 MS/s (``benches/warmup.sp``). The sizing tool's runs use the core as well, its supply run included, since the logic sets no size; one evaluation over the five corners and both modes now takes 53 s on 8 cores (``sizing/corners.log``). A first cut of that change dropped the tool's skip of the runs' first samples, so its memory figure compared X at two clock falls of the warm-up and read 13 to 63 mV in slow mode (one evaluation with the tool's schematic testbenches, not kept); the tool now skips the warm-up as it skipped the prologue.

The first warm-up started in hold, and one of four mismatch samples of ``offset`` read 3.33 mV against 2.71 to 2.72 mV for the others. ngspice's operating point had failed for that sample (gmin and source stepping both failed), and its pseudo-transient start left vcmf 37 mV low, which the 4 us filter had not recovered from when the record started. The prologue had hidden this, because the filter is bypassed while ``ready`` is low. The warm-up now starts in track, as the testbenches did before the logic was added, and six samples then read 2.708 to 2.723 mV (``signoff sim`` of ``offset`` at tt with six samples, extracted OTA and switch).

At tt the core testbenches give ``function`` 2.97 mV with memory 0.029 mV, ``settle_fast`` 0.102 mV, ``settle_slow`` 0.080 mV, ``droop`` 0.104 mV and ``model_fast`` agreement 0.016 mV (``signoff sim`` at tt on the extracted OTA and switch). With the logic and the prologue, ``settle_fast`` at tt had read 0.095 mV and ``model_fast`` 0.019 mV (``signoff sim`` of each). ``function``, ``settle_fast``, ``settle_slow``, ``droop`` and ``phases`` at tt took 2 min 22 s together, on five cores.

Run time of the testbenches in which the logic acts
----------------------------------------------------

A clean-clone ``.ci/run`` of commit fa48940 took 6086 s on one 8-core machine and 2533 s on another, and ``mode`` (2338 to 2518 s a corner in the slower run) and ``startup`` (1655 to 1837 s) were 418 of its 669 core-minutes. Scratch runs of the first 3 us of the ``mode`` deck at tt showed where the time goes. Within about 4 ns of each clock edge the phase generator, the boosted switches and the logic switch, and ngspice takes 100 to 400 steps of 10 to 50 ps. Between edges the step grows to its maximum, so a record costs by its clock edges more than by its length. With the logic replaced by two sources the same 3 us took 24 869 Newton iterations against 26 863 with it, so the analog core sets the steps, while the logic's 498 transistors make each iteration about six times as costly. ngspice solves with Sparse 1.3 unless a deck asks for KLU. In a 12 us scratch run of the ``startup`` deck (one thread each, five runs at once), KLU took 121 s against 158 s for the same 61 300 iterations, and on the analog core alone (3 us of ``function``) it saved nothing.

Every testbench in which the logic acts now solves with KLU. The other changes follow.

- The reset prologue of ``mode`` and the supply testbenches clocks the reset count at 20 MS/s (37 periods of 50 ns). The record starts at 1.85 us instead of 7.4 us, and its first samples at the deck's own rate settle the analog core before any judged hold.
- ``mode`` runs 36 fast samples instead of 45, so 5 holds are released with ``ready`` high instead of 14. It runs at ``reltol`` 1e-4 with trapezoidal integration and steps of at most 2 ns, instead of 1e-5 with gear and 1 ns. Against gear at 1e-5 and 1 ns, the settled held values of the first 3 us moved by 0.006 mV with trapezoids at 1e-4 and 2 ns, 0.02 mV with gear at 1e-4 and 1 ns, 0.14 mV with gear at 2 ns and 0.86 mV with gear at 5 ns (scratch runs at tt), which is why gear was not kept.
- ``startup`` runs to 17.2 us instead of 30 us, with trapezoids, steps of at most 20 ns and a ``chgtol`` of 0.1 pC, and it saves ``vcm``. The row ``vcmf_ready`` compared vcmf when ``ready`` rose with its value at the end of the record, and the old record read 0.0367 mV at tt, because under gear with 2 ns steps vcmf drifted by 34 uV after ``ready`` rose. At ``reltol`` 1e-5 it stays within 3 uV of 0.6 V both with gear and 1 ns steps and with trapezoids (scratch runs at tt, 22 us). The filter passes no DC current, so the row now compares vcmf, when the first sample after the ramp is released, with vcm. That needs no record after the release, and it counts the charge that the bypass switch leaves when ``ready`` rises. ``chgtol`` sets the truncation error of charges below it, which are those of the logic and of the switches' small nodes, not those of the filter or the load. In scratch runs of the whole deck at tt (one thread each, three at once) it cut the iterations from 100 764 to 55 579 and the time from 172 to 103 s, left ``settle_us`` unchanged and moved ``vcmf_ready`` by 0.0005 mV. A ``trtol`` of 14 instead would have saved 20 percent, and was not kept.

Each figure of the old and the new testbenches, from ``signoff sim`` on the extracted OTA and switch (the old from commit fa48940 in a second checkout, except ``mode`` at fs_hot and ``supply_slow``, which are from the CI run on commit 109998b, whose circuit fa48940 keeps):

================================  ===========  ===========  ==========================================
Figure                            Old          New          Bound
================================  ===========  ===========  ==========================================
``mode.settle_us``, tt            3.0777       3.0777       the same hold, so within 1 ns
``mode.settle_us``, fs_hot        3.678        3.6778       the same hold
``mode.ready_misses``             0            0            equal, at tt and fs_hot
``startup.settle_us``, tt         1.2003       1.2003       the same clock period
``startup.settle_us``, ss_cold    2.0002       2.0002       the same clock period
``vcmf_ready``, tt                0.0048       0.0068       0.003 mV, the old record read the new way
``vcmf_ready``, ss_cold           0.0137       0.0162       0.003 mV, the old record read the new way
``supply_fast``, tt               0.45813 mA   0.45764 mA   0.5 percent
``supply_slow``, tt               0.1053 mA    0.10493 mA   0.5 percent
================================  ===========  ===========  ==========================================

Read the old way, ``vcmf_ready`` was 0.0367 mV at tt and 0.0119 mV at ss_cold. In ``mode`` at tt the held errors of the two records, matched by their time from the rise of ``speed``, differ by at most 0.035 mV (the first judged slow hold, after the prologue) and by at most 0.01 mV in every fast hold. The supply figures move because the shorter prologue puts the averaged periods at another phase of the sine input.

Side by side at tt, with the old testbench from commit fa48940 in a second checkout running at the same time as the new one on the same machine (``signoff sim`` each), ``mode`` took 847 s against 231 s and ``startup`` 483 s against 97 s, ratios of 3.7 and 5.0. Two earlier pairs, with eight runs at once, gave 1101 against 301 s and 1107 against 322 s for ``mode``. ``supply_fast`` took 381 s against 274 s. ``make bench-time`` prints the seconds a corner of each testbench from the run folders of the last ``signoff run``. In the clean-clone ``.ci/run`` on commit 5913964 (1095 s of wall time, 6649 s of user CPU time, 8 cores) ``mode`` took 215 to 267 s a corner and ``startup`` 88 to 114 s, and the longest testbenches were then ``mode``, ``model_slow`` and ``function``.

Noise testbench at the fs crossing
----------------------------------

The first CI run with the analog core (commit d7b6359, extracted OTA and switch) gave ``model_slow`` at fs_hot a noise estimate of 611 uV, with 602 uV from the hold loop and 261 uV each from two devices of the flip switch. The noise testbench held each boosted gate at its on value through 100 Mohm, and at fs, 1.62 V and 105 C the flip switch's gate found the same second operating point that the loop testbench had found there, with the switch nearly off. The noise testbench now drives the closed switch's gate through the loop testbench's 1 ohm holder, closed by the switch's own phase. ``noise_slow`` at fs_hot and 105 C then reads 159.1 uV, and at tt 168.6 uV as before (``signoff sim`` of ``noise_fast`` and ``noise_slow`` at fs_hot and tt, extracted OTA and switch).

Model agreement at the fs crossing
----------------------------------

In the CI run on commit d7b6359, ``model_fast`` (the model against the analog core with the extracted OTA and switch) agreed with the analog core within 0.016 to 0.040 mV at the five corners of the specification, but within 0.152 mV at fs_hot (fs process, resistors and capacitors high, 1.62 V, 105 C), still inside the 0.25 mV of the row. The difference is at the top of the range: at 1.2 V the circuit's held error is 1.516 mV and the model's 1.364 mV, while from 0.4 to 0.9 V the two stay within 0.015 mV. At 1.62 V a 1.2 V output leaves the OTA's output stage 0.42 V of headroom, so its gain falls there, and the model takes the OTA's gain at 0.8 V only. A gain taken at each level would follow this; it has not been tried.

With the sizes of the six-corner search the same row read 0.221 mV at fs_hot in the CI run on commit 109998b, against 0.016 to 0.050 mV at the other corners: at 1.2 V the circuit's held error is 1.583 mV and the model's 1.362 mV, at 1.1 V 1.522 against 1.460 mV, and from 0.4 to 0.9 V the two stay within 0.015 mV (the model testbench's printout at fs_hot). The search spent settling margin at fs_hot, the corner where the output stage is short of headroom at the top of the range, and the model's single gain misses more of it. The row is met with 0.03 mV to spare; a gain taken at each level is still untried.

Wire loads in the sizing runs
-----------------------------

The sizing tool's testbenches are schematic, and at the sizes before the six-corner search they read ``settle_fast`` 0.017 mV at tt and 0.051 mV at fs_hot, where the CI run on commit 07bb857, with the OTA and the switch extracted, read 0.102 and 0.247 mV (``python3 -m sizing --evaluations 1`` against that run's datasheet). A target of 0.35 mV in the tool's testbenches therefore let a search spend the sign-off margin several times over, which is how the five-corner run's point came to miss ``settle_fast`` at fs_hot.

Scratch copies of the tool's settling run at tt (one ngspice thread each) found the cause. With the extracted OTA in place of its schematic the run read 0.099 mV, and with the extracted switch alone 0.017 mV, no change. The extracted OTA's 56 capacitors added to its schematic gave 0.099 mV. By net, the capacitors on ``ibias`` gave 0.084 mV and those on ``out`` 0.083 mV, and the one capacitor between them, 47 fF, gave 0.081 mV by itself, while all the other 55 together gave 0.023 mV. The output's step couples onto ``ibias``, which the reference diode restores slowly through its 20 pF gate capacitor, and the tail and output currents follow it for the whole hold. Which part of the drawn OTA makes the 47 fF was not traced.

The tool now adds each drawn block's extracted capacitors to its schematic (``sizing/wires``, written by ``make wire-loads`` from ``signoff extract``). With them one evaluation at the same sizes read ``settle_fast`` 0.102 mV at tt, 0.143 mV at ss_hot and 0.251 mV at fs_hot, and noise 170.1 uV at tt and 178.3 uV at ff_hot in fast mode, against 0.102, 0.141, 0.247 mV and 169.2, 177.5 uV in the CI run on 07bb857. The capacitors come from the layout as drawn, so within a search they are an estimate that does not follow a changed size; they were written again from the redrawn layout after the search.

Six-corner sizing run
---------------------

``make size EVALUATIONS=180`` (``sizing/size.log``, tool of commit e7f22ef) ran the minimax search from the sizes above over the five corners of the specification and fs_hot, which the tool now reads from the project's configuration, in both modes, with the wire loads. Each testbench of an evaluation was a job of its own, eight at a time with one ngspice thread each, so the 12 corner-mode cases took 39 s an evaluation (7058 s in all). The guard now asks every error but noise and gain to reach its target, and lets noise (out of reach, output noise estimate above) and gain (the architecture's 70 dB budget, which no row needs) miss by no more than at the start. The start point had the track margin above its 55 to 70 degree window at ss_cold (70.7 degrees, slow mode) and ff_cold (70.1 degrees, slow mode), so it scored above every point inside the window; the first such point came at evaluation 13.

The best point has a largest error of 0.4816 (noise at ff_cold, slow mode, 177.8 uV in the tool's testbenches) against 0.4878 at the start, with every other error at its target at every corner and mode. It moved every size a little (pair 253.6 to 254.6 um, mirror 52.6 to 55.1 um, output device 166.7 to 173.5 um, load 545.0 to 540.4 um, Cc side 53 to 53.6 um, switch 23.44 to 23.28 um, bootstrap side 20.69 to 20.89 um), spent settling margin at fs_hot (0.251 to 0.313 mV against the 0.35 mV target) and narrowed the auto-zero switch from 10 to 7.52 um. The last raised the tool's memory figure at fs_hot from 0.058 to 0.093 mV, inside its 0.1 mV target.

The ``memory`` row at fs_hot then read 0.129 mV against 0.1 mV (``signoff sim`` of ``function`` at fs_hot, with the search's sizes in the sampling network and the OTA and switch still drawn at the old sizes). The tool's memory testbench compares X at the ends of two 0.8 V tracks, one after a 1.2 V sample and one after a 0.4 V sample, while the row compares the held output of one level reached from 0.4 V and from 1.2 V, and at the start sizes the two read 0.058 and 0.072 mV. With the tool's target equal to the row's limit the search could not see this miss. The auto-zero switch was therefore set back to 10 um by hand, its value before the search and for the same reason, and every other size was kept as the search chose it. The OTA and the switch were redrawn at those sizes (finger widths, and the row bands grown with the fingers) and pass DRC and LVS (``signoff run`` of ``signoff/ota.toml`` and ``signoff/bootswitch.toml``). One evaluation of the committed sizes (``sizing/corners.log``, with the wire loads of the redrawn layout) has a largest error of 0.4814, but the track margin is again above the window at ss_cold (70.7 degrees, slow mode) and ff_cold (70.2 degrees, slow mode), which ``signoff/pending`` lists. A search with the auto-zero switch as a fixed input, or a memory target with margin for the row's measurement, would keep both; it was not run.

On the redrawn core (``signoff sim`` of each): ``memory`` 0.071 mV and ``function`` 2.02 mV at fs_hot, ``function`` 4.05 mV at ff_cold, ``settle_fast`` 0.101 mV at tt and 0.310 mV at fs_hot, ``settle_slow`` 0.137 mV at fs_hot, ``droop`` 0.121 mV at ff_hot, ``offset`` 2.70 to 2.75 mV at tt (30 samples) and the fast-mode noise estimate 176.9 uV at ff_hot against 177.5 uV before. The clean-clone ``.ci/run`` on commit 109998b (2533 s, exit 0) then met every row at every corner but the four pending noise rows; the datasheet gives its figures.

Crossings on the six-corner sizes
---------------------------------

A first crossing run of ``settle_fast`` and ``droop`` alone on commit 109998b found two droop misses, and the full crossing run was then made again on the same commit (``python3 tools/crossings.py --jobs 8 --commit 109998b``, 360 cases, the crossing table). 358 cases met every row. ``settle_fast`` was met everywhere, worst 0.310 mV at the fs process with resistors and capacitors high, 1.62 V and 105 C (the sign-off corner fs_hot) and 0.286 mV at the ff process there, against 0.241 and 0.223 mV in the run on commit 41711f1. ``function`` was at most 4.12 mV, ``memory`` at most 0.071 mV (fs_hot), ``settle_slow`` at most 0.143 mV, and the track margins at least 57.7 degrees (fast mode) and 59.5 degrees (slow mode), both at the ss process with resistors and capacitors low, 1.62 V and 105 C.

``droop`` read 0.313 and 0.289 mV at the fs and ff crossings with resistors and capacitors high, 1.62 V and 105 C, against its 0.25 mV (0.249 and 0.229 mV in the run on 41711f1, so the fs crossing had almost no margin before the search either), and at most 0.186 mV elsewhere. The specification states droop at 105 C, the fast process and 1.98 V, where it reads 0.121 mV (sign-off corner ff_hot). At these 1.62 V crossings the droop testbench's difference from 80 to 580 ns into the hold reads the end of the same slow settling that ``settle_fast`` reads from 80 ns to 2 us, as the two nearly equal figures show. The search spent this margin: its settling target (0.35 mV) is looser than the droop limit, and it does not judge droop, so a search that judges droop at fs_hot or holds the settling target there to 0.25 mV would keep it. Both cases are listed in ``signoff/pending``.

Output noise with the unused supply current
-------------------------------------------

The four noise rows were the only rows missed, at 168.7 uV (fast) and 167.8 uV (slow) at tt and 105 C on the extracted core (CI run on commit 109998b), with 0.24 mA of the fast mode's and 0.055 mA of the slow mode's supply limits unused. One evaluation of the sizing tool's testbenches on commit 9dcdd72 (schematic OTA with the drawn layout's extracted capacitors, six corners, both modes) gave 169.5 uV at tt in fast mode, split by device as follows (hold and track parts, uV):

=========================  ====  =====
Device                     Hold  Track
=========================  ====  =====
M7                         90.1  57.6
Nulling resistor segments  49.3  34.0
M8                         49.5  30.4
Mirror M4                  38.2  38.0
Mirror M3                  28.8  30.8
Input pair M2              27.7  27.7
Input pair M1              23.6  25.7
Auto-zero switch           0.2   30.0
200 ohm source             0.2   24.6
=========================  ====  =====

Why the NMOS devices lead. A testbench of one device at 100 uA, 105 C and 0.6 V across drain and source (``.noise`` of its drain current at 20 MHz against 4kT gm) gives the kit's models a channel-noise factor of 2.1 for nfet_01v8 at lengths of 0.5 to 2 um, 1.7 to 1.9 for nfet_01v8_lvt, and 0.8 to 1.0 for pfet_01v8_lvt, with flicker noise below 7 percent of it at 20 MHz. So the NMOS mirror, whose gm is 0.6 of the pair's, gives more than the pair, and M7's term is about 2.1 kT/C of the output node times the nulling resistor's factor, not kT/C. Band by band, M7's hold noise lay flat from 30 MHz to 1 GHz (about 40 uV in each band of the split), which is the output node's own bandwidth with M7 acting as a diode through Cc.

Each attempt below is one evaluation of the sizing tool's testbenches (``sizing.evaluate.Evaluator``) on a scratch copy of the OTA netlist with the wire loads of the layout of commit 9dcdd72, at the corners named, in both modes; noise is at 105 C. The supply figures are those of the tool's supply testbench at tt.

1. The review's lever, re-balanced: a 2 pF output capacitor with M7 and M8 1.6 times wider (M8 360 uA). 149.1 uV fast and 146.8 uV slow at tt, 158.7 and 157.6 uV at ff_hot; every other tool target met at the six corners (``settle`` 0.102 mV and ``memory`` 0.033 mV at fs_hot), 0.597 and 0.134 mA. Kept as the base of the next steps.
2. Indirect compensation, as the review proposed: the NMOS mirror cascoded (a wide-swing pair of 55 by 0.5 um lvt cascodes, their gate from a 2 uA diode filtered to about 100 kHz), Cc returned from out to the source of M4's cascode, and the nulling resistor, the slow-mode resistor and their switch removed. At tt the estimate rose to 221.6 uV fast and 239.5 uV slow, with M4 alone at 119.5 uV in hold and the track margin at 84.5 degrees. With Cc cut to 2.9 pF to bring the margin back to 63.9 degrees it read 235.3 uV. The cascode's source is a low impedance only below gm of the cascode over Cc, about 39 MHz here; above it the mirror's and the tail's noise currents reach out through Cc, where the loop no longer suppresses them, and the band in which the output noise lies runs to 1 GHz. Not kept; run at tt only, as it missed by more than half.
3. Eight nulling segments instead of four with a 3 pF output capacitor (the wider output stage's gm7 lets the resistor fall): 138.6 uV fast at tt, but ``memory`` at fs_hot 0.151 mV against the tool's 0.1 mV (tt, ss_hot, fs_hot run). On attempt 1, a mirror of 55 by 6 um instead of by 3 um (lower gm) gave 145.1 uV against 149.1 but ``memory`` at ss_hot 0.209 mV, from the mirror pole that its doubled area lowers. Not kept.
4. M8 on a bias of its own (the review's finding 27): a diode of 7.2 um fed with 5 uA copied from the reference through an NMOS mirror, a 20 pF gate capacitor of its own, and M8 0.6 times as wide (gm8 lower at the same current). ``settle`` at tt fell from 0.102 to 0.062 mV in fast mode and from 0.078 to 0.010 mV in slow mode, and at fs_hot from 0.116 to 0.078 mV: the tail that finding 27 traced to the shared gate is gone. Noise moved by 0.3 uV, as gm8 fell only from 0.62 to about 0.5 of gm7 (see the pending entry on that ratio). Kept.
5. The mirror narrowed to 25 um at 3 um, for a lower gm at the same current: 131.2 uV fast at tt with step 4, but ``settle`` at fs_hot rose to 0.219 mV, and with four nulling segments to 1.66 mV, because the mirror's larger saturation voltage leaves M4 short of headroom when the output stage pulls first low at that crossing. 35 um gave 0.326 mV at fs_hot with four segments and 2 pF, and 0.141 mV with six segments and 3 pF. M7 on nfet_01v8_lvt (gamma 1.75 against 2.1) gave 126.4 against 131.2 uV, but its lower gate-source drop put M4 in triode at fs_hot (``settle`` 0.595 mV). The mirror was kept at 35 um with six segments and a 3 pF output capacitor: 134.7 and 138.2 uV at tt, 144.3 and 148.2 uV at ff_hot, every other target met at the six corners.
6. A larger Cc with a larger output capacitor, spending the settling margin rather than current: Cc from 5.8 to 7.2 pF lowers the first stage's kT/Cc, and the lower crossover lets the output node carry 5 pF. 118.6 uV fast and 121.6 uV slow at tt, 127.5 and 130.7 uV at ff_hot, 110.9 and 113.7 uV at ss_hot; every other target met at the six corners, with ``settle`` at most 0.254 mV (ss_hot) and ``memory`` at most 0.050 mV (ss_hot), 0.620 and 0.144 mA. Kept.
7. Further along the same line: Cc 8.7 pF with 7.2 pF at the output gave 107.6 and 110.3 uV at tt and 115.9 and 118.6 uV at ff_hot, but ``settle`` read 1.99 mV at ss_hot and 1.21 mV at fs_hot; 7.2 pF with 7.2 pF gave 3.87 mV at fs_hot, and 8.7 pF with 5 pF 6.90 mV. The first stage's slew, its tail current over Cc, binds at the slow corners. With the last 28 uA of the budget in the tail (1.15 times, 0.647 and 0.150 mA) and Cc at 8.2 pF, noise read 115.1 and 117.6 uV at tt and 123.8 and 126.4 uV at ff_hot, but ``settle`` 0.535 mV at ss_hot and 0.893 mV at fs_hot, as the larger current takes the pair's and the mirror's headroom (the tail's voltage fell by 8 to 13 mV). A tail of 1.3 times with M8 at 0.85 of its current missed ``settle`` by tens of millivolts at ss_cold, ss_hot and fs_hot. Not kept.
8. The slow-mode resistor shorted, so that the slow mode carries the nulling resistor alone: 131.6 against 130.7 uV in slow mode at ff_hot, with the slow hold margin down from 76 to 66 degrees. The resistor's own noise (38 uV at ff_hot) is smaller than what the less damped loop adds. Not kept.

The design is point 6: M7 277.7 um (1.6 times), M8 518.8 um on its own bias at 360 uA, the mirror 35 by 3 um, six nulling segments, Cc 7.2 pF and a 5 pF output capacitor, with the tail and pair unchanged; the auto-zero switch was widened to 16 um afterwards (below).

On the extracted core the design gives the following (CI run on commit 8a89807, ``signoff run`` inside ``.ci/run``, 105 C), against 168.7, 161.0 and 176.9 uV in fast mode and 167.8, 159.6 and 177.2 uV in slow mode before (CI run on commit 109998b):

======  ========  ========
Corner  Fast, uV  Slow, uV
======  ========  ========
tt      117.5     120.3
ss_hot  110.1     112.6
ff_hot  126.0     129.1
======  ========  ========

Each term against its floor, in hold and track at ff_hot in slow mode, the worst case (the same run, extracted fingers summed by schematic device; kT is 5.22e-21 J at 105 C):

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 40

   * - Term
     - Hold, uV
     - Track, uV
     - Floor
   * - Output stage: M7
     - 44.8
     - 43.7
     - 2.1 kT/C of the output node's 6.7 pF in hold: 40.4 uV
   * - Output stage: M8 and its bias
     - 25.9
     - 25.1
     - M7's term times gm8/gm7 (0.5) and the PMOS's lower gamma
   * - Output stage: nulling and slow-mode resistors and switch
     - 30.7
     - 30.8
     - none of its own; an output capacitor large enough for gm7 Rz C1/CL to vanish would remove it
   * - First stage: input pair M1, M2
     - 31.6
     - 33.7
     - kT/(beta Cc) is 28.8 uV, times 2 gamma (1 + gamma_n gm3 / (gamma_p gm1)) for pair and mirror together
   * - First stage: mirror M3, M4
     - 48.0
     - 51.2
     - as above; the NMOS's gamma of about 2 against the PMOS's 0.85 makes it the larger part
   * - First stage: tail M5 and reference diode M6
     - 7.7
     - 7.6
     - filtered by 20 pF, stored by the auto-zero below 2 MHz
   * - Sampling: auto-zero switch
     - 0.1
     - 31.4
     - kT/Cs is 51.1 uV for the sampled parts together
   * - Sampling: 200 ohm source and sampling switch
     - 0.1
     - 35.0
     - as above
   * - Bias block
     - 7.2
     - 4.8
     - filtered, stored by the auto-zero
   * - Everything else
     - 7.6
     - 5.8
     -
   * - Total
     - 84.3
     - 97.8
     - 129.1 uV in all

What binds now. The output stage's terms sit at about 2.1 kT/C of the output node's 6.7 pF, 1.3 times that in power from the nulling resistor, and only more capacitance at the output, with the current to keep its pole, lowers them. The first stage's terms follow kT/Cc, and Cc can't grow without more tail current, because its slew binds ``settle_fast`` at ss_hot and fs_hot (attempt 7). The tail can't take more current, because the pair and the mirror then lose their headroom at those corners, and the mirror can't take a lower gm for the same reason (attempt 5). The supply current stands at 0.616 mA of 0.65 and 0.144 mA of 0.15 at tt, so about 30 uA of the fast mode's budget is left. The auto-zero switch, the 200 ohm source and the sampling switch, about 48 uV together at ff_hot, are kT/C of the sampling network and don't depend on the OTA.

Two rows moved with the larger capacitors and were set back. ``memory`` at fs_hot read 0.131 mV against 0.1 mV in the CI run on commit a1b815e, since the track loop now carries the 5 pF and a lower crossover. Widening the auto-zero switch from 10 um gave 0.105 mV at 12 um, 0.094 at 14 um and 0.087 at 16 um (``signoff sim`` of ``function`` at fs_hot on copies of that commit). With the 16 um switch, a 40 pF gate capacitor for M8 gave 0.085 mV, and 10 pF or 5 pF with twice M8's bias current 0.161 and 0.203 mV; M8 at 600 and 700 um (same current) read 0.109 and 0.128 mV, and M8 at 0.9 of its current 0.220 mV. The switch is now 16 um, with M8 and its bias as before, and its larger charge raises the held-value error at ff_cold from 4.1 to 5.9 mV, against 12 mV.

The model missed the second: ``model_fast`` read 0.631 mV at fs_hot against 0.25 mV (``signoff sim`` on a1b815e), off at 1.1 and 1.2 V only. The hold loop's step records show the rise to 1.2 V settling with 5.5 ns after it has slewed, against 8.0 ns for the small steps and 8.6 ns for the fall (2.5, 4.4 and 4.8 ns at tt), and the model's one time constant left 0.53 mV of the rise at 80 ns. The model now fits a time constant to each direction's large step from the hand-over from slewing down to 0.1 percent of the step, and ``model_fast`` reads 0.076 mV at fs_hot. The old doublet is gone as well: with M8 off the tail's gate the step records hold no slow part, the fit of the doublet's time constant ran to the end of its range (20 us), and ``model_fast`` stopped with an error at every corner in the CI run on a1b815e. A best fit at an end of the range that moves the output by less than 50 uV within its windows (a fifth of the agreement row) is now taken as no slow part; at fs_hot the tail moved by 24 uV over 430 ns, a drift that ``settle_fast`` still sees (0.095 mV at fs_hot in the CI run on a1b815e).

The bias branch of M8 charges its 20 pF gate capacitor with 5 uA (1 uA in slow mode), which the supply's start-up and a mode change now wait for: ``startup`` reads 3.2 to 4.8 us against 5 us (ss_cold) and ``mode`` 3.1 to 5.9 us against 6.4 us (fs_hot), against 1.2 to 2.0 us and up to 3.7 us before (CI runs on 8a89807 and 5913964). Both are met, with less margin than before.

Sizing with noise as a target
-----------------------------

The sizing tool now sizes the output capacitor (``cout_side``), M8's bias (``load_bias_w``, the width of its diode) and the mirror's length (``mirror_l``) besides the earlier sizes, M8's range runs from 360 to 900 um, and ``make size`` lets only gain keep its miss, so noise is a target that the search must reach.

A first search from the design above was stopped after 51 of 100 evaluations, and its log not kept, because of a fault in the tool's guard that its log showed. The guard gave every specification but the one binding at the start point an allowance, and a point past any allowance scored by that excess alone. With noise past its allowance at every point, the binding specification, ``settle`` at fs_hot (0.41 mV against the tool's 0.35 mV, with the wire loads of the new layout), counted nowhere, and the search bought noise with it: the largest error of its points rose to 45, ``settle`` about 16 mV, while the printed noise excess fell from 0.097 to 0.055. The guard now also bounds each corner of the binding specification by its worst error at the start, with a test of this case (``test_the_binding_row_may_not_grow_while_another_row_is_past_its_allowance``).

``make size EVALUATIONS=100`` (``sizing/size.log``, tool and sizes of commit a1b815e with the 10 um auto-zero switch) then ran from the design above over the six corners and both modes, 100 evaluations in 3914 s. At the start ``settle`` bound at fs_hot (0.41 mV in the tool's testbench against its 0.35 mV target, with the wire loads of the new layout) and noise was past its target by 0.097 (131.7 uV at ff_hot, slow mode). The best point lowered that to 0.080 (129.6 uV) with small moves of every size (pair 254.6 to 205.1 um, mirror 35 by 3 to 32.8 by 3.66 um, Cc side 60 to 58.0 um, output device 277.7 to 258.1 um, output capacitor unchanged), but its ``memory`` at fs_hot read 0.106 mV against the 0.1 mV target; the track margin stayed above its 70 degree window in slow mode at tt, ss_cold and ff_cold, as at the start. The search wrote those sizes, and they were set back by hand to the start point: 2.1 uV at one corner did not pay for a memory row that the sign-off's own testbench reads higher still (0.131 mV at fs_hot on the extracted core with the start point's sizes). The log is the record of the run. Noise stayed above its target at every point of the 100, and the best point bought its 2.1 uV with the memory row, as the attempts above bought theirs with settling, memory or headroom at the slow corners.

Model parameters from one block each
------------------------------------

The design review of the drawn core found that two of the model's testbenches were most of the circuit (finding 28). The sampling network's deck ran the phase generator, the sampling network, the OTA and the bias with only the sampling switch as a resistor, and the OTA's deck was the hold loop with the flip switch as a resistor. A slip inside those blocks then moved the model and the transistors together, which is why the auto-zero switch on p1 moved the agreement by only 0.088 mV.

Each testbench now instances one block of the circuit (the OTA with its bias) and refuses to run with any other. The blocks around it stand as lumped elements from the other testbenches, in this order:

- The switch's testbench gives the on-resistance and the charge that clk and clkb draw.
- The OTA's follower gives the transfer, its track-loop output impedance (series 8.9 ohm and 1.25 uH with 7.0 pF and 226 ohm across them at tt, fast mode, within 6.5 percent of the AC run from 1 kHz to 10 GHz) and its input capacitance (324 fF at tt).
- The sampling network in hold, between ideal sources, gives the leakage at X, Cs (2.00 pF at tt), the capacitance from X, vb and vout to the supplies, and the charge that p1e and p1eb draw.
- The phase generator, loaded by those charges, gives the delays and the recorded edges of p1e and p1eb.
- The sampling network again, with p1e and p1eb played back, the OTA as its network and input capacitance and the switch as its resistance, gives the pedestal and the share of a vb step that reaches X.
- The OTA in a hold loop of ideal capacitors at the sampling network's values gives the step responses.

The first full run of the new testbenches (``signoff sim`` of ``model_fast`` at the six corners on the work tree that became commit 64c0e65) agreed within 0.051 to 0.097 mV except at ss_hot, where it read 0.209 mV, all of it at 1.1 and 1.2 V. The hold loop's rise to 1.2 V at ss_hot slews for about 40 ns and then overshoots, 2.3 mV above its final value at 60 ns and 0.14 mV at 78 ns, while the model let it approach from below at the small steps' time constant. The fall arrives from above with the same error at the same times. The model now takes, for each direction, the error of the largest step after slewing from its peak (or its last change of sign) down to 20 uV within 30 small-step time constants, with its decay time constant and its start after the hand-over, and moves linearly from the hand-over to that point. ``model_fast`` then read 0.057 mV at ss_hot.

The same fit failed in slow mode at ff_hot and fs_hot (``model_slow`` 19.5 and 48.7 mV), because the slow part there (about -150 and -250 ppm of the step with 4.5 and 7.5 us) is larger than the 20 uV floor, and the fit took it for the decay after slewing (2.1 and 3.0 us). The slow part is now fitted first, with a time constant at least ten small-step time constants long, and taken out before the fit of the decay after slewing. With both changes, ``signoff sim`` at the six corners on the work tree that became commit 64c0e65 gave:

======== ============ ========================= ============
Corner   Fast, nine   Fast, full-scale steps    Slow, nine
======== ============ ========================= ============
tt       0.066 mV     0.068 mV                  0.041 mV
ss_cold  0.041 mV     0.036 mV                  0.033 mV
ss_hot   0.057 mV     0.042 mV                  0.010 mV
ff_cold  0.096 mV     0.097 mV                  0.078 mV
ff_hot   0.074 mV     0.076 mV                  0.009 mV
fs_hot   0.080 mV     0.073 mV                  0.061 mV
======== ============ ========================= ============

The full-scale record is six consecutive holds of 0.4 and 1.2 V after the nine levels, as an input near Nyquist gives them. It agrees as well as the nine levels at every corner, so the track loop's memory of the previous hold and the input's step during the hold leave the held value within the row. What remains is a gain slope: from 0.4 to 1.2 V the circuit's held error falls 0.07 to 0.12 mV more than the model's. The OTA's input capacitance at 1 kHz is 500 fF against 324 fF from 1 MHz up (an AC run of the OTA's follower at tt down to 1 kHz, below the model's band), which a coupling of about 0.09 fF from its output to its inverting input times its gain explains. That coupling is a feedback capacitor beside Cs that the model does not carry, worth about 0.035 mV over the range. The rest is not traced.

With these block testbenches, the auto-zero switch on p1 in the top level moves the circuit's held values by about +0.36 mV, and ``model_fast`` at tt reads 0.367 mV (``signoff sim`` on a patched copy of the same work tree). This slip is the planted fault ``fault_circuit_phase``. The CI run on commit b1cdb23 gave the same agreement figures within 0.003 mV, caught both model faults, and read the SFDR of the model's long record at 77.9 dBc at worst (ss_hot), against 82.3 dBc in the CI run on 8a89807, because the overshoot after slewing now enters it. The new testbenches also take less time: ``model_slow`` at tt ran in 97 s beside other runs, against 145 to 176 s a corner in the CI run on 8a89807, because the sampling network's deck no longer carries the OTA and the phase generator runs at a 50 ns clock in both modes, whose delays it does not change (0.3138 ns from clk fall to p1e fall at tt either way).

Crossings on the noise redesign's sizes
---------------------------------------

The crossing run on commit e1104fa (the sizes of the noise redesign, ``python3 tools/crossings.py --jobs 7 --commit e1104fa``, the crossing table) met every row in 357 of 360 cases. A first start of the same run refused the ``memory`` row at crossings where it read about 0.003 mV, because signoff took a figure 30 times below its limit for a unit slip. The ``function`` testbench now declares ``memory_mv`` as printed in mV, and the run was started again on that commit.

All three misses sit at 1.62 V and 105 C with resistors and capacitors high. ``settle_fast`` reads 0.949 mV at the ff process against 0.5 mV (0.418 mV at tt and 0.093 mV at fs, the sign-off corner fs_hot), and ``droop`` 0.986 mV at ff and 0.446 mV at tt against 0.25 mV. The record at the ff crossing shows the rise to 1.2 V still slewing 40 ns into the hold, then 8.8 mV above its final value at 60 ns and 0.95 mV at 80 ns, and the droop testbench's difference from 80 to 580 ns reads the same decay. The model's hold-loop testbench at that crossing gives a slew rate of 14.2 V/us, against 22.3 V/us at tt, and an overshoot that decays with 6.7 ns, and ``model_fast`` there agrees with the transistors within 0.076 mV (``signoff sim`` of ``model_fast`` at the crossing on the work tree that became commit 64c0e65). The high capacitors slow the first stage's slew through Cc, now 7.2 pF, and the output's 5 pF, both of the noise redesign. The run on commit 109998b, before it, read 0.286 mV for ``settle_fast`` at this crossing.

Elsewhere ``function`` is at most 6.02 mV (sf, low, 1.98 V, 105 C), ``memory`` at most 0.096 mV (the same ff crossing), ``settle_slow`` at most 0.035 mV, and the track margins at least 63.0 degrees in fast mode and 68.5 degrees in slow mode. The three misses are not mended. Faster slew needs more tail current, and the pair's headroom at ss_hot and fs_hot bounds it (output noise with the unused supply current, above). They stand in ``signoff/pending`` as one entry.

Output stage slew, settling under mismatch and slow-mode noise
--------------------------------------------------------------

The review of the noise redesign found four faults (design review, cases 29 to 32): ``settle_fast`` at fs_hot passed by a cancellation, M7 starved during the rising slew at the ff process with resistors and capacitors high at 1.62 V and 105 C, the slow mode's noise could be reached with a degenerated mirror, and M8's gate filter set the start-up and the mode change. That crossing is now the sign-off corner ``ff_rc_high``. The OTA changed as follows.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Part
     - Before
     - Now
   * - Tail M5
     - 445.4 um, 186 uA at tt
     - 383.2 um, 160 uA at tt
   * - M8, with M7 scaled with it
     - 72 times M9, 360 uA at tt
     - 89 times M9, about 490 uA at tt
   * - Cc
     - 7.2 pF in both modes
     - 6.0 pF in fast mode, 7.5 pF in slow mode (1.5 pF switched in on the zero side)
   * - Slow-mode damping
     - 590 ohm in series with Rz, shorted in fast mode
     - none; Rz alone in both modes
   * - Mirror in slow mode
     - as in fast mode
     - 3.75 kohm under each device, shorted by an lvt switch in fast mode
   * - M8's gate while ``ready`` is low
     - charged by M9 alone (5 uA, 1 uA in slow mode)
     - a second diode of four M9 units, fed with four times M9's current, joined by an lvt transmission gate

Slew condition. While the output rises, M8 carries the tail's current through Cc and charges the output node at the same slew, and M7 takes what is left. So M7's smallest current through the rise, over its current before the step, reads the margin directly: M8 at 1.25 times I_tail (1 + C_out/Cc) leaves M7 a fifth of its current, and a quarter corresponds to 1.33 times. The settling testbench with M7's, M8's and the tail's currents saved (schematic, ``@m`` probes, 1.62 V) gives the figures below. With the old sizes M7 fell to 12 percent at ff_rc_high (275 to 32 uA, the review's run). The sizing tool now carries this ratio as an error with a target of a fifth at every corner, from its fast settling run with the extracted wire loads.

=====================================  ==========  ==========  ==========
Run                                    tt          fs_hot      ff_rc_high
=====================================  ==========  ==========  ==========
M8 84 times M9, tail 150 uA            31 percent  not run     not run
M8 84 times M9, tail 160 uA            not run     30 percent  26 percent
Tool, M8 84 times M9, wire loads       24 percent  30 percent  25 percent
Tool, M8 87 times M9, wire loads       27 percent  31 percent  29 percent
Tool, M8 89 times M9, wire loads       26 percent  30 percent  27 percent
=====================================  ==========  ==========  ==========

The last row is ``sizing/corners.log``, one evaluation of the committed sizes, which also reads 21 percent at ff_cold and 29 percent at ss_hot and ff_hot. At ss_cold it reads 10 percent: M7 dips for about 5 ns at the flip's charge step, 6 ns into the hold and before the output starts to rise, and carries 17 to 34 percent through the rise itself. ``settle_fast`` there reads 0.040 mV, and ``signoff/pending`` lists the dip.

In slow mode M8 carries relatively less: at fs_hot M8 is 59.5 uA against a tail of 24.5 uA, 2.43 times, where fast mode has 2.8 times (schematic, M8 87 times M9), and M7 keeps 22.5 percent through the rise. On the extracted core the slow rise at fs_hot then overshoots by about 2 to 5 mV after it has slewed, which ``settle_slow`` reads 400 ns into the hold (below). The settling figures of this section are at nominal devices. Under mismatch, a sample whose bias and mirror chain come out a little low slews for longer and finishes later, and in slow mode at fs_hot and ff_rc_high a rising full-scale step fails 0.5 mV at 400 ns for some samples. The project runs settling under mismatch in fast mode only (``settle_fast_mismatch``).

Settling at fs_hot. Once M8 had its margin, the rise at fs_hot lost its overshoot and showed what the cancellation had hidden: the hold loop settled with 8.6 ns at a crossover of 13.6 MHz and 79 degrees of margin, and ``settle_fast`` read 1.33 mV (attempt 1 below). The first stage binds there. The input pair is in moderate inversion at fs_hot, so gm1 follows the tail less than in proportion, and a larger tail helped little (attempt 4), while a smaller Cc raised the crossover and the slew together (attempt 3). With Cc at 6.0 pF and the slow-mode series resistor gone, the rise settles without ringing (attempt 8), and the tail was brought back to 160 uA. That keeps the first stage's slew at the high-resistor crossing where it was, 17.3 V/us at 114 uA against 16.8 V/us at 133 uA before (each over Cc at the high capacitor corner). So the tail keeps its slew there by a smaller Cc for the same slew current, not by a new bias or by more current, and carries 160 uA at tt and 114 uA at ff_rc_high.

Settling under mismatch. The extracted core settles more slowly than the schematic at ff_rc_high (0.116 against 0.009 mV at nominal with M8 84 times M9), with a small overshoot after the slew from the drawn capacitance at out and at M7's gate. With M8 84 times M9, ten mismatch samples read up to 0.631 mV at ff_rc_high and 0.458 mV at fs_hot (``signoff sim signoff/ibahold.toml settle_fast`` on the extracted core of the work tree). The samples that missed slewed later and overshot more, as M7 starves when the mirror chain to M8 comes out low. With M8 89 times M9 the worst sample read 0.185 mV at ff_rc_high and 0.347 mV at fs_hot (same command). The draw depends on the extracted device list, so the later changes of the kill switch and the degeneration drew again: in the CI run on commit aaeed64 sample 3 at fs_hot read 0.508 mV, slewing later and overshooting by 0.55 mV at 70 ns, and the row stands in ``signoff/pending`` with 19 of 20 samples met. The sizing tool judges settling with M8's current at +5 and -5 percent, which read 0.045 and 0.229 mV at ff_rc_high with M8 84 times M9.

Slow-mode noise. In slow mode the mirror is degenerated by 3.75 kohm under each device, which its headroom allows at a fifth of the current, and 1.5 pF more Cc is switched in on the zero side. The slow-mode series resistor in the nulling path is gone, because with the smaller Cc the slow loop keeps 64 to 71 degrees of track margin without it, and its own noise (about 29 uV a segment at ff_hot) goes with it. Both additions slow the slow-mode rise at fs_hot on the extracted core, so they were set against ``settle_slow`` there: with M8 89 times M9, 5.6 kohm and 1.5 pF read 0.490 mV, 3.75 kohm and 1.5 pF 0.396 mV with 115.8 uV of noise at ff_hot, and 5.6 kohm with no switched Cc 0.290 mV with 121.8 uV (``signoff sim`` of ``settle_slow`` at fs_hot and ``noise_slow`` at ff_hot on the extracted core).

M8's gate. While ``ready`` is low a diode of four M9 units, fed with four times M9's current from a copy of M12, is joined to M8's gate. It is sized for M9's current density, so that the gate would not step when it is released, and its leg is switched off while ``ready`` is high. The gate still moves at the release, and in slow mode at fs_hot the released samples keep moving over the first samples after ``ready`` rises, by several times the step that they take at tt (datasheet, start-up and mode changes). The first cut joined it through a regular PMOS gated by ``ready``. At ss_cold the gate sits 0.76 V above ground with vdd at 1.62 V, below that PMOS's threshold, so the switch stayed off and ``startup`` still read 3.8 us there; a run with the gate, the reference and ``fast`` saved showed the gate settling with 0.44 us, as on M9 alone. The switch is now an lvt transmission gate, with the lvt PMOS at its 0.35 um minimum length, because the kit has no lvt PMOS model at 0.15 um and Magic's DRC flags it. ``startup`` then read 1.4 to 2.4 us and ``mode`` 3.08 to 3.68 us over the seven corners (CI run on commit 53f7070). The filter's corner in normal operation is unchanged, about 16 kohm with 20 pF at tt and 39 kohm at fs_hot.

The leg's kill switch sat in series with the source of its current source. At 2 um it dropped enough to leave that source about 4 percent short of four times M12, so the joined diode ran below M9's density and M8's current crept up by 0.3 percent for about a microsecond after ``ready`` rose, which the supply testbench's average caught. At 16 um the step is below 0.1 percent: a 40-period record of ``supply_fast`` at tt (schematic) reads 686.47 uA over the testbench's ten periods and 685.80 uA over the last ten, where the 2 um switch gave 683.64 uA.

Fast-mode noise. The fast mode's estimate rose with the smaller Cc, to 131.7 uV at ff_hot and 122.8 uV at tt on the extracted core (CI run on commit 53f7070), against 126.0 and 117.5 uV in the CI run on b1cdb23. Its terms at ff_hot, 105 C (schematic, M8 84 times M9, in power) are 7370 uV^2 from the first stage, which falls as 1/Cc, 7955 uV^2 from the output stage (M7, M8 and Rz), which falls as 1/C_out, and 2650 uV^2 from the sampling network and the bias, which neither capacitor moves. Meeting 120 uV needs 7370/x + 7955/y of at most 11750 uV^2, with x and y the factors on Cc and C_out. At the worst crossing the slew must stay, so the tail grows with x, and M8 must carry the tail times (1 + C_out/Cc) with a margin of 1.33, so M8 grows with both. Scaled to tt from the same runs, the supply is 76 + 360 x + 216 y uA, and its least value under the noise bound is at x = 1.13 and y = 1.52: about 0.81 mA at tt, above the 0.7 mA row. Every OTA current scales 5:1 with ``fast``, so the fast mode's unused current can't be spent without raising the slow mode's, whose 0.159 mA at tt leaves no room under its own row.

Attempts. Each is a ``signoff sim`` run on a copy of the work tree, on the schematic unless it says extracted, with settling at 1.62 V. Sizes not named are those of the row before.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Change
     - Figures
   * - 1
     - M8 86 times M9 (430 uA), M7 scaled, Cc 7.2 pF, tail 186 uA, 3.75 kohm slow-mode degeneration, the fast charge
     - ``settle_fast`` 1.330 mV at fs_hot, 0.379 at ff_rc_high, 0.108 at ss_hot; hold loop at fs_hot 13.6 MHz and 79.2 degrees; ``noise_slow`` 123.9 uV and ``noise_fast`` 128.7 uV at ff_hot
   * - 2
     - 1 with the tail at 175 uA
     - 1.977, 0.760 and 0.220 mV
   * - 3
     - 1 with Cc 6.4 pF
     - 0.232 mV at fs_hot, 0.017 at ff_rc_high; ``noise_fast`` 132.8 uV and ``noise_slow`` 127.2 uV at ff_hot; fast track margin 65.9 degrees at ff_hot; M7 kept 20 percent at ff_rc_high
   * - 4
     - 1 with the tail at 200 uA
     - 0.824 mV at fs_hot, 0.132 at ff_rc_high
   * - 5
     - 1 with M7 1.3 times wider
     - 1.368 mV at fs_hot, 0.382 at ff_rc_high
   * - 6
     - 3 with the output capacitor at 4 pF
     - 0.409 mV at fs_hot, 0.104 at ff_rc_high
   * - 7
     - 3 with 3.6 pF switched into Cc in slow mode
     - ``noise_slow`` 116.6 uV at ff_hot, but ``settle_slow`` 3.59 mV at fs_hot
   * - 8
     - 3 without the slow-mode series resistor
     - ``noise_slow`` 123.4 uV; ``settle_slow`` 0.014 mV at fs_hot; slow track margins 63.9 to 65.9 degrees (ff_cold, ss_cold, fs_hot)
   * - 9
     - 8 with 3 pF switched into Cc in slow mode
     - ``noise_slow`` 111.5 uV, ``settle_slow`` 0.581 mV at fs_hot
   * - 10
     - 8 with Cc 6.0 pF
     - ``settle_fast`` 0.0064 mV at fs_hot, 0.0053 at ff_rc_high; fast track margin 66.2 degrees at ff_cold
   * - 11
     - 10 with the tail at 160 uA, M8 82 times M9, 2.2 pF switched in slow mode
     - ``settle_fast`` 0.008 to 0.036 mV at tt, ss_cold, ss_hot, fs_hot and ff_rc_high; ``noise_slow`` 115.1 uV; ``settle_slow`` 0.452 mV at fs_hot; M7 kept 24 percent at ff_rc_high
   * - 12
     - 11 with M8 84 times M9 and 1.5 pF switched in slow mode
     - ``settle_fast`` 0.077 mV at fs_hot, 0.009 at ff_rc_high, and 0.164 and 0.016 mV (fs_hot), 0.038 and 0.056 mV (ff_rc_high) with M8 at +5 and -5 percent; ``settle_slow`` 0.089 mV at fs_hot; ``noise_slow`` 117.7 uV and ``noise_fast`` 134.1 uV at ff_hot; ``droop`` 0.018 mV at ff_rc_high; ``supply_fast`` 0.657 mA
   * - 13
     - 12 with 5.6 kohm of degeneration
     - ``noise_slow`` 116.2 uV, ``settle_slow`` 0.114 mV at fs_hot
   * - 14
     - 13 with the tail at 150 uA
     - ``settle_fast`` 0.260 mV at fs_hot; ``settle_slow`` 0.362 mV; ``supply_fast`` 0.647 mA
   * - 15
     - 13 with the output capacitor at 3 pF and 2 pF more switched in slow mode (tool, wire loads)
     - ``settle_fast`` 0.795 mV at fs_hot and 0.374 mV at ff_rc_high: the smaller output capacitor slowed the fast rise, as in 6
   * - 16
     - 13 with M7 at 260 and 220 um, and with the tail at 150 uA and Cc at 5.6 pF (tool, wire loads)
     - 0.107, 0.128 and 0.139 mV at ff_rc_high against 0.098 mV for 13
   * - 17
     - 13 extracted
     - ``settle_fast`` at most 0.116 mV (ff_rc_high) at nominal; ten mismatch samples up to 0.631 mV at ff_rc_high and 0.458 mV at fs_hot
   * - 18
     - 17 with M8 89 times M9 and the lvt transmission gate (extracted)
     - mismatch samples up to 0.185 mV at ff_rc_high and 0.347 mV at fs_hot; ``settle_slow`` 0.491 mV at fs_hot; ``supply_fast`` 0.685 mA and ``supply_slow`` 0.159 mA at tt
   * - 19
     - 18 with the slow mode's share of M9's current cut to five sixths (tool, wire loads)
     - ``supply_slow`` 0.145 mA, but ``settle_slow`` 2.04 mV at fs_hot and 0.544 mV at ff_rc_high
   * - 20
     - 18 changed one way at a time (extracted, ``settle_slow`` at fs_hot): M8 at 87 times M9, at 94 times, the tail at 150 uA, Cc at 6.4 pF with 1.1 pF switched, 2.2 pF switched with M8 at 87 times, the nulling resistor at 430 ohm
     - 0.610, 0.320, 0.577, 0.463, 0.916 and 0.446 mV. M8 at 94 times M9 would take ``supply_slow`` past its 0.16 mA row.
   * - 21
     - 18 with 3.75 kohm of degeneration, and with 5.6 kohm and no switched Cc (extracted)
     - ``settle_slow`` 0.396 and 0.290 mV at fs_hot, ``noise_slow`` 115.8 and 121.8 uV at ff_hot. The first is the design.

Crossings on the slew redesign
------------------------------

The crossing run on commit defc07a (``python3 tools/crossings.py --jobs 8 --commit defc07a --benches settle_fast,settle_slow,droop,loop_fast,loop_slow --passives-on ff,fs``, the crossing table) met every row in 180 of 180 cases. ``settle_fast`` read at most 0.068 mV (fs, resistors and capacitors low, 1.62 V, 105 C), ``settle_slow`` at most 0.396 mV at fs_hot's own crossing, ``droop`` at most 0.063 mV at ff_rc_high's, and the track margins at least 62.2 degrees in fast mode and 63.1 degrees in slow mode. The two misses of the run on e1104fa at the ff crossing (``settle_fast`` 0.949 mV, ``droop`` 0.986 mV) read 0.047 and 0.063 mV. Two earlier starts were stopped: one with all six testbenches after 8 of 360 cases, because a function case took about 9 core-minutes at these crossings and the whole set would have taken about 150 minutes on 8 cores, and one with the settling and droop testbenches alone after 24 of 108 cases, to add the loop testbenches. The function testbench and the tt, ss and sf processes with resistors and capacitors at their ends were not run on these sizes.
