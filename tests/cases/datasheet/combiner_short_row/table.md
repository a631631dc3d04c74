| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Spread of the eight rising edges of ck from the extracted combiner, its seventeen taps driven with equal real edges and ck loaded by the output buffer | 3.419 | ps | slow | 1.441 | 3.419 | met |
