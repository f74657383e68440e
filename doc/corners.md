# Corner crossings

The sign-off corners tie the process to the supply, the temperature and the passives: slow is ss at 1.71 V and 125 °C with the resistors and capacitors high, and fast is ff at 1.89 V and -40 °C with them low. The specification's ranges also allow the crossings below, so each block's shortest bench is run once at each of them, by hand and outside CI, with `make crossings`. A table written by `make crossings` names the netlists it ran on, and every other figure on this page comes from a hand run on the schematic. The coil's Q follows the metal's temperature, as it does at the sign-off corners.

| Crossing | Process | Supply (V) | Temperature (°C) | Resistors and capacitors | Coil Q |
|---|---|---|---|---|---|
| slow_cold | ss | 1.71 | -40 | high | 10 |
| fast_hot | ff | 1.71 | 125 | low | 8 |
| slow_passives_low | ss | 1.71 | 125 | low | 8 |
| fast_passives_high | ff | 1.89 | -40 | high | 10 |

## Oscillator

The vco bench runs every band at both window ends and at park, the lock point, the start-up gain, the bank's Q, the largest device voltages over a cycle and vctrl's ripple. The window runs from 0.45 V to the lower of vdd - 0.3 V and 1.40 V.

Every band oscillates at every crossing, and the specification's band rows hold with the margins below. Reach is the plan's 25 MHz on each side of park, the start-up gain is the plan's 2.5 (asked at slow with Q = 8), the bank's Q is the bank row's 30 at 2.4 GHz, and the device voltages are held to the 1.95 V to which the kit documents its 1.8 V devices.

| Figure | Limit | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| Lowest band (GHz) | at most 2.34 | 2.164 | 2.214 | 2.216 | 2.164 |
| Highest band (GHz) | at least 2.46 | 2.641 | 2.481 | 2.473 | 2.657 |
| Least overlap (% of a step) | at least 30 | 233 | 315 | 330 | 232 |
| Reach below and above park (MHz) | at least 25 each | 33.0, 38.7 | 27.2, 26.0 | 25.6, 27.1 | 35.6, 37.6 |
| Start-up gain at park, lock band | at least 2.5 | 3.71 | 3.24 | 3.45 | 3.53 |
| Bank's least Q | at least 30 | 75 | 71 | 72 | 99 |
| Largest oxide and drain-source voltage (V) | at most 1.95 | 1.78, 1.52 | 1.85, 1.46 | 1.89, 1.54 | 1.93, 1.46 |

The highest band has its least margin at slow_passives_low (13 MHz). There the resistors are low, so the bias sets a tail current of 6.5 mA against 4.4 mA at typical, and the large swing drives the varactors into inversion over more of the cycle at the bottom of the window. That margin has to cover the drawn bank's capacitance, and the bank's fixed capacitor is the trim for it. The gain at park reaches -144 and -148 MHz/V at the cold crossings, against -107 MHz/V at typical, which the loop's bandwidth rows must accept. The smallest reach is 25.6 MHz below park at slow_passives_low. Note that a loop calibrated hot can only cool, which moves vctrl up and draws on the reach below park.

<!-- vco crossings: written by benches/crossings.py -->

Hand runs of `python benches/vco.py --corner CORNER --folder FOLDER` on the schematic, one a crossing, made by `make crossings`.

| Figure | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| bench run | passed | passed | passed | passed |
| CPU time (s) | 112 | 108 | 95 | 124 |
| band_low_ghz | 2.16437 | 2.21363 | 2.21643 | 2.16377 |
| band_high_ghz | 2.64087 | 2.48099 | 2.47305 | 2.6574 |
| overlap_pct | 233.191 | 314.511 | 329.618 | 232.205 |
| reversed_steps | 0 | 0 | 0 | 0 |
| reach_below_mhz | 32.971 | 27.2227 | 25.6429 | 35.5913 |
| reach_above_mhz | 38.6539 | 26.0367 | 27.0782 | 37.6034 |
| gain_mhz_per_v | -144.241 | -85.3617 | -81.2324 | -147.858 |
| vctrl_cap_low_ff | 835.017 | 777.799 | 764.258 | 832.161 |
| vctrl_cap_high_ff | 1461.46 | 1343.36 | 1337.03 | 1469.63 |
| vpark_v | 1.03809 | 0.835696 | 0.877714 | 1.00717 |
| core_current_ma | 3.38943 | 5.91329 | 6.50108 | 3.21284 |
| lock_band | 6 | 3 | 3 | 7 |
| lock_vctrl_v | 1.06764 | 0.900939 | 0.863509 | 0.921505 |
| lock_gain_mhz_per_v | -140.807 | -82.3657 | -81.7187 | -148.942 |
| lock_offset_v | 0.0295507 | 0.065243 | -0.014205 | -0.0856651 |
| startup_gain | 3.70557 | 3.24288 | 3.44902 | 3.53409 |
| startup_gain_min | 2.99574 | 2.71553 | 2.91521 | 2.90456 |
| bank_q_min | 75.1131 | 70.9745 | 72.1971 | 98.7022 |
| peak_min_v | 0.616997 | 0.828869 | 0.911911 | 0.592566 |
| max_oxide_v | 1.78251 | 1.85179 | 1.88739 | 1.92916 |
| max_drain_v | 1.51662 | 1.45612 | 1.54481 | 1.45977 |
| max_junction_v | 1.71227 | 1.71149 | 1.71222 | 1.89143 |
| max_forward_v | 0.05796 | 0.0300088 | 0.0339982 | 0.0525542 |
| tank_low_v | -0.414627 | -0.490883 | -0.52764 | -0.418715 |
| vctrl_ripple_f0_mv | 0.00824276 | 0.0110683 | 0.0127902 | 0.00511315 |
| vctrl_ripple_2f0_mv | 1.06109 | 1.76679 | 1.92326 | 1.15296 |
| vctrl_ripple_pp_mv | 5.33947 | 6.68431 | 7.45308 | 5.174 |
| bench_seconds | 111.1 | 107.5 | 94.4 | 123.6 |

<!-- vco crossings: end -->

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
