| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast-range -3 dB bandwidth | at least 2.5, at most 8 | 3.5389 | MHz | ss_cold_hv | 3.5389 | 6.1299 | met on the schematic |
| Supply current, fast range | at most 240 | 250.5 | uA | ff_cold_wcs | 172.48 | 250.5 | missed on the schematic |
