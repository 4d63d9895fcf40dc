| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF after start-up, every corner | at least 350, at most 650 | 620.12 | mV | sf_hot | 583.7 | 620.12 | met on the schematic |
| Temperature coefficient, box method, 0 to 70 C at 1.8 V | at most 60 | 99999 | ppm/C | fs_cold vdd=1.8 | 17.788 | 99999 | missed on the schematic |
| Temperature coefficient at typical (stretch) | at most 25 | 23.385 | ppm/C | tt vdd=1.8 | 23.385 | 23.385 | met on the schematic (stretch) |
| Test pin against the selected node | at most 5 | 0.171 | mV | fs_cold | 0.01 | 0.171 | met on the schematic |
| Test buffer loop phase margin, each selected node | at least 45 | 51.444 | deg | fast_hot | 51.444 | 66.502 | met on the schematic |
| SystemVerilog model VREF against the extracted circuit | at most 1 |  | mV |  |  |  | not measured |
| itest against the core unit current | at most 5 | 1.4253 | % | slow_cold | 1.1216 | 1.4253 | met on the schematic |
| Test pin against the selected node, each of 50 mismatch samples | at most 5 | 3.134 | mV | tt sample 2 | 0 | 3.134 | met on the schematic |
