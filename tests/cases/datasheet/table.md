| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain, every corner | at least 20 | 30 | V/V | ff_85C_1v90 | 30 | 50 | met |
| Noise, worst corner | at most 100 | 84 | e- | ss_n40C_1v70 | 40 | 84 | met |
| Error over samples | at most 2 | 1.5 | % | tt_27C_1v80 sample 2 | 0.5 | 1.5 | met |
| Model against transistors | at most 3 | 0.7 | % | tt_27C_1v80 | 0.7 | 0.7 | met |
