# PFD and pump gain, and the factor of 1.2 in the first loop

The first transistor loop's step response fitted a loop gain about 1.2 times the plan's with the transistor PFD alone swapped into the behavioural loop (see the note on the loop bandwidth). The pump bench now measures the PFD and pump gain directly, as the slope of the charge that one reference cycle delivers into a held vctrl against the phase error at the PFD's inputs, divided by 2π.

## Cause

The factor lies in the PFD, whose pulse width difference grows faster than the phase error near zero. With both flip-flops setting together, the reset NAND's two series nfets turn on together and the NAND is slower than when one input has already risen. The later pulse is therefore widest at zero error and narrows as the error grows. In the first PFD at typical the later pulse was 207.5 to 207.8 ps wide at zero and 199.9 to 202.0 ps at errors of 20 to 50 ps of either sign, so the width difference at the pump's inputs rose 1.23 times as fast as the error within ±20 ps and 1.17 times over ±50 ps. In the present PFD the NAND's delay from the later input is 32.2 ps at zero error and 28.4 to 28.7 ps at ±20 ps (typical). The behavioural PFD has a width gain of exactly 1, which is why the factor showed only with the transistor PFD.

The charge slope of the first PFD and pump at typical was 131 µA within ±20 ps and 122 µA over ±50 ps, against a pump current of 99.6 µA, that is 1.32 and 1.23 times Icp. The part above the width gain comes from the pump's switched nodes, whose recovery charge changes with the pulse widths.

## Present gain

The factor fell when the explicit reset delay was added: the block bench's width gain near zero at slow went from 1.18 to 1.26 without the delay to 1.08 to 1.15 with it, in the final PFD. It is now 1.12 to 1.23, largest near zero at fast. These figures come from the pump bench's sweep from -50 to +50 ps at each corner (schematic, no mismatch, vctrl at the lock point).

| Corner | Icp (µA, DC) | Icp/2π (µA/rad) | Gain over ±50 ps (µA/rad) | Gain within ±10 ps (µA/rad) | Ratio to Icp/2π, ±50 and ±10 ps | Largest deviation from the line (fC) |
|---|---|---|---|---|---|---|
| typical | 99.6 | 15.85 | 18.02 | 18.46 | 1.14, 1.16 | -0.11 |
| slow | 79.0 | 12.57 | 14.05 | 14.15 | 1.12, 1.13 | -0.08 |
| fast | 125.1 | 19.91 | 23.18 | 24.42 | 1.16, 1.23 | 0.17 |

The DC pump currents come from the pump held with UP or DN on at the lock point's vctrl (0.968, 0.898 and 1.131 V).

The charge is linear through zero at every corner, within 0.17 fC of the least-squares line over ±50 ps, so there is no dead zone. The model should take the gain within ±10 ps, which is what the locked loop sees.
