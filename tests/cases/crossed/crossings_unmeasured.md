| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast-range -3 dB bandwidth | at least 2.5, at most 8 |  | MHz |  |  |  | not measured |
| Supply current, fast range | at most 240 | 250.5 | uA | ff_cold_wcs | 172.48 | 250.5 | missed on the schematic |
| Supply current, slow range | at most 50 | 112.75 | uA | ff_cold_wcs | 91.08 | 112.75 | missed on the schematic (stretch) |
