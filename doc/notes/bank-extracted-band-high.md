# Highest band on the extracted draft of the bank

The vco bench was run by hand on the extracted draft of the bank (layout commit e8a357a, before LVS was clean) with the schematic of every other cell. The highest band falls below the specification's 2.46 GHz at slow and at the slow_passives_low crossing.

| Run | Highest band (GHz) | Lowest band (GHz) | vctrl capacitance at 0.45 V (fF) | CPU or wall time |
|---|---|---|---|---|
| slow, schematic (`signoff sim`, vco bench) | 2.503 | 2.104 | 882 | 94 s wall |
| slow, extracted draft (`benches/vco.py --bank extracted`) | 2.449 | 2.077 | 1006 | 328 s wall |
| slow_passives_low, extracted draft (`benches/crossings.py`) | 2.425 | 2.187 | | 362 s CPU |

The bank bench gives the cause. At typical the differential capacitance of code 0 grows from 392 fF on the schematic to 484 fF on the extracted draft, and that of code 15 from 938 fF to 1002 fF. The largest extracted wiring capacitances are about 4.6 fF from the tank to each unit's plate, 7 fF across each switch between its plates, and 26 fF from each tank node to ground. The specification's row on the highest band therefore needs the fixed MIM capacitor trimmed down or the wiring reduced once the drawing is final. That fix belongs to the drawing and is not made here.

The vco bench takes about 3.5 times as long on the extracted bank, whose flat netlist holds about 250 devices and 270 capacitors.
