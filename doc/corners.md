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

The model bench measures every block at the crossing and runs the loop model and the noise budget on them. Jitter is 0.40 to 0.51 ps and supply jitter 0.38 to 1.69 ps at the four crossings, estimates from the oscillator's impulse sensitivity and `.noise` at frozen bias points, shaped by the loop. The free-running noise at 1 MHz is -111.5 to -112.0 dBc/Hz, inside the plan's -110 dBc/Hz and short of its aim of -115. The pushing is 28 to 123 kHz for 10 mV at 10 MHz, inside the plan's 150 kHz, while the slope against the tail current is 360 to 473 kHz/µA in magnitude against the plan's 30 kHz/µA. The tail gates' low-pass keeps the bias cell's noise from reaching that slope (doc/notes/vco-tail-gate-lowpass.md), and the slope itself waits for the amplitude loop. The PFD's on-time is 139 to 249 ps, the most at slow_cold, against its 300 ps budget. Bandwidth (1.59 to 2.59 MHz), phase margin (at least 50.0°) and lock time hold at every crossing. signoff/crossings.toml judges the rows of this bench at slow_cold and slow_passives_low, and doc/datasheet.md has those runs.

<!-- model crossings: written by benches/crossings.py -->

Hand runs of `python benches/model.py --corner CORNER --folder FOLDER --bank extracted` on the extracted bank and the schematic of every other cell, one a crossing, made by `make crossings`.

| Figure | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| bench run | passed | passed | passed | passed |
| CPU time (s) | 165 | 152 | 153 | 167 |
| jitter_rms_ps | 0.443164 | 0.506821 | 0.500194 | 0.398366 |
| supply_jitter_pp_ps | 0.900317 | 1.64499 | 1.68817 | 0.383658 |
| bandwidth_mhz | 2.40251 | 1.65078 | 1.58909 | 2.5917 |
| phase_margin_deg | 51.087 | 55.1096 | 54.8337 | 49.9973 |
| lock_time_us | 15.17 | 15.14 | 15.17 | 15.31 |
| crossover_mhz | 1.44261 | 1.03229 | 0.997088 | 1.55746 |
| peaking_db | 1.71436 | 2.29281 | 2.37152 | 1.78 |
| lock_band | 6 | 3 | 3 | 6 |
| lock_vctrl_v | 1.09719 | 0.787836 | 0.794765 | 1.07967 |
| lock_gain_mhz_per_v | -136.979 | -85.9179 | -81.6633 | -138.087 |
| park_gain_over_parabola | 1.44641 | 1.26081 | 1.25985 | 1.48449 |
| park_v | 1.03809 | 0.835696 | 0.877714 | 1.00717 |
| icp_ua | 85.8158 | 103.34 | 104.949 | 93.9632 |
| detector_slope_ua | 90.3514 | 106.908 | 109.345 | 97.24 |
| detector_ratio | 1.05285 | 1.03453 | 1.04189 | 1.03487 |
| r1_kohm | 21.9408 | 18.2038 | 17.9225 | 22.2851 |
| c1_pf | 29.2311 | 23.052 | 23.0522 | 29.2308 |
| c2_pf | 3.10243 | 2.46217 | 2.46583 | 3.0536 |
| c2_mim_pf | 1.43012 | 1.12338 | 1.12347 | 1.42999 |
| vctrl_cap_oscillator_pf | 1.41871 | 1.13615 | 1.12936 | 1.41159 |
| vctrl_cap_pump_pf | 0.233599 | 0.182645 | 0.193001 | 0.192021 |
| phase_noise_100khz_dbc | -107.577 | -105.534 | -105.665 | -108.448 |
| phase_noise_1mhz_dbc | -110.796 | -109.511 | -109.641 | -112.144 |
| phase_noise_10mhz_dbc | -134.144 | -135.15 | -135.509 | -134.051 |
| free_running_1mhz_dbc | -111.791 | -111.586 | -112.036 | -111.534 |
| oscillator_amplitude_v | 0.723196 | 0.91225 | 0.994467 | 0.689242 |
| tail_sensitivity_khz_per_ua | 459.878 | -379.571 | -359.633 | 473.342 |
| pfd_on_time_ps | 249.263 | 187.926 | 238.131 | 138.996 |
| pushing_khz | 65.1892 | 119.746 | 123.032 | 27.6622 |
| cold_start_lock_vctrl_min_v | 0.953317 | 0.701951 | 0.726522 | 0.924642 |
| cold_start_lock_vctrl_max_v | 1.13773 | 0.870478 | 0.913247 | 1.10475 |
| bands_with_curves | 2 | 2 | 2 | 2 |
| oscillator_cpu_s | 34.0003 | 33.2007 | 32.9351 | 38.8528 |
| blocks_cpu_s | 30.4763 | 23.071 | 24.0671 | 32.1333 |
| noise_cpu_s | 98.659 | 94.1276 | 94.2451 | 94.6238 |
| cold_start_cpu_s | 1.09759 | 1.46669 | 1.52597 | 1.12674 |
| cpu_s | 164.239 | 151.872 | 152.779 | 166.742 |
| bench_seconds | 190.4 | 174.3 | 173.1 | 167.7 |

<!-- model crossings: end -->

## Pump, divider and loop

The pump bench's nominal run gives a static phase error of -5.1 to 4.0 ps and a spur of -94.8 dBc or lower at the four crossings. The divider bench's run without mismatch gives an I/Q error within 0.02° and duty cycles of 48.6 to 51.5%, and its chain does not free-run with the tank still. The transistor loop locks at every crossing with a lock error of 6.3 to 10.9 ps, and its model agrees within 4.7 to 13.9% of the step. The power is 25.8 to 42.3 mW, the most at fast_hot, where the resistors are low. The power limit is stated at typical.

<!-- pump crossings: written by benches/crossings.py -->

Hand runs of `python benches/pump.py --corner CORNER --folder FOLDER --bank extracted --sweep no` on the extracted bank and the schematic of every other cell, one a crossing, made by `make crossings`.

| Figure | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| bench run | passed | passed | passed | passed |
| CPU time (s) | 20 | 13 | 14 | 19 |
| band | 6 | 3 | 3 | 6 |
| vlock_v | 1.10013 | 0.790524 | 0.797432 | 1.08214 |
| park_v | 1.03809 | 0.835696 | 0.877714 | 1.00717 |
| gain_mhz_per_v | -132.531 | -86.0894 | -81.4584 | -131.343 |
| search_ns | 52.38 | 52.8291 | 52.8295 | 52.3576 |
| search_early_error_mhz | 14.7035 | 0.0813411 | 1.03942 | 15.3171 |
| lock_cpu_s | 7.30484 | 6.13313 | 6.13613 | 7.6032 |
| static_phase_error_ps | 3.96612 | -5.0874 | -3.60228 | 3.97052 |
| zero_charge_error_ps | 4.06678 | -4.44672 | -3.06842 | 4.43778 |
| charge_at_zero_fc | -0.442722 | 0.496213 | 0.347547 | -0.467197 |
| secant_gain_ua_per_rad | 17.3261 | 17.7602 | 18.0268 | 16.7554 |
| locked_cpu_s | 4.90792 | 2.93531 | 2.91992 | 4.70686 |
| loop_phase_error_ps | 3.46296 | -4.90484 | -3.33003 | 3.99697 |
| loop_phase_drift_ps | -0.290545 | -0.0348496 | -0.060257 | -0.37022 |
| loop_edge_spread_ps | 0.3641 | 0.175741 | 0.274036 | 0.742351 |
| ripple_h1_uv | 24.2082 | 28.6037 | 20.0104 | 27.8085 |
| ripple_h2_uv | 27.5086 | 34.1173 | 23.384 | 29.6782 |
| ripple_h3_uv | 28.1706 | 36.0865 | 24.7956 | 30.2275 |
| vctrl_mean_v | 1.10021 | 0.790398 | 0.79751 | 1.08206 |
| spur_dbc | -95.8949 | -98.193 | -101.777 | -94.7688 |
| spur_first_harmonic_dbc | -95.895 | -98.1932 | -101.777 | -94.7689 |
| loop_cpu_s | 7.41498 | 3.89081 | 5.11203 | 6.77918 |
| cpu_s | 19.6278 | 12.9593 | 14.1681 | 19.0892 |

<!-- pump crossings: end -->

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

<!-- loop crossings: written by benches/crossings.py -->

Hand runs of `python benches/loop.py --corner CORNER --folder FOLDER --bank extracted` on the extracted bank and the schematic of every other cell, one a crossing, made by `make crossings`.

| Figure | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| bench run | passed | passed | passed | passed |
| CPU time (s) | 387 | 341 | 352 | 466 |
| tune_frequency_mhz | -4.47878 | -4.29597 | -4.18568 | -5.04885 |
| tune_vctrl_v | 1.09138 | 0.780825 | 0.786498 | 1.07439 |
| tune_cpu_s | 26.0892 | 20.4491 | 21.0161 | 26.5294 |
| search_cpu_s | 14.2157 | 13.3907 | 12.8316 | 13.7556 |
| parts_cpu_s | 18.9885 | 13.4689 | 10.7691 | 21.7354 |
| step_time_points | 2810 | 2299 | 2319 | 2643 |
| loop_cpu_s | 326.485 | 292.889 | 305.775 | 402.587 |
| loop_time_points | 62912 | 55502 | 60360 | 59195 |
| lock_error_ps | 6.30402 | 10.8696 | 7.50456 | 8.51049 |
| locked_offset_ps | 5.4109 | 9.634 | 6.30393 | 7.50922 |
| lock_drift_ps | 2.49069 | 2.98026 | 2.90487 | 2.72604 |
| power_mw | 25.8176 | 42.3353 | 40.5084 | 33.3761 |
| vctrl_min_v | 1.04232 | 0.721344 | 0.724928 | 1.02195 |
| vctrl_max_v | 1.06255 | 0.745391 | 0.747863 | 1.04343 |
| lock_band | 6 | 3 | 3 | 6 |
| lock_vctrl_v | 1.10001 | 0.789642 | 0.797068 | 1.08254 |
| lock_gain_mhz_per_v | -137.646 | -86.0198 | -81.5247 | -138.96 |
| loop_gain_mhz_per_v | -144.326 | -84.402 | -78.8322 | -146.967 |
| loop_lock_vctrl_v | 1.05961 | 0.730409 | 0.734294 | 1.03908 |
| locked_vctrl_v | 1.05893 | 0.732979 | 0.736713 | 1.03849 |
| start_vctrl_v | 1.06294 | 0.72501 | 0.72884 | 1.04346 |
| start_filter_v | 1.06456 | 0.725359 | 0.729243 | 1.04405 |
| start_dip_mv | 10.9727 | 11.9924 | 14.5531 | 9.9004 |
| start_frequency_mhz | -0.521616 | 0.780123 | 0.626493 | -0.700604 |
| first_error_ps | 125.115 | -87.7977 | -78.2824 | 106.47 |
| lead_ps | 100 | -100 | -100 | 100 |
| settle_cycles | 51 | 44 | 49 | 45 |
| run_cycles | 61 | 54 | 59 | 55 |
| settle_us | 0.155 | 0.175 | 0.175 | 0.155 |
| vctrl_ripple_100mhz_mv | 0.126815 | 0.0739018 | 0.0566653 | 0.184747 |
| vctrl_ripple_200mhz_mv | 0.0755364 | 0.0476499 | 0.0420035 | 0.106549 |
| vctrl_ripple_300mhz_mv | 0.0550599 | 0.0375069 | 0.0374717 | 0.0753788 |
| vctrl_ripple_2f0_mv | 0.282158 | 0.530753 | 0.542136 | 0.329743 |
| model_pump_slope_ua | 92.5746 | 106.768 | 108.852 | 98.7141 |
| model_offset_ps | -7.00618 | 5.8603 | 4.2792 | -6.17859 |
| model_r1_kohm | 21.5388 | 18.5349 | 18.2254 | 22.0163 |
| model_c1_pf | 28.8075 | 23.1248 | 23.1058 | 28.9042 |
| model_c2_pf | 3.04161 | 2.54573 | 2.5181 | 3.01586 |
| model_filter_misfit_pct | 1.9653 | 0.944101 | 0.869198 | 1.36728 |
| model_error_pct | 9.4308 | 7.32602 | 4.66571 | 13.8778 |
| model_cpu_s | 0.013028 | 0.013315 | 0.015521 | 0.012599 |
| cpu_s | 385.795 | 340.214 | 350.412 | 464.624 |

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
