| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output swing as CS falls from 16 to 6 fF | at least 250 | 360.5 | mV | ss fast=0 | 360.5 | 389.68 | met on the schematic |
