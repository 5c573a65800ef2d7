| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF at which the starter's injector lets go | at least 0.37, at most 0.545 | 0.554 | V | sf_cold_high | 0.384 | 0.554 | missed on the schematic |
| error-amplifier loop phase margin | at least 55 | 63.37 | deg | ff_bcs_hot_low | 63.37 | 75.85 | met on the schematic |
