| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output settling error | at most 1 | 0.07 | mV | tt fast=1 | 0.07 | 0.08 | met |
