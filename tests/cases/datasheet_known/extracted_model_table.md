| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Real-number model swing against the transistors | at most 3 | 0.512 | % | tt | 0.512 | 0.512 | met |
