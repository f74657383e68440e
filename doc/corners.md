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

Every band oscillates at every crossing, and the specification's band rows hold with the margins below. Reach is the plan's 25 MHz on each side of park, the start-up gain is the plan's 2.5 (asked at slow with Q = 8), the bank's Q is the bank row's 30 at 2.4 GHz, and the device voltages are held to the 1.95 V to which the kit documents its 1.8 V devices. The figures come from `make crossings` on the extracted bank, with the fixed MIM trimmed to 3.6 by 9 µm (see the design note on the fixed MIM's trim). The figures in brackets are the schematic's, with the fixed MIM at 9 by 9 µm, from an earlier `make crossings` run on older cells.

| Figure | Limit | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| Lowest band (GHz) | at most 2.34 | 2.174 (2.164) | 2.213 (2.214) | 2.216 (2.216) | 2.172 (2.164) |
| Highest band (GHz) | at least 2.46 | 2.648 (2.641) | 2.472 (2.481) | 2.469 (2.473) | 2.656 (2.657) |
| Least overlap (% of a step) | at least 30 | 221 (233) | 303 (315) | 310 (330) | 231 (232) |
| Reach below and above park (MHz) | at least 25 each | 32.7, 40.1 (33.0, 38.7) | 27.1, 26.2 (27.2, 26.0) | 25.6, 27.2 (25.6, 27.1) | 34.8, 39.7 (35.6, 37.6) |
| Start-up gain at park, lock band | at least 2.5 | 3.70 (3.71) | 3.22 (3.24) | 3.43 (3.45) | 3.59 (3.53) |
| Bank's least Q | at least 30 | 67 (75) | 63 (71) | 64 (72) | 85 (99) |
| Largest oxide and drain-source voltage (V) | at most 1.95 | 1.78, 1.52 (1.78, 1.52) | 1.85, 1.46 (1.85, 1.46) | 1.88, 1.54 (1.89, 1.54) | 1.94, 1.46 (1.93, 1.46) |
| vctrl ripple at 2 f0 (mV peak) | | 0.36 (1.06) | 0.68 (1.77) | 0.70 (1.92) | 0.44 (1.15) |

The highest band has its least margin at slow_passives_low, 8.8 MHz on the extracted bank, and 11.8 MHz at fast_hot. There the resistors are low, so the bias sets a tail current of 6.5 mA against 4.4 mA at typical, and the large swing drives the varactors into inversion over more of the cycle at the bottom of the window. These two crossings set the trim. The earlier schematic run gave 13 MHz at slow_passives_low, but a hand run of the vco bench on today's schematic there (`benches/vco.py --corner slow_passives_low`, MIM at 9 by 9 µm) gives 2.4685 GHz, 8.5 MHz of margin, a bank Q of 72, 1.886 V of oxide and 0.85 mV of ripple at 2 f0. The gain at park reaches -147 and -151 MHz/V at the cold crossings, against -107 MHz/V at typical, which the loop's bandwidth rows must accept. The smallest reach is 25.6 MHz below park at slow_passives_low. Note that a loop calibrated hot can only cool, which moves vctrl up and draws on the reach below park.

Against the schematic, the bank's least Q fell by 8 to 14 at every crossing, and the largest oxide voltage at fast_passives_high rose from 1.929 to 1.940 V, 10 mV under the rating. vctrl's capacitance grew by about 157 fF at every crossing, from the varactor well's wiring, which holds about 97 fF to vss and 32 fF to each tank node in the extraction. The ripple at 2 f0 is 0.70 mV at slow_passives_low against 0.85 mV in today's schematic run there, and the larger fall against the bracketed figures comes mostly from the older cells. The largest forward bias rose from 30 to 58 mV to 37 to 66 mV, still far from a junction's turn-on.

<!-- vco crossings: written by benches/crossings.py -->

Hand runs of `python benches/vco.py --corner CORNER --folder FOLDER --bank extracted` on the extracted bank and the schematic of every other cell, one a crossing, made by `make crossings`.

| Figure | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| bench run | passed | passed | passed | passed |
| CPU time (s) | 85 | 66 | 71 | 94 |
| band_low_ghz | 2.17358 | 2.21156 | 2.21499 | 2.17178 |
| band_high_ghz | 2.64668 | 2.46992 | 2.46702 | 2.65488 |
| overlap_pct | 220.804 | 303.396 | 310.358 | 231.109 |
| reversed_steps | 0 | 0 | 0 | 0 |
| reach_below_mhz | 32.7132 | 27.2002 | 25.6704 | 34.7867 |
| reach_above_mhz | 39.986 | 26.0492 | 27.0128 | 39.598 |
| gain_mhz_per_v | -146.718 | -85.2755 | -81.4247 | -151.225 |
| vctrl_cap_low_ff | 992.206 | 935.102 | 921.569 | 989.343 |
| vctrl_cap_high_ff | 1618.26 | 1500.46 | 1494.14 | 1626.41 |
| vpark_v | 1.03809 | 0.835696 | 0.877714 | 1.00717 |
| core_current_ma | 3.40067 | 5.93034 | 6.51908 | 3.22403 |
| lock_band | 6 | 3 | 3 | 6 |
| lock_vctrl_v | 1.09981 | 0.789503 | 0.797 | 1.08234 |
| lock_gain_mhz_per_v | -137.691 | -85.9893 | -81.6155 | -138.949 |
| lock_offset_v | 0.0617176 | -0.046193 | -0.0807139 | 0.075171 |
| startup_gain | 3.69013 | 3.21029 | 3.41857 | 3.58754 |
| startup_gain_min | 3.00903 | 2.70386 | 2.90399 | 2.91822 |
| bank_q_min | 67.2164 | 62.9238 | 64.1799 | 85.4884 |
| peak_min_v | 0.621307 | 0.826132 | 0.910632 | 0.59451 |
| amplitude_v | 0.725418 | 0.913189 | 0.995276 | 0.69103 |
| amplitude_max_v | 0.870497 | 0.942247 | 1.02468 | 0.828198 |
| amplitude_limit_v | 0.970375 | 0.591422 | 0.652268 | 0.91751 |
| amplitude_margin_v | 0.0998777 | -0.350824 | -0.372415 | 0.0893117 |
| tail_current_ma | 3.04131 | 5.31662 | 5.84727 | 2.88077 |
| mirror_vdsat_v | 0.134222 | 0.216245 | 0.230285 | 0.129123 |
| cascode_vdsat_v | 0.134162 | 0.217961 | 0.23447 | 0.127319 |
| mirror_margin_v | 0.0845295 | 0.145936 | 0.16367 | 0.0753234 |
| cascode_margin_v | 0.359158 | 0.477619 | 0.381126 | 0.611514 |
| max_oxide_v | 1.77687 | 1.84678 | 1.88186 | 1.94077 |
| max_drain_v | 1.71003 | 1.71002 | 1.71002 | 1.89003 |
| max_junction_v | 1.7121 | 1.71164 | 1.71203 | 1.89168 |
| max_forward_v | 0.066539 | 0.0372652 | 0.0394822 | 0.0667715 |
| tank_low_v | -0.391797 | -0.482572 | -0.514814 | -0.398155 |
| vctrl_ripple_f0_mv | 0.00376937 | 0.00577844 | 0.00663015 | 0.00364491 |
| vctrl_ripple_2f0_mv | 0.360064 | 0.684792 | 0.695837 | 0.440114 |
| vctrl_ripple_pp_mv | 3.70027 | 4.24793 | 4.75112 | 3.50411 |
| cpu_s | 85.1 | 65.9 | 71 | 94.3 |
| bench_seconds | 84.7 | 65.5 | 70.5 | 94 |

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

### Crossings in sign-off

signoff/crossings.toml runs the vco and model benches at slow_cold and slow_passives_low, on the extracted bank and the schematic of every other cell. The figures below come from the recorded runs `signoff sim signoff/crossings.toml BENCH --corner CROSSING -j 1` (`vco_slow_cold`, `model_slow_cold`, `vco_slow_passives_low` and `model_slow_passives_low` in doc/datasheet.md), on the cells with the divider's widened clock couplings, with the CPU time of each run on an 8-core machine shared with other runs.

| Figure | slow_cold | slow_passives_low | Bench |
|---|---|---|---|
| Lowest band (GHz), limit at most 2.34 | 2.173 | 2.215 | vco |
| Highest band (GHz), limit at least 2.46 | 2.646 | 2.468 | vco |
| Least band overlap (%), limit at least 30 | 221.2 | 310.2 | vco |
| Start-up gain, limit at least 2.5 | 3.69 | 3.42 | vco |
| Jitter, estimate (ps rms), limit 1.5 | **7.38, missed** | **10.75, missed** | model |
| Supply jitter, estimate (ps pk-pk), limit 4 | **9.56, missed** | **9.27, missed** | model |
| Cold-start lock (µs), limit 25 | 15.16 | 15.20 | model |
| Bandwidth (MHz), limit 1.4 to 2.8 | 2.47 | 1.60 | model |
| Phase margin (°), limit at least 45 | 50.7 | 54.8 | model |
| Free-running phase noise at 1 MHz (dBc/Hz) | -83.1 | -82.1 | model |
| Slope against the tail current (kHz/µA) | 459.3 | -357.6 | model |
| Pushing, 10 mV at 10 MHz (kHz) | 691.4 | 675.3 | model |
| Tank amplitude at the lock point (V) | 0.721 | 0.993 | model |
| PFD on-time (ps) | 299.9 | 266.7 | model |
| CPU time of the vco run, the model run (s) | 79, 180 | 61, 162 | |

The PFD's reset pull-ups were widened after these runs, and the on-time is now 249.3 ps at slow_cold and 238.1 ps at slow_passives_low in the same bench (the note on the on-time at ss cold).

Both benches run through at both crossings. Jitter and supply jitter are missed there, as in the hand runs above, and both rows stand in signoff/pending. The oscillator's pushing is about nine times that at slow (78.5 kHz), and the magnitude of its slope against the tail current four to six times that at slow (80 kHz/µA). The highest band at slow_passives_low is 7.7 MHz over its row, 1.1 MHz less than before the divider's clock couplings were widened.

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

## Divider, second draw of seeds

The divider bench judges the I/Q and duty rows on 20 fixed seeds. `make divider-second-draw` runs the same bench at typical, slow and fast on a second fixed draw, `signoff sim signoff/mazik.toml divider --seed 31`, into build/divider-seed-31, outside CI. The figures are 3σ about the mean of 20 samples (divider bench, schematic), beside the sign-off seeds.

| Corner | I/Q error, sign-off seeds (°) | I/Q error, seed 31 (°) | Duty, sign-off seeds (%) | Duty, seed 31 (%) |
|---|---|---|---|---|
| typical | -2.09 to 2.23 | -2.24 to 2.28 | 49.14 to 49.81 | 49.08 to 49.87 |
| slow | -2.21 to 2.31 | -2.42 to 2.49 | 49.14 to 50.85 | 49.08 to 50.77 |
| fast | -1.71 to 2.17 | -2.03 to 2.13 | 48.46 to 49.30 | 48.54 to 49.24 |

Both draws hold within the plan's ±2.5° at every corner, the slow corner of seed 31 by 0.01°. The cells before these sizes gave -3.07 to 3.00° at slow on seed 31 against -2.84 to 2.76° on the sign-off seeds. The attempts are in the note on the divider's I/Q margin.

<!-- divider crossings: written by benches/crossings.py -->

Hand runs of `python benches/divider.py --corner CORNER --folder FOLDER` on the schematic, one a crossing, made by `make crossings`.

| Figure | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| bench run | passed | passed | passed | passed |
| CPU time (s) | 17 | 15 | 14 | 14 |
| iq_error_rise_deg | -0.00447339 | 0.010008 | 0.00228715 | -0.00748193 |
| iq_error_fall_deg | 0.00637168 | -0.0155444 | -0.00217232 | 0.00528402 |
| iq_error_deg | 0.00637168 | -0.0155444 | 0.00228715 | -0.00748193 |
| iq_error_inverted_deg | -0.00619429 | 0.0164808 | 0.00373292 | -0.00756285 |
| duty_clk_i_pct | 51.4379 | 50.7827 | 50.2993 | 48.618 |
| duty_clk_ib_pct | 51.4692 | 50.7746 | 50.2994 | 48.6265 |
| duty_clk_q_pct | 51.4408 | 50.7733 | 50.2972 | 48.6209 |
| duty_clk_qb_pct | 51.4668 | 50.7823 | 50.3009 | 48.6234 |
| duty_pct | 51.4692 | 50.7827 | 50.3009 | 48.618 |
| tank_peak_v | 0.882666 | 0.817478 | 0.817024 | 0.882806 |
| cml_swing_v | 0.301954 | 0.361224 | 0.27258 | 0.288518 |
| current_divider_ma | 2.67396 | 4.35186 | 4.05994 | 2.57095 |
| current_buffer_i_ma | 2.56501 | 3.8636 | 3.50284 | 3.31194 |
| current_buffer_q_ma | 2.56505 | 3.86368 | 3.50285 | 3.31193 |
| current_buffer_feedback_ma | 1.66507 | 2.923 | 2.5786 | 2.2815 |
| current_buffer_dummy_ma | 1.66479 | 2.92423 | 2.57979 | 2.2801 |
| current_spine_ma | 0.0468547 | 0.0672316 | 0.0508658 | 0.0519992 |
| current_loads_ma | 0.0537096 | 0.059811 | 0.0600946 | 0.0615438 |
| current_bias_ma | 0.459842 | 0.815982 | 0.89045 | 0.438653 |
| cpu_seconds | 11.0022 | 9.35012 | 9.40819 | 9.11781 |
| free_running_mhz | 0 | 0 | 0 | 0 |
| free_running_swing_v | 1e-08 | 1e-08 | 1e-08 | 1.22e-06 |
| free_running_feedback_p_mhz | 0 | 0 | 0 | 0 |
| free_running_feedback_p_low_v | 0.022958 | 0.147887 | 0.115732 | 0.136769 |
| free_running_feedback_p_high_v | 0.0230024 | 0.147889 | 0.115736 | 0.136784 |
| free_running_div4_mhz | 0 | 0 | 0 | 0 |
| free_running_div4_low_v | 1.71 | 1.71001 | 1.71 | 1.89 |
| free_running_div4_high_v | 1.71 | 1.71005 | 1.71 | 1.89 |
| free_running_cpu_seconds | 5.17747 | 5.1543 | 4.44254 | 4.87755 |

<!-- divider crossings: end -->

<!-- drift: written by python -m mazik.drift -->

Drift of the searched band at park, from one end of the temperature range to the other, on the extracted bank and the schematic of every other cell (`python -m mazik.drift`, passives nominal, the coil's Q 10 at -40 C and 8 at 125 C). The tuning range is that band's, between the window ends, at the calibration temperature.

| Process | VDD (V) | Calibrated at (C) | Band | Drift to the other end (MHz) | Tuning range of the band (MHz) |
|---|---|---|---|---|---|
| ss | 1.71 | -40 | 9 | -93.8 | 84.4 |
| ss | 1.71 | 125 | 4 | +118.1 | 67.1 |
| ss | 1.89 | -40 | 9 | -99.2 | 82.9 |
| ss | 1.89 | 125 | 4 | +124.6 | 65.7 |
| tt | 1.71 | -40 | 9 | -92.0 | 87.1 |
| tt | 1.71 | 125 | 4 | +116.3 | 67.2 |
| tt | 1.89 | -40 | 9 | -97.6 | 85.8 |
| tt | 1.89 | 125 | 4 | +123.2 | 65.9 |
| ff | 1.71 | -40 | 9 | -90.4 | 89.4 |
| ff | 1.71 | 125 | 4 | +114.3 | 67.6 |
| ff | 1.89 | -40 | 9 | -96.3 | 88.1 |
| ff | 1.89 | 125 | 4 | +121.8 | 66.2 |

The largest drift is 124.6 MHz, so the tracking path must cover 149.5 MHz from a calibration at either end, with 20% to spare.

<!-- drift: end -->
