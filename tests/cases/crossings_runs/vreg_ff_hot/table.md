| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREG at 3 mA | no limit |  | mV |  |  |  | not measured (stretch) |
