| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst \|DNL\|, mismatch | at most 0.5 | 0.45 | LSB | ss_cold sample 1 | 0.12 | 0.45 | met on the schematic |
| Supply rejection, 100 kHz | at least 30 | 48.4 | dB | tt | 48.4 | 48.4 | met on the schematic |
| Analog-supply power | at most 1.6 | 1.52 | mW | tt | 1.52 | 1.52 | met on the schematic |
| SNDR (model) | at least 23 |  | dB |  |  |  | not measured |
| Encoder errors | at most 0 | 0 | cases | tt | 0 | 0 | met |
| SNDR of the whole converter | at least 23 | 22.8 | dB | ss_cold | 22.8 | 24.2 | missed on the schematic |
