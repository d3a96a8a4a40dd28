| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output swing as CS falls from 16 to 6 fF | at least 250 | 330.75 | mV | ss fast=1 | 330.75 | 342.25 | met |
| Output settling error | at most 1 |  | mV |  |  |  | not measured |
