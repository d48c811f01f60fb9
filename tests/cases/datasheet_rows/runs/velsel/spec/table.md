| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| On-resistance, 0.2 to 3.1 V | at most 150 | 21.113 | Ohm | ss_hot | 13.974 | 21.113 | met on the schematic |
| Break-before-make gap | at least 20 | 41.245 | ns | ff_hot | 41.245 | 42.934 | met on the schematic |
| Break-before-make gap with mismatch, typical corner | at least 20 | 40.361 | ns | tt sample 2 | 40.361 | 42.251 | met on the schematic |
| Model THD against the transistors | at most 3 |  | dB |  |  |  | not measured |
| Self-checking logic bench failures | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack \| slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Output-bus leakage at 125 C | at most 5 | 7.0536 | nA | ff_cold temp=125 | 4.0123 | 7.0536 | missed on the schematic (stretch) |
| Closing delay of one delay cell | at least 30, at most 60 | 42.72 | ns | ff_hot | 42.72 | 45.71 | met on the schematic |
