| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high-gain S21 at 1575.42 MHz | at least 13 | 17.25 | dB | slow_hot | 17.25 | 20.5 | met on the schematic |
| high-gain noise figure | at most 4 | 3 | dB | slow_hot | 2.5 | 3 | met on the schematic |
| high-gain supply power | at most 18 | 14 | mW | tt | 14 | 14 | met on the schematic |
| gain step over mismatch | at least 10, at most 14 | 12.5 | dB | tt sample 2 | 12.5 | 12.75 | met on the schematic |
| model against transistors, high-gain S21 | at most 0.5 |  | dB |  |  |  | not measured |
| least high-gain S21 over the band | at least 13 | 16.75 | dB | slow_hot | 16.75 | 19.5 | met on the schematic |
| power-down current, hot | at most 1 | 0.5 | uA | slow_hot temp=100 | 0.5 | 0.5 | met on the schematic |
