| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| On-resistance of each channel of the drawn array | at most 150 | 30.506 | Ohm | ss_hot | 13.903 | 30.506 | met |
| Largest distance from N+ active outside NWell to a substrate tie (LU.b) | at most 20 | 2.71 | um | tt | 2.71 | 2.71 | met |
| Area of the array with its drivers | no limit | 17327 | um2 | tt | 17327 | 17327 | measured (stretch) |
