# Mazik datasheet

Mazik is a 2.4 GHz integer-N charge-pump PLL on SKY130 that clocks the DDR PHY of a memory controller. It locks an LC oscillator to a 100 MHz reference with N = 24 and a 2 MHz loop bandwidth, and a CML divide-by-two gives four 1.2 GHz phases (I, IB, Q, QB) for the DQ and DQS timing paths. Synthesised control logic powers the loop up, searches the oscillator's 16 bands, qualifies and watches lock, and checks the output frequency with a monitor that production test and firmware read over APB. The whole PLL runs from one 1.8 V supply.

The oscillator is a PMOS-only cross-coupled pair over a wide-swing PMOS cascode tail, with the tank referred to ground through the coil's centre tap, so supply ripple reaches the tank only through the tail's output impedance. It tunes with inversion-mode pfet_01v8 varactors and a 4-bit bank of cap_mim_m3_1 units. The bank is the one drawn cell (`layout/bank.py`), and every bench below that holds it simulates its extraction.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| ref_in | in | 100 MHz CMOS reference |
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

The PLL is off after reset. Setting CTRL.enable starts the bias at once and the oscillator 1 µs later, counted on pclk, so both start with or without a reference. The sequencer then waits for the oscillator, searches the band with vctrl parked, releases the loop with the pump on, and declares lock after 128 consecutive reference cycles without a wide phase error. The frequency monitor judges its windows once the loop has been released for good.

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

Every figure in this section comes from one recorded run of `signoff sim` on a bench of signoff/mazik.toml or signoff/bank.toml, named in the Run column, and the runs table further down gives each run's command. `doc/datasheet.py` collects the runs' figures into doc/datasheet_figures.csv and fills the tables from that file, the limits files and signoff/pending. The Source column says where each figure comes from. It follows the cells that each bench names in its configuration, and the generator checks it against the netlist of cells that each run wrote, because signoff's own figures file names the whole bench schematic even where the bank is its extraction.

| Source | Meaning |
|---|---|
| extracted bank and schematic | ngspice on the capacitance-only extraction of the drawn bank (build/extracted/mazik_bank_fingers.spice, each transistor's fingers merged into one device) and the schematic of every other cell |
| extracted bank | the extracted bank alone (signoff/bank.toml) |
| schematic | ngspice on the schematics, for the divider bench, which holds no part of the bank |
| model | the Python loop model (`mazik/model.py`, doc/model.md), fitted to transistor runs of every block at the same corner with the extracted bank in the oscillator |
| behavioural loop | the monitor bench's ngspice loop with a Verilog-A oscillator and a pump fitted to transistor runs at the same corner (extracted bank), XSPICE PFD and dividers, and the logic in Verilator through d_cosim (doc/behavioural_loop.md) |
| Verilator, Icarus | the control logic's RTL in its self-checking bench and its reset test |
| OpenROAD | the control logic through the stock OpenROAD flow for sky130hd, timed by OpenSTA on the routed netlist at the slow and fast library corners, one corner loaded at a time (doc/flow.md) |

The margin is the distance of the figure inside its limit, in the row's unit, and it is negative when the figure lies outside. Mismatch rows give the range of three sigma about the mean over 20 fixed seeds, and their margin is taken at the nearer end. Integrated jitter and supply jitter are estimates, because ngspice has no periodic noise analysis. The model builds them from the oscillator's impulse sensitivity function, `.noise` at bias points over the cycle, the pump's and R1's `.noise` and a supply pushing transient (doc/noise.md). A row with its own corner list is judged only at those corners, and the runs at the other corners still show its figure, marked as not judged.

<!-- mazik rows: generated by make datasheet -->

Generated by `make datasheet` (python3 doc/datasheet.py fill) from doc/datasheet_figures.csv, signoff/pending and the limits files. Do not edit by hand.

| Row | Description | Limit | Corner | Figure | Margin | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|
| `band_low` | lowest frequency reached by the bank | at most 2.34 GHz | typical | 2.234 | 0.106 | met | extracted bank and schematic | `vco_typical` |
|  |  |  | slow | 2.117 | 0.223 | met | extracted bank and schematic | `vco_slow` |
|  |  |  | fast | 2.321 | 0.0192 | met | extracted bank and schematic | `vco_fast` |
| `band_high` | highest frequency reached by the bank | at least 2.46 GHz | typical | 2.610 | 0.150 | met | extracted bank and schematic | `vco_typical` |
|  |  |  | slow | 2.515 | 0.0550 | met | extracted bank and schematic | `vco_slow` |
|  |  |  | fast | 2.678 | 0.218 | met | extracted bank and schematic | `vco_fast` |
| `band_overlap` | least overlap of adjacent bands, share of a step | at least 30 % | typical | 258.7 | 229 | met | extracted bank and schematic | `vco_typical` |
|  |  |  | slow | 190.7 | 161 | met | extracted bank and schematic | `vco_slow` |
|  |  |  | fast | 301.9 | 272 | met | extracted bank and schematic | `vco_fast` |
| `jitter` | integrated jitter, 10 kHz to 50 MHz, estimate from .noise and the impulse sensitivity function | at most 1.5 ps | typical | 0.4390 | 1.06 | met | model | `model_typical` |
|  |  |  | slow | 1.735 | -0.235 | missed, listed as open | model | `model_slow` |
|  |  |  | fast | 1.683 | -0.183 | missed, listed as open | model | `model_fast` |
| `jitter_stretch` | integrated jitter, stretch goal | at most 1.2 ps | typical | 0.4390 | 0.761 | met, stretch goal | model | `model_typical` |
|  |  |  | slow | 1.735 | -0.535 | missed, stretch goal | model | `model_slow` |
|  |  |  | fast | 1.683 | -0.483 | missed, stretch goal | model | `model_fast` |
| `spur` | reference spur with the fitted oscillator gain | at most -42 dBc | typical | -111.1 | 69.1 | met | extracted bank and schematic | `pump_typical` |
|  |  |  | slow | -117.9 | 75.9 | met | extracted bank and schematic | `pump_slow` |
|  |  |  | fast | -96.51 | 54.5 | met | extracted bank and schematic | `pump_fast` |
| `spur_stretch` | reference spur, stretch goal | at most -45 dBc | typical | -111.1 | 66.1 | met, stretch goal | extracted bank and schematic | `pump_typical` |
|  |  |  | slow | -117.9 | 72.9 | met, stretch goal | extracted bank and schematic | `pump_slow` |
|  |  |  | fast | -96.51 | 51.5 | met, stretch goal | extracted bank and schematic | `pump_fast` |
| `supply_jitter` | deterministic jitter for a 10 mV peak, 10 MHz sine on VDD | at most 4 ps | typical | 0.5087 | 3.49 | met | model | `model_typical` |
|  |  |  | slow | 0.9762 | 3.02 | met | model | `model_slow` |
|  |  |  | fast | 1.267 | 2.73 | met | model | `model_fast` |
| `static_phase_error` | static phase error, untrimmed, three sigma about the mean | -25 to 25 ps | typical | -10.94 to 17.40 | 7.60 | met | extracted bank and schematic | `pump_typical` |
|  |  |  | slow | -20.90 to 18.21 | 4.10 | met | extracted bank and schematic | `pump_slow` |
|  |  |  | fast | -7.543 to 14.64 | 10.4 | met | extracted bank and schematic | `pump_fast` |
| `iq_phase` | I/Q phase error at 1.2 GHz, three sigma about the mean | -3 to 3 deg | typical | -2.540 to 2.554 | 0.446 | met | schematic | `divider_typical` |
|  |  |  | slow | -2.837 to 2.762 | 0.163 | met | schematic | `divider_slow` |
|  |  |  | fast | -2.305 to 2.412 | 0.588 | met | schematic | `divider_fast` |
| `iq_duty` | duty cycle of the output farthest from 50 %, three sigma about the mean | 47 to 53 % | typical | 50.39 to 51.23 | 1.77 | met | schematic | `divider_typical` |
|  |  |  | slow | 50.80 to 51.86 | 1.14 | met | schematic | `divider_slow` |
|  |  |  | fast | 48.73 to 49.66 | 1.73 | met | schematic | `divider_fast` |
| `lock_time` | cold start to lock, band search included | at most 25 us | typical | 15.20 | 9.80 | met | model | `model_typical` |
|  |  |  | slow | 15.63 | 9.37 | met | model | `model_slow` |
|  |  |  | fast | 15.02 | 9.98 | met | model | `model_fast` |
| `bandwidth` | closed-loop -3 dB bandwidth at the gain of the lock point | 1.4 to 2.8 MHz | typical | 2.124 | 0.676 | met | model | `model_typical` |
|  |  |  | slow | 1.949 | 0.549 | met | model | `model_slow` |
|  |  |  | fast | 2.307 | 0.493 | met | model | `model_fast` |
| `phase_margin` | open-loop phase margin at the gain of the lock point | at least 45 deg | typical | 54.95 | 9.95 | met | model | `model_typical` |
|  |  |  | slow | 53.86 | 8.86 | met | model | `model_slow` |
|  |  |  | fast | 54.60 | 9.60 | met | model | `model_fast` |
| `lock_typical` | largest reference to feedback edge error at the PFD over the last 10 reference cycles, every analog block as transistors | at most 50 ps | typical | 11.94 | 38.1 | met | extracted bank and schematic | `loop_typical` |
|  |  |  | slow | 39.22 | 10.8 | not judged at this corner | extracted bank and schematic | `loop_slow` |
|  |  |  | fast | 14.96 | 35.0 | not judged at this corner | extracted bank and schematic | `loop_fast` |
| `lock_corners` | the same lock error at every corner | at most 50 ps | typical | 11.94 | 38.1 | met | extracted bank and schematic | `loop_typical` |
|  |  |  | slow | 39.22 | 10.8 | met | extracted bank and schematic | `loop_slow` |
|  |  |  | fast | 14.96 | 35.0 | met | extracted bank and schematic | `loop_fast` |
| `model_agreement` | largest difference of model and transistors after a phase step, share of the step | at most 20 % | typical | 5.604 | 14.4 | met | extracted bank and schematic | `loop_typical` |
|  |  |  | slow | 11.57 | 8.43 | met | extracted bank and schematic | `loop_slow` |
|  |  |  | fast | 8.024 | 12.0 | met | extracted bank and schematic | `loop_fast` |
| `power` | supply power, outputs loaded by the clock spine | at most 36 mW | typical | 32.77 | 3.23 | met | extracted bank and schematic | `loop_typical` |
|  |  |  | slow | 29.97 | 6.03 | not judged at this corner | extracted bank and schematic | `loop_slow` |
|  |  |  | fast | 37.31 | -1.31 | not judged at this corner | extracted bank and schematic | `loop_fast` |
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
| `flow_setup_slow` | setup slack at the slow library corner, 5 % derate | at least 0 ns | typical | 0.6245 | 0.625 | met | OpenROAD | `flow_typical` |
| `flow_hold_slow` | hold slack at the slow library corner, 5 % derate | at least 0 ns | typical | 0.2754 | 0.275 | met | OpenROAD | `flow_typical` |
| `flow_setup_fast` | setup slack at the fast library corner, 5 % derate | at least 0 ns | typical | 1.992 | 1.99 | met | OpenROAD | `flow_typical` |
| `flow_hold_fast` | hold slack at the fast library corner, 5 % derate | at least 0 ns | typical | 0.1178 | 0.118 | met | OpenROAD | `flow_typical` |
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

The oscillator and model rows are judged again by signoff/crossings.toml at two crossings of the specification's ranges, both at the low supply. At slow_cold the process is ss at -40 °C with the passives high and a coil Q of 10, and at slow_passives_low it is ss at 125 °C with the passives low and a coil Q of 8.

<!-- crossings rows: generated by make datasheet -->

<!-- crossings rows: end -->

### Rows not met

The integrated jitter row is missed at slow and fast and stands in signoff/pending with its three recorded attempts. Flicker noise of the bias cell's beta multiplier reaches the oscillator's tail, and the extracted bank raises the oscillator's frequency slope against its tail current at slow (doc/notes/jitter-extracted-bank.md, doc/notes/noise-slow-extracted-jitter.md). The stretch row for jitter is missed at the same corners.

The power limit is stated at typical. At fast the loop bench's figure is above it, which the table shows as not judged.

The loop bench stops once ten consecutive edge errors span less than 10 ps, so its lock error is the largest of those ten and includes what is left of the step response. The static phase error under mismatch is the pump bench's row.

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
