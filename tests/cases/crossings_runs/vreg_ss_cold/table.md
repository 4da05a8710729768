| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREG at 3 mA | no limit | 1352.9 | mV | ss_cold | 1352.9 | 1352.9 | measured on the schematic (stretch) |
