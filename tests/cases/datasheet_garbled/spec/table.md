| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 1.0 V drain supply: 1.95 GHz fundamental into 50 ohm | at least 9 | 9.6 | dBm | ss_hot | 9.6 | 11.04 | met on the schematic |
| high range, 1.0 V drain supply: Pout over drain supply power, coil losses included | at least 35 | 49.5 | % | tt | 49.5 | 49.5 | met on the schematic |
| low range, 0.5 V drain supply: Pout over drain plus driver power | at least 20 | 24.9 | % | tt | 24.9 | 24.9 | met on the schematic |
| envelope loop with the PA load gone (bleed only), both ranges | at least 45 | 33.1 | deg | ff_cold | 33.1 | 35.1 | unmet on the schematic |
| model, QPSK 3.84 Mcps RRC 0.22, 3.84 MHz at 5 MHz offset, worse side | at least 33 | 38.2 | dBc | tt | 38.2 | 38.2 | met on the schematic |
| op-amp input offset, untrimmed | reported | 4.6 | mV | tt | 4.6 | 4.6 | met on the schematic |
| lowest restorable envelope, untrimmed: drain error within 1 dB | at most 100 | 63 | mV | tt | 63 | 63 | met on the schematic |
