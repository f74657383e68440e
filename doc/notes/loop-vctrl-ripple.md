# Loop: vctrl's ripple in lock

vctrl carries a band of ripple that is there before the pump is enabled, and its frequency had not been measured in the loop. The loop bench now prints vctrl's peak amplitude at the first three reference harmonics and at twice the oscillator frequency, over the ten reference cycles of its lock window. Each amplitude is the waveform's projection on that frequency over the window, after removing a straight line, so the slow settling of vctrl does not leak into the harmonics.

| Corner | 100 MHz (mV) | 200 MHz (mV) | 300 MHz (mV) | 4.8 GHz (mV) | Run |
|---|---|---|---|---|---|
| typical | 0.070 | 0.038 | 0.031 | 30.5 | `signoff sim signoff/mazik.toml loop --corner typical -j 1`, schematic |
| slow | 0.107 | 0.058 | 0.051 | 16.6 | the same at slow |
| fast | 0.324 | 0.154 | 0.106 | 40.7 | the same at fast |
| typical, later cells | 0.125 | 0.072 | 0.049 | 0.58 | the same at typical, after the later bank, bias, buffer, divider and PFD changes |
| fast, later cells | 0.353 | 0.212 | 0.148 | 0.97 | the same at fast, after those changes |

The first three rows are from the cells before the bank, bias, buffer, divider and PFD changes. In them the ripple at twice the oscillator frequency is the largest by two orders of magnitude. It comes from the tank's common mode at 4.8 GHz, which reaches vctrl through the varactors' gate capacitance, and it is there with the pump off. At 41 mV peak at fast it moves the pump's output devices by less than a tenth of the window from 0.45 V to VDD - 0.3 V, and at 4.8 GHz it is far beyond the loop's bandwidth and the oscillator's reference sidebands. With the later cells it fell to 0.58 mV at typical and 0.97 mV at fast. The ripple at the reference harmonics comes from the pump's pulses. With the loop's gain of about 100 MHz/V, 0.32 mV at 100 MHz is a phase modulation index of 3.2e-4, a sideband near -76 dBc, well under the specification's -42 dBc. That is an estimate from the ripple, and the spur row is judged by the pump bench.

