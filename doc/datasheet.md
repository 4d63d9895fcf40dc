# NESTAR datasheet

NESTAR is an always-on, resistorless sub-bandgap voltage reference for the sleep domain of a sub-GHz radio, on SKY130. It runs from the raw battery rail (1.4 to 1.95 V), gives VREF near 0.59 V from 0 to 70 °C, and draws about 33 nA at 1.8 V and 27 °C. There is no trim, so every figure below is untrimmed. A buffered test mode puts VE, VG1 or VREF on one pin and a 1:1 copy of the core unit current on another, so that the production tester can screen every die.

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

With the test pins left open the pull-downs keep NESTAR in normal mode. In the CI run of commit e81557f (open_pins bench, every corner) an open pin rested at 2.9 to 3.4 mV, atest at 1 µV or less, and the supply current was the same as with the pins driven low (ratio 1.000).

Test mode is a tester function. VREF is not held to its normal-mode accuracy while test mode runs and for a few milliseconds after it (see the test procedure below), so an application must keep test_en low.

## Electrical characteristics

The table is written by `make datasheet_table RUN="..."` from signoff's output of one whole run (`spec/values.csv` for the figures, `spec/table.md` for the verdict of each row) and from the rows of `signoff/nestar.toml` and the specification's rows it includes. Min and max are taken over the five corners and, for the mismatch rows, over the 50 fixed-seed samples at tt. Typ is the value at tt, or the worst value at tt where a row has several there (one per selection, dwell, device or sample). "No figure" is the value that a bench prints when the core was not live or VREF had not settled, so the row has no real reading at that corner.

The corners are tt (1.8 V, 27 °C), slow_cold (ss, 1.4 V, 0 °C, high R and C), fast_hot (ff, 1.95 V, 70 °C, low R and C), fs_cold (fs, 1.4 V, 0 °C) and sf_hot (sf, 1.95 V, 70 °C), unless a row names its own supply or temperature. The Netlist column is signoff's own label from `values.csv`. It reads "schematic" for every row whose deck also holds the blocks that are simulated from their schematics, although `nestar_ref` is extracted in those decks too. It reads "configured" for the restore row, whose deck holds the extracted `nestar_ref` and no other block, and for the logic and flow rows, whose benches run Icarus Verilog and the stock flow rather than a deck.

<!-- electrical table, written by make datasheet_table -->
Figures of the CI run of commit e81557f, read from its spec/values.csv and spec/table.md by `make datasheet_table`. Simulated from the extracted layout: nestar_ref. Every other block is simulated from its schematic.

Specification rows

| Row | Figure | Min | Typ (tt) | Max | Unit | Limit | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| `function_tt` | VREF after start-up, whole circuit on transistors, typical | 593.8 (tt) | 593.8 | 593.8 (tt) | mV | ≥ 350, ≤ 650 | schematic | met |
| `function` | VREF after start-up, whole circuit on transistors, every corner | 583.7 (slow_cold) | 593.8 | 620.1 (sf_hot) | mV | ≥ 350, ≤ 650 | schematic | met |
| `tc` | Temperature coefficient, box method, 0 to 70 C at 1.8 V | 17.79 (fast_hot vdd=1.8) | 23.38 | no figure (fs_cold vdd=1.8) | ppm/C | ≤ 60 | schematic | not met |
| `tc_typical` | Temperature coefficient at typical, extracted (stretch) | 23.38 (tt vdd=1.8) | 23.38 | 23.38 (tt vdd=1.8) | ppm/C | ≤ 25 | schematic | met (stretch) |
| `line` | Line sensitivity from 1.4 to 1.95 V | 526.7 (tt) | 526.7 | 908.1 (fs_cold) | ppm/V | ≤ 3000 | schematic | met |
| `psrr` | Supply rejection at 100 Hz, 1.4 V | -58.65 (sf_hot vdd=1.4) | -47.49 | -29.74 (fs_cold vdd=1.4) | dB | ≤ -45 | schematic | not met |
| `supply_current` | Supply current in normal mode, buffer and mux disabled, 1.8 V, 27 C | 33.42 (tt temp=27 vdd=1.8) | 33.42 | 33.42 (tt temp=27 vdd=1.8) | nA | ≤ 100 | schematic | met |
| `startup` | VREF error 1 ms after a 100 us supply ramp from 0 V, against its final value | 0.0001769 (fast_hot) | 0.4126 | 7.011 (fs_cold) | % | ≤ 1 | schematic | not met |
| `mismatch` | Mismatch sigma of VREF over its mean, typical | 0.006839 (tt vdd=1.8 sigma/mean of 50 samples) | 0.006839 | 0.006839 (tt vdd=1.8 sigma/mean of 50 samples) |  | ≤ 0.01 | schematic | met |
| `mismatch_tc_yield` | Share of mismatch samples with a coefficient of 80 ppm/C or less (stretch) | 1 (tt vdd=1.8 mean of 50 samples) | 1 | 1 (tt vdd=1.8 mean of 50 samples) |  | ≥ 0.98 | schematic | met (stretch) |
| `test_pin` | Test pin against the selected node (VE, VG1, VREF), 100 kOhm in parallel with 50 pF | 0.01 (tt) | 0.012 (worst) | 0.129 (fs_cold) | mV | ≤ 5 | schematic | met |
| `test_vref_shift` | VREF moved by entering test mode | 0 (tt) | 0.037 (worst) | 31.14 (fs_cold) | mV | ≤ 0.5 | schematic | not met |
| `buffer_stability` | Test buffer loop phase margin, 100 kOhm in parallel with 50 pF, each selected node | 51.5 (fast_hot) | 56.87 (worst) | 88.52 (fs_cold) | deg | ≥ 45 | schematic | met |
| `model_agreement` | SystemVerilog model VREF against the extracted circuit, 0 to 70 C | 0.009688 (sf_hot) | 0.05406 | 0.1932 (fast_hot) | mV | ≤ 1 | schematic | met |
| `logic_bench` | Failures of the self-checking logic bench in Icarus Verilog | 0 (tt) | 0 | 0 (tt) |  | ≤ 0 | configured | met |
| `logic_reset` | Unknown outputs in the reset test in Icarus Verilog | 0 (tt) | 0 | 0 (tt) |  | ≤ 0 | configured | met |
| `flow_slack` | Worst setup and hold slack at the slow and fast corners with a 5% derate | 2.573 (tt) | 2.573 | 2.573 (tt) | ns | ≥ 0 | configured | met |
| `flow_violations` | Routing and DRC violations of the routed logic | 0 (tt) | 0 | 0 (tt) |  | ≤ 0 | configured | met |

Project rows

| Row | Figure | Min | Typ (tt) | Max | Unit | Limit | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| `startup_ramp_10ms` | VREF error 1 ms after a 10 ms supply ramp, against its final value | 0.0001803 (sf_hot) | 0.005147 | 12.36 (fs_cold) | % | ≤ 1 | schematic | not met |
| `startup_dip` | VREF error 1 ms after a 100 us dip to 0.6 V, against its final value | 0.001182 (sf_hot) | 0.01153 | 11.45 (fs_cold) | % | ≤ 1 | schematic | not met |
| `startup_step_down` | VREF error 1 ms after a supply step from 1.95 to 1.4 V | 5.151e-06 (sf_hot) | 0.01097 | 2.117 (fs_cold) | % | ≤ 1 | schematic | not met |
| `startup_step_up` | VREF error 1 ms after a supply step from 1.4 to 1.95 V | 0.001001 (sf_hot) | 0.01303 | 2.418 (fs_cold) | % | ≤ 1 | schematic | not met |
| `restore` | Least current pulling a held VREF back toward its live value, more than 50 mV away, in unit currents | -15.37 (fs_cold) | 0.8972 | 0.953 (slow_cold) |  | ≥ 1 | configured | not met |
| `kick` | VREF error 1 ms after about 3 pC is put into VREF, against its value before |  |  |  | % | ≤ 1 |  | not measured |
| `bufin_normal` | Buffer input held on VREF in normal mode | 0 (tt) | 0 | 0 (tt) | mV | ≤ 1 | schematic | met |
| `itest_copy` | itest against the core unit current, itest at 0 V and at vdd - 0.4 V | 1.12 (fs_cold) | 1.298 (worst) | 1.426 (slow_cold) | % | ≤ 5 | schematic | met |
| `test_exit_shift` | VREF 0.95 ms after test mode is left with VE selected, against its value before test mode | 0.33 (sf_hot) | 0.899 | 32.87 (fs_cold) | mV | ≤ 0.5 | schematic | not met |
| `test_branch` | Least core copy current over each selection change, over its settled value | 0.9973 (tt) | 0.9973 (worst) | 1 (tt) |  | ≥ 0.5 | schematic | met |
| `headroom` | Saturation margin of every core and mirror device | 6.66 (fast_hot) | 75.05 (worst) | 1002 (fast_hot) | mV | ≥ 0 | schematic | met |
| `test_pin_mismatch` | Test pin against the selected node (VE, VG1, VREF), each of 50 mismatch samples | 0.003 (tt sample 47) | 2.437 (worst) | 2.437 (tt sample 3) | mV | ≤ 5 | schematic | met |
| `open_pins_current` | Supply current with the test pins open, over that with them driven low | 1 (fs_cold) | 1 | 1 (fast_hot) |  | ≤ 1.02 | schematic | met |
| `open_pins_level` | Highest level of an open test pin from 0.2 ms after the ramp start | 2.893 (fs_cold) | 2.896 | 3.361 (sf_hot) | mV | ≤ 100 | schematic | met |
| `open_pins_atest` | atest with the test pins open, into 100 kOhm in parallel with 50 pF | 8.256e-06 (fs_cold) | 0.000255 | 0.001034 (sf_hot) | mV | ≤ 1 | schematic | met |

Rows not met, with their reasons from signoff/pending, cut short:

- `tc`: unmet at two corners, extracted: 83.7 ppm/C at slow_cold.
- `psrr`: unmet at two corners, extracted: -38.9 dB at slow_cold and -29.7 dB at fs_cold (ripple bench, 100 Hz).
- `startup`: unmet at two corners, extracted: 2.44 % at slow_cold and 7.01 % at fs_cold 1 ms after the ramp, against 0.004 and 0.17 % ...
- `test_vref_shift`: unmet at two corners, extracted: 0.973 mV at slow_cold and 31.1 mV at fs_cold, because the testmode bench enters test mode while VREF still ...
- `startup_ramp_10ms`: unmet at two corners, extracted: 4.93 % at slow_cold and 12.4 % at fs_cold 1 ms after a 10 ms ramp.
- `startup_dip`: unmet at fs_cold, extracted: 11.4 % 1 ms after a 100 us dip to 0.6 V.
- `startup_step_down`: unmet at fs_cold, extracted: 2.12 % 1 ms after a step from 1.95 to 1.4 V (0.41 % on the schematic), for the same ...
- `startup_step_up`: unmet at fs_cold, extracted: 2.42 % 1 ms after a step from 1.4 to 1.95 V (0.67 % on the schematic), for the slow ...
- `restore`: unmet at every corner, extracted: 0.90 units at tt, 0.95 slow_cold, 0.84 fast_hot, 0.81 sf_hot, and -15.4 at fs_cold, where the step below the ...
- `kick`: unmet at three corners, extracted: 2.87 % at tt and 33.1 % at fs_cold 1 ms after about 3 pC into VREF, and at ...
- `test_exit_shift`: unmet at three corners, extracted: 0.899 mV at tt, 3.36 mV at slow_cold and 32.9 mV at fs_cold 0.95 ms after test mode is ...

<!-- end of electrical table -->

The kick row has no line of figures in the table, because its run at slow_cold gave no value (the injected charge read 3.64 pC against the 2.7 to 3.6 pC that the figure accepts), and signoff then keeps no value of that row. The other corners gave 2.87 % (tt), 0.036 % (fast_hot), 33.1 % (fs_cold) and 0.0002 % (sf_hot) (kick bench, CI run of commit e81557f, read from its run folders).

## Curves

The plots of VREF against temperature and of the start-up are written by `doc/plots/plots.gp` (`make plots`) from a whole signoff run, and the other two by `doc/plots/curves.gp` at the end of `make -j2 curves`.

![VREF against temperature](plots/vref_temperature.png)

VREF against temperature at 1.8 V, one fresh start-up a temperature (tc bench, CI run of commit e81557f, extracted). At fs_cold VREF had not settled at every temperature, so that corner's row has no figure.

![VREF against supply](plots/vref_supply.png)

VREF against supply, 1.4 to 1.95 V in 50 mV steps of 10 ms each after 20 ms at 1.4 V (supply_sweep bench, `make -j4 curves` at commit e81557f, extracted). Every level settled to within 1 µV over its last 0.5 ms. The change over the range gives the line sensitivity at every corner, the cold ones included.

| Corner | VREF at 1.4 V (mV) | Change to 1.95 V (µV) | Sensitivity (ppm/V) |
|---|---|---|---|
| tt | 593.679 | 172 | 527 |
| slow_cold | 582.775 | 189 | 590 |
| fast_hot | 603.091 | 294 | 886 |
| fs_cold | 566.465 | 283 | 908 |
| sf_hot | 619.924 | 203 | 595 |

The line row of the electrical table is read by its own bench with the same levels, and agrees with this table. Its first version held each level for 4 ms, and at slow_cold and fs_cold VREF was still moving at the end of each level, so it made no figure there. At fs_cold VREF took about 8 ms to settle to within 30 µV after a step from 1.4 to 1.95 V (development deck of the same circuit, extracted).

![Supply rejection against frequency](plots/psrr_frequency.png)

Supply rejection at 1.4 V, from seven 3 mV tones on the supply at once, each read over the same 20 ms window of a live transient (psrr_sweep bench, `make -j4 curves` at commit e81557f, extracted). At 100 Hz it agrees with the psrr row of the electrical table within 0.2 dB at every corner. All values are in dB.

| Corner | 50 Hz | 100 Hz | 300 Hz | 1 kHz | 3 kHz | 10 kHz | 30 kHz |
|---|---|---|---|---|---|---|---|
| tt | −53.7 | −47.6 | −38.5 | −31.3 | −29.1 | −26.2 | −32.2 |
| slow_cold | −45.5 | −38.8 | −31.8 | −30.9 | −31.9 | −32.4 | −32.6 |
| fast_hot | −54.3 | −52.9 | −43.6 | −32.2 | −24.5 | −24.0 | −25.1 |
| fs_cold | −37.3 | −29.6 | −24.0 | −23.5 | −24.9 | −32.1 | −33.2 |
| sf_hot | −57.7 | −58.7 | −49.9 | −40.0 | −32.4 | −29.3 | −30.3 |

The rejection worsens by 6 to 21 dB from 100 Hz to 1 kHz and is poorest between 1 and 10 kHz (−23.5 dB at fs_cold, 1 kHz). A supply that carries ripple in that band must be filtered ahead of NESTAR. At fs_cold VREF still drifted by 1.2 µV/ms over the read window, which the bench removes as a straight line.

![Start-up](plots/startup.png)

VREF after a 100 µs supply ramp from 0 V (startup bench, CI run of commit e81557f, extracted).

## Test procedure for the production tester

The tester powers each die, waits for VREF, reads the three tapped nodes on atest and the unit current on itest, and returns the die to normal mode. The sequence below is the one the tester bench runs, and its timing comes from that bench (`make -j4 curves` at commit e81557f, extracted) at the five corners and at each corner's process at 1.8 V and 27 °C (the tester27 runs), and from the startup bench of the CI run of commit e81557f. atest is loaded by the tester's 100 kΩ ∥ 50 pF, and itest is held by a source at 0.5 V. Any level from 0 V to vdd − 0.4 V will do for itest, since the copy stays within 1.43 % of the unit current at both ends of that range (itest_copy row).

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

- VREF stays within 1 % of its value at 10 ms from 0.24 ms (sf_hot) to 5.61 ms (fs_cold) after the ramp starts, and within 0.1 % from 0.34 to 6.91 ms. These times were read from the startup bench's waveform of the CI run (the last time VREF lies outside each band), not printed by the bench. A 10 ms wait covers every corner.
- After test_en rises, atest settles to within 0.5 mV (a tenth of the test-pin limit) of its value at the end of a 2 ms dwell in 0.30 to 1.50 ms at the corners (1.50 ms at fs_cold) and in 0.24 to 1.48 ms at 1.8 V and 27 °C. Much of this is VREF itself, which entering test mode moves by 2.5 to 4.2 mV at its peak. itest settles to within 1 % in 0.05 to 0.79 ms.
- After a selection change atest settles to within 0.5 mV in 117 to 421 µs at the corners and 171 to 290 µs at 1.8 V and 27 °C. The 1 ms wait leaves the rest of the dwell for the reading itself.
- After test_en falls, atest reads 0.4 µV or less into the tester's load. VREF has moved by 2.4 to 7.2 mV at its peak, and is back within 1.32 mV 2 ms later and within 0.24 mV 10 ms later (slow_cold). The die can be powered down at once.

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

The test pin is within 0.014 mV of the tapped node in every one of these runs, and within 0.129 mV over the five corners (test_pin row). Supply current in test mode, with the buffer driving the tester's load, is 24.5 to 79.3 µA over the corners. In normal mode it is 33.4 nA at tt (supply_current row).

### Screening limits

Each limit is the range over the five processes at 1.8 V and 27 °C, widened on each side by four standard deviations of the random spread and by 0.2 mV for the systematic pin error. The random spreads are from the 50 fixed-seed samples at tt of the CI run of commit e81557f, extracted.

- VREF varies by σ = 4.06 mV between samples (mismatch row, 0.684 % of its 594.1 mV mean, at 1.8 V and 27 °C).
- VE varies by σ = 1.09 mV. This was read from the same samples' liveness record at 1.8 V and 27 °C (`alive.dat` of the mismatch runs), which no row prints.
- The test buffer adds a random offset of σ = 0.92 mV with a mean of 0.27 mV, the same for each selection (offset bench, pin less node, read from its `pins.dat`). Its largest error over the 50 samples is 2.44 mV (test_pin_mismatch row).
- VG1 has no mismatch figure of its own. We use the 4.06 mV of VREF in its place. That is far wider than the share of VE that reaches VG1 (half of 1.09 mV), so its window is loose.
- itest has no mismatch figure either. Through the PNP law the 1.09 mV of VE alone gives 4.1 % of the unit current, and we allow 5 % for it and the mirror unit together (estimate). The window is the process range widened by 4 × 5 % and by the 1.5 % copy error.

| Reading | Process range | Random σ | Low limit | High limit |
|---|---|---|---|---|
| VREF (test_sel 00 and 11) | 569.0 to 622.0 mV | 4.16 mV (VREF and buffer) | 552 mV | 639 mV |
| VE (01) | 597.1 to 655.6 mV | 1.42 mV (VE and buffer) | 591 mV | 661 mV |
| VG1 (10) | 302.1 to 333.2 mV | 4.16 mV (estimate) | 285 mV | 350 mV |
| itest | 0.285 to 2.692 nA | 5 % (estimate) | 0.22 nA | 3.27 nA |
| atest after test_en falls | | | | 1 mV |

A die whose VREF readings at 00 and 11 differ by more than 2 mV, or whose atest does not follow a selection, is also rejected. The two VREF readings differed by 0.96 mV at most (fs_cold, where VREF still recovers from entering test mode) and by 0.12 mV at 1.8 V and 27 °C.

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

Model bench with the shipped sets, second of two `make model_fit` runs at the commit that ships them, extracted reference. The start-up delay runs from vdd crossing 1.33 V to VREF within 1 % of its final value.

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
| CI run of commit e81557f (`.ci/run`, `signoff run` whole) | the electrical table, VREF against temperature, start-up, the mismatch spreads, the open-pin levels | `nestar_ref` extracted, other blocks schematic |
| `make model_fit`, second of two runs, at the commit that adds `model/nestar_fit.svh` | the shipped parameter sets and the model figures | `nestar_ref` extracted, other blocks schematic |
| CI run of commit d258b43 (`.ci/run`, `signoff run` whole) | the same figures as the run of e81557f, value for value (`spec/values.csv` compared) | `nestar_ref` extracted, other blocks schematic |
| `make -j4 curves` at commit e81557f | VREF against supply, supply rejection against frequency, the test-mode timing and readings | `nestar_ref` extracted, other blocks schematic |
| `make layout` | the area | drawn |
