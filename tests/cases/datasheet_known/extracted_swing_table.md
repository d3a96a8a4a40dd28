| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output swing as CS falls from 16 to 6 fF | at least 250 | 351.93 | mV | tt fast=1 | 351.93 | 353.72 | met |
