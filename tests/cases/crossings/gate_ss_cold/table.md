| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| shortest output pulse while the tail gate opens and closes, as a share of a 2.4 GHz period (transistors, gate bench) | at least 45 | 49.917 | % | ss_cold | 49.917 | 49.917 | met on the schematic |
| far-end differential peak-to-peak swing into 100 ohm at the CCMILFD's smallest swing (transistors, gate bench) | at least 300 | 411.95 | mV | ss_cold | 411.95 | 411.95 | met on the schematic |
| far-end differential peak-to-peak swing into 100 ohm at the CCMILFD's smallest swing, fast devices and passives at 125 C and 1.71 V (transistors, gate bench) | at least 300 | 345.74 | mV | ss_cold temp=125 vdd=1.71 | 345.74 | 345.74 | met on the schematic |
| shortest output pulse while the tail gate opens and closes, as a share of a 2.4 GHz period, slow devices and passives at -40 C and 1.71 V (transistors, gate bench) | at least 45 | 49.917 | % | ss_cold temp=-40 | 49.917 | 49.917 | met on the schematic |
