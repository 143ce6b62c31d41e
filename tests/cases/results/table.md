| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistor run: largest error of the divider's count over ten reference cycles | at most 0 | 0 | cycles | tt wire=1 | 0 | 0 | met on the schematic |
| transistor run: largest error of the divider's count over ten reference cycles | at most 0 | 1 | cycles | ss wire=2 | 0 | 1 | missed on the schematic |
| integrated 10 kHz to 100 MHz, spread off, 5.0 GHz; estimate from .noise and the ring's impulse sensitivity | at most 4 | 2.83 | ps rms | ss temp=-40 wire=2 | 2.44 | 2.83 | met on the schematic |
| largest \|step - 10 ps\| over the twenty steps at 5.0 GHz and every mismatch seed, before any trim | at most 3 |  | ps |  |  |  | not measured |
