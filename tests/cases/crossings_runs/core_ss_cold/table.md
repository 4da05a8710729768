| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| top band at the fast end of the control window | at least 600 | 751.98 | MHz | ss_cold | 751.98 | 751.98 | met on the schematic |
| top band at mid-window | at least 613 | 725.04 | MHz | ss_cold | 725.04 | 725.04 | met on the schematic |
