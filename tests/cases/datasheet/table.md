| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Figure that is greatest at ff_cold | ≥ 1 | 3 | MHz | ss_hot | 3 | 7 | pass |
| Figure that is greatest at ss_hot | ≤ 10 | 7.5 | uA | ss_hot | 2.5 | 7.5 | pass |
| Figure of mismatch samples \| with a bar | 4 … 6 | 4.2 | MHz | tt sample 2 | 4.2 | 5.9 | pass |
| stretch_area | ≤ 100 | 120 | um2 | duiren_bandpass | 120 | 120 | fail (stretch) |
