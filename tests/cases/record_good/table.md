| Row | Limit | Worst |
|---|---|---|
| swing | at least 250 | -12.25 |
