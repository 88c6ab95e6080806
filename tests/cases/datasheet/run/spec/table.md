| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quotient error after trim | at most 8 | 2 | % FS | tt temp=27 | 0.5 | 2 | met on the schematic |
| Bandwidth from V_C to the output | at least 2 | 2.9688 | MHz | slow_cold temp=27 | 2.9688 | 4.9091 | met on the schematic |
| Output offset sigma | at most 4 | 1.5275 | mV | slow_cold, sigma of 3 samples | 1.5 | 1.5275 | met on the schematic |
| Settling to 1% of full scale | at most 5 | 4.25 | us | slow_cold vb=0.3 | 3.25 | 4.25 | met on the schematic |
| Supply current \| both supplies | at most 0.65 | 0.44 | mA | tt | 0.44 | 0.44 | met on the schematic |
| Quotient error from the model | at most 3 |  | % FS |  |  |  | not measured (stretch) |
| Self-checking register bench, failed checks | at most 0 |  |  |  |  |  | not measured |
