| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| en rising to a settled ramp | at most 200 | 160 | ns | fast_hot | 120 | 160 | met on the schematic |
| sixteen levels with mismatch | at most 1.5 | 0.7 | LSB | tt sample 2 | 0.5 | 0.7 | met on the schematic |
| comparator offset \| sigma | at most 5 | 3 | mV | tt, sigma of 30 samples | 3 | 3 | met on the schematic |
| avdd current with en low | at most 1 | 0.05 | uA | fast_hot | 0.05 | 0.05 | met on the schematic |
| full-scale error at the chosen code | at most 2 | 1.4 | % | slow_cold | 0.15 | 1.4 | met on the schematic |
| failed checks of the logic bench | at most 0 |  |  |  |  |  | not measured |
| code noise | at most 0.5 | 0.37 | LSB | fast_hot | 0.3 | 0.37 | met on the schematic (stretch) |
| full-scale error at 125 C | at most 2 | 1.5 | % | slow_cold temp=125 | 0.45 | 1.5 | met on the schematic |
| largest trim step | at most 4 | 3.98 | % | fast_hot | 3.97 | 3.98 | met on the schematic |
| cells converted with the trim one code low | at least 16 | 15 |  | tt | 15 | 15 | missed on the schematic |
