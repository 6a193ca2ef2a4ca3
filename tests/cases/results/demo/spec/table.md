| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 1 GHz | at most -50 | -54.2 | dBc | ff fin=1000000000.0 | -58 | -54.2 | met on the schematic |
| Active power | at most 80 | 66 | mW | ff fin=1000000000.0 vin=0.5 | 60 | 66 | met on the schematic |
| Control logic: failures of the self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Model against the transistors | at most 3 |  | dB |  |  |  | not measured |
