# NESTAR

NESTAR is the always-on voltage reference of the sleep domain of a sub-GHz radio, on SKY130. It is a resistorless sub-bandgap reference that draws about 34 nA from the raw battery rail (1.4 to 1.95 V) and holds VREF near 0.6 V from 0 to 70 °C. A buffered test mode lets the production tester read VE, VG1 or VREF on one pin and a 1:1 copy of the core current on another. There is no trim, so every figure is untrimmed.

The core is the self-cascode sub-bandgap circuit of *Resistorless sub-bandgap voltage reference with self-cascode PTAT and BJT bias* (Sections II and III), sized for SKY130. The emitter voltage of a vertical PNP is divided by two stacked subthreshold NMOS devices, which also set its bias through a mirror of gain K1. Three self-cascode PTAT pairs, one NMOS and two lvt PMOS, add a PTAT voltage on top with current reuse. A servo holds the n-well of each lvt pair so that its upper device stays about six thermal voltages into weak inversion at every process. The sizing is worked in `doc/core_design.md`.

## Block diagram

```
 vdd ──┬─────────────────────────┬──────────────────┬───────────────────┐
       │                         │                  │                   │
 ┌─────┴─────────────────┐  ve  ┌┴───────────────┐ ┌┴────────────────┐  │
 │ nestar_ref            ├─────►│ nestar_mux     │ │ nestar_buffer   │  │
 │  core (Q1, M1 to M7)  │ vg1  │ 3 TGs → bufin ─┼►│ two-stage       ├──┼──► atest
 │  mirror network       ├─────►│                │ │ follower, own   │  │
 │  well servos (2)      │ vref │ tap ───────────┼►│ bias, input cut │  │
 │  start-up             ├──┬──►│                │ └──────▲──────────┘  │
 │  (drawn, extracted)   │  │   │ itest switch ──┼────────┼─────────────┼──► itest
 │                       ├icopy►│                │        │ buf_en      │
 └───────────────────────┘  │   └──────▲─────────┘        │             │
                            │          │ sel_*, copy_en   │             │
                            │   ┌──────┴──────────────────┴┐            │
                 vref ◄─────┘   │ nestar_logic             │◄── test_en, test_sel[1:0]
                                └──────────────────────────┘    (nestar_pulldown on each)
```

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | battery rail, 1.4 to 1.95 V |
| vref | output | reference, about 0.6 V, high impedance |
| test_en | input | test mode when high; pulled down on chip |
| test_sel1, test_sel0 | input | 0 VREF, 1 VE, 2 VG1, 3 VREF on atest; pulled down on chip |
| atest | output | buffered test pin, high impedance in normal mode |
| itest | output | 1:1 copy of the core unit current in test mode |

## Results

Every figure below is from the CI run (`.ci/run` on a clean clone with an empty HOME) of commit b9c4cbb, 1077 s of wall time on 8 cores, with `nestar_ref` simulated from its extracted layout and the other blocks from their schematics (the decoder is the routed standard-cell netlist of the stock flow). The corners are tt (1.8 V, 27 °C), slow_cold (ss, 1.4 V, 0 °C), fast_hot (ff, 1.95 V, 70 °C), fs_cold (fs, 1.4 V, 0 °C) and sf_hot (sf, 1.95 V, 70 °C), and the benches load vref with 1 pF and an NMOS gate. `signoff run signoff/nestar.toml` ends in SIGNOFF OPEN: every row not met is listed with its reason and attempts in `signoff/pending`. `signoff run signoff/ref.toml` ends in SIGNOFF PASS. The full table, with min, typ and max, is in the datasheet (`doc/datasheet.md`).

| Row | Limit | tt | Other corners | Status |
|---|---|---|---|---|
| VREF after start-up | 350 to 650 mV | 593.8 mV | 583.2 (slow_cold) to 620.1 mV (sf_hot) | met |
| Temperature coefficient, box, 0 to 70 °C, 1.8 V | ≤ 60 ppm/°C | 23.4 | 17.8 (fast_hot), 56.0 (sf_hot), 83.7 (slow_cold), no figure at fs_cold | met at three corners |
| Line sensitivity, 1.4 to 1.95 V | ≤ 3000 ppm/V | 527 | 590 (slow_cold) to 915 (fs_cold) | met |
| Supply rejection at 100 Hz, 1.4 V | ≤ −45 dB | −49.3 | −54.1 (fast_hot), −60.1 (sf_hot), −40.8 (slow_cold), −30.8 (fs_cold) | met at three corners |
| Supply current, normal mode, 1.8 V, 27 °C | ≤ 100 nA | 34.1 nA | tt only | met |
| VREF error 1 ms after a 100 µs ramp | ≤ 1 % | 0.050 % | 0.0004 (sf_hot) to 0.33 % (slow_cold) | met |
| Mismatch σ/µ of VREF, 50 samples | ≤ 1 % | 0.67 % | tt only | met |
| Test pin against the selected node | ≤ 5 mV | 0.012 mV | 0.120 mV (fs_cold) | met |
| VREF shift on entering test mode | ≤ 0.5 mV | 0.039 mV | 0.018 mV (fast_hot), 0.014 mV (sf_hot); no measure at slow_cold and fs_cold (below) | met at three corners |
| Buffer phase margin, 100 kΩ ∥ 50 pF | ≥ 45° | 56.9° | 51.5° (fast_hot) to 88.5° (fs_cold) | met |
| Model VREF against the extracted circuit, 0 to 70 °C | ≤ 1 mV | 0.054 mV | 0.010 (sf_hot) to 0.193 mV (fast_hot) | met |
| Failures of the logic bench, Icarus | 0 | 0 | no corner | met |
| Unknown outputs of the reset test, Icarus | 0 | 0 | no corner | met |
| Worst slack of the routed decoder, slow and fast corners, 5 % derate | ≥ 0 ns | 2.573 ns | no corner | met |
| Routing and DRC violations of the routed decoder | 0 | 0 | no corner | met |
| Stretch: tc at typical | ≤ 25 ppm/°C | 23.4 | tt only | met |
| Stretch: mismatch samples at 80 ppm/°C or less | ≥ 98 % | 100 % | tt only | met |

The misses at slow_cold and fs_cold share one cause. There the unit current is 0.3 and 0.16 nA, and the reference settles for milliseconds after its start-up: the servo lifts the lvt wells at about one unit current, and the extracted wiring slows the mirror loop. "No figure" means that VREF was still moving when the bench read it. The model bench, whose start-ups run 20 ms and are checked settled, gives a model tc of 82.5 ppm/°C at slow_cold and 177.6 at fs_cold, within 0.1 mV of the whole circuit.

At slow_cold and fs_cold the testmode bench enters test mode before VREF has settled, so its figures there are no measure of the shift. With test mode entered 10 ms after the ramp, as in the tester's sequence, entering test mode still moves VREF by more than 0.5 mV at fs_cold at the 2 ms reading.

The start-up row holds with 1 pF on vref. With no capacitor on vref, which the pin allows, the error 1 ms after the ramp is 5.50 % at slow_cold and 5.23 % at fs_cold, and after the supply has been at 0 V for 1 ms the same ramp leaves VREF 33.1 and 33.6 % off there (scratch copies of the startup bench, signoff sim). Both stand open in `signoff/pending`.

The project adds rows of its own, held at every corner unless a row names its own.

| Row | Limit | tt | Other corners | Status |
|---|---|---|---|---|
| VREF error 1 ms after a 100 µs ramp to 1.95 V at 0 °C | ≤ 1 % | 0.093 % | 0.45 % (slow_cold); tt and slow_cold only | met |
| Supply rejection at 100 Hz, 1.4 V, 0 °C | ≤ −45 dB | −45.9 dB | tt only | met |
| VREF error 1 ms after a 10 ms ramp | ≤ 1 % | 0.006 % | 2.68 % (slow_cold), 5.48 % (fs_cold) | met at three corners |
| VREF error 1 ms after a 100 µs dip to 0.6 V | ≤ 1 % | 0.036 % | 0.005 % (slow_cold), 12.3 % (fs_cold) | met at four corners |
| VREF error 1 ms after a step between 1.4 and 1.95 V | ≤ 1 % | 0.010 % | 0.45 % (slow_cold), 2.05 % (fs_cold) | met at four corners |
| Least restoring current with VREF held outside ±50 mV | ≥ 1 unit | 0.90 | 0.81 (sf_hot) to 0.94 (slow_cold), fs_cold not settled | not met |
| VREF error 1 ms after 3 pC into VREF | ≤ 1 % | 0.13 % | met at fast_hot and sf_hot, no value at slow_cold and fs_cold | met at three corners |
| VREF 0.95 ms after leaving test mode on VE | ≤ 0.5 mV | 0.902 mV | 0.407 (fast_hot), 0.330 (sf_hot), 2.89 (slow_cold), 33.6 mV (fs_cold) | met at two corners |
| Buffer input on VREF in normal mode | ≤ 1 mV | 0 mV | 0 mV | met |
| itest against the core unit current, at 0 V and vdd − 0.4 V | ≤ 5 % | 1.30 % | 1.44 % (fs_cold) | met |
| Least copy current over a selection change, over its settled value | ≥ 0.5 | 0.997 | 0.997 or more | met |
| Saturation margin of every core and mirror device | ≥ 0 mV | 75.0 mV | 6.7 mV (fast_hot) | met |
| Test-pin error of each of 50 mismatch samples | ≤ 5 mV | 2.90 mV | tt only | met |
| Supply current with the test pins open, over driven low | ≤ 1.02 | 1.000 | 1.000 | met |
| Open test pin level | ≤ 100 mV | 2.90 mV | 3.36 mV (sf_hot) | met |
| atest with the test pins open | ≤ 1 mV | 0.0003 mV | 0.001 mV (sf_hot) | met |

The kick row has no value at slow_cold and fs_cold because the injected charge reads 3.64 and 3.61 pC there, outside the 2.7 to 3.6 pC that the figure accepts. The test-pin error of the mismatch samples was 2.44 mV at worst in the run before: the start-up gained devices, so the fixed seeds draw other samples (offset σ 1.14 mV now, 0.92 mV before).

The planted faults fault_layout (`signoff/ref.toml`), fault_startup, fault_model and fault_logic are caught. fault_model takes the core out of its live state, which the model bench reports; a ratio slip that leaves the core live moves the circuit away from the shipped parameter sets, which fails the agreement row (design notes, section Model). The crossings (`doc/crossings.md`) add misses at fs_hot and ss, 0 °C with low capacitance.

![VREF against temperature](doc/plots/vref_temperature.png)

![Start-up](doc/plots/startup.png)

The plots are written by `doc/plots/plots.gp` (`make plots`) from the data of the same CI run.

## Usage

| Command | What it does |
|---|---|
| `make typical` | the main job: the whole circuit at tt, printing VREF, the supply current, the test pin for each selection and the itest copy ratio |
| `make test` | what CI runs (`.ci/run` calls it): the tests of the measurement scripts, the pending list, the layout, the decoder's flow, then `signoff run` on each configuration in `signoff/` |
| `make layout` | draws `nestar_ref` in Magic into `build/layout` and lists its wells by net |
| `make flow` | runs the test decoder through the stock OpenROAD flow in `build/flow` and prints its worst slack and violation count; writes its SPICE netlist to `build/logic` |
| `make logic_netlist` | `make flow`, then copies the routed netlist into `cells/nestar_logic.spice` |
| `make layout_plot` | the layout picture below (needs the klayout Python module in `$PYTHON_EXE`) |
| `make slopes` | the slopes and window table of `doc/core_design.md`, schematic, every process |
| `make -j5 crossings` | the crossings of `doc/crossings.md` |
| `make model_fit` | runs the model bench at the five corners and writes their fitted parameter sets to `model/nestar_fit.svh` (after every change of the circuit) |
| `make plots` | the plots below from the last `signoff run` (needs gnuplot) |
| `make curves` | the datasheet's curves and the tester's sequence at every corner (`make -j4 curves` runs four side by side; needs gnuplot) |
| `make datasheet_table RUN="..."` | the datasheet's electrical table from the last `signoff run`, named after that run |

`signoff` is a tool this project needs. It runs the benches at every corner and holds each figure to its row. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. The CI run also needs ngspice, Magic, Netgen, KLayout, tclsh and make, the SKY130 kit in `$PDK_ROOT`, Icarus Verilog 13 or newer for the model and the logic bench, and for the decoder OpenROAD, Yosys and the stock OpenROAD flow in `$FLOW_HOME`.

## Layout

`layout/nestar_ref.tcl` draws the reference with the kit's device generators in one Magic script: a common-centroid array of the 29 PMOS mirror units with dummies, the 45 M3 units with M2 in a p-well inside a deep n-well tied to `ve`, the lvt pairs interleaved in their own n-wells, the NMOS sink array, the two well servos and the start-up, with guard rings and explicit wires. `signoff/ref.toml` checks it alone: DRC in KLayout and Magic, LVS, extraction and one row on VREF, with a planted layout fault. Every row above simulates this extracted reference.

The cell is 334.87 × 159.50 µm, 53,413 µm² (`make layout`), against 0.0043 mm² for the core of the reference paper. Most of the difference is the 1 pF MIM capacitors on `ve` and `vg1`, the 40 µm² mirror units sized for mismatch, the start-up, and the routing channels that keep the supply-side lines away from the core nets.

![Layout of nestar_ref](doc/plots/nestar_ref_layout.png)

## Devices

The circuit uses nfet_01v8, pfet_01v8, pfet_01v8_lvt, pnp_05v5_W0p68L0p68 and cap_mim_m3_1 from the kit, with two departures from the device list of the specification:

- pfet_01v8 cannot run the PMOS self-cascode pairs. At 1 nA a W/L = 100 device needs a VSG of 0.59 to 0.66 V, while the pairs sit between 0.33 and 0.6 V, so their gates would have to be below vss. The four PMOS self-cascode devices (M4 to M7), their well servos and the input pair of the test buffer are therefore pfet_01v8_lvt, the low-threshold flavour of the same 1.8 V PMOS.
- M2 and M3 sit in their own p-well at VG1 inside a deep n-well at VE. With their bulk at vss the body effect leaves no headroom for the sink under M4 at slow_cold and sf_hot. The stack then divides VE by 2 rather than n + 1, which puts VREF near 0.6 V.

## Repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file; `nestar.spice` is the top, which decks include |
| `bench/` | ngspice decks, and `figures.tcl`, which turns the data they write into figures |
| `layout/` | the Magic script of `nestar_ref` |
| `rtl/` | the test decoder in SystemVerilog |
| `model/` | the timed real-number SystemVerilog model, and `nestar_fit.svh`, its parameter set at each corner, written by `make model_fit` |
| `flow/` | the stock-flow configuration, constraints and script of the test decoder |
| `signoff/` | the configurations, the locked rows and corners, the crossings, and `pending` |
| `tests/` | tests of the measurement, fitting, flow and datasheet scripts (cases in `tests/cases/`), the logic bench and reset test (`tests/logic/`), and the planted faults (`tests/faults/`) |
| `doc/` | datasheet, core design, design notes, design review, crossings, plots |
