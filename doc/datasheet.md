# NESTAR datasheet

NESTAR is an always-on, resistorless sub-bandgap voltage reference for the sleep domain of a sub-GHz radio, on SKY130. It runs from the raw battery rail (1.4 to 1.95 V), gives VREF near 0.59 V from 0 to 70 °C, and draws about 34 nA at 1.8 V and 27 °C. There is no trim, so every figure below is untrimmed. A buffered test mode puts VE, VG1 or VREF on one pin and a 1:1 copy of the core unit current on another, so that the production tester can screen every die.

The core is the self-cascode sub-bandgap circuit of *Resistorless sub-bandgap voltage reference with self-cascode PTAT and BJT bias* (Sections II and III), sized for SKY130 as worked in *nestar_ref core design*. The emitter voltage VE of a vertical PNP is halved by two stacked subthreshold NMOS devices to give VG1, and three self-cascode PTAT pairs add a PTAT voltage on top of VG1 to give VREF.

Every figure names the run that made it. `nestar_ref` (core, mirror network, well servos, start-up) is simulated from its extracted layout in every run named here. The mux, test buffer, decoder and pin pull-downs are not drawn and are simulated from their schematics.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | battery rail, 1.4 to 1.95 V |
| vss | supply | ground |
| vref | output | reference, about 0.59 V, for MOS gates only: at most 1 pF and no DC load |
| test_en | input | test mode when high; weak on-chip pull-down |
| test_sel1, test_sel0 | input | selection of the node on atest; weak on-chip pull-downs |
| atest | output | buffered selected node in test mode, into the tester's 100 kΩ ∥ 50 pF; high impedance in normal mode |
| itest | output | 1:1 copy of the core unit current, sourced in test mode; compliance 0 V to vdd − 0.4 V |

Each test input has its own pull-down, a 0.5/20 µm NMOS with its gate at vdd. It draws nothing while the pin is low and holds an open pin near vss against leakage. A driven-high pin sinks about 1 to 4 µA into it (design estimate of the cell, not printed by a bench).

## Modes

| test_en | test_sel1 | test_sel0 | Mode | atest | itest | Buffer |
|---|---|---|---|---|---|---|
| 0 | any | any | normal | high impedance | off | off |
| 1 | 0 | 0 | test | VREF | unit current | on |
| 1 | 0 | 1 | test | VE | unit current | on |
| 1 | 1 | 0 | test | VG1 | unit current | on |
| 1 | 1 | 1 | test | VREF | unit current | on |

In normal mode the buffer, its bias and the itest switch are off, and the buffer input is held on VREF so that entering test mode never lands a rail on a tapped node. Raising test_en powers the buffer and closes the itest switch. A selection change opens the old switch before it closes the new one, and the buffer's input is cut during every change and joined again once the buffer has settled.

With the test pins left open the pull-downs keep NESTAR in normal mode. In the CI run of commit b9c4cbb (open_pins bench, every corner) an open pin rested at 2.9 to 3.4 mV, atest at 1.04 µV or less, and the supply current was the same as with the pins driven low (ratio 1.000).

Test mode is a tester function. VREF is not held to its normal-mode accuracy while test mode runs and for a few milliseconds after it (see the test procedure below), so an application must keep test_en low.

## Electrical characteristics

The table is written by `make datasheet_table RUN="..."` from signoff's output of one whole run (`spec/values.csv` for the figures, `spec/table.md` for the verdict of each row) and from the rows of `signoff/nestar.toml` and the specification's rows it includes. Min and max are taken over the five corners and, for the mismatch rows, over the 50 fixed-seed samples at tt. Typ is the value at tt, or the worst value at tt where a row has several there (one per selection, dwell, device or sample). "No figure" is the value that a bench prints when the core was not live or VREF had not settled, so the row has no real reading at that corner.

The corners are tt (1.8 V, 27 °C), slow_cold (ss, 1.4 V, 0 °C, high R and C), fast_hot (ff, 1.95 V, 70 °C, low R and C), fs_cold (fs, 1.4 V, 0 °C) and sf_hot (sf, 1.95 V, 70 °C), unless a row names its own supply or temperature. Every bench loads vref with 1 pF and an NMOS gate, so the figures are with that load. The Netlist column is signoff's own label from `values.csv`. It reads "schematic" for every row whose deck also holds the blocks that are simulated from their schematics, although `nestar_ref` is extracted in those decks too. It reads "configured" for the restore row, whose deck holds the extracted `nestar_ref` and no other block, and for the logic and flow rows, whose benches run Icarus Verilog and the stock flow rather than a deck.

<!-- electrical table, written by make datasheet_table -->
Figures of the CI run of commit b9c4cbb, read from its spec/values.csv and spec/table.md by `make datasheet_table`. Simulated from the extracted layout: nestar_ref. Every other block is simulated from its schematic.

Specification rows

| Row | Figure | Min | Typ (tt) | Max | Unit | Limit | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| `function_tt` | VREF after start-up, whole circuit on transistors, typical | 593.8 (tt) | 593.8 | 593.8 (tt) | mV | ≥ 350, ≤ 650 | schematic | met |
| `function` | VREF after start-up, whole circuit on transistors, every corner | 583.2 (slow_cold) | 593.8 | 620.1 (sf_hot) | mV | ≥ 350, ≤ 650 | schematic | met |
| `tc` | Temperature coefficient, box method, 0 to 70 C at 1.8 V | 17.81 (fast_hot vdd=1.8) | 23.36 | no figure (fs_cold vdd=1.8) | ppm/C | ≤ 60 | schematic | not met |
| `tc_typical` | Temperature coefficient at typical, extracted (stretch) | 23.36 (tt vdd=1.8) | 23.36 | 23.36 (tt vdd=1.8) | ppm/C | ≤ 25 | schematic | met (stretch) |
| `line` | Line sensitivity from 1.4 to 1.95 V | 526.7 (tt) | 526.7 | 914.6 (fs_cold) | ppm/V | ≤ 3000 | schematic | met |
| `psrr` | Supply rejection at 100 Hz, 1.4 V | -60.09 (sf_hot vdd=1.4) | -49.35 | -30.78 (fs_cold vdd=1.4) | dB | ≤ -45 | schematic | not met |
| `supply_current` | Supply current in normal mode, buffer and mux disabled, 1.8 V, 27 C | 34.12 (tt temp=27 vdd=1.8) | 34.12 | 34.12 (tt temp=27 vdd=1.8) | nA | ≤ 100 | schematic | met |
| `startup` | VREF error 1 ms after a 100 us supply ramp from 0 V, against its final value | 0.0004396 (sf_hot) | 0.04993 | 0.3343 (slow_cold) | % | ≤ 1 | schematic | met |
| `mismatch` | Mismatch sigma of VREF over its mean, typical | 0.006727 (tt vdd=1.8 sigma/mean of 50 samples) | 0.006727 | 0.006727 (tt vdd=1.8 sigma/mean of 50 samples) |  | ≤ 0.01 | schematic | met |
| `mismatch_tc_yield` | Share of mismatch samples with a coefficient of 80 ppm/C or less (stretch) | 1 (tt vdd=1.8 mean of 50 samples) | 1 | 1 (tt vdd=1.8 mean of 50 samples) |  | ≥ 0.98 | schematic | met (stretch) |
| `test_pin` | Test pin against the selected node (VE, VG1, VREF), 100 kOhm in parallel with 50 pF | 0.01 (tt) | 0.012 (worst) | 0.12 (fs_cold) | mV | ≤ 5 | schematic | met |
| `test_vref_shift` | VREF moved by entering test mode | 0 (tt) | 0.039 (worst) | 31.98 (fs_cold) | mV | ≤ 0.5 | schematic | not met |
| `buffer_stability` | Test buffer loop phase margin, 100 kOhm in parallel with 50 pF, each selected node | 51.52 (fast_hot) | 56.87 (worst) | 88.53 (fs_cold) | deg | ≥ 45 | schematic | met |
| `model_agreement` | SystemVerilog model VREF against the extracted circuit, 0 to 70 C | 0.009626 (sf_hot) | 0.05423 | 0.1931 (fast_hot) | mV | ≤ 1 | schematic | met |
| `logic_bench` | Failures of the self-checking logic bench in Icarus Verilog | 0 (tt) | 0 | 0 (tt) |  | ≤ 0 | configured | met |
| `logic_reset` | Unknown outputs in the reset test in Icarus Verilog | 0 (tt) | 0 | 0 (tt) |  | ≤ 0 | configured | met |
| `flow_slack` | Worst setup and hold slack at the slow and fast corners with a 5% derate | 2.573 (tt) | 2.573 | 2.573 (tt) | ns | ≥ 0 | configured | met |
| `flow_violations` | Routing and DRC violations of the routed logic | 0 (tt) | 0 | 0 (tt) |  | ≤ 0 | configured | met |

Project rows

| Row | Figure | Min | Typ (tt) | Max | Unit | Limit | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| `startup_ramp_10ms` | VREF error 1 ms after a 10 ms supply ramp, against its final value | 6.297e-05 (sf_hot) | 0.005573 | 5.48 (fs_cold) | % | ≤ 1 | schematic | not met |
| `startup_high_cold` | VREF error 1 ms after a 100 us supply ramp to 1.95 V at 0 C, against its final value | 0.09273 (tt temp=0 vdd=1.95) | 0.09273 | 0.4541 (slow_cold temp=0 vdd=1.95) | % | ≤ 1 | schematic | met |
| `startup_dip` | VREF error 1 ms after a 100 us dip to 0.6 V, against its final value | 0.001375 (sf_hot) | 0.03638 | 12.34 (fs_cold) | % | ≤ 1 | schematic | not met |
| `startup_step_down` | VREF error 1 ms after a supply step from 1.95 to 1.4 V | 8.628e-06 (fast_hot) | 0.008252 | 1.763 (fs_cold) | % | ≤ 1 | schematic | not met |
| `startup_step_up` | VREF error 1 ms after a supply step from 1.4 to 1.95 V | 0.001123 (sf_hot) | 0.01049 | 2.053 (fs_cold) | % | ≤ 1 | schematic | not met |
| `restore` | Least current pulling a held VREF back toward its live value, more than 50 mV away, in unit currents | -1.546 (fs_cold) | 0.8973 | 0.9429 (slow_cold) |  | ≥ 1 | configured | not met |
| `kick` | VREF error 1 ms after about 3 pC is put into VREF, against its value before |  |  |  | % | ≤ 1 |  | not measured |
| `psrr_typical_cold` | Supply rejection at 100 Hz, 1.4 V, 0 C, typical process | -45.89 (tt temp=0 vdd=1.4) | -45.89 | -45.89 (tt temp=0 vdd=1.4) | dB | ≤ -45 | schematic | met |
| `bufin_normal` | Buffer input held on VREF in normal mode | 0 (tt) | 0 | 0 (tt) | mV | ≤ 1 | schematic | met |
| `itest_copy` | itest against the core unit current, itest at 0 V and at vdd - 0.4 V | 1.132 (fs_cold) | 1.299 (worst) | 1.443 (fs_cold) | % | ≤ 5 | schematic | met |
| `test_exit_shift` | VREF 0.95 ms after test mode is left with VE selected, against its value before test mode | 0.33 (sf_hot) | 0.902 | 33.6 (fs_cold) | mV | ≤ 0.5 | schematic | not met |
| `test_branch` | Least core copy current over each selection change, over its settled value | 0.9973 (sf_hot) | 0.9974 (worst) | 1 (tt) |  | ≥ 0.5 | schematic | met |
| `headroom` | Saturation margin of every core and mirror device | 6.66 (fast_hot) | 75.05 (worst) | 1002 (fast_hot) | mV | ≥ 0 | schematic | met |
| `test_pin_mismatch` | Test pin against the selected node (VE, VG1, VREF), each of 50 mismatch samples | 0 (tt sample 37) | 2.901 (worst) | 2.901 (tt sample 10) | mV | ≤ 5 | schematic | met |
| `open_pins_current` | Supply current with the test pins open, over that with them driven low | 1 (fs_cold) | 1 | 1 (sf_hot) |  | ≤ 1.02 | schematic | met |
| `open_pins_level` | Highest level of an open test pin from 0.2 ms after the ramp start | 2.893 (fs_cold) | 2.896 | 3.361 (sf_hot) | mV | ≤ 100 | schematic | met |
| `open_pins_atest` | atest with the test pins open, into 100 kOhm in parallel with 50 pF | 8.255e-06 (fs_cold) | 0.000255 | 0.001035 (sf_hot) | mV | ≤ 1 | schematic | met |

Rows not met, with their reasons from signoff/pending, cut short:

- `tc`: unmet at two corners, extracted: 83.7 ppm/C at slow_cold.
- `psrr`: unmet at two corners, extracted: -40.8 dB at slow_cold and -30.8 dB at fs_cold (ripple bench, 100 Hz).
- `test_vref_shift`: unmet at two corners, extracted: at slow_cold and fs_cold the testmode bench enters test mode before VREF has settled, so its figures there are ...
- `startup_ramp_10ms`: unmet at two corners, extracted: 2.68 % at slow_cold and 5.48 % at fs_cold 1 ms after a 10 ms ramp.
- `startup_dip`: unmet at fs_cold, extracted: 12.3 % 1 ms after a 100 us dip to 0.6 V.
- `startup_step_down`: unmet at fs_cold, extracted: 1.76 % 1 ms after a step from 1.95 to 1.4 V (0.41 % on the schematic), for the same ...
- `startup_step_up`: unmet at fs_cold, extracted: 2.05 % 1 ms after a step from 1.4 to 1.95 V (0.67 % on the schematic), for the slow ...
- `restore`: unmet at every corner, extracted: 0.90 units at tt, 0.94 slow_cold, 0.84 fast_hot, 0.81 sf_hot, and -1.55 at fs_cold, where the step below the ...
- `kick`: unmet at two corners, extracted: at slow_cold and fs_cold the run gives no value, because the injected charge reads 3.64 and 3.61 pC against ...
- `test_exit_shift`: unmet at three corners, extracted: 0.902 mV at tt, 2.89 mV at slow_cold and 33.6 mV at fs_cold 0.95 ms after test mode is ...

<!-- end of electrical table -->

The kick row has no line of figures in the table, because its runs at slow_cold and fs_cold gave no value (the injected charge read 3.64 and 3.61 pC against the 2.7 to 3.6 pC that the figure accepts), and signoff then keeps no value of that row. The other corners gave 0.13 % (tt), 0 % (fast_hot) and 0.0002 % (sf_hot) (kick bench, CI run of commit b9c4cbb, read from its run folders).

At slow_cold and fs_cold the testmode bench enters test mode before VREF has settled, so its figures there are no measure of the shift. With test mode entered 10 ms after the ramp, as in the tester's sequence, entering test mode still moves VREF by more than 0.5 mV at fs_cold at the 2 ms reading.

The startup row holds with 1 pF on vref. With no capacitor on vref the error 1 ms after the ramp is 5.50 % at slow_cold and 5.23 % at fs_cold, and after the supply has been at 0 V for 1 ms the same ramp leaves VREF 33.1 and 33.6 % off there (scratch copies of the startup bench, signoff sim, extracted). Both stand open in `signoff/pending`.

## Curves

The plots of VREF against temperature and of the start-up are written by `doc/plots/plots.gp` (`make plots`) from a whole signoff run, and the other two by `doc/plots/curves.gp` at the end of `make -j2 curves`.

![VREF against temperature](plots/vref_temperature.png)

VREF against temperature at 1.8 V, one fresh start-up a temperature (tc bench, CI run of commit b9c4cbb, extracted). At fs_cold VREF had not settled at every temperature, so that corner's row has no figure.

![VREF against supply](plots/vref_supply.png)

VREF against supply, 1.4 to 1.95 V in 50 mV steps of 10 ms each after 20 ms at 1.4 V (supply_sweep bench, `make -j4 curves` at commit b9c4cbb, extracted). Every level settled to within 1 µV over its last 0.5 ms. The change over the range gives the line sensitivity at every corner, the cold ones included.

| Corner | VREF at 1.4 V (mV) | Change to 1.95 V (µV) | Sensitivity (ppm/V) |
|---|---|---|---|
| tt | 593.679 | 172 | 527 |
| slow_cold | 582.775 | 189 | 590 |
| fast_hot | 603.091 | 294 | 886 |
| fs_cold | 566.465 | 285 | 915 |
| sf_hot | 619.924 | 203 | 595 |

The line row of the electrical table is read by its own bench with the same levels, and agrees with this table. Its first version held each level for 4 ms, and at slow_cold and fs_cold VREF was still moving at the end of each level, so it made no figure there. At fs_cold VREF took about 8 ms to settle to within 30 µV after a step from 1.4 to 1.95 V (development deck of the same circuit, extracted).

![Supply rejection against frequency](plots/psrr_frequency.png)

Supply rejection at 1.4 V, from seven 3 mV tones on the supply at once, each read over the same 20 ms window of a live transient (psrr_sweep bench, `make -j4 curves` at commit b9c4cbb, extracted). At 100 Hz it agrees with the psrr row of the electrical table within 0.8 dB at every corner (0.8 dB at slow_cold, 0.35 dB or less elsewhere). All values are in dB.

| Corner | 50 Hz | 100 Hz | 300 Hz | 1 kHz | 3 kHz | 10 kHz | 30 kHz |
|---|---|---|---|---|---|---|---|
| tt | −55.0 | −49.6 | −40.3 | −33.2 | −29.9 | −26.9 | −32.8 |
| slow_cold | −46.3 | −40.0 | −33.1 | −32.6 | −33.2 | −32.6 | −32.3 |
| fast_hot | −54.7 | −54.3 | −45.0 | −33.4 | −25.2 | −24.3 | −25.3 |
| fs_cold | −39.1 | −30.4 | −24.3 | −23.8 | −25.4 | −32.7 | −32.9 |
| sf_hot | −57.9 | −60.2 | −51.7 | −41.8 | −34.1 | −30.4 | −31.4 |

The rejection worsens by 7 to 21 dB from 100 Hz to 1 kHz and is poorest between 1 and 10 kHz (−23.8 dB at fs_cold, 1 kHz). A supply that carries ripple in that band must be filtered ahead of NESTAR. VREF drifted by at most 0.93 µV/ms over the read window (slow_cold), which the bench removes as a straight line.

![Start-up](plots/startup.png)

VREF after a 100 µs supply ramp from 0 V (startup bench, CI run of commit b9c4cbb, extracted).

## Test procedure for the production tester

The tester powers each die, waits for VREF, reads the three tapped nodes on atest and the unit current on itest, and returns the die to normal mode. The sequence below is the one the tester bench runs, and its timing comes from that bench (`make -j4 curves` at commit b9c4cbb, extracted) at the five corners and at each corner's process at 1.8 V and 27 °C (the tester27 runs), and from the startup bench of the CI run of commit b9c4cbb. atest is loaded by the tester's 100 kΩ ∥ 50 pF, and itest is held by a source at 0.5 V. Any level from 0 V to vdd − 0.4 V will do for itest, since the copy stays within 1.44 % of the unit current at both ends of that range (itest_copy row).

### Sequence

| Step | Pins | Wait before reading | Read |
|---|---|---|---|
| 1 | vdd ramped from 0 to 1.8 V in 100 µs, test_en, test_sel1 and test_sel0 low | 10 ms | nothing |
| 2 | test_en high, test_sel 00 | 2 ms | atest (VREF), itest, supply current |
| 3 | test_sel 01 | 1 ms | atest (VE) |
| 4 | test_sel 10 | 1 ms | atest (VG1) |
| 5 | test_sel 11 | 1 ms | atest (VREF) |
| 6 | test_en and test_sel low | none | atest below 1 mV, if wanted |

The waits follow from these figures.

- VREF stays within 1 % of its value at 10 ms from 0.12 ms (sf_hot) to 5.25 ms (fs_cold) after the ramp starts, and within 0.1 % from 0.26 to 6.46 ms. These times were read from the startup bench's waveform of the CI run (the last time VREF lies outside each band), not printed by the bench. A 10 ms wait covers every corner.
- After test_en rises, atest settles to within 0.5 mV (a tenth of the test-pin limit) of its value at the end of a 2 ms dwell in 0.30 to 1.50 ms at the corners (1.50 ms at fs_cold) and in 0.24 to 1.48 ms at 1.8 V and 27 °C. Much of this is VREF itself, which entering test mode moves by 2.5 to 4.1 mV at its peak. itest settles to within 1 % in 0.05 to 0.80 ms.
- After a selection change atest settles to within 0.5 mV in 122 to 364 µs at the corners and 169 to 240 µs at 1.8 V and 27 °C. The 1 ms wait leaves the rest of the dwell for the reading itself.
- After test_en falls, atest reads 0.41 µV or less into the tester's load. VREF has moved by 2.4 to 7.1 mV at its peak, and is back within 1.33 mV 2 ms later and within 0.24 mV 10 ms later (slow_cold). The die can be powered down at once.

The sequence takes 15.1 ms a die from the start of the ramp, of which 10 ms is the wait for VREF. The tester's own settling, reading and handling time is not included. The bench holds every selection for 2 ms, so the 1 ms waits of steps 3 to 5 rest on the settling times above rather than on a run of the shorter sequence.

### Readings at 1.8 V and 27 °C

The values at the end of each dwell, one run per process (tester27 runs). The passives of each run are those of its corner (high R and C with ss, low with ff).

| Process | VREF (00) | VE (01) | VG1 (10) | VREF (11) | itest | Supply current in test mode |
|---|---|---|---|---|---|---|
| tt | 593.8 mV | 627.3 mV | 318.0 mV | 593.8 mV | 0.896 nA | 64.5 µA |
| ss | 584.4 mV | 616.4 mV | 312.3 mV | 584.4 mV | 0.511 nA | 59.2 µA |
| ff | 603.1 mV | 637.0 mV | 323.2 mV | 603.1 mV | 1.537 nA | 70.2 µA |
| fs | 569.2 mV | 597.1 mV | 302.1 mV | 569.0 mV | 0.285 nA | 63.5 µA |
| sf | 622.0 mV | 655.6 mV | 333.2 mV | 622.0 mV | 2.692 nA | 65.0 µA |

The test pin is within 0.014 mV of the tapped node in every one of these runs, and within 0.120 mV over the five corners (test_pin row). Supply current in test mode, with the buffer driving the tester's load, is 24.5 to 79.2 µA over the corners. In normal mode it is 34.1 nA at tt (supply_current row).

### Screening limits

Each limit is the range over the five processes at 1.8 V and 27 °C, widened on each side by four standard deviations of the random spread and by 0.2 mV for the systematic pin error. The random spreads are from the 50 fixed-seed samples at tt of the CI run of commit b9c4cbb, extracted.

- VREF varies by σ = 3.99 mV between samples (mismatch row, 0.673 % of its 593.0 mV mean, at 1.8 V and 27 °C).
- VE varies by σ = 1.14 mV. This was read from the same samples' liveness record at 1.8 V and 27 °C (`alive.dat` of the mismatch runs), which no row prints.
- The test buffer adds a random offset of σ = 1.14 mV with a mean of 0.23 mV, the same for each selection (offset bench, pin less node, read from its `pins.dat`). Its largest error over the 50 samples is 2.90 mV (test_pin_mismatch row).
- VG1 has no mismatch figure of its own. We use the 3.99 mV of VREF in its place. That is far wider than the share of VE that reaches VG1 (half of 1.14 mV), so its window is loose.
- itest has no mismatch figure either. Through the PNP law the 1.14 mV of VE alone gives 4.2 % of the unit current, and we allow 5 % for it and the mirror unit together (estimate). The window is the process range widened by 4 × 5 % and by the 1.5 % copy error.

| Reading | Process range | Random σ | Low limit | High limit |
|---|---|---|---|---|
| VREF (test_sel 00 and 11) | 569.0 to 622.0 mV | 4.15 mV (VREF and buffer) | 552 mV | 639 mV |
| VE (01) | 597.1 to 655.6 mV | 1.61 mV (VE and buffer) | 590 mV | 662 mV |
| VG1 (10) | 302.1 to 333.2 mV | 4.15 mV (estimate) | 285 mV | 350 mV |
| itest | 0.285 to 2.692 nA | 5 % (estimate) | 0.22 nA | 3.27 nA |
| atest after test_en falls | | | | 1 mV |

A die whose VREF readings at 00 and 11 differ by more than 2 mV, or whose atest does not follow a selection, is also rejected. The two VREF readings differed by 0.98 mV at most (fs_cold, where VREF still recovers from entering test mode) and by 0.13 mV at 1.8 V and 27 °C.

The limits are four-sigma limits at the extreme processes, so they reject a die only when it lies far outside what the corners and mismatch produce. They rest on mismatch at tt alone, on a VG1 and an itest spread that are estimates, and on the schematic of the buffer and mux. They should be set again from the first silicon.

## Model for chip simulations

`model/nestar.sv` is a timed real-number model of NESTAR for Icarus Verilog. It takes the supply, the temperature and the three test pins as real values and gives VREF (NaN until the start-up delay has passed), VE, VG1, atest (NaN while it is high impedance) and itest, with the decode of `rtl/nestar_logic.sv` inside. A pin level between 0.3 and 0.7 of vdd reads as unknown and shows as X on what it drives. Its parameters are fitted at each corner by the model bench from block runs of the extracted reference, and the five sets ship in `model/nestar_fit.svh`. The model's defaults are the tt set. A chip simulation selects another corner by its macro and compiles with the model folder on the include path:

```
`include "nestar_fit.svh"
nestar #(`NESTAR_FIT_SLOW_COLD) u_nestar (.vdd_v(vdd_v), .temp_c(temp_c), ...);
```

```
iverilog -g2012 -I model chip_tb.sv model/nestar.sv rtl/nestar_logic.sv
```

The macros are `NESTAR_FIT_TT`, `NESTAR_FIT_SLOW_COLD`, `NESTAR_FIT_FAST_HOT`, `NESTAR_FIT_FS_COLD` and `NESTAR_FIT_SF_HOT`. With its set, the model meets the whole extracted circuit within 0.2 mV from 0 to 70 °C at each corner's supply (model_agreement row). The start-up delay and the time constant of atest are fitted too.

| Corner | VREF error (mV) | tc of the model (ppm/°C) | Start-up delay (µs) | atest time constant (µs) |
|---|---|---|---|---|
| tt | 0.054 | 23.2 | 336 | 5.2 |
| slow_cold | 0.050 | 82.5 | 1529 | 10.8 |
| fast_hot | 0.193 | 15.7 | 345 | 4.4 |
| fs_cold | 0.090 | 177.6 | 5130 | 12.3 |
| sf_hot | 0.010 | 55.7 | 52 | 6.4 |

Model bench with the shipped sets, second of two `make model_fit` runs on the tree of commit 130b272, which ships them, extracted reference. The start-up delay runs from vdd crossing 1.33 V to VREF within 1 % of its final value.

## Layout

`nestar_ref` is drawn by one Magic script from the kit's device generators and is 334.87 × 159.50 µm, 53,413 µm² (`make layout`). The mux, test buffer, decoder and pull-downs are not drawn, so the area of the whole IP is not known yet. Most of the area is the two 1 pF MIM capacitors on VE and VG1, the 40 µm² mirror units sized for mismatch, the start-up, and routing channels that keep the supply-side lines away from the core nets.

![Layout of nestar_ref](plots/nestar_ref_layout.png)

## Departures from the named devices

The specification names nfet_01v8, pfet_01v8 and pnp_05v5 for the circuit. NESTAR departs from this in two places, for the reasons worked in *nestar_ref core design*.

- The four PMOS self-cascode devices (M4 to M7), their well servos and the input pair of the test buffer are pfet_01v8_lvt, the low-threshold flavour of the same 1.8 V PMOS. At 1 nA a pfet_01v8 with W/L = 100 needs a VSG of 0.59 V (tt) to 0.66 V (ss, 0 °C), while the PMOS pairs sit between 0.33 and 0.6 V, so their gates would have to be below vss. The buffer input must follow VE up to about 0.69 V at 1.4 V, slow and cold, which a pfet_01v8 pair cannot reach.
- M2 and M3, the NMOS self-cascode pair, sit in their own p-well tied to VG1 inside a deep n-well. With their bulk at vss the body effect of M3 kept the node above the pair too low, and the sink under the first PMOS pair was left with 88 mV at slow_cold and 62 mV at sf_hot against the 0.1 V it needs. With the p-well at VG1 the stack divides VE by 2 rather than by n + 1, so VREF is about 0.59 V rather than the 0.45 V that division by n + 1 would give.

## Runs

| Run | What it made | Netlist |
|---|---|---|
| CI run of commit b9c4cbb (`.ci/run`, `signoff run` whole) | the electrical table, VREF against temperature, start-up, the mismatch spreads, the open-pin levels, the kick figures | `nestar_ref` extracted, other blocks schematic |
| `make model_fit`, second of two runs, on the tree of commit 130b272, which adds `model/nestar_fit.svh` | the shipped parameter sets and the model figures | `nestar_ref` extracted, other blocks schematic |
| `signoff sim` of scratch copies of the startup bench on the circuit of commit 130b272 | the start-up errors with no capacitor on vref and after 1 ms at 0 V | `nestar_ref` extracted, other blocks schematic |
| `make -j4 curves` at commit b9c4cbb | VREF against supply, supply rejection against frequency, the test-mode timing and readings | `nestar_ref` extracted, other blocks schematic |
| `make layout` | the area | drawn |
