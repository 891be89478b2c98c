| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| TIA transimpedance, "differential" output | at least 1300 | 1712.2 | ohm | tt imean=200u | 1712.2 | 1714.3 | met on the schematic |
