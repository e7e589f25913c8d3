| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential output over half the source EMF, least value across 3.0 to 5.0 GHz | at least 8 | 20.08 | dB | tt | 20.08 | 21.101 | met on the schematic |
| smaller of the two reference currents at 1 ms | at least 40 | 46.726 | uA | ss_cold | 46.726 | 66.219 | met on the schematic |
