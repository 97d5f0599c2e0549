| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest frequency, fastest band, high end of the control range (transistors, oscillator bench) | at least 800 | 905.3 | MHz | ss_rlow_chigh_hot | 905.3 | 1344.2 | met on the schematic |
| Magnitude of the mean REF-to-feedback edge offset, locked at 800 MHz, untrimmed (transistors) | at most 150 | 162.8 | ps | ss_rlow_chigh_hot | 12.5 | 162.8 | missed on the schematic |
| Loop damping factor at N = 4 (model, from the block figures measured at the same corner) | at least 0.8, at most 1.3 | 0.88 |  | ff_rhigh_clow_hot | 0.88 | 1.21 | met on the schematic (stretch) |
| Closed-loop -3 dB bandwidth at N = 8 (model) | at least 3, at most 8 | 7.61 | MHz | ff_rhigh_clow_cold | 4.95 | 7.61 | met on the schematic |
| Lock from cold start, start-up sequence and band search included, to 800 MHz (model with the logic) | at most 20 |  | us |  |  |  | not measured |
