# Crossings

`make -j5 crossings` runs the shortest bench of each block at six combinations of process, supply, temperature and passives that the five corners of CI do not cover (`signoff/crossings/crossings.toml`). The figures below are from its one run on the extracted reference (layout key of `signoff/nestar.toml`), with the cells and benches of the commit that adds this page, and with 1 pF and an NMOS gate on vref as the benches load it. The other blocks are schematic. Every result is kept, misses too.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_hot | ss | 1.4 V | 70 °C | high R, high C |
| ff_cold | ff | 1.4 V | 0 °C | low R, low C |
| sf_cold | sf | 1.4 V | 0 °C | typical |
| fs_hot | fs | 1.4 V | 70 °C | typical |
| ss_cold_low_c | ss | 1.4 V | 0 °C | low R, low C |
| ff_hot_high_c | ff | 1.95 V | 70 °C | high R, high C |

## Results

| Row (limit) | ss_hot | ff_cold | sf_cold | fs_hot | ss_cold_low_c | ff_hot_high_c |
|---|---|---|---|---|---|---|
| VREF after start-up, function (350 to 650 mV) | 586.2 | 603.3 | 622.4 | 576.2 | 577.6 | 612.7 |
| startup, error 1 ms after the ramp (≤ 1 %) | 0.085 | 0.20 | 0.010 | **7.31** | 0.61 | 0.0012 |
| test_pin (≤ 5 mV) | 0.062 | 0.094 | 0.101 | 0.071 | 0.117 | 0.024 |
| test_vref_shift (≤ 0.5 mV) | 0.044 | 0.010 | 0.006 | **2.29** | **2.03** | 0.015 |
| test_branch (≥ 0.5) | 0.998 | 0.998 | 0.998 | 0.998 | 0.998 | 0.998 |
| buffer_stability (≥ 45°) | 59.9 | **refused** | **refused** | **refused** | **refused** | 56.7 |
| open_pins_current, open over driven low (≤ 1.02) | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| open_pins_level (≤ 100 mV) | 4.12 | 2.44 | 2.60 | 3.85 | 3.11 | 3.14 |
| open_pins_atest (≤ 1 mV) | 0.0002 | 0.00004 | 0.00002 | 0.0002 | 0.00001 | 0.0008 |

## Misses

- **Start-up at fs_hot (7.31 %).** fs is the corner where the well servo has to lift the lvt wells furthest, about 0.3 V above the pair sources, and after release it does so at about one unit current, so VREF is still high 1 ms after the ramp. This is the settling miss of fs_cold in `signoff/pending`, at the hot end.
- With no capacitor on vref the start-up error is larger at ss_cold_low_c and fs_hot, and at ss_cold_low_c it fails the 1 % limit.
- **Test-mode shift at fs_hot and ss_cold_low_c (2.3 and 2.0 mV).** The testmode bench enters test mode while VREF is still settling from its start-up, as at fs_cold.
- **Buffer stability refused at four crossings.** The bench prints a phase margin of 0 when it refuses a run. The loop is broken in a small-signal run, and on the extracted reference the operating point of that run can land in another DC solution of the reference than the live transient, as the tt run of the same bench showed for one of its three selections. Where the run was accepted (ss_hot, ff_hot_high_c) the margin is 56.7° or more.
