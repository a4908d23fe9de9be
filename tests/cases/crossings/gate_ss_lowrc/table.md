| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| shortest output pulse while the tail gate opens and closes, as a share of a 2.4 GHz period (transistors, gate bench) | at least 45 | 49.864 | % | ss_lowrc | 49.864 | 49.864 | met on the schematic |
| far-end differential peak-to-peak swing into 100 ohm at the CCMILFD's smallest swing (transistors, gate bench) | at least 300 | 297.42 | mV | ss_lowrc | 297.42 | 297.42 | missed on the schematic |
