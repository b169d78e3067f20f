| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Loaded DC gain. Judged at 100 Hz | at least 40 | 40.8 | dB | slow_cold | 40.8 | 41.9 | met |
| Model peak SNDR, 0.5 V swing | at least 42 | 41.74 | dB | fast_hot | 41.74 | 41.74 | pending |
| Leakage in power-down | at most 2 | 1.7 | uA | fast_hot | 1.7 | 1.7 | met |
| Integrator swing | 0.1 to 0.5 | 0.354 | V | tt | 0.354 | 0.354 | met on the schematic |
| Worst hold slack | at least 0 | 0.078 | ns | tt | 0.078 | 0.078 | met |
