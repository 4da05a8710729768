| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| top band at the fast end of the control window | at least 600 | 640.5 | MHz | ff_hot | 640.5 | 640.5 | met on the schematic |
| top band at mid-window | at least 613 | 598.2 | MHz | ff_hot | 598.2 | 598.2 | missed on the schematic |
