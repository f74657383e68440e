# Corner crossings

The sign-off corners tie the process to the supply, the temperature and the passives: slow is ss at 1.71 V and 125 °C with the resistors and capacitors high, and fast is ff at 1.89 V and -40 °C with them low. The specification's ranges also allow the crossings below, so each block's shortest bench is run once at each of them, by hand and outside CI, with `make crossings`. Every figure on this page comes from such a hand run on the schematic. The coil's Q follows the metal's temperature, as it does at the sign-off corners.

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
