# Loop: filter re-centred on the measured gain

The first transistor loop was about 1.9 times wider than planned (see the note on the loop being faster than planned). The oscillator's gain at the lock point is about -100 MHz/V against the plan's -65 MHz/V, and the PFD and pump deliver a little more charge per unit of phase error than the pump current alone. With the plan's filter (R1 32 kΩ, C1 16 pF and a 0.55 pF MIM in C2) and the typical figures below, the model puts the closed-loop bandwidth at 3.2 MHz with 55° of phase margin, above the specification's 2.8 MHz.

We kept Icp at 100 µA, because it sets the static phase error and the pump's in-band noise, and scaled the filter's impedance instead, which keeps the zero and the pole where they were. The model bench measures every part at the corner: the oscillator's gain at the lock point that the band search picks, vctrl's capacitance from the oscillator and the pump, the filter's R1, C1 and C2 from an AC run of the cell, and the slope of net charge against phase error from the bias, PFD and pump.

## First step, scaled by 1.88

R1 went to 17 kΩ, C1 to 30 pF and C2 to 2.3 pF in all. This centred typical (1.77 MHz), slow (1.57 MHz) and fast (1.95 MHz), but two crossings fell below the row, because the oscillator's gain at the lock point drops when hot.

| Run (schematic, loop model) | Lock gain (MHz/V) | Charge slope (µA) | Bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|---|
| fast_hot (ff, 1.71 V, 125 °C, passives low) | -79.4 | 110.8 | 1.37 | 56.8 |
| slow_passives_low (ss, 1.71 V, 125 °C) | -74.0 | 115.3 | 1.32 | 56.2 |
| slow_cold (ss, 1.71 V, -40 °C, passives high) | -121.7 | 93.6 | 2.01 | 58.1 |
| fast_passives_high (ff, 1.89 V, -40 °C) | -114.6 | 101.3 | 2.08 | 58.1 |

## Second step, centred over the corners and crossings

Over the three corners and four crossings the bandwidth spread by a factor of 1.58, against the row's factor of 2, so the impedance went up by a further 1.18 to centre that spread. R1 is now 20 kΩ, built from four of the pump's Rcp units (two 8 kΩ units in series with a parallel pair), so Icp times R1 tracks over the resistor corners (1.69, 1.60 and 1.77 V at typical, slow and fast). C1 is thirteen 2.0 pF MIM units (26 pF) and the MIM part of C2 is 1.27 pF, which makes C2 2.0 pF in all at typical.

| Run (schematic, loop model) | Lock gain (MHz/V) | Icp (µA) | Charge slope (µA) | R1 (kΩ) | C1 (pF) | C2 (pF) | Bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| typical | -99.8 | 99.6 | 106.4 | 19.98 | 26.06 | 2.04 | 2.04 | 59.6 |
| slow | -95.7 | 78.9 | 85.1 | 23.92 | 29.23 | 2.21 | 1.85 | 59.2 |
| fast | -99.3 | 125.1 | 134.8 | 16.70 | 23.05 | 1.96 | 2.17 | 58.7 |

The corners are `signoff sim signoff/mazik.toml model --corner CORNER -j 1`. The crossings are hand runs of `python3 benches/model.py --corner CROSSING` and are recorded in the corner crossings document.

The charge slope is 1.07 to 1.08 times the pump current in these runs. This is smaller than the factor of about 1.2 that the behavioural loop with the transistor PFD gave, whose edges are quantised to its 10.4 ps time step. The model uses the measured slope, and the loop bench's comparison of step responses is the check on the whole gain.
