| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Chain -3 dB bandwidth | at least 600 | 1114.1 | MHz | tt imean=200u | 1114.1 | 1116.7 | met on the schematic |
