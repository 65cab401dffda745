| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at the far end, typical corner, aggressors active | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Upper duo-binary eye height, differential, at the slicer input | at least 30 | 99.38 | mV | ss | 99.38 | 99.38 | met on the schematic |
| Energy per bit of the slice, clock buffers included | at most 44 | 35.055 | pJ/bit | tt | 35.055 | 35.055 | met on the schematic |
| Eye-height loss from both aggressors at 1e-12 (estimate, 1 ps rms RJ, 1 mV rms noise) | at most 25 | 100 | % | ff | 87.5 | 100 | missed on the schematic (stretch) |
| Failed checks of the self-checking logic bench, loops closed on the model | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Duty detector within a quarter corrector step after a change from code 0 to the top code | at most 59.5 | 123.5 | ns | ss duty_in=45 temp=105 | 72.5 | 123.5 | missed on the schematic |
