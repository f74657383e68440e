# Loop: filter re-centred on the measured gain

The first transistor loop was about 1.9 times wider than planned (see the note on the loop being faster than planned). The oscillator's gain at the lock point is about -100 MHz/V against the plan's -65 MHz/V, and the PFD and pump deliver a little more charge per unit of phase error than the pump current alone. With the plan's filter (R1 32 kΩ, C1 16 pF and a 0.55 pF MIM in C2) and the typical figures in the table below, the model puts the closed-loop bandwidth at 3.2 MHz with 55° of phase margin, above the specification's 2.8 MHz.

We kept Icp at 100 µA, because it sets the static phase error and the pump's in-band noise, and scaled the filter's impedance by the measured ratio of 1.88 instead. R1 went from 32 kΩ to 17 kΩ, C1 from 16 pF to 30 pF and C2 from 1.2 pF to 2.3 pF in all, which keeps the zero and the pole where they were. R1 is two res_high_po units 35.6 µm long, of the same width as the pump's Rcp, so Icp times R1 still tracks over the resistor corners (1.69, 1.60 and 1.77 V at typical, slow and fast). C1 is fifteen 2.0 pF MIM units, and the MIM part of C2 is 1.63 pF.

The model bench measures every part at the corner: the oscillator's gain at the lock point that the band search picks, vctrl's capacitance from the oscillator and the pump, the filter's R1, C1 and C2 from an AC run of the cell, and the slope of net charge against phase error from the PFD and pump with the bias. The results below are from `signoff sim signoff/mazik.toml model` at each corner (schematic, loop model).

| Corner | Lock gain (MHz/V) | Icp (µA) | Charge slope (µA) | R1 (kΩ) | C1 (pF) | C2 (pF) | Bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| typical | -99.8 | 99.6 | 108.6 | 16.95 | 30.06 | 2.40 | 1.77 | 59.6 |
| slow | -95.7 | 78.9 | 84.6 | 20.29 | 33.72 | 2.62 | 1.57 | 59.7 |
| fast | -99.3 | 125.1 | 141.7 | 14.17 | 26.59 | 2.28 | 1.95 | 58.2 |

The charge slope is 1.07 to 1.13 times the pump current in these runs. This is smaller than the factor of about 1.2 that the behavioural loop with the transistor PFD gave, whose edges are quantised to its 10.4 ps time step. The model uses the measured slope, and the comparison with the transistor loop's step response is the check on the whole gain.
