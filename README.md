# ibahold

ibahold is a bootstrapped track-and-hold on SKY130 for the shared 10-bit readout ADC of an image sensor. It samples a 0.4 to 1.2 V pixel signal onto 2 pF and settles to 0.5 mV within 80 ns at 5 MS/s. The `speed` pin selects a 1 MS/s low-power mode. Both modes are specified from 1.62 to 1.98 V and from -40 to 105 C. The OTA and the bootstrap capacitor are sized by minimax over corners and modes, not by a weighted sum at the typical corner.

```
             +------------+                       +------------+
 vin --------| bootswitch |---- vb (Cs bottom) ----| bootswitch |---+
             | xsample p1 |          |            | xflip p2   |   |
             +------------+         === Cs 2 pF   +------------+   |
                                     |                             |
                                     X ------[auto-zero, p1e]------+---- vout (1 pF ADC load)
                                     |      +-----+                |
                                     +------|- ota|----------------+
 vcm --[200k]--+-- vcmf ------------------- |+    |<-- ibias -- bias <-- speed
              === 20 pF                     +-----+
 clk --> phases --> p1/p1b (xsample), p1e/p1eb (auto-zero), p2/p2b (xflip)
```

In track (clk high) the OTA is closed in unity gain through the auto-zero switch, so Cs stores the input less the OTA's offset. At the falling clk edge p1e opens first and releases X, then p1 opens the sampling switch, and p2 flips the bottom plate of Cs onto the output. The held output is the input, with the offset cancelled and a pedestal that does not depend on the signal.

## Quick start

```
make setup && make tt
make check
```

The first line installs the Python packages and runs the whole circuit at the typical corner (the `function` testbench, nine levels in each mode). The second runs the tests: pytest, then `signoff run` on each configuration in `signoff/`, then it prints `signoff/pending`. CI (`.ci/run`) runs the same two steps after `make build`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in `signoff/pending`. |
| ngspice 45 | Every simulation, one thread per run |
| SKY130 PDK under `$PDK_ROOT` | Device models (`libs.tech/combined`) |
| Python 3.11 with NumPy, SciPy, pytest | Sizing tool, bench measurements, tests (`requirements.txt`) |

## Results

All figures come from one `signoff run signoff/ibahold.toml` on commit b251da3, on the schematic (no layout is extracted yet). The worst corner is given, and `doc/datasheet.rst` has every corner.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_tt, held-value error | at most 12 mV | 2.46 mV | tt | met |
| function, held-value error | at most 12 mV | 3.41 mV | ff_hot | met |
| memory, one level from 0.4 V and from 1.2 V | at most 0.1 mV | 0.043 mV | ff_hot | met |
| settle_fast, 80 ns into hold | at most 0.5 mV | 0.063 mV | ff_hot | met |
| settle_slow, 400 ns into hold | at most 0.5 mV | 0.070 mV | ss_hot | met |
| pm_hold_fast | at least 55 deg | 77.5 deg | ff_hot | met |
| pm_hold_slow | at least 55 deg | 75.1 deg | ff_hot | met |
| pm_track_fast | at least 45 deg | 68.9 deg | ss_hot | met |
| pm_track_slow | at least 45 deg | 68.9 deg | ff_hot | met |
| startup | at most 5 us | 1.33 us | ss_cold | met |
| offset, mean and 3 sigma of 30 samples | within 12 mV | 2.116 to 2.153 mV | tt | met |
| droop, 500 ns at ff_hot | at most 0.25 mV | 0.066 mV | ff_hot | met |
| supply_fast | at most 0.7 mA | 0.459 mA | tt | met |
| supply_slow | at most 0.16 mA | 0.112 mA | tt | met |
| noise, model and agreement rows | | | | not built, pending |
| control logic rows | | | | not built, pending |

Every row that has a bench is met on the schematic at every corner in this run. The three corner misses that the first sizing run left (memory at ss_hot, settle_fast and droop at ff_hot) and their fixes are in `doc/design_notes.rst`. `signoff/pending` lists every open row; among them is noise, which the sizing tool's `.noise` estimate put at 194 uV in fast mode against 120 uV at the end of its run (`sizing/size.log`, before the two fixes).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | input | 0.4 to 1.2 V, driven through 200 ohm and 1 pF |
| vcm | input | 0.6 V common mode, filtered on chip |
| clk | input | High is track; the falling edge starts the hold |
| speed | input | High selects 5 MS/s, low 1 MS/s |
| vout | output | Held value into the 1 pF ADC sampling capacitor |

## Repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block: `bootswitch`, `sampler`, `ota`, `bias`, `phases`, and the top level `ibahold` |
| `benches/` | ngspice testbenches run by `signoff`. `function.sp` is written by `function_stimulus.py` |
| `sizing/` | The minimax sizing tool, its own small testbenches and the measurements that the testbenches' post scripts use |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tools/` | `datasheet.py`, which writes `doc/datasheet.rst` and its two plots from a finished sign-off run |
| `doc/` | Datasheet (generated from `datasheet.rst.in`), design review, design notes |

## Sizing

`make size` runs the sizing tool (`python3 -m sizing`). For every corner and mode it runs the loop testbenches, a short track-and-hold transient, a `.noise` run at 105 C and an on-resistance check of the boosted switch. Each figure is turned into a normalized error (for example `1 - A/Amin` or `P/Pmax - 1`) and Nelder-Mead minimizes the largest error, stopping after at most 300 evaluations. Every evaluation prints the binding error and where it is. The tool writes the chosen sizes into `spice/ota.spice` and `spice/bootswitch.spice`, and its log is kept in `sizing/size.log`. The method follows Pérez-Acosta, Rayas-Sánchez and Martínez-Guerrero, "Optimal design of a classical CMOS OTA-Miller using numerical methods and SPICE simulations" (Sections 4.2 and 4.3).

The noise figure in the tool is an estimate, because ngspice has no periodic noise analysis. The track noise across Cs, divided by a feedback factor of 0.83, and the hold noise at the output are each integrated from 10 kHz to 10 GHz and added in power.
