# Mazik datasheet

Mazik is a 2.4 GHz integer-N charge-pump PLL on SKY130 that clocks the DDR PHY of a memory controller. It locks an LC oscillator to a 100 MHz reference with N = 24 and a 2 MHz loop bandwidth, and a CML divide-by-two gives four 1.2 GHz phases (I, IB, Q, QB) for the DQ and DQS timing paths. Synthesised control logic powers the loop up, searches the oscillator's 16 bands, qualifies and watches lock, and checks the output frequency with a monitor that production test and firmware read over APB. The whole PLL runs from one 1.8 V supply.

The oscillator is a PMOS-only cross-coupled pair over a wide-swing PMOS cascode tail, with the tank referred to ground through the coil's centre tap, so supply ripple reaches the tank only through the tail's output impedance. It tunes with inversion-mode pfet_01v8 varactors and a 4-bit bank of cap_mim_m3_1 units. The bank is the one drawn cell (`layout/bank.py`), and every bench below that holds it simulates its extraction.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| ref_in | in | 100 MHz CMOS reference, with the edge at the pin that the static phase error row names |
| clk_i, clk_ib, clk_q, clk_qb | out | 1.2 GHz quadrature phases to the PHY clock spine, each loaded in the benches by 1 mm of met4 and one sky130_fd_sc_hd__clkinv_8 |
| pclk, presetn | in | APB clock (at most 100 MHz) and the only reset, active low |
| psel, penable, pwrite, paddr[5:0], pwdata[15:0] | in | APB request |
| prdata[15:0], pready | out | APB read data, and pready, which is always high |
| irq | out | high while a sticky STATUS bit is set and CTRL.irq_enable is high |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -40 to 125 °C |
| Reference | 100 MHz |
| Oscillator, outputs | 2.4 GHz, 1.2 GHz in quadrature |
| Feedback division | 24 (CML ÷2, TSPC ÷2, ÷2, ÷3) |
| Closed-loop bandwidth | 2 MHz target |

The rows below are judged at three corners. Typical is tt at 1.8 V and 27 °C with a coil Q of 10. Slow is ss at 1.71 V and 125 °C with the resistors and capacitors high and a coil Q of 8. Fast is ff at 1.89 V and -40 °C with the passives low and a coil Q of 10. Hand runs at the crossings of these ranges are in doc/corners.md and are not part of this datasheet.

## Modes

The PLL is off after reset. Setting CTRL.enable starts the bias at once and the oscillator 1 µs later, counted on pclk, so both start with or without a reference. The sequencer then waits for the oscillator, searches the band with vctrl parked, releases the loop with the pump on, and declares lock after 128 consecutive reference cycles without a wide phase error. The frequency monitor judges a window only when the loop stayed locked through all of it, against the window length and bounds that it started with. Clearing CTRL.enable reaches every clock domain, with or without a reference, and every rise of enable passes through the off state, so a re-enable always runs the search.

| Mode | Entered by | Loop | Reported as |
|---|---|---|---|
| Off | reset, or CTRL.enable low | bias, oscillator and pump off, vctrl parked | |
| Start-up | CTRL.enable | bias, then oscillator, vctrl parked | |
| Band search | oscillator running | one trial a bit, MSB first, each counting div8 over 256 reference cycles | BAND.selected, SEARCH_COUNT |
| Acquisition | end of the search | released, pump on | |
| Locked | 128 clean reference cycles | released, monitor judging | STATUS.locked, STATUS.cal_done |
| Manual band | CTRL.manual_band with CTRL.enable or CTRL.restart | search skipped, BAND.override used | as above |
| Failed, parked | implausible count or no div8 | parked, pump off | STATUS.cal_fail |
| Failed, running | no lock after the retry, or in the manual band | released in the last band, monitor judging | STATUS.cal_fail, then STATUS.freq_err |

A search trial keeps its bit when the count exceeds 764, half a band step below the 768 counts of 2.4 GHz, so the chosen band lies within about 14 MHz of 2.4 GHz at park. If lock is not declared 6 µs after release, the sequencer retries once with the neighbouring band toward 2.4 GHz. After lock, four consecutive wide cycles clear STATUS.locked and set lock_lost, and lock is declared again after 128 clean cycles. A reference that stops raises ref_lost after MON_TIMEOUT feedback cycles. CTRL.restart runs the search again at any time. The sequence, the clock crossings and the logic's verification cases are in doc/control.md.

## Registers

Addresses are byte addresses on the 6-bit APB address, and each register is 16 bits wide. Addresses not listed read 0 and ignore writes. A sticky bit is set by its event and cleared by writing 1 to it, and an event in the same cycle as the write wins.

| Address | Register | Bits | Access | Reset | Description |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 enable | RW | 0 | powers up and runs the sequence |
| | | 1 restart | W | 0 | writing 1 restarts the search, reads 0 |
| | | 2 manual_band | RW | 0 | skips the search and uses BAND.override |
| | | 3 irq_enable | RW | 0 | drives irq from the sticky STATUS bits |
| 0x04 | BAND | 3:0 override | RW | 8 | band code used with manual_band, 0 the highest frequency |
| | | 7:4 selected | R | 8 | band code in use |
| 0x08 | STATUS | 0 locked | R | 0 | lock qualified and held |
| | | 1 cal_done | R | 0 | the search and first lock have completed |
| | | 2 cal_fail | W1C | 0 | watchdog, implausible count or failed lock |
| | | 3 lock_lost | W1C | 0 | four consecutive wide cycles after lock |
| | | 4 freq_err | W1C | 0 | a judged monitor count outside the bounds |
| | | 5 ref_lost | W1C | 0 | no reference for MON_TIMEOUT feedback cycles |
| 0x0C | MON_WINDOW | 12:0 | RW | 1024 | window in reference cycles, held to 16 to 4096 on write |
| 0x10 | MON_LOW | 15:0 | RW | 1022 | lowest accepted count |
| 0x14 | MON_HIGH | 15:0 | RW | 1026 | highest accepted count |
| 0x18 | MON_COUNT | 15:0 | R | 0 | last window's count of fb_clk cycles |
| 0x1C | MON_TIMEOUT | 15:0 | RW | 64 | feedback cycles without a reference, at least 48 on write |
| 0x20 | SEARCH_COUNT | 11:0 | R | 0 | last div8 count of the search |

## Performance

Every figure in this section comes from one recorded run of `signoff sim` on a bench of signoff/mazik.toml, signoff/bank.toml or signoff/crossings.toml, named in the Run column, and the runs table further down gives each run's command. The one exception is the static phase error at the PFD's pins under Rows not met, which comes from the hand runs named there. `doc/datasheet.py` collects the runs' figures into doc/datasheet_figures.csv and fills the tables from that file, the limits files and signoff/pending. The Source column says where each figure comes from. It follows the cells that each bench names in its configuration, and the generator checks it against the netlist of cells that each run wrote, because signoff's own figures file names the whole bench schematic even where the bank is its extraction.

| Source | Meaning |
|---|---|
| extracted bank and schematic | ngspice on the capacitance-only extraction of the drawn bank (build/extracted/mazik_bank_fingers.spice, each transistor's fingers merged into one device) and the schematic of every other cell |
| extracted bank | the extracted bank alone (signoff/bank.toml) |
| schematic | ngspice on the schematics, for the divider bench, which holds no part of the bank |
| model | the Python loop model (`mazik/model.py`, doc/model.md), fitted to transistor runs of every block at the same corner with the extracted bank in the oscillator |
| behavioural loop | the monitor bench's ngspice loop with a Verilog-A oscillator and a pump fitted to transistor runs at the same corner (extracted bank), XSPICE PFD and dividers, and the logic in Verilator through d_cosim (doc/behavioural_loop.md) |
| Verilator, Icarus | the control logic's RTL in its self-checking bench and its reset test |
| OpenROAD | the control logic through the stock OpenROAD flow for sky130hd, timed by OpenSTA on the routed netlist at the slow and fast library corners, one corner loaded at a time (doc/flow.md) |

The margin is the distance of the figure inside its limit, in the row's unit, and it is negative when the figure lies outside. Mismatch rows give the range of three sigma about the mean over 20 fixed seeds, and their margin is taken at the nearer end. Integrated jitter and supply jitter are estimates, because ngspice has no periodic noise analysis. The supply jitter row is the oscillator's pushing alone. The divider and the output buffers share the supply, and with their own delay modulation the clock at clk_i exceeds 4 ps pk-pk at slow. The model builds both estimates from the oscillator's impulse sensitivity function, `.noise` at bias points over the cycle, the pump's and R1's `.noise` and a supply pushing transient (doc/noise.md). A row with its own corner list is judged only at those corners, and the runs at the other corners still show its figure, marked as not judged.

<!-- mazik rows: generated by make datasheet -->

Generated by `make datasheet` (python3 doc/datasheet.py fill) from doc/datasheet_figures.csv, signoff/pending and the limits files. Do not edit by hand.

| Row | Description | Limit | Corner | Figure | Margin | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|
| `band_low` | lowest frequency reached by the bank | at most 2.34 GHz | typical | 2.233 | 0.107 | met | extracted bank and schematic | `vco_typical` |
|  |  |  | slow | 2.116 | 0.224 | met | extracted bank and schematic | `vco_slow` |
|  |  |  | fast | 2.320 | 0.0201 | met | extracted bank and schematic | `vco_fast` |
| `band_high` | highest frequency reached by the bank | at least 2.46 GHz | typical | 2.608 | 0.148 | met | extracted bank and schematic | `vco_typical` |
|  |  |  | slow | 2.513 | 0.0535 | met | extracted bank and schematic | `vco_slow` |
|  |  |  | fast | 2.676 | 0.216 | met | extracted bank and schematic | `vco_fast` |
| `band_overlap` | least overlap of adjacent bands, share of a step | at least 30 % | typical | 258.2 | 228 | met | extracted bank and schematic | `vco_typical` |
|  |  |  | slow | 190.8 | 161 | met | extracted bank and schematic | `vco_slow` |
|  |  |  | fast | 300.5 | 271 | met | extracted bank and schematic | `vco_fast` |
| `startup_gain` | small-signal start-up gain of the oscillator at park in the band that the search selects, every load and the bias's own current | at least 2.5 | typical | 3.768 | 1.27 | met | extracted bank and schematic | `vco_typical` |
|  |  |  | slow | 2.533 | 0.0327 | met | extracted bank and schematic | `vco_slow` |
|  |  |  | fast | 4.787 | 2.29 | met | extracted bank and schematic | `vco_fast` |
| `jitter` | integrated jitter, 10 kHz to 50 MHz, estimate from .noise and the impulse sensitivity function | at most 1.5 ps | typical | 0.2573 | 1.24 | met | model | `model_typical` |
|  |  |  | slow | 0.3554 | 1.14 | met | model | `model_slow` |
|  |  |  | fast | 0.2075 | 1.29 | met | model | `model_fast` |
| `jitter_stretch` | integrated jitter, stretch goal | at most 1.2 ps | typical | 0.2573 | 0.943 | met, stretch goal | model | `model_typical` |
|  |  |  | slow | 0.3554 | 0.845 | met, stretch goal | model | `model_slow` |
|  |  |  | fast | 0.2075 | 0.992 | met, stretch goal | model | `model_fast` |
| `spur` | reference spur with the fitted oscillator gain | at most -42 dBc | typical | -107.8 | 65.8 | met | extracted bank and schematic | `pump_typical` |
|  |  |  | slow | -112.2 | 70.2 | met | extracted bank and schematic | `pump_slow` |
|  |  |  | fast | -99.38 | 57.4 | met | extracted bank and schematic | `pump_fast` |
| `spur_stretch` | reference spur, stretch goal | at most -45 dBc | typical | -107.8 | 62.8 | met, stretch goal | extracted bank and schematic | `pump_typical` |
|  |  |  | slow | -112.2 | 67.2 | met, stretch goal | extracted bank and schematic | `pump_slow` |
|  |  |  | fast | -99.38 | 54.4 | met, stretch goal | extracted bank and schematic | `pump_fast` |
| `supply_jitter` | deterministic jitter for a 10 mV peak, 10 MHz sine on VDD | at most 4 ps | typical | 1.040 | 2.96 | met | model | `model_typical` |
|  |  |  | slow | 0.8909 | 3.11 | met | model | `model_slow` |
|  |  |  | fast | 0.9003 | 3.10 | met | model | `model_fast` |
| `static_phase_error` | static phase error, untrimmed, three sigma about the mean | -25 to 25 ps | typical | -10.49 to 16.46 | 8.54 | met | extracted bank and schematic | `pump_typical` |
|  |  |  | slow | -20.39 to 17.20 | 4.61 | met | extracted bank and schematic | `pump_slow` |
|  |  |  | fast | -7.072 to 14.71 | 10.3 | met | extracted bank and schematic | `pump_fast` |
| `iq_phase` | I/Q phase error at 1.2 GHz, three sigma about the mean | -3 to 3 deg | typical | -2.092 to 2.234 | 0.766 | met | schematic | `divider_typical` |
|  |  |  | slow | -2.209 to 2.310 | 0.690 | met | schematic | `divider_slow` |
|  |  |  | fast | -1.712 to 2.166 | 0.834 | met | schematic | `divider_fast` |
| `iq_duty` | duty cycle of the output farthest from 50 %, three sigma about the mean | 47 to 53 % | typical | 49.14 to 49.80 | 2.14 | met | schematic | `divider_typical` |
|  |  |  | slow | 49.14 to 50.85 | 2.14 | met | schematic | `divider_slow` |
|  |  |  | fast | 48.46 to 49.30 | 1.46 | met | schematic | `divider_fast` |
| `lock_time` | cold start to lock, band search included | at most 25 us | typical | 15.19 | 9.81 | met | model | `model_typical` |
|  |  |  | slow | 15.44 | 9.56 | met | model | `model_slow` |
|  |  |  | fast | 15.01 | 9.99 | met | model | `model_fast` |
| `bandwidth` | closed-loop -3 dB bandwidth at the gain of the lock point | 1.4 to 2.8 MHz | typical | 2.103 | 0.697 | met | model | `model_typical` |
|  |  |  | slow | 1.947 | 0.547 | met | model | `model_slow` |
|  |  |  | fast | 2.286 | 0.514 | met | model | `model_fast` |
| `phase_margin` | open-loop phase margin at the gain of the lock point | at least 45 deg | typical | 55.06 | 10.1 | met | model | `model_typical` |
|  |  |  | slow | 53.93 | 8.93 | met | model | `model_slow` |
|  |  |  | fast | 54.67 | 9.67 | met | model | `model_fast` |
| `ramp_reserve` | least tuning reserve left in the direction of the drift, main and tracking varactors together, over temperature ramps between -40 and 125 C after one calibration at either end | at least 25 MHz |  | not built yet |  | not built yet, listed as open | ramp |  |
| `ramp_bandwidth_low` | least closed-loop bandwidth over the same ramps | at least 1.4 MHz |  | not built yet |  | not built yet, listed as open | ramp |  |
| `ramp_bandwidth_high` | largest closed-loop bandwidth over the same ramps | at most 2.8 MHz |  | not built yet |  | not built yet, listed as open | ramp |  |
| `lock_typical` | largest reference to feedback edge error at the PFD over the last 10 reference cycles, every analog block as transistors | at most 50 ps | typical | 1.319 | 48.7 | met | extracted bank and schematic | `loop_typical` |
|  |  |  | slow | 6.712 | 43.3 | not judged at this corner | extracted bank and schematic | `loop_slow` |
|  |  |  | fast | 5.468 | 44.5 | not judged at this corner | extracted bank and schematic | `loop_fast` |
| `lock_corners` | the same lock error at every corner | at most 50 ps | typical | 1.319 | 48.7 | met | extracted bank and schematic | `loop_typical` |
|  |  |  | slow | 6.712 | 43.3 | met | extracted bank and schematic | `loop_slow` |
|  |  |  | fast | 5.468 | 44.5 | met | extracted bank and schematic | `loop_fast` |
| `model_agreement` | largest difference of model and transistors after a phase step, share of the step | at most 20 % | typical | 6.830 | 13.2 | met | extracted bank and schematic | `loop_typical` |
|  |  |  | slow | 9.014 | 11.0 | met | extracted bank and schematic | `loop_slow` |
|  |  |  | fast | 8.386 | 11.6 | met | extracted bank and schematic | `loop_fast` |
| `power` | supply power of the whole IP, its control logic included, outputs loaded by the clock spine | at most 36 mW | typical | 35.46 | 0.543 | met | extracted bank and schematic | `loop_typical` |
|  |  |  | slow | 32.61 | 3.39 | not judged at this corner | extracted bank and schematic | `loop_slow` |
|  |  |  | fast | 40.16 | -4.16 | not judged at this corner | extracted bank and schematic | `loop_fast` |
| `monitor_wrong_band` | monitor flags a loop parked in a band that cannot reach 2.4 GHz | at least 1 | typical | 1 | 0 | met | behavioural loop | `monitor_typical` |
|  |  |  | slow | 1 | 0 | met | behavioural loop | `monitor_slow` |
|  |  |  | fast | 1 | 0 | met | behavioural loop | `monitor_fast` |
| `monitor_reference_stop` | monitor flags a reference that stops | at least 1 | typical | 1 | 0 | met | behavioural loop | `monitor_typical` |
|  |  |  | slow | 1 | 0 | met | behavioural loop | `monitor_slow` |
|  |  |  | fast | 1 | 0 | met | behavioural loop | `monitor_fast` |
| `monitor_quiet` | monitor flags raised on a loop locked at 2.4 GHz | at most 0 | typical | 0 | 0 | met | behavioural loop | `monitor_typical` |
|  |  |  | slow | 0 | 0 | met | behavioural loop | `monitor_slow` |
|  |  |  | fast | 0 | 0 | met | behavioural loop | `monitor_fast` |
| `logic_bench` | failed checks of the self-checking logic bench | at most 0 | typical | 0 | 0 | met | Verilator | `logic_typical` |
| `logic_reset` | outputs still unknown after reset in Icarus | at most 0 | typical | 0 | 0 | met | Icarus | `reset_typical` |
| `flow_setup_slow` | setup slack at the slow library corner, 5 % derate | at least 0 ns | typical | 0.6739 | 0.674 | met | OpenROAD | `flow_typical` |
| `flow_hold_slow` | hold slack at the slow library corner, 5 % derate | at least 0 ns | typical | 0.2424 | 0.242 | met | OpenROAD | `flow_typical` |
| `flow_setup_fast` | setup slack at the fast library corner, 5 % derate | at least 0 ns | typical | 1.992 | 1.99 | met | OpenROAD | `flow_typical` |
| `flow_hold_fast` | hold slack at the fast library corner, 5 % derate | at least 0 ns | typical | 0.08580 | 0.0858 | met | OpenROAD | `flow_typical` |
| `flow_route` | routing violations after detailed routing | at most 0 | typical | 0 | 0 | met | OpenROAD | `flow_typical` |

<!-- mazik rows: end -->

The bank is judged alone by signoff/bank.toml, whose one row is the least Q at 2.4 GHz over every code at both ends of the vctrl window. That configuration also holds the bank's DRC and LVS checks, which these runs do not make.

<!-- bank rows: generated by make datasheet -->

Generated by `make datasheet` (python3 doc/datasheet.py fill) from doc/datasheet_figures.csv, signoff/pending and the limits files. Do not edit by hand.

| Row | Description | Limit | Corner | Figure | Margin | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|
| `bank_q` | least quality factor of the extracted bank at 2.4 GHz, over every code at both ends of the vctrl window | at least 30 | typical | 72.83 | 42.8 | met | extracted bank | `bank_typical` |
|  |  |  | slow | 49.81 | 19.8 | met | extracted bank | `bank_slow` |
|  |  |  | fast | 81.67 | 51.7 | met | extracted bank | `bank_fast` |

<!-- bank rows: end -->

The oscillator and model rows are judged again by signoff/crossings.toml at three crossings of the specification's ranges, all at the low supply. At slow_cold the process is ss at -40 °C with the passives high and a coil Q of 10, and at slow_passives_low it is ss at 125 °C with the passives low and a coil Q of 8. The third, slow_passives_split, is slow_passives_low with the MIMs high, since the kit's resistors and MIMs are separate corners.

<!-- crossings rows: generated by make datasheet -->

Generated by `make datasheet` (python3 doc/datasheet.py fill) from doc/datasheet_figures.csv, signoff/pending and the limits files. Do not edit by hand.

| Row | Description | Limit | Corner | Figure | Margin | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|
| `band_low` | lowest frequency reached by the bank | at most 2.34 GHz | slow_cold | 2.174 | 0.166 | met | extracted bank and schematic | `vco_slow_cold` |
|  |  |  | slow_passives_low | 2.215 | 0.125 | met | extracted bank and schematic | `vco_slow_passives_low` |
|  |  |  | slow_passives_split | 2.130 | 0.210 | met | extracted bank and schematic | `vco_slow_passives_split` |
| `band_high` | highest frequency reached by the bank | at least 2.46 GHz | slow_cold | 2.647 | 0.187 | met | extracted bank and schematic | `vco_slow_cold` |
|  |  |  | slow_passives_low | 2.467 | 0.00702 | met | extracted bank and schematic | `vco_slow_passives_low` |
|  |  |  | slow_passives_split | 2.448 | -0.0122 | missed, listed as open | extracted bank and schematic | `vco_slow_passives_split` |
| `band_overlap` | least overlap of adjacent bands, share of a step | at least 30 % | slow_cold | 220.8 | 191 | met | extracted bank and schematic | `vco_slow_cold` |
|  |  |  | slow_passives_low | 310.2 | 280 | met | extracted bank and schematic | `vco_slow_passives_low` |
|  |  |  | slow_passives_split | 194.9 | 165 | met | extracted bank and schematic | `vco_slow_passives_split` |
| `startup_gain` | small-signal start-up gain of the oscillator at park in the band that the search selects, every load and the bias's own current | at least 2.5 | slow_cold | 3.690 | 1.19 | met | extracted bank and schematic | `vco_slow_cold` |
|  |  |  | slow_passives_low | 3.419 | 0.919 | met | extracted bank and schematic | `vco_slow_passives_low` |
|  |  |  | slow_passives_split | 3.428 | 0.928 | met | extracted bank and schematic | `vco_slow_passives_split` |
| `jitter` | integrated jitter, 10 kHz to 50 MHz, estimate from .noise and the impulse sensitivity function | at most 1.5 ps | slow_cold | 0.4432 | 1.06 | met | model | `model_slow_cold` |
|  |  |  | slow_passives_low | 0.5007 | 0.999 | met | model | `model_slow_passives_low` |
|  |  |  | slow_passives_split | 0.5097 | 0.990 | met | model | `model_slow_passives_split` |
| `jitter_stretch` | integrated jitter, stretch goal | at most 1.2 ps | slow_cold | 0.4432 | 0.757 | met, stretch goal | model | `model_slow_cold` |
|  |  |  | slow_passives_low | 0.5007 | 0.699 | met, stretch goal | model | `model_slow_passives_low` |
|  |  |  | slow_passives_split | 0.5097 | 0.690 | met, stretch goal | model | `model_slow_passives_split` |
| `supply_jitter` | deterministic jitter for a 10 mV peak, 10 MHz sine on VDD | at most 4 ps | slow_cold | 0.9007 | 3.10 | met | model | `model_slow_cold` |
|  |  |  | slow_passives_low | 1.691 | 2.31 | met | model | `model_slow_passives_low` |
|  |  |  | slow_passives_split | 1.472 | 2.53 | met | model | `model_slow_passives_split` |
| `lock_time` | cold start to lock, band search included | at most 25 us | slow_cold | 15.17 | 9.83 | met | model | `model_slow_cold` |
|  |  |  | slow_passives_low | 15.17 | 9.83 | met | model | `model_slow_passives_low` |
|  |  |  | slow_passives_split | 15.54 | 9.46 | met | model | `model_slow_passives_split` |
| `bandwidth` | closed-loop -3 dB bandwidth at the gain of the lock point | 1.4 to 2.8 MHz | slow_cold | 2.402 | 0.397 | met | model | `model_slow_cold` |
|  |  |  | slow_passives_low | 1.587 | 0.187 | met | model | `model_slow_passives_low` |
|  |  |  | slow_passives_split | 1.569 | 0.169 | met | model | `model_slow_passives_split` |
| `phase_margin` | open-loop phase margin at the gain of the lock point | at least 45 deg | slow_cold | 51.09 | 6.09 | met | model | `model_slow_cold` |
|  |  |  | slow_passives_low | 54.83 | 9.83 | met | model | `model_slow_passives_low` |
|  |  |  | slow_passives_split | 56.43 | 11.4 | met | model | `model_slow_passives_split` |

<!-- crossings rows: end -->

### Rows not met

Every row that is built is met at the three corners and at slow_cold and slow_passives_low. At slow_passives_split the highest band reaches 2.448 GHz, 12 MHz under its row, because the resistors low raise the tail current and the amplitude while the MIMs high load the tank. The tank's margin waits for the oscillator's amplitude control, and the row stands in signoff/pending. The three ramp rows, which judge the loop over temperature after one calibration, have no bench yet, because the tracking path that they need is not built. The jitter rows, missed before at slow, fast and the crossings, are met since the oscillator's tail mirror and tail cascode gates were low-passed below 5 and 50 kHz, which keeps the bias cell's flicker and the supply out of the tail (doc/notes/vco-tail-gate-lowpass.md). The oscillator's amplitude is still over its pair replica's saturation limit at typical, slow and fast, and its slope against the tail current over the plan's 30 kHz/µA at slow, fast and the crossings. These are the plan's budgets, not rows, and stand in signoff/pending.

The power limit is stated at typical. At fast the loop bench's figure is above it, which the table shows as not judged. The figure counts the analog blocks alone, while the row asks for the whole IP with its control logic. The logic's power is not yet counted in it, and that stands in signoff/pending as power_logic.

The loop bench judges lock on the ten reference cycles after a settled window of ten edge errors spanning less than 10 ps. Those ten must span less than 10 ps too, a line fitted through them must move by less than 3 ps, and the errors must not turn round between the two windows, which refuses the top of an overshoot. A run with no judged window after 90 cycles fails the bench (doc/notes/loop-lock-criterion.md). The lock error is the largest absolute error of the judged cycles. The static phase error under mismatch is the pump bench's row. At the PFD's pins the static phase error depends on the reference's edge against the feedback clock's. A reference that reaches ref_in as a linear edge from 0 to VDD in 190 ps through 50 Ω, 114 ps from 20 to 80%, centres it at slow, and there it spans -33.4 to 32.7 ps over 20 seeds, so at the pins the row fails at slow. The pump bench's row reads the offset behind the PFD's input buffers, and their skew under mismatch takes one sigma from 7.0 ps there to 11.0 ps at the pins (doc/notes/static-phase-error-pins.md). The figure at the pins stands in signoff/pending as static_phase_error_pins. A reference edge as fast as the feedback clock's makes fb lead by 7.9 ps on average, and the row then fails at slow by more, from -40.3 to 24.5 ps.

The table gives the hand runs of `python3 benches/pump.py --corner CORNER --reference-edges`, which `make reference-edges` makes at each corner, on the schematic. fb comes from the divide-by-three, clocked at 300 MHz through a clkbuf_4, ref_in is a linear edge through 50 Ω, and vctrl is held at 0.93 V. The offset is fb minus ref_in at VDD/2 where a reference cycle's net charge is zero, and the first edge at each corner is the one whose 20 to 80% rise at ref_in equals fb's.

| Corner | Reference edge, 0 to VDD (ps) | 20 to 80% at ref_in (ps) | 20 to 80% at fb (ps) | No mismatch (ps) | 20 seeds, mean ± 3 sigma (ps) | Row at the pins |
|---|---|---|---|---|---|---|
| slow | 158 | 94.9 | 95.1 | -7.12 | -40.3 to 24.5 | fails |
| slow | 190 | 114.0 | 94.8 | 0.36 | -33.4 to 32.7 | fails |
| typical | 129 | 77.4 | 77.2 | -9.33 | -32.1 to 12.2 | fails |
| typical | 190 | 114.0 | 77.4 | 4.20 | -19.8 to 26.8 | fails |
| fast | 111 | 66.6 | 66.7 | -6.71 | -21.7 to 7.1 | holds |
| fast | 190 | 114.0 | 66.8 | 7.93 | -9.2 to 23.8 | holds |

The five flow rows are judged at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) library corners with a 5% derate, which the flow sets itself. They appear once, under the typical corner of the sign-off, because the flow bench has no analog corner.

### Runs

<!-- runs: generated by make datasheet -->

Generated by `make datasheet` (python3 doc/datasheet.py fill) from doc/datasheet_figures.csv, signoff/pending and the limits files. Do not edit by hand.

| Run | Command | Source |
|---|---|---|
| `vco_typical` | `signoff sim signoff/mazik.toml vco --corner typical -j 1 --out build/sim/vco_typical` | extracted bank and schematic |
| `vco_slow` | `signoff sim signoff/mazik.toml vco --corner slow -j 1 --out build/sim/vco_slow` | extracted bank and schematic |
| `vco_fast` | `signoff sim signoff/mazik.toml vco --corner fast -j 1 --out build/sim/vco_fast` | extracted bank and schematic |
| `loop_typical` | `signoff sim signoff/mazik.toml loop --corner typical -j 1 --out build/sim/loop_typical` | extracted bank and schematic |
| `loop_slow` | `signoff sim signoff/mazik.toml loop --corner slow -j 1 --out build/sim/loop_slow` | extracted bank and schematic |
| `loop_fast` | `signoff sim signoff/mazik.toml loop --corner fast -j 1 --out build/sim/loop_fast` | extracted bank and schematic |
| `logic_typical` | `signoff sim signoff/mazik.toml logic --corner typical -j 1 --out build/sim/logic_typical` | Verilator |
| `reset_typical` | `signoff sim signoff/mazik.toml reset --corner typical -j 1 --out build/sim/reset_typical` | Icarus |
| `flow_typical` | `signoff sim signoff/mazik.toml flow --corner typical -j 1 --out build/sim/flow_typical` | OpenROAD |
| `monitor_typical` | `signoff sim signoff/mazik.toml monitor --corner typical -j 1 --out build/sim/monitor_typical` | behavioural loop |
| `monitor_slow` | `signoff sim signoff/mazik.toml monitor --corner slow -j 1 --out build/sim/monitor_slow` | behavioural loop |
| `monitor_fast` | `signoff sim signoff/mazik.toml monitor --corner fast -j 1 --out build/sim/monitor_fast` | behavioural loop |
| `model_typical` | `signoff sim signoff/mazik.toml model --corner typical -j 1 --out build/sim/model_typical` | model |
| `model_slow` | `signoff sim signoff/mazik.toml model --corner slow -j 1 --out build/sim/model_slow` | model |
| `model_fast` | `signoff sim signoff/mazik.toml model --corner fast -j 1 --out build/sim/model_fast` | model |
| `divider_typical` | `signoff sim signoff/mazik.toml divider --corner typical -j 1 --out build/sim/divider_typical` | schematic |
| `divider_slow` | `signoff sim signoff/mazik.toml divider --corner slow -j 1 --out build/sim/divider_slow` | schematic |
| `divider_fast` | `signoff sim signoff/mazik.toml divider --corner fast -j 1 --out build/sim/divider_fast` | schematic |
| `pump_typical` | `signoff sim signoff/mazik.toml pump --corner typical -j 1 --out build/sim/pump_typical` | extracted bank and schematic |
| `pump_slow` | `signoff sim signoff/mazik.toml pump --corner slow -j 1 --out build/sim/pump_slow` | extracted bank and schematic |
| `pump_fast` | `signoff sim signoff/mazik.toml pump --corner fast -j 1 --out build/sim/pump_fast` | extracted bank and schematic |
| `bank_typical` | `signoff sim signoff/bank.toml bank --corner typical -j 1 --out build/sim/bank_typical` | extracted bank |
| `bank_slow` | `signoff sim signoff/bank.toml bank --corner slow -j 1 --out build/sim/bank_slow` | extracted bank |
| `bank_fast` | `signoff sim signoff/bank.toml bank --corner fast -j 1 --out build/sim/bank_fast` | extracted bank |
| `vco_slow_cold` | `signoff sim signoff/crossings.toml vco --corner slow_cold -j 1 --out build/sim/vco_slow_cold` | extracted bank and schematic |
| `vco_slow_passives_low` | `signoff sim signoff/crossings.toml vco --corner slow_passives_low -j 1 --out build/sim/vco_slow_passives_low` | extracted bank and schematic |
| `vco_slow_passives_split` | `signoff sim signoff/crossings.toml vco --corner slow_passives_split -j 1 --out build/sim/vco_slow_passives_split` | extracted bank and schematic |
| `model_slow_cold` | `signoff sim signoff/crossings.toml model --corner slow_cold -j 1 --out build/sim/model_slow_cold` | model |
| `model_slow_passives_low` | `signoff sim signoff/crossings.toml model --corner slow_passives_low -j 1 --out build/sim/model_slow_passives_low` | model |
| `model_slow_passives_split` | `signoff sim signoff/crossings.toml model --corner slow_passives_split -j 1 --out build/sim/model_slow_passives_split` | model |

<!-- runs: end -->

`make datasheet-runs` makes every run above, two at a time, after extracting the bank, and `make datasheet` collects their figures and fills the tables. A run whose folder holds no figures, lacks a row or a corner, holds a line that cannot be read, or used other netlists than its configuration names stops the generator with an error.

## Plots

![Bank layout](bank_layout.png)

The bank's layout plot was drawn by `make layout-plot` from the GDS that `layout/bank.py` writes, after the fixed MIM was trimmed to 3.6 by 9 µm, so it shows the bank that the runs above extracted. The control resistor and the well-hold MIM sit at the top, the two varactors with the fixed MIM between them beside the tank ports, the 16 switched slices in a common-centroid order between the tank spines, and the hold resistors, inverters and hold capacitors below.

![Lock transient at typical](lock_typical.png)

The lock transient is the plot that the recorded run `loop_typical` drew, on the extracted bank, copied from build/sim/loop_typical/spec/loop/typical/lock_typical.png.

![Tuning curves at typical](vco_tuning.png)

The tuning curves come from a hand run of `python3 benches/vco.py --corner typical --bank extracted --folder build/hand/vco_plot --plot doc/vco_tuning.png` on the extracted bank and the schematic of every other cell.

![Phase noise by source at typical](phase_noise.png)

The phase noise by source is an estimate from a hand run of `python3 benches/noise.py --corner typical --extracted bank --folder build/hand/noise_plot --filter 20e3 26e-12 2.57e-12 --plot doc/phase_noise.png` on the extracted bank, through the loop filter in use. The model's jitter rows above come from the model bench at each corner, not from this plot.
