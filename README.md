# ibahold

ibahold is a bootstrapped track-and-hold on SKY130 for the shared 10-bit readout ADC of an image sensor. It samples a 0.4 to 1.2 V pixel signal onto 2 pF and settles to 0.5 mV within 80 ns at 5 MS/s. The `speed` pin selects a 1 MS/s low-power mode. Both modes are specified from 1.62 to 1.98 V and from -40 to 105 C. The sizing tool sizes the OTA and the bootstrap capacitor by minimax over corners and modes, not by a weighted sum at the typical corner. The OTA's present sizes were set by hand after its last search (see Sizing).

```
             +------------+                       +------------+
 vin --------| bootswitch |---- vb (Cs bottom) ----| bootswitch |---+
             | xsample p1 |          |            | xflip p2   |   |
             +------------+         === Cs 2 pF   +------------+   |
                                     |                             |
                                     X ------[auto-zero, p1e]------+---- vout (1 pF ADC load)
                                     |      +-----+                |
                                     +------|- ota|----------------+
 vcm --[200k]--+-- vcmf ------------------- |+    |<-- ibias -- bias <-- fast <-- ctrl <-- speed
              === 20 pF                     +-----+                               |
                                               ^------------ fast, ready ---------+--> ready
 clk --> phases --> p1/p1b (xsample), p1e/p1eb (auto-zero), p2/p2b (xflip)
```

In track (clk high) the OTA is closed in unity gain through the auto-zero switch, so Cs stores the input less the OTA's offset. At the falling clk edge p1e opens first and releases X, then p1 opens the sampling switch, and p2 flips the bottom plate of Cs onto the output. The held output is the input, with the offset cancelled and a pedestal that does not depend on the signal.

The control logic (`rtl/ibahold_ctrl.sv`) synchronizes `speed`, updates the mode at the start of a track phase and holds `ready` low for 32 samples after reset or a mode change. While `ready` is low, the resistor of the vcm filter is bypassed, so vcmf has settled when the first sample is released, and a second diode at the same current density charges the filtered gate of the OTA's output current source, so its current has settled too. The logic's gate-level netlist from the flow's synthesis step, which OpenROAD writes with `write_cdl` in the pin order of the kit's cell netlists, runs as sky130_fd_sc_hd transistors in the testbenches in which it acts (`mode`, `startup`, `supply_fast`, `supply_slow`). The others run the analog core `ibahold_core` (`spice/ibahold_core.spice`) with `fast` and `ready` driven as the logic drives them (see the design notes, analog core for the testbenches in which the logic does not act).

## Quick start

```
make setup && make tt
make check
```

The first line installs the Python packages and runs the whole circuit at the typical corner (the `function` testbench, nine levels in each mode, a few minutes). The second runs the tests: pytest, then `signoff run` on each configuration in `signoff/`, then it prints `signoff/pending`. CI (`.ci/run`) runs the same two steps after `make build`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in `signoff/pending`. |
| ngspice 45 | Every simulation, one thread per run |
| Magic 8.3, netgen 1.5 | `make layout` draws the OTA and the boosted switch; `signoff` runs DRC, LVS and extraction with them |
| KLayout 0.30 (its Python module under `$PYTHON_EXE`) | `make layout-png` draws the layout pictures |
| Verilator 5, Icarus Verilog 13 | The control logic's self-checking testbench (`ctrl_bench`) and reset test (`ctrl_reset`) |
| OpenROAD flow scripts (`$FLOW_HOME`), Yosys | Synthesis of the control logic for its transistor netlist (`make build`) and the routed flow (`ctrl_flow`) at the slow and fast corners |
| SKY130 PDK under `$PDK_ROOT` | Device models (`libs.tech/combined`) |
| Python 3.11 with NumPy, SciPy, pytest, Matplotlib, docutils | Sizing tool, bench measurements, tests, datasheet plots (`requirements.txt`) |

## Results

The figures below come from the `signoff run signoff/ibahold.toml` inside one `.ci/run` on a clean clone of commit 53f7070 (SIGNOFF OPEN: every miss is a pending row). The OTA and the boosted switch are simulated from their extracted layouts (the switch in both of its places), the phase generator, the sampling network and the bias from their schematics, and the control logic as transistors of its synthesized netlist in the `mode`, `startup` and supply testbenches. The worst of the seven corners is given: the five of the specification, fs_hot (the fs process with resistors and capacitors high at 1.62 V and 105 C) and ff_rc_high (the ff process at the same ends). The figures are for a 50 % duty cycle with `vin` settled by the rising `clk` edge that starts the track, the timing of every judged sample in the testbenches. A shorter track leaves part of the previous sample in the next. `doc/datasheet.rst` gives every row at every corner from the same run.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_tt, held-value error | at most 12 mV | 4.43 mV | tt | met |
| function, held-value error | at most 12 mV | 5.84 mV | ff_cold | met |
| memory, one level from 0.4 V and from 1.2 V | at most 0.1 mV | 0.063 mV | fs_hot | met |
| settle_fast, 80 ns into hold | at most 0.5 mV | 0.060 mV | fs_hot | met |
| settle_fast_fs_hot, both supply ends | at most 0.5 mV | 0.060 mV | fs_hot, 1.62 V | met |
| settle_fast_margin | at most 0.35 mV | 0.060 mV | fs_hot | met |
| settle_fast_mismatch, ten samples at fs_hot and at ff_rc_high | at most 0.5 mV at every sample | 0.508 mV (19 of 20 samples met, 0.383 mV the worst at ff_rc_high) | fs_hot, sample 3 | unmet, pending |
| settle_slow, 400 ns into hold | at most 0.5 mV | 0.396 mV | fs_hot | met at nominal devices. Under mismatch a rising full-scale step fails 0.5 mV at 400 ns for some samples at fs_hot and ff_rc_high (the project runs settling under mismatch in fast mode only) |
| pm_hold_fast | at least 55 deg | 71.0 deg | ff_hot | met |
| pm_hold_slow | at least 55 deg | 69.1 deg | fs_hot | met |
| pm_track_fast | at least 45 deg | 63.7 deg | ff_hot | met |
| pm_track_slow | at least 45 deg | 64.4 deg | fs_hot | met |
| phase_nonoverlap, phase_nonoverlap_max, phase_p1e_lead | at least 0.5 ns, at most 3 ns, at least 0.3 ns | 0.772 ns, 1.78 ns, 0.521 ns | ff_cold, ss_hot, ff_cold | met |
| startup, startup_margin | at most 5 us, at most 4 us | 2.40 us | ss_cold | met |
| vcmf_ready, vcmf against vcm at the first released sample | at most 1 mV | 0.014 mV | ff_rc_high | met |
| mode, mode_margin | at most 6.4 us, at most 5.1 us | 3.68 us | ff_rc_high | met |
| mode_ready | 0 | 0 | every corner | met |
| offset, mean and 3 sigma of 30 samples | within 12 mV | 4.14 to 4.20 mV | tt | met |
| droop, 500 ns | at most 0.25 mV | 0.020 mV | ff_hot | met |
| droop_ff_rc_high, 500 ns | at most 0.25 mV | 0.063 mV | ff_rc_high | met |
| supply_fast | at most 0.7 mA | 0.688 mA | tt | met |
| supply_slow | at most 0.16 mA | 0.159 mA | tt | met |
| model_fast, agreement with the transistors (nine levels and six full-scale steps) | at most 0.25 mV | 0.084 mV | ff_cold | met |
| model_slow, agreement with the transistors | at most 0.25 mV | 0.065 mV | ff_hot | met |
| sfdr (stretch), model | at least 66 dBc | 82.3 dBc | ss_hot | met |
| ctrl_bench, ctrl_reset | 0 | 0 and 0 | logic simulation | met |
| ctrl_setup_slack, ctrl_hold_slack, ctrl_route | at least 0 ns, 0 | 9.377 ns, 0.202 ns, 0 | the flow's slow and fast corners | met |
| noise_estimate_slow, noise_slow (model), 105 C | at most 120 uV | 115.8 uV (108.1 at tt, 101.5 at ss_hot) | ff_hot | met |
| noise_estimate_fast, noise_fast (model), 105 C | at most 120 uV | 131.7 uV (122.8 at tt, 114.9 at ss_hot) | ff_hot | unmet, pending |

When `ready` rises the vcm filter is restored and the second diode on M8's gate is released, and the held value moves. In slow mode at fs_hot the released samples keep moving over the first samples after `ready` rises, by several times the step that they take at tt, although each settles within 0.5 mV in its own hold. Rows mode and mode_ready judge the released samples after a change to fast mode, and no testbench judges the first slow-mode samples after `ready` rises.

The supply rows are met with little room: the design aims at 0.68 and 0.152 mA and reads 0.688 and 0.159 mA, because M8 carries what settling under mismatch needs (design notes, output stage slew, settling under mismatch and slow-mode noise). `signoff/pending` says so.

`signoff run signoff/ota.toml` and `signoff run signoff/bootswitch.toml` passed DRC and LVS on the drawn blocks in the same CI run (SIGNOFF PASS), each with one row of its own; the OTA's configuration runs the seven corners too. The planted faults were all caught in the same run: `fault_circuit` (bias mode input tied low, fails `settle_fast`), `fault_layout` (a mis-wired device in the layout script, fails LVS of the switch), `fault_circuit_model` (the OTA's inputs swapped in the analog core, fails `model_fast`), `fault_circuit_phase` (the auto-zero switch on p1 instead of p1e in the analog core, which no block testbench of the model sees, fails `model_fast`) and `fault_logic` (`ready` without its pending-change term, fails `ctrl_bench`). `signoff/pending` lists every open row with its reason.

CI took 3253 s of wall time and 22390 s of user CPU time on 8 cores in that run, over the 45 minutes that CI aims at, and `.ci/run` prints both at its end. `make bench-time` prints the seconds a corner of each testbench from the run folders of the last `signoff run`. In that run `mode` took 711 to 819 s a corner, `function` 374 to 443 s, `model_slow` 234 to 288 s, `startup` 263 to 345 s and `model_fast` 163 to 217 s, 2.3 to 2.7 times their figures in the CI run on b1cdb23 (1153 s wall, 7385 s user), and the 20 mismatch samples of `settle_fast` 38 to 56 s each. The seventh corner adds one run of every testbench and the mismatch samples about 15 core-minutes; the rest of the rise was not traced, as the old commit was not run beside it on this machine, whose speed may differ by 2.4 times from the one that ran b1cdb23. The clean-clone `.ci/run` on 48c6db4, the same circuit with documents changed, gave every figure of the table again and took 1874 s of wall time and 12385 s of user CPU time on 8 cores of another machine, inside the aim (`mode` 274 to 395 s a corner, `function` 219 to 248 s). `signoff/pending` lists the missed aim. The testbenches in which the logic acts solve with KLU and run their reset count at 20 MS/s (see the design notes, run time of the testbenches in which the logic acts).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | input | 0.4 to 1.2 V, driven through 200 ohm and 1 pF |
| vcm | input | 0.6 V common mode, filtered on chip |
| clk | input | High is track; the falling edge starts the hold |
| speed | input | High selects 5 MS/s, low 1 MS/s; asynchronous, taken at the third rising clk edge |
| rst_n | input | Asynchronous reset, active low; the IP starts in the 1 MS/s mode |
| ready | output | High when the held value may be used; low for 32 samples after reset or a mode change |
| vout | output | Held value into the 1 pF ADC sampling capacitor |

After raising `speed`, keep the 1 MS/s clock for three more samples before you change to 5 MS/s, because the mode register takes `speed` only at the third rising edge. A change to the slow mode may change the clock at once.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block: `bootswitch`, `sampler`, `ota`, `bias`, `phases`, and the top level `ibahold` |
| `layout/` | `core.tcl`, the Magic script that draws the OTA and the boosted switch into `build/layout/` |
| `rtl/` | The control logic `ibahold_ctrl.sv` |
| `model/` | The behavioural model and its command testbenches `model_fast` and `model_slow` (`python3 -m model.bench`) |
| `benches/` | ngspice testbenches run by `signoff`. A fast and a slow deck share one `.body.sp`. `function.sp` and `mode.sp` are written by their `_stimulus.py` scripts. The decks of the whole circuit start with the reset prologue `prologue.sp`, and those of the analog core with the warm-up `warmup.sp` and the control pins `core.sp`. `ctrl/` holds the logic's testbenches and its flow script |
| `measure/` | The testbenches' measurements (`python3 -m measure.post`) and the output noise estimate (`python3 -m measure.noise`), which the sizing tool also imports |
| `sizing/` | The minimax sizing tool and its own small testbench bodies |
| `tests/` | pytest tests, with their inputs, the planted faults among them, in `tests/cases/` |
| `signoff/` | The sign-off configurations (`ibahold.toml`, `ota.toml`, `bootswitch.toml`), the locked limits and the pending list |
| `tools/` | `datasheet.py`, `crossings.py` (the crossing table), `layout_png.py`, `ctrl_cdl.tcl` with `ctrl_cdl.py` (the logic's transistor netlist, which OpenROAD writes and the script checks against the kit's cells) and `bench_time.py` (`make bench-time`, each testbench's seconds a corner in the last sign-off run) |
| `doc/` | Datasheet (generated from `datasheet.rst.in`), design review, design notes, the crossing table and the layout pictures |

## Sizing

`make size` runs the sizing tool (`python3 -m sizing`) over the five corners of the specification and the project's fs_hot and ff_rc_high corners, in both modes. Each testbench of an evaluation is a job of its own, eight at a time with one ngspice thread each. For every corner and mode it runs the loop testbenches, the settling and track-memory transients, the noise estimate at 105 C and, once a corner, an on-resistance check of the boosted switch, all from the same testbench bodies as sign-off. In fast mode it also runs the settling testbench with M8's current at +5 and -5 percent (its diode's width divided by 1.05 and 0.95) and judges the worst of the three, and it reads M7's smallest current through the rising slew over its quiescent current, which must stay at a fifth or more (M8 then carries at least 1.25 times the tail's current times 1 + C_out/Cc). The drawn OTA and switch get the capacitors of their extracted layout (`sizing/wires`, written by `make wire-loads`), without which the tool's settling figures read several times better than sign-off's. Each figure is turned into a normalized error (for example `1 - A/Amin` or `P/Pmax - 1`, and the track margin as a window of 55 to 70 degrees), and Nelder-Mead minimizes the largest error, stopping after at most 300 evaluations. Every evaluation prints the binding error and where it is, and the end of the log gives every error at every corner and mode. The mirror's device type is a fixed input (`--mirror`); the auto-zero switch width, the output capacitor, the width of M8's bias diode, the mirror's length, the slow-mode degeneration and the slow-mode part of Cc are variables among the others. `make size` lets only the OTA's gain budget keep its miss, so noise is a target that the search must reach, and no corner of the specification that binds at the start may pass its worst error there. The method follows Pérez-Acosta, Rayas-Sánchez and Martínez-Guerrero, "Optimal design of a classical CMOS OTA-Miller using numerical methods and SPICE simulations" (Sections 4.2 and 4.3).

`make size EVALUATIONS=100` ran it once from the hand design of the noise redesign, at six corners and before the slew error and M8's variants existed (`sizing/size.log`, 3914 s, about 39 s an evaluation). The sizes of the slew redesign that followed (the tail, M7, M8, Cc, the slow-mode degeneration and switched Cc, the fast charge of M8's gate) were set by hand from the runs in the design notes ("Output stage slew, settling under mismatch and slow-mode noise"), and the seven-corner search has not been run on them: an evaluation now takes about 3 minutes on 8 cores. `signoff/pending` says so. One evaluation of the committed sizes is logged in `sizing/corners.log` (`make corners-log`).

## Behavioural model

`model/` predicts the held value from finite gain, slewing and settling, the boosted switch's on-resistance against the input, the auto-zero switch's charge and the leakage at X. Every parameter is taken from a testbench of one block at the same corner, with the other blocks as lumped elements from their own testbenches (the OTA's track loop as an R, L and C network, the phases played back as ideal sources, the hold loop's capacitors as ideal ones). The datasheet lists which block gives each parameter. The command testbenches `model_fast` and `model_slow` run those testbenches, predict the held values at nine levels and, in fast mode, after six consecutive full-scale steps, simulate the whole circuit at the same corner with the same input and print the largest difference (`agree_mv`). They also print the output noise estimate (`noise_uv`) and, in fast mode, the SFDR of a long model record near Nyquist (`sfdr_dbc`). `make linearity` uses the model for records too long for CI and writes `doc/linearity.rst`.

The noise figure is an estimate, because ngspice has no periodic noise analysis: `measure/noise.py` integrates the `.noise` output of the hold loop (vout with its 1 pF load) and of the track loop (vb less (1 + Cp/Cs) times X), and weights the OTA's and the bias's stored low-frequency noise for correlated double sampling. In slow mode it meets the specification's 120 uV. In fast mode it stands above it at tt and ff_hot, unmet, in `signoff/pending`, which gives the least supply current that would meet it.

## Crossings

`make crossings` runs the shortest testbenches at every process corner of the PDK, at both supply and both temperature ends and with the resistors and capacitors at their ends, outside CI, and writes `doc/crossings.rst`. Its last run, on commit defc07a with the sizes of the slew redesign, ran the settling, droop and loop testbenches with the resistors and capacitors at their ends on the ff and fs processes only, and met every row in 180 of 180 cases: `settle_fast` at most 0.068 mV, `settle_slow` at most 0.396 mV (fs, both high, 1.62 V, 105 C, the sign-off corner fs_hot), `droop` at most 0.063 mV and the track margins at least 62.2 degrees. The function testbench and the tt, ss and sf processes with the resistors and capacitors at their ends were not run on these sizes (about 9 core-minutes a function case), which `signoff/pending` lists. The ff crossing with resistors and capacitors high at 1.62 V and 105 C, which missed `settle_fast` and `droop` on the sizes of the noise redesign, is the sign-off corner `ff_rc_high`.
