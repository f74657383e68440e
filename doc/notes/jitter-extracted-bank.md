# Jitter on the extracted bank

The model bench on the extracted bank misses the specification's jitter row at slow and fast. With the fixed MIM trimmed to 3.6 by 9 µm, `signoff sim signoff/mazik.toml model` gives 0.44 ps at typical, 1.74 ps at slow and 1.68 ps at fast, against 1.5 ps. The same bench on today's schematic (`--schematic`, fixed MIM at 9 by 9 µm) gives 1.28 ps at slow and 1.43 ps at fast, so the extracted bank costs about 0.25 to 0.45 ps.

## Cause

The close-in noise is set by flicker of the bias cell, which reaches the frequency through the oscillator's slope against its tail current (the noise sources page). That slope is higher on the extracted bank, and the free-running noise at 1 MHz rises with it. Amplitude, bandwidth and phase margin move little.

| Run | Lock band, vctrl (V) | Tail slope (kHz/µA) | Free running at 1 MHz (dBc/Hz) | Pushing (kHz) | Jitter (ps) |
|---|---|---|---|---|---|
| slow, schematic, MIM 9 by 9 µm | 3, 0.752 | 58.7 | -100.0 | 44.5 | 1.28 |
| slow, extracted, MIM 3.6 by 9 µm | 3, 0.847 | 79.8 | -97.4 | 71.4 | 1.74 |
| slow, extracted, MIM 4.6 by 9 µm | 2, 0.954 | 76.8 | -97.7 | 70.2 | 1.78 |
| slow, extracted, MIM 3.6 by 9 µm, no tank to well coupling | 3, 0.937 | 84.4 | -96.9 | 79.8 | 1.92 |
| fast, schematic, MIM 9 by 9 µm | 12, 1.058 | 71.0 | -97.2 | 85.4 | 1.43 |
| fast, extracted, MIM 3.6 by 9 µm | 12, 1.049 | 82.5 | -95.9 | 90.7 | 1.68 |

Every run is the model bench at its corner. The runs at 4.6 µm and without the coupling were made in copies of the project, the latter with the two 32 fF capacitors from tank_p and tank_n to varactor_well deleted from the merged-finger netlist. That deletion is a diagnosis only, not a drawing.

## Attempts

1. The trim at 3.6 by 9 µm, chosen for the band rows, gives 1.74 ps at slow and 1.68 ps at fast, the best figures.
2. The trim at 4.6 by 9 µm moves the lock at slow to band 2 and gives 1.78 ps, so the lock point that the trim sets is not the lever.
3. Removing the tank-to-well coupling, the largest new element beside the varactors, makes it worse (1.92 ps), so that coupling is not the cause either.

The trim cannot mend the row. Which part of the extracted bank raises the tail slope is not yet found. The next runs would take the extracted capacitance away by groups (plates to vss, across the switches, tank to vss) in the same way, and then the drawing or the tail's bias would have to change. The stretch row of 1.2 ps is missed at slow and fast on the schematic too.
