# NESTAR

NESTAR is the always-on voltage reference of the sleep domain of a sub-GHz radio, on SKY130. It is a resistorless sub-bandgap reference that draws about 25 nA from the raw battery rail (1.4 to 1.95 V) and holds VREF near 0.6 V from 0 to 70 °C. A buffered test mode lets the production tester read VE, VG1 or VREF on one pin and a 1:1 copy of the core current on another. There is no trim, so every figure is untrimmed.

The core is the self-cascode sub-bandgap circuit of *Resistorless sub-bandgap voltage reference with self-cascode PTAT and BJT bias* (Sections II and III). The emitter voltage of a vertical PNP is divided by two stacked subthreshold NMOS devices, which also set its bias through a mirror of gain K1. Three self-cascode PTAT pairs, one NMOS and two PMOS, add a PTAT voltage on top with current reuse. The sizing is worked in `doc/core_design.md`.

## Block diagram

```
 vdd ─┬──────────────────────┬──────────────────┬───────────────┐
      │                      │                  │               │
 ┌────┴──────────────┐  ve  ┌┴───────────────┐ ┌┴────────────┐  │
 │ nestar_ref        ├─────►│ nestar_mux     │ │nestar_buffer│  │
 │  core  (Q1,M1-M7) │ vg1  │ 3 TGs → bufin ─┼►│ Miller 2-st.├──┼──► atest
 │  mirror network   ├─────►│                │ │ follower    │  │
 │  start-up         │ vref │ itest switch ──┼─┼─────────────┼──┼──► itest
 │                   ├──┬──►│                │ └──────▲──────┘  │
 │                   │icopy►│                │        │ibias    │
 │                   ├ibias─┼────────────────┼────────┘         │
 └───────────────────┘  │   └──────▲─────────┘                  │
                        │          │ sel_*, copy_en, buf_en      │
   vref ◄───────────────┘   ┌──────┴────────┐                   │
                            │ nestar_logic  │◄── test_en, test_sel[1:0]
                            └───────────────┘
```

## Results

Every figure below is from the schematic (no layout is drawn yet), from the CI run `signoff run signoff/nestar.toml` of this revision at the five corners: tt (1.8 V, 27 °C), slow_cold (ss, 1.4 V, 0 °C), fast_hot (ff, 1.95 V, 70 °C), fs_cold (fs, 1.4 V, 0 °C) and sf_hot (sf, 1.95 V, 70 °C). Rows that are not met are listed with their reasons in `signoff/pending`.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| VREF after start-up | 350 to 650 mV | 598.3 mV | 566.5 (fs_cold) to 625.3 mV (sf_hot) | met |
| Temperature coefficient, box, 0 to 70 °C, 1.8 V | ≤ 60 ppm/°C | 24.9 | 108.6 (sf_hot); fs_cold leaves its window above 60 °C | met at tt only |
| Line sensitivity, 1.4 to 1.95 V | ≤ 3000 ppm/V | 514 | 677 (fs_cold) | met |
| Supply rejection at 100 Hz, 1.4 V | ≤ −45 dB | −60.2 | −47.1 (fs_cold) | met |
| Supply current, normal mode, 1.8 V, 27 °C | ≤ 100 nA | 24.6 nA | tt only | met |
| VREF error 1 ms after a 100 µs ramp | ≤ 1 % | 0.002 % | 0.91 % (slow_cold) | met |
| Mismatch σ/µ of VREF, 50 samples | ≤ 1 % | 1.12 % | tt only | not met |
| Test pin against the selected node | ≤ 5 mV | 0.31 mV | 0.59 mV (fast_hot) | met |
| VREF shift on entering test mode | ≤ 0.5 mV | 0.009 mV | 0.77 mV (fs_cold) | met at four corners |
| Buffer phase margin, 100 kΩ ∥ 50 pF | ≥ 45° | 78.4° | 69.1° (sf_hot) | met |
| Stretch: tc at typical | ≤ 25 ppm/°C | 24.9 | tt only | met on the schematic |
| Stretch: mismatch samples at 80 ppm/°C or less | ≥ 98 % | 100 % | tt only | met |

The project adds rows of its own, held at every corner.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| VREF error 1 ms after a 10 ms ramp | ≤ 1 % | 0.002 % | 84.9 % (sf_hot) | met at three corners |
| VREF error 1 ms after a 100 µs dip to 0.6 V | ≤ 1 % | 0.08 % | 16.8 % (slow_cold) | met at three corners |
| VREF error 1 ms after a step between 1.4 and 1.95 V | ≤ 1 % | 0.001 % | 0.23 % (fs_cold) | met |
| Buffer input on VREF in normal mode | ≤ 1 mV | 0 mV | 0 mV | met |
| itest against the core unit current, at 0 V and vdd − 0.4 V | ≤ 5 % | 0.16 % | 2.0 % (fs_cold) | met |
| Least copy current over a selection change, over its settled value | ≥ 0.5 | 0.995 | 0.995 (tt) | met |
| Saturation margin of every core and mirror device | ≥ 0 mV | 74 mV | 3.3 mV (fs_cold) | met |

The SystemVerilog model, the logic in SystemVerilog with its flow, the layout of the reference and the planted faults are not built yet. Their rows stand in `signoff/pending`.

![VREF against temperature](doc/plots/vref_temperature.png)

![Start-up](doc/plots/startup.png)

The plots are written by `doc/plots/plots.gp` (`make plots`, which needs gnuplot) from the data of the last `signoff run`.

## Usage

| Command | What it does |
|---|---|
| `make typical` | the main job: the whole circuit at tt, printing VREF, the supply current, the test pin for each selection and the itest copy ratio |
| `make test` | what CI runs (`.ci/run` calls it): the tests of the measurement scripts, the pending list, then `signoff run` on each configuration in `signoff/` |

`signoff` is a tool this project needs. It runs the benches at every corner and holds each figure to its row. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. The CI run also needs ngspice, tclsh and make, and the SKY130 kit in `$PDK_ROOT`. A whole CI run (`.ci/run` on a clean clone with an empty HOME) took 144 s of wall time on 8 cores in the run of commit d4656c3 (the run of commit 74e7937 took 207 s on the same machine).

## Devices

The circuit uses nfet_01v8, pfet_01v8, pnp_05v5_W0p68L0p68 and cap_mim_m3_1 from the kit, with two departures from the device list of the specification:

- pfet_01v8 cannot run the PMOS self-cascode pairs. At 1 nA a W/L = 100 device needs a VSG of 0.59 to 0.66 V, while the pairs sit between 0.33 and 0.6 V, so their gates would have to be below vss. The four PMOS self-cascode devices (M4 to M7) and the input pair of the test buffer are therefore pfet_01v8_lvt, the low-threshold flavour of the same 1.8 V PMOS.
- M2 and M3 sit in their own p-well at VG1 inside a deep n-well. With their bulk at vss the body effect leaves no headroom for the sink under M4 at slow_cold and sf_hot. The stack then divides VE by 2 rather than n + 1, which puts VREF near 0.6 V.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file; `nestar.spice` is the top, which decks include |
| `bench/` | ngspice decks, and `figures.tcl`, which turns the data they write into figures |
| `signoff/` | the configuration, the locked rows and corners, and `pending` |
| `tests/` | tests of `figures.tcl` (cases in `tests/cases/`) |
| `doc/` | core design, design notes, design review, plots |
