| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency, slowest band, low end of the control range (transistors, oscillator bench) | at most 400 | 389.4 | MHz | ss_cold | 301.7 | 389.4 | met on the schematic |
| Loop damping factor at N = 4 (model, from the block figures measured at the same corner) | at least 0.8, at most 1.3 | 0.9 |  | ss_cold | 0.9 | 1.05 | met on the schematic (stretch) |
| Loop reaches and holds lock at 800 MHz from preset codes with a phase error (transistors) | at least 1 | 0 |  | fs_cold | 0 | 1 | missed on the schematic |
| Model against transistors on the N step 7 to 8: largest difference of the frequency responses over the transistors' peak (model and transistors) | at most 20 |  | % |  |  |  | not measured |
| Closed-loop -3 dB bandwidth at N = 4 (model) \| a bar in the words | at least 3, at most 8 | 8.128 | MHz | sf_cold | 4.571 | 8.128 | missed on the schematic |
| Loop damping factor at N = 8 (model, from the block figures measured at the same corner) | at least 0.8, at most 1.3 | 1.41 |  | sf_cold | 1 | 1.41 | missed on the schematic (stretch) |
