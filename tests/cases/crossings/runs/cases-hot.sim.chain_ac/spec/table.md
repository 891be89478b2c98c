| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Chain -3 dB bandwidth | at least 600 |  | MHz |  |  |  | not measured |
| Bit errors \| stretch | at most 0 | 0 |  | hot | 0 | 0 | met on the schematic (stretch) |
