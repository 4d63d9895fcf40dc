Figures of the test run, read from its spec/values.csv and spec/table.md by `make datasheet_table`. Simulated from the extracted layout: nestar_ref. Every other block is simulated from its schematic.

Specification rows

| Row | Figure | Min | Typ (tt) | Max | Unit | Limit | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| `function` | VREF after start-up, every corner | 583.7 (slow_cold) | 593.8 | 620.1 (sf_hot) | mV | ≥ 350, ≤ 650 | schematic | met |
| `tc` | Temperature coefficient, box method, 0 to 70 C at 1.8 V | 17.79 (fast_hot vdd=1.8) | 23.38 | no figure (fs_cold vdd=1.8) | ppm/C | ≤ 60 | schematic | not met |
| `tc_typical` | Temperature coefficient at typical (stretch) | 23.38 (tt vdd=1.8) | 23.38 | 23.38 (tt vdd=1.8) | ppm/C | ≤ 25 | schematic | met (stretch) |
| `test_pin` | Test pin against the selected node | 0.01 (tt) | 0.012 (worst) | 0.171 (fs_cold) | mV | ≤ 5 | schematic | met |
| `buffer_stability` | Test buffer loop phase margin, each selected node | 51.44 (fast_hot) | 52.1 (worst) | 66.5 (slow_cold) | deg | ≥ 45 | schematic | met |
| `model_agreement` | SystemVerilog model VREF against the extracted circuit |  |  |  | mV | ≤ 1 |  | not measured |

Project rows

| Row | Figure | Min | Typ (tt) | Max | Unit | Limit | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| `itest_copy` | itest against the core unit current | 1.122 (fs_cold) | 1.271 | 1.425 (slow_cold) | % | ≤ 5 | configured, schematic | met |
| `test_pin_mismatch` | Test pin against the selected node, each of 50 mismatch samples | 0 (tt sample 3) | 3.134 (worst) | 3.134 (tt sample 2) | mV | ≤ 5 | schematic | met |

Rows not met, with their reasons from signoff/pending, cut short:

- `tc`: unmet at two corners, extracted: 83.7 ppm/C at slow_cold.
- `model_agreement`: not built: the model does not exist yet.
