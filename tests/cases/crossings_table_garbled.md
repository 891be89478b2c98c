| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Chain -3 dB bandwidth | at least 600 | 1137.5 | MHz | hot imean=200u | 1137.5 | met on the schematic |
