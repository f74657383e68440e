# Corner crossings

The sign-off corners tie the process to the supply, the temperature and the passives: slow is ss at 1.71 V and 125 °C with the resistors and capacitors high, and fast is ff at 1.89 V and -40 °C with them low. The specification's ranges also allow the crossings below, so each block's shortest bench is run once at each of them, by hand and outside CI, with `make crossings`. A table written by `make crossings` names the netlists it ran on, and every other figure on this page comes from a hand run on the schematic. The coil's Q follows the metal's temperature, as it does at the sign-off corners.

| Crossing | Process | Supply (V) | Temperature (°C) | Resistors and capacitors | Coil Q |
|---|---|---|---|---|---|
| slow_cold | ss | 1.71 | -40 | high | 10 |
| fast_hot | ff | 1.71 | 125 | low | 8 |
| slow_passives_low | ss | 1.71 | 125 | low | 8 |
| fast_passives_high | ff | 1.89 | -40 | high | 10 |

## Oscillator

The vco bench runs every band at both window ends and at park, the lock point, the start-up gain, the bank's Q, the amplitude against a replica of one pair block's VSG - VDSAT less 50 mV, the tail's least margins over a cycle, the largest device voltages over a cycle and vctrl's ripple. The window runs from 0.45 V to the lower of vdd - 0.3 V and 1.40 V.

Every band oscillates at every crossing, and the band rows, the overlap and the start-up gain hold. The highest band has its least margin at slow_passives_low, 7.0 MHz over 2.46 GHz, and 9.9 MHz at fast_hot, where the resistors are low and the bias sets a tail current of about 5.3 to 5.9 mA. Both lie under the 1% margin that the plan asks (2.4846 GHz), which stands in signoff/pending as band_ends_budget. The least start-up gain is 3.21 at fast_hot. The amplitude is over the replica's limit at the two hot crossings (0.913 against 0.591 V at fast_hot and 0.995 against 0.652 V at slow_passives_low) and under it at the two cold ones, and the tail's least margin over VDSAT is 75 mV, the mirror at fast_passives_high. The largest oxide voltage is 1.941 V at fast_passives_high, under the 1.95 V to which the kit documents its 1.8 V devices.

<!-- vco crossings: written by benches/crossings.py -->

Hand runs of `python benches/vco.py --corner CORNER --folder FOLDER --bank extracted` on the extracted bank and the schematic of every other cell, one a crossing, made by `make crossings`.

| Figure | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| bench run | passed | passed | passed | passed |
| CPU time (s) | 93 | 74 | 75 | 99 |
| band_low_ghz | 2.17358 | 2.21156 | 2.21499 | 2.17178 |
| band_high_ghz | 2.64668 | 2.46992 | 2.46702 | 2.65488 |
| overlap_pct | 220.804 | 303.509 | 310.195 | 231.112 |
| reversed_steps | 0 | 0 | 0 | 0 |
| reach_below_mhz | 32.714 | 27.2002 | 25.6708 | 34.7872 |
| reach_above_mhz | 39.9862 | 26.0486 | 27.0127 | 39.599 |
| gain_mhz_per_v | -146.677 | -85.2701 | -81.4081 | -151.244 |
| vctrl_cap_low_ff | 992.206 | 935.102 | 921.569 | 989.343 |
| vctrl_cap_high_ff | 1618.26 | 1500.46 | 1494.14 | 1626.41 |
| vpark_v | 1.03809 | 0.835696 | 0.877714 | 1.00717 |
| core_current_ma | 3.40066 | 5.93037 | 6.51908 | 3.22404 |
| lock_band | 6 | 3 | 3 | 6 |
| lock_vctrl_v | 1.09985 | 0.789502 | 0.796859 | 1.08234 |
| lock_gain_mhz_per_v | -137.697 | -86.0037 | -81.6419 | -138.973 |
| lock_offset_v | 0.0617572 | -0.0461947 | -0.0808551 | 0.0751673 |
| startup_gain | 3.69013 | 3.21026 | 3.41857 | 3.58754 |
| startup_gain_min | 3.00903 | 2.70387 | 2.90399 | 2.91822 |
| bank_q_min | 67.2164 | 62.9243 | 64.1799 | 85.4884 |
| peak_min_v | 0.621302 | 0.826131 | 0.910632 | 0.594515 |
| amplitude_v | 0.725416 | 0.913196 | 0.995277 | 0.691025 |
| amplitude_max_v | 0.870496 | 0.942249 | 1.02466 | 0.828198 |
| amplitude_limit_v | 0.970375 | 0.591422 | 0.652268 | 0.91751 |
| amplitude_margin_v | 0.0998784 | -0.350827 | -0.372395 | 0.0893119 |
| tail_current_ma | 3.04131 | 5.31662 | 5.84731 | 2.88077 |
| mirror_vdsat_v | 0.134222 | 0.216245 | 0.230285 | 0.129123 |
| cascode_vdsat_v | 0.134162 | 0.217961 | 0.23447 | 0.127319 |
| mirror_margin_v | 0.0845297 | 0.145937 | 0.163671 | 0.0753234 |
| cascode_margin_v | 0.359158 | 0.47762 | 0.381125 | 0.611511 |
| max_oxide_v | 1.77687 | 1.84678 | 1.88186 | 1.94077 |
| max_drain_v | 1.71003 | 1.71002 | 1.71002 | 1.89003 |
| max_junction_v | 1.7121 | 1.71164 | 1.71203 | 1.89168 |
| max_forward_v | 0.066539 | 0.0372652 | 0.0394821 | 0.066772 |
| tank_low_v | -0.391798 | -0.482572 | -0.51471 | -0.398155 |
| vctrl_ripple_f0_mv | 0.00377077 | 0.00577886 | 0.00663297 | 0.00364526 |
| vctrl_ripple_2f0_mv | 0.360065 | 0.684794 | 0.695473 | 0.440114 |
| vctrl_ripple_pp_mv | 3.70089 | 4.24781 | 4.75039 | 3.5041 |
| cpu_s | 92.8 | 73.8 | 75 | 98.6 |
| bench_seconds | 120.8 | 99.3 | 102.1 | 138.4 |

<!-- vco crossings: end -->

## Loop model

The model bench measures every block at the crossing and runs the loop model and the noise budget on them. Jitter is 0.40 to 0.51 ps and supply jitter 0.38 to 1.69 ps at the four crossings, estimates from the oscillator's impulse sensitivity and `.noise` at frozen bias points, shaped by the loop. The free-running noise at 1 MHz is -111.5 to -112.0 dBc/Hz, inside the plan's -110 dBc/Hz and short of its aim of -115. The pushing is 28 to 123 kHz for 10 mV at 10 MHz, inside the plan's 150 kHz, while the slope against the tail current is 360 to 473 kHz/µA in magnitude against the plan's 30 kHz/µA. The tail gates' low-pass keeps the bias cell's noise from reaching that slope (doc/notes/vco-tail-gate-lowpass.md), and the slope itself waits for the amplitude loop. The PFD's on-time is 139 to 249 ps, the most at slow_cold, against its 300 ps budget. Bandwidth (1.59 to 2.59 MHz), phase margin (at least 50.0°) and lock time hold at every crossing. signoff/crossings.toml judges the rows of this bench at slow_cold and slow_passives_low, and doc/datasheet.md has those runs.

<!-- model crossings: written by benches/crossings.py -->

Hand runs of `python benches/model.py --corner CORNER --folder FOLDER --bank extracted` on the extracted bank and the schematic of every other cell, one a crossing, made by `make crossings`.

| Figure | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| bench run | passed | passed | passed | passed |
| CPU time (s) | 210 | 201 | 207 | 204 |
| jitter_rms_ps | 0.443162 | 0.506799 | 0.500725 | 0.398366 |
| supply_jitter_pp_ps | 0.900731 | 1.64477 | 1.6908 | 0.383844 |
| bandwidth_mhz | 2.4025 | 1.65089 | 1.58657 | 2.59159 |
| phase_margin_deg | 51.0871 | 55.1099 | 54.825 | 49.998 |
| lock_time_us | 15.17 | 15.14 | 15.17 | 15.31 |
| crossover_mhz | 1.44261 | 1.03235 | 0.99561 | 1.55739 |
| peaking_db | 1.71436 | 2.29272 | 2.37388 | 1.77993 |
| lock_band | 6 | 3 | 3 | 6 |
| lock_vctrl_v | 1.09719 | 0.787837 | 0.794794 | 1.07967 |
| lock_gain_mhz_per_v | -136.978 | -85.9244 | -81.5384 | -138.085 |
| park_gain_over_parabola | 1.44639 | 1.26076 | 1.25961 | 1.4845 |
| park_v | 1.03809 | 0.835696 | 0.877714 | 1.00717 |
| icp_ua | 85.8158 | 103.34 | 104.949 | 93.9632 |
| detector_slope_ua | 90.3514 | 106.908 | 109.32 | 97.2358 |
| detector_ratio | 1.05285 | 1.03453 | 1.04165 | 1.03483 |
| r1_kohm | 21.9408 | 18.2038 | 17.9225 | 22.2851 |
| c1_pf | 29.2311 | 23.052 | 23.0522 | 29.2308 |
| c2_pf | 3.10243 | 2.46217 | 2.46585 | 3.0536 |
| c2_mim_pf | 1.43012 | 1.12338 | 1.12347 | 1.42999 |
| vctrl_cap_oscillator_pf | 1.41871 | 1.13615 | 1.12938 | 1.41159 |
| vctrl_cap_pump_pf | 0.233599 | 0.182644 | 0.192998 | 0.192021 |
| phase_noise_100khz_dbc | -107.577 | -105.535 | -105.65 | -108.447 |
| phase_noise_1mhz_dbc | -110.796 | -109.511 | -109.637 | -112.144 |
| phase_noise_10mhz_dbc | -134.144 | -135.15 | -135.511 | -134.051 |
| free_running_1mhz_dbc | -111.791 | -111.586 | -112.036 | -111.534 |
| oscillator_amplitude_v | 0.723194 | 0.912251 | 0.994469 | 0.689243 |
| tail_sensitivity_khz_per_ua | 459.872 | -379.569 | -359.634 | 473.365 |
| pfd_on_time_ps | 249.263 | 187.929 | 238.141 | 138.928 |
| pushing_khz | 65.2192 | 119.729 | 123.232 | 27.6757 |
| cold_start_lock_vctrl_min_v | 0.953311 | 0.701943 | 0.741484 | 0.924647 |
| cold_start_lock_vctrl_max_v | 1.13773 | 0.870483 | 0.913284 | 1.10474 |
| bands_with_curves | 2 | 2 | 2 | 2 |
| oscillator_cpu_s | 41.8979 | 43.2167 | 44.1455 | 45.564 |
| blocks_cpu_s | 42.8245 | 36.0472 | 39.9894 | 38.7052 |
| noise_cpu_s | 123.767 | 118.923 | 120.179 | 117.996 |
| cold_start_cpu_s | 1.14711 | 1.82546 | 1.64246 | 1.51493 |
| cpu_s | 209.643 | 200.019 | 205.962 | 203.787 |
| bench_seconds | 302.3 | 286.4 | 284.6 | 247 |

<!-- model crossings: end -->

## Pump, divider and loop

The pump bench's nominal run gives a static phase error of -5.1 to 4.0 ps and a spur of -94.8 dBc or lower at the four crossings. The divider bench's run without mismatch gives an I/Q error within 0.02° and duty cycles of 48.6 to 51.5%, and its chain does not free-run with the tank still. The transistor loop locks at every crossing with a lock error of 6.3 to 10.9 ps, and its model agrees within 4.7 to 13.9% of the step. The power is 25.8 to 42.3 mW, the most at fast_hot, where the resistors are low. The power limit is stated at typical.

<!-- pump crossings: written by benches/crossings.py -->

Hand runs of `python benches/pump.py --corner CORNER --folder FOLDER --bank extracted --sweep no` on the extracted bank and the schematic of every other cell, one a crossing, made by `make crossings`.

| Figure | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| bench run | passed | passed | passed | passed |
| CPU time (s) | 21 | 18 | 16 | 21 |
| band | 6 | 3 | 3 | 6 |
| vlock_v | 1.10013 | 0.790514 | 0.797578 | 1.08214 |
| park_v | 1.03809 | 0.835696 | 0.877714 | 1.00717 |
| gain_mhz_per_v | -132.527 | -86.1026 | -81.7918 | -131.345 |
| search_ns | 52.3801 | 52.8291 | 52.8295 | 52.3576 |
| search_early_error_mhz | 14.6942 | 0.081587 | 1.04136 | 15.3432 |
| lock_cpu_s | 7.51818 | 7.85238 | 7.11327 | 7.67546 |
| static_phase_error_ps | 3.96612 | -5.08752 | -3.60122 | 3.97052 |
| zero_charge_error_ps | 4.06678 | -4.44684 | -3.06735 | 4.43778 |
| charge_at_zero_fc | -0.442722 | 0.496226 | 0.347428 | -0.467197 |
| secant_gain_ua_per_rad | 17.3261 | 17.7602 | 18.0269 | 16.7554 |
| locked_cpu_s | 5.71048 | 4.48859 | 3.73698 | 5.49927 |
| loop_phase_error_ps | 3.67536 | -4.93699 | -3.60525 | 3.9953 |
| loop_phase_drift_ps | -0.148914 | 0.134516 | 0.145978 | -0.0670737 |
| loop_edge_spread_ps | 0.712886 | 0.214431 | 0.772835 | 0.434147 |
| ripple_h1_uv | 24.3036 | 28.4565 | 19.568 | 27.4559 |
| ripple_h2_uv | 27.5812 | 34.0438 | 23.132 | 29.6799 |
| ripple_h3_uv | 28.4637 | 36.0098 | 24.5122 | 30.2626 |
| vctrl_mean_v | 1.10021 | 0.790394 | 0.797645 | 1.08205 |
| spur_dbc | -95.861 | -98.2365 | -101.935 | -94.8795 |
| spur_first_harmonic_dbc | -95.8611 | -98.2366 | -101.935 | -94.8796 |
| loop_cpu_s | 7.52196 | 6.0926 | 5.04195 | 7.56553 |
| cpu_s | 20.7506 | 18.4336 | 15.8922 | 20.7403 |

<!-- pump crossings: end -->

<!-- divider crossings: written by benches/crossings.py -->

Hand runs of `python benches/divider.py --corner CORNER --folder FOLDER` on the schematic, one a crossing, made by `make crossings`.

| Figure | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| bench run | passed | passed | passed | passed |
| CPU time (s) | 18 | 20 | 19 | 19 |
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
| cpu_seconds | 10.5803 | 13.4795 | 11.1465 | 12.1412 |
| free_running_mhz | 0 | 0 | 0 | 0 |
| free_running_swing_v | 1e-08 | 1e-08 | 1e-08 | 1.22e-06 |
| free_running_feedback_p_mhz | 0 | 0 | 0 | 0 |
| free_running_feedback_p_low_v | 0.022958 | 0.147887 | 0.115732 | 0.136769 |
| free_running_feedback_p_high_v | 0.0230024 | 0.147889 | 0.115736 | 0.136784 |
| free_running_div4_mhz | 0 | 0 | 0 | 0 |
| free_running_div4_low_v | 1.71 | 1.71001 | 1.71 | 1.89 |
| free_running_div4_high_v | 1.71 | 1.71005 | 1.71 | 1.89 |
| free_running_cpu_seconds | 6.46418 | 5.4939 | 6.86081 | 6.10907 |

<!-- divider crossings: end -->

<!-- loop crossings: written by benches/crossings.py -->

Hand runs of `python benches/loop.py --corner CORNER --folder FOLDER --bank extracted` on the extracted bank and the schematic of every other cell, one a crossing, made by `make crossings`.

| Figure | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| bench run | passed | passed | passed | passed |
| CPU time (s) | 559 | 514 | 532 | 490 |
| tune_frequency_mhz | -4.48166 | -4.29588 | -4.19906 | -5.05071 |
| tune_vctrl_v | 1.0914 | 0.780824 | 0.786657 | 1.07439 |
| tune_cpu_s | 32.8393 | 27.572 | 29.9165 | 45.1266 |
| search_cpu_s | 15.8474 | 12.9519 | 14.7464 | 16.5376 |
| parts_cpu_s | 24.0631 | 14.7272 | 15.7249 | 31.1984 |
| step_time_points | 2810 | 2299 | 2319 | 2643 |
| loop_cpu_s | 484.439 | 457.546 | 470.039 | 396.131 |
| loop_time_points | 62915 | 55507 | 60360 | 59178 |
| lock_error_ps | 6.30901 | 10.882 | 7.5823 | 8.45818 |
| locked_offset_ps | 5.42644 | 9.6549 | 6.41617 | 7.46556 |
| lock_drift_ps | 2.47191 | 2.96321 | 2.84292 | 2.69354 |
| power_mw | 25.8176 | 42.3353 | 40.5084 | 33.3761 |
| vctrl_min_v | 1.04233 | 0.721353 | 0.724953 | 1.02195 |
| vctrl_max_v | 1.06256 | 0.745394 | 0.747873 | 1.04342 |
| lock_band | 6 | 3 | 3 | 6 |
| lock_vctrl_v | 1.10003 | 0.789641 | 0.797223 | 1.08254 |
| lock_gain_mhz_per_v | -137.651 | -86.0462 | -81.5617 | -138.953 |
| loop_gain_mhz_per_v | -144.337 | -84.4095 | -78.9004 | -146.966 |
| loop_lock_vctrl_v | 1.05961 | 0.730419 | 0.73432 | 1.03906 |
| locked_vctrl_v | 1.05894 | 0.732982 | 0.736719 | 1.03848 |
| start_vctrl_v | 1.06294 | 0.72502 | 0.728864 | 1.04344 |
| start_filter_v | 1.06457 | 0.725369 | 0.729269 | 1.04404 |
| start_dip_mv | 10.9723 | 11.9924 | 14.5498 | 9.90037 |
| start_frequency_mhz | -0.522371 | 0.779224 | 0.6246 | -0.705142 |
| first_error_ps | 125.114 | -87.7981 | -78.2822 | 106.415 |
| lead_ps | 100 | -100 | -100 | 100 |
| settle_cycles | 51 | 44 | 49 | 45 |
| run_cycles | 61 | 54 | 59 | 55 |
| settle_us | 0.155 | 0.175 | 0.175 | 0.155 |
| vctrl_ripple_100mhz_mv | 0.127069 | 0.0743219 | 0.0584809 | 0.184354 |
| vctrl_ripple_200mhz_mv | 0.075665 | 0.0479088 | 0.0427864 | 0.106276 |
| vctrl_ripple_300mhz_mv | 0.0551271 | 0.0376499 | 0.0377996 | 0.0752164 |
| vctrl_ripple_2f0_mv | 0.282163 | 0.530753 | 0.542083 | 0.329768 |
| model_pump_slope_ua | 92.5746 | 106.769 | 108.856 | 98.6884 |
| model_offset_ps | -7.00616 | 5.85635 | 4.27046 | -6.22335 |
| model_r1_kohm | 21.5388 | 18.5349 | 18.2254 | 22.0163 |
| model_c1_pf | 28.8074 | 23.1248 | 23.1058 | 28.9042 |
| model_c2_pf | 3.04161 | 2.54574 | 2.51813 | 3.01584 |
| model_filter_misfit_pct | 1.96533 | 0.944104 | 0.869197 | 1.36724 |
| model_error_pct | 9.44479 | 7.34256 | 4.67653 | 13.9276 |
| model_cpu_s | 0.024854 | 0.027102 | 0.024284 | 0.015741 |
| cpu_s | 557.221 | 512.831 | 530.457 | 489.016 |

<!-- loop crossings: end -->

## Drift over temperature

`make drift` runs the oscillator tables at ss, tt and ff and at 1.71 and 1.89 V, at -40 and 125 °C, on the extracted bank, and follows the band that the search selects at each end to the other end. The tracking path is sized from these figures. They are those of today's core, whose amplitude is not yet held under the replica's limit, so they are to be measured again once it is.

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

Lock does not hold over the whole range from either end. The bands fall by 62 to 128 MHz at park between -40 and 125 °C, which is more than one band's whole tuning range (54 to 99 MHz). The design note on the temperature ramp gives the cause. The three oscillator runs take about 310 s of CPU, and the ramp itself under a second. The drift at every process and supply end is measured by `make drift` on the extracted bank, below.

## Divider, second draw of seeds

The divider bench judges the I/Q and duty rows on 20 fixed seeds. `make divider-second-draw` runs the same bench at typical, slow and fast on a second fixed draw, `signoff sim signoff/mazik.toml divider --seed 31`, into build/divider-seed-31, outside CI. The figures are 3σ about the mean of 20 samples (divider bench, schematic), beside the sign-off seeds.

| Corner | I/Q error, sign-off seeds (°) | I/Q error, seed 31 (°) | Duty, sign-off seeds (%) | Duty, seed 31 (%) |
|---|---|---|---|---|
| typical | -2.09 to 2.23 | -2.24 to 2.28 | 49.14 to 49.81 | 49.08 to 49.87 |
| slow | -2.21 to 2.31 | -2.42 to 2.49 | 49.14 to 50.85 | 49.08 to 50.77 |
| fast | -1.71 to 2.17 | -2.03 to 2.13 | 48.46 to 49.30 | 48.54 to 49.24 |

Both draws hold within the plan's ±2.5° at every corner, the slow corner of seed 31 by 0.01°. The cells before these sizes gave -3.07 to 3.00° at slow on seed 31 against -2.84 to 2.76° on the sign-off seeds. The attempts are in the note on the divider's I/Q margin.
