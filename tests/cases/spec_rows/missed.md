| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| oscillation rate | at least 50 | 70 | MHz | tt | 70 | 80 | met |
| area | at most 10000 | 4662.1 | um^2 | box | 4662.1 | 4662.1 | met |
| predicted rate \| simulated rate | at most 25 | 25.1 | % | tt | 25.1 | 25.1 | missed |
| rate_sigma | at most 0.03 | 0.033 |  | tt | 0.033 | 0.033 | missed (stretch) |
| start-up at the hot corners | at most 20 | 2 | cycles | ff_hot | 0 | 2 | met (stretch) |
