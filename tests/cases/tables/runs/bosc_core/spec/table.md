| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tracking bandwidth | at least 1 | 1.2868 | GHz | slow_cold | 1.2868 | 1.7085 | met |
