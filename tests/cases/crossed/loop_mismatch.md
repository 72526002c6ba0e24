| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Common-mode loop phase margin, fast range | at least 45 | 52.663 | deg | ss_cold_bcs | 52.663 | 52.663 | met on the schematic |
| Common-mode loop phase margin, fast range, every mismatch sample | at least 45 | 48.268 | deg | ss_cold_bcs sample 9 | 48.268 | 53.833 | met on the schematic |
