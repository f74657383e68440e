# Highest band on the extracted bank

The vco bench was run by hand on the extracted bank of layout commit 478aa63, which passes LVS, with the schematic of every other cell (`benches/vco.py --bank extracted`, and `benches/crossings.py` for the crossings). The highest band falls below the specification's 2.46 GHz at slow and at the two hot crossings. The schematic runs are `signoff sim signoff/mazik.toml vco` on the same day's cells.

| Corner | Highest band, schematic (GHz) | Highest band, extracted (GHz) | Lowest band, extracted (GHz) | Extracted run's CPU (s) |
|---|---|---|---|---|
| typical | 2.608 | 2.538 | 2.192 | 322 |
| slow | 2.503 | 2.439 | 2.074 | 360 |
| fast | 2.686 | 2.609 | 2.280 | 315 |
| slow_cold | | 2.556 | 2.127 | 307 |
| fast_hot | | 2.421 | 2.181 | 291 |
| slow_passives_low | | 2.418 | 2.185 | 286 |
| fast_passives_high | | 2.563 | 2.127 | 272 |

The bank bench gives the cause. At typical the differential capacitance of code 0 grows from 392 fF on the schematic to 499 fF on the extracted bank, and that of code 15 from 938 fF to 1010 fF. Among the extracted wiring capacitances are about 4.6 fF from the tank to each unit's plate, 7.6 fF across each switch between its plates, and 30 fF from each tank node to the varactor well and 26 fF to ground. The highest band therefore needs the fixed MIM capacitor trimmed down, or less wiring on the tank, before the bank's drawing is final. That fix belongs to the drawing and is not made here. At slow_passives_low the reach below park is also 24.7 MHz, under the plan's 25 MHz.

The vco bench takes about 3.3 times the CPU on the extracted bank (322 s at typical against 100 s wall on the schematic), because the flat netlist holds 248 devices and 264 capacitors. That is within half of the bench's 15 minutes.
