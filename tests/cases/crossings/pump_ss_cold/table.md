| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 150 MHz spur at the VCO from the locked pump ripple and the VCO gain (transistors, pump bench) | at most -42 |  | dBc |  |  |  | not measured |
| the first pump pulse after closing with the feedback 1 ns ahead is UP (transistors, pump bench) | at least 1 |  | flag |  |  |  | not measured |
| largest error of the first UP pulse after closing against the feedback lag (0, 50, 250 and 1000 ps), so a lost feedback edge shows as a whole period (transistors, pump bench) | at most 100 |  | ps |  |  |  | not measured |
| the first pump pulse after closing with the feedback 3 ns ahead is UP (transistors, pump bench) | at least 1 |  | flag |  |  |  | not measured |
