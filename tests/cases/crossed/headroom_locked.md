| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vds above vdss of the tail, fast range | at least 0 | 0.10436 | V | ss_cold | 0.10436 | 0.28305 | met on the schematic |
