| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| TIA transimpedance, "differential" output | at least 1300 | 1296.4 | ohm | hot imean=10u | 1296.4 | 1301.5 | missed on the schematic |
