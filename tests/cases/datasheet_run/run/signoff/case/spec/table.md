| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 200 Hz | at least 37, at most 39 | 37.56 | dB | slow | 37.56 | 37.96 | met on the schematic |
| baseband -3 dB bandwidth | at least 1.5, at most 4.5 | 1.7 | kHz | slow | 1.7 | 2.5 | met on the schematic |
| untrimmed input offset magnitude, each mismatch sample | at most 30 |  | uV |  |  |  | not measured |
| input-referred peak ripple at 50 kHz and harmonics | at most 10 |  | uV |  |  |  | not measured |
| input-referred noise estimate | at most 40 | 24.195 | nV/rtHz | tt | 24.195 | 24.195 | met on the schematic |
| stretch goal for noise | at most 25 | 24.195 | nV/rtHz | tt | 24.195 | 24.195 | met on the schematic (stretch) |
