| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Offset after trim | at most 5 | 6 | mV | slow_cold sample 2 | -6 | 3 | missed, pending |
| Counts for a rail step | at least 20 | 22 | counts | slow_cold sample 1 | 22 | 40 | met on the schematic |
| Counts for a rail step | at least 20 | 53.5 | counts | tt | 53.5 | 53.5 | met at tt |
| Model against the extracted core | at most 1 | 0.544 | counts | tt | 0.4 | 0.544 | met on the schematic |
| Trim step | 2 to 3 | 2.9 | mV | tt sample 1 | 2.2 | 2.9 | stretch, met |
| Gain mismatch | at most 0.95 | 1.414 | % | tt | 0.707 | 1.414 | missed, pending |
