| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the transistor loop reaches and holds lock | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| the transistor loop reaches and holds lock | at least 1 | 0 |  | ff | 0 | 1 | missed on the schematic |
| integrated jitter 10 kHz to 50 MHz \| estimate | at most 3 | 1.8312 | ps | tt | 1.8312 | 1.8312 | met on the schematic |
| converter gain error after LMS trim | at most 2 | 0.78 | % | ss | 0.31 | 0.78 | met on the schematic (stretch) |
| lowest output frequency (VCO/2) over all bands, tune 0.35 to 1.45 V | at most 1.17 | 1.0362 | GHz | ff temp=-40 | 1.0362 | 1.0415 | met on the schematic |
| cocotb tests that ran | at least 10 |  |  |  |  |  | not measured |
| largest step of the sampler trim | at most 5 | 3.71 | ps | tt temp=-40 | 2.9 | 3.71 | held for review |
