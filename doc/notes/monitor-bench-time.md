# Monitor bench: most of its CPU went to work its rows do not need

The monitor bench cost 176 s of CPU at typical in `signoff sim signoff/mazik.toml monitor --corner typical -j 1` on the design machine (run build/sim/monitor_typical_old), and about 2,100 s for the three corners on the slower machine, too much for a CI that must end in 120 minutes on two cores. Its three rows are flags of the behavioural loop, but two thirds of the time went to the transistor measurements that fit the loop's models.

## Where the time went

The wall time of each part of that run, taken from the times of the files it wrote, was as below. The bench did not print the CPU of its parts, so these are wall times on a shared machine, where the whole bench took 205 s of wall time for 176 s of CPU.

| Part | Wall time (s) | Cause |
|---|---|---|
| Oscillator table | 134 | 80 transients of 16 ns at 7.1 ps steps on the extracted bank, every band at five vctrl values |
| Pump sweep | 15 | 74 DC points, each of which needed dynamic gmin stepping |
| OpenVAF and Verilator builds | 8 | the Verilated logic and Verilator's library compiled at -Os |
| Behavioural loop | 46 | about 2.05 million time points at typical (hand run below), 21% of them rejected |

Loading the kit's models costs about 0.2 s with the header that signoff writes, so the three ngspice runs stay apart. Merging the pump sweep into the oscillator's deck would put the pump's 88 transistors into every transient, against 75 there now.

## What changed

The oscillator law has one term for each bank bit, so the fit now takes codes 0, 1, 2, 4, 8 and 15 (none, each bit alone and all) at the same five vctrl values, 30 points. Taking those 30 out of the 80 points that the previous bench measured in a whole CI run on today's cells, their fit predicts all 80 within 3.40, 2.60 and 4.40 MHz at typical, slow and fast, against 3.23, 2.61 and 4.27 MHz for the fit of all 80, and picks the same wrong band within 0.4 MHz. The transients now run 10 ns and take the frequency over the last 5 ns, at the same 50 steps a cycle of 2.8 GHz. On the transients of that run this moves each frequency by at most 0.36 MHz, because vctrl still settles slowly behind its 1.2 kΩ source. The first run at slow failed because the lowest band there holds only 10 rising edges in 5 ns and the bench asked for 11, so it now asks for 8 whole cycles.

Newton never converged from one DC point of the pump sweep to the next, even with 1000 iterations or a looser reltol, so every point fell back on gmin stepping. The sweep is now a transient. vctrl ramps from ground to the supply in 18 µs and back, and the table takes the mean of the two branches at each 50 mV step, which cancels the output's capacitive current and the pump's lag. Against the DC sweep at typical it differs by under 0.01 µA between 0.4 and 1.4 V and by at most 0.21 µA near the rails, where the currents fall steeply.

Verilator's C++ is compiled at -O0. The build fell from 8.3 to 6.7 s of CPU at typical, and the loop's CPU and figures did not change.

ngspice lowers the transient truncation tolerance (trtol) from 7 to 1 whenever a deck holds XSPICE devices, and `set xtrtol=7` restores it. Hand runs of the loop alone at typical (the deck of `mazik.cosim.deck` with the fit and pump table of one run, on a machine with a load average near 12), gave identical figures with both settings.

| Loop setting at typical | Time points | Rejected | Loop CPU (s) | lock_us | wrong_band_flag_us | reference_stop_flag_us | Band | Flags (wrong, stop, false) |
|---|---|---|---|---|---|---|---|---|
| trtol 1 (XSPICE's), step limit 200 ps | 2,053,865 | 433,278 | 50.0 | 15.165 | 10.70 | 0.78 | 8 | 1, 1, 0 |
| xtrtol 7, step limit 200 ps | 1,171,862 | 71,423 | 32.3 | 15.165 | 10.70 | 0.78 | 8 | 1, 1, 0 |
| xtrtol 3, step limit 200 ps | 1,456,129 | 229,570 | 39.4 | 15.165 | 10.70 | 0.78 | 8 | 1, 1, 0 |
| trtol 1, step limit 500 ps | 2,063,037 | 524,356 | 57.6 | 14.975 | 10.89 | 0.78 | 8 | 1, 1, 0 |
| trtol 1, step limit 1 ns | 2,018,657 | 509,045 | 56.6 | 14.975 | 10.89 | 0.78 | 8 | 1, 1, 0 |

A longer step limit saved nothing, because the time points follow the digital events and the oscillator's edges, and it moved the cold start, so the limit stays at 200 ps. The quiet stage keeps its 40 windows, the 10^4 locked cycles of the plan, and no stage was shortened. The bench now fails when ngspice does not report the tolerance it was given.

## Where it stands

| Figure at typical | Before (run monitor_typical_old) | After (run monitor_typical_new) |
|---|---|---|
| wrong_band_flagged, reference_stop_flagged, false_flags | 1, 1, 0 | 1, 1, 0 |
| Cold start to STATUS.locked (µs) | 14.785 | 15.165 |
| Wrong band stage until freq_err was read (µs) | 11.08 | 10.70 |
| Reference stop until ref_lost was read (µs) | 0.78 | 0.78 |
| Band chosen by the search, wrong band | 8, 0 | 8, 0 |
| Wrong band's distance from 2.4 GHz (MHz) | 123.08 | 123.05 |
| Largest error of the oscillator fit (MHz) | 3.23 over 80 points | 3.41 over 30 points |
| Pump UP and DN current at park (µA) | 99.597, 99.515 | 99.597, 99.515 |
| Bench CPU (s) | 176.3 | 66.8 |

Both runs are `signoff sim signoff/mazik.toml monitor --corner typical -j 1`, at the same time on the same machine, with the extracted bank and the other cells as schematics. The cold start and the wrong-band time moved with the fit, not with the loop's settings. The hand runs above with the new fit gave 15.165 µs with the old trtol too.

Run afterwards one corner at a time, the bench took 63.4, 62.6 and 63.7 s at typical, slow and fast (runs monitor_typical_new, monitor_slow_new and monitor_fast_new, figures in doc/behavioural_loop.md), against 250, 209 and 279 s in the runs that the datasheet records. At slow and fast the cold start moved from 14.03 to 14.79 µs and from 14.98 to 14.60 µs, and the search chose the same bands as the previous bench in a whole CI run on today's cells.
