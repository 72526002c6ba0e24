| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast-range -3 dB bandwidth | at least 2.5, at most 8 | 3.2433 | MHz | ss_hot | 3.2433 | 6.3444 | met on the schematic |
| Supply current, fast range | at most 240 | 198.01 | uA | tt | 198.01 | 198.01 | met on the schematic |
| Supply current, slow range | at most 50 | 103.75 | uA | tt | 103.75 | 103.75 | missed on the schematic (stretch) |
