| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Figure that is greatest at ff_cold | at least 1 | 3 | MHz | ss_hot | 3 | 7 | met |
| Figure that is greatest at ss_hot | at most 10 | 7.5 | uA | ss_hot | 2.5 | 7.5 | met |
| Figure of mismatch samples \| with a bar | at least 4, at most 6 | 4.2 | MHz | tt sample 2 | 4.2 | 5.9 | met |
| stretch_area | at most 100 | 120 | um2 | the bounding box of duiren_bandpass | 120 | 120 | missed (stretch) |
