| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| trim_full_scale | at most 2 | 1.2012 | % | ff_wcs | 0.4102 | 1.2012 | met on the schematic |
| trim_reach | at least 15 | 26.1 | % | ff_wcs | 26.1 | 26.4 | met on the schematic |
| trim_largest_step | at most 4 | 4.054 | % | ff_wcs | 4.022 | 4.054 | missed by 0.054 |
| trim_spare_code | 1 to 14 | 3 | | ff_wcs | 3 | 5 | met on the schematic |
