# Corner crossings

The sign-off corners pair the slow process with high passives and the fast process with low passives, each at one temperature. The runs below cross those pairings, as the specification's ranges allow, outside sign-off.

## Loop model

The model bench was run by hand at the four crossings of `mazik/spice.py` (`python3 benches/model.py --corner CROSSING`, schematic blocks and the loop model, filter R1 20 kΩ, C1 26 pF, C2 MIM 1.27 pF). The three sign-off corners are `signoff sim signoff/mazik.toml model --corner CORNER -j 1` with the same filter. The crossings ran before the bench's oscillator run was trimmed and its on-time run shortened, so their CPU times are higher, and the sign-off corners gave the same figures, to the digits shown, before and after that change. Jitter and supply jitter are estimates from the oscillator's impulse sensitivity and `.noise` at frozen bias points, shaped by the loop.

| Run | Band, lock vctrl (V) | Lock gain (MHz/V) | Bandwidth (MHz) | Phase margin (deg) | Lock time (µs) | Jitter (ps rms) | Supply jitter (ps pk-pk) | Pushing (kHz for 10 mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 7, 0.967 | -99.8 | 2.04 | 59.6 | 15.28 | 0.41 | 0.22 | 15.9 | 284 |
| slow | 2, 0.896 | -95.7 | 1.85 | 59.2 | 15.57 | 1.17 | 0.66 | 48.3 | 244 |
| fast | 11, 1.129 | -99.3 | 2.17 | 58.7 | 15.09 | 1.23 | 1.89 | 134.1 | 268 |
| slow_cold (ss, 1.71 V, -40 °C, passives high) | 5, 1.131 | -121.7 | 2.35 | 56.8 | 16.61 | 7.12 | 9.39 | 675.0 | 314 |
| fast_hot (ff, 1.71 V, 125 °C, passives low) | 3, 0.778 | -79.4 | 1.58 | 58.5 | 15.22 | 10.84 | 10.18 | 736.5 | 323 |
| slow_passives_low (ss, 1.71 V, 125 °C) | 3, 0.746 | -74.0 | 1.51 | 58.1 | 15.26 | 11.16 | 9.87 | 714.7 | 322 |
| fast_passives_high (ff, 1.89 V, -40 °C) | 5, 1.172 | -114.6 | 2.43 | 56.8 | 15.74 | 7.36 | 10.00 | 717.2 | 347 |

Bandwidth, phase margin and lock time hold at every crossing. Jitter and supply jitter do not: at all four crossings the oscillator's supply pushing is 14 times that of the slow corner, and the phase noise through the loop at 1 MHz is about 15 dB worse (-81 to -86 dBc/Hz against -100 to -101 dBc/Hz).

The pushing run was repeated alone at slow and at slow_passives_low with hand-built headers, and gave 48.3 and 714.7 kHz, the same as in the bench runs, so the hand runs of the crossings are not the cause. At slow_passives_low the tank's differential amplitude is 1.00 V against 0.75 V at slow, while vctrl's ripple at 10 MHz is 0.98 mV against 0.64 mV, which accounts for about 100 kHz. Most of the pushing therefore reaches the tank through the core and its tail rather than through vctrl. These rows are not met at the crossings and are listed. The design note on jitter at the crossings has the details.

## Cold start

`make cold-start-sweep` runs the cold start on the oscillator tables in tests/cases (vco bench deck, schematic, typical, slow and fast), with the filter above, C2 at 2.04 pF and a pump of 109 µA, the charge slope measured at typical. Each corner takes its own bands and 24 placements of 2.4 GHz between the two bands around it, with 8 phases of the div8 count and 16 phases at release, 3200 cases a corner.

| Corner | Lock time (µs) | Median (µs) | Retries | vctrl at lock (V) |
|---|---|---|---|---|
| typical | 13.47 to 16.15 | 14.66 | 0 | 0.861 to 1.105 |
| slow | 13.47 to 16.30 | 14.65 | 0 | 0.699 to 0.993 |
| fast | 13.47 to 16.01 | 14.66 | 0 | 0.971 to 1.183 |

The worst case at each corner releases with the feedback edge about 0.97 of a period ahead, so the loop slips once before it settles. No case needed the retry, and none failed. The sweep takes 22 s of CPU.

## Temperature ramp

`make temperature-ramp` measures the oscillator tables at typical process and 1.71 V at -40, 27 and 125 °C (coil Q 10, 10 and 8), interpolates every band quadratically in temperature, calibrates by the band search, and follows the vctrl that holds 2.4 GHz as the temperature moves in 5 °C steps. Lock holds while that vctrl stays inside the window (0.45 to 1.41 V).

| Calibrated at | Band | Lock holds from | vctrl (V) | Bandwidth (MHz) | Ramp to the other end and back |
|---|---|---|---|---|---|
| -40 °C | 8 | -40 to 50 °C | 0.495 to 1.037 | 1.32 to 2.27 | lock lost at 55 °C, vctrl at the window's bottom |
| 27 °C | 7 | -40 to 77 °C | 0.491 to 1.261 | 1.33 to 2.11 | |
| 125 °C | 3 | 95 to 125 °C | 0.873 to 1.394 | 0.85 to 1.75 | lock lost at 90 °C, vctrl at the window's top |

Lock does not hold over the whole range from either end. The bands fall by 62 to 128 MHz at park between -40 and 125 °C, which is more than one band's whole tuning range (54 to 99 MHz). The design note on the temperature ramp gives the cause. The three oscillator runs take about 310 s of CPU, and the ramp itself under a second.
