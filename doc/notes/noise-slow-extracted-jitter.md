# Noise: jitter at slow on the extracted bank

On the extracted bank the model bench gives 1.735 ps of jitter at slow against the 1.5 ps limit. The row is still missed.

## Source

`python3 benches/noise.py --corner slow --extracted bank --on-time 261.4e-12` (lock point band 3, vctrl 0.847 V) gave -70.7 dBc/Hz at 100 kHz, -97.4 dBc/Hz at 1 MHz and -125.7 dBc/Hz at 10 MHz free running, a tail slope of 79.8 kHz per µA of ib_vco and 2.67e-19 A²/Hz of tail noise at 100 kHz referred to ib_vco, in 132 s of CPU. The tail path sets the oscillator's noise. Its largest generators, as shares of the tail density read from the sweep's decade points, are below.

| Generator | 100 kHz | 1 MHz |
|---|---|---|
| xcore_n_diode flicker | 0.53 | 0.31 |
| xvco_diode flicker | 0.49 | 0.33 |
| xcore_n_wide flicker | 0.14 | 0.08 |
| xvco_diode thermal | 0.04 | 0.16 |
| xcore_p_diode thermal | 0.05 | 0.13 |
| xcore_n_diode thermal | 0.04 | 0.11 |

The shares add to more than one at 100 kHz because each generator is read between decade points on a linear scale and the sum on a log scale.

## Attempt 1: four times the area

xcore_n_diode, xcore_n_wide and xstart_sense went from L 1 µm to L 2 µm at the same W/L. The oscillator's leg ran at 40 µA (xvco_feed 57.2/2, xvco_diode 20/1) with a sink ratio of ten. The longer devices sit in another model bin, and the core's current fell. A DC operating point of the bias cell with ib_vco held at 0.66 V gave 327, 351 and 325 µA at typical, slow and fast against 398, 402 and 415 µA before. With less tail current the amplitude fell and the tail slope rose. The model bench gave 3.09 ps at slow (amplitude 0.64 V, tail slope 251 kHz/µA, 275 s CPU) and 3.39 ps at fast (amplitude 0.78 V, 342 kHz/µA, supply jitter 4.31 ps, 279 s CPU). The change was withdrawn.

A shorter Rs restores the current at typical (l 26 µm gives 407 µA) but leaves slow 6% above it and fast at its value, so the corner spread doubles. The oscillator's leg alone at 40 µA, with the core at L 1 µm, still gave 361, 370 and 373 µA, which was not explained before the change was withdrawn. Neither was run on the model bench.

## Not tried

A low-pass between the reference mirror and the tail mirror's gate, and a reduction of the AM-to-FM conversion, were not tried.
