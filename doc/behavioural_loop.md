# Behavioural loop and monitor bench

The behavioural loop runs the whole PLL in ngspice with the real control logic in the loop. A Verilog-A oscillator, compiled by OpenVAF, stands for the oscillator, the CML divider and the two TSPC divide-by-two stages. It integrates its phase already divided by 8, so its output is the 300 MHz div8 tap, and a 135 µs run takes about 30 s of CPU. XSPICE parts make the divide-by-three and the tri-state PFD with its phase_wide flag. The pump is a B source that follows the transistor pump's measured currents, and the filter is the `mazik_lf` cell itself, in kit resistors and MIM. The logic is `mazik_ctrl` from `rtl/`, Verilated by ngspice's vlnggen and run by d_cosim.

```
reference --[gate]--> [pfd] --up/dn--> [pump: B source] --> [mazik_lf] --vctrl--> [oscillator.va, phase / 8] --div8-->+
                        ^ fb                                                       ^ band[3:0], enable               |
                        +------------------------------------ [div3] <------------------------------------------------+
[mazik_cosim: mazik_ctrl + monitor_sequencer] reads ref_clk, fb_clk, div8, phase_wide; drives band, park, enables, reference gate
```

The files are in `models/cosim/`: `oscillator.va`, `loop.sp` (PFD and divider), `mazik_cosim.sv` (the top that d_cosim loads) and `monitor_sequencer.sv` (the bench's APB master). `mazik/cosim.py` holds the fits, the builds, the deck and the reading of the results, and `benches/monitor.py` is the sign-off bench.

## Fits at the run's corner

Benches share no results, so the monitor bench measures the oscillator and the pump on transistors at its own corner before it builds the loop.

| Model | Measurement | Form |
|---|---|---|
| Oscillator | codes 0, 1, 2, 4, 8 and 15 at both window ends, at park and 50 mV either side, 30 transients of 10 ns on the vco bench's deck, each frequency over the last 5 ns | f = f0 (1 + Σ bank_k b_k + span tanh((vctrl - centre) / width)) ^ -exponent, fitted by least squares |
| vctrl load | AC capacitance on vctrl at both window ends, from the same run | their mean, as a capacitor inside the oscillator model |
| Park | vpark of the bias cell at the operating point | a source behind the park switch, 1 kΩ when on |
| Pump | vctrl ramped from rail to rail and back, 18 µs each way, with UP, then DN, on the bias and pump cells; the two branches averaged at 50 mV steps | UP and DN currents by linear interpolation |

The exponent of the oscillator law is free because the LC law's 0.5 missed the measured bands by 8 MHz (see the note on the oscillator fit). The tanh of the varactor flattens beyond the window, as the measured curves do, so a loop that rails vctrl sees the band's end frequency.

The law has one term for each bank bit, so the six codes (none, each bit alone and all) fix it. On the 80 points that the bench measured before (every band at the same five vctrl values), the fit of these 30 predicts all 80 about as well as the fit of all 80 does, and the ramp of the pump agrees with the DC sweep that it replaced within 0.01 µA over the window (doc/notes/monitor-bench-time.md).

The oscillator's output is a smooth square wave, vdd (1 + tanh(4 sin 2πφ)) / 2, behind a 20 ps RC whose charge makes the simulator take short steps at each edge. The adc_bridge that turns it into div8 places each edge on a time point, so the edges carry up to one time step of error (the step is at most 200 ps). That is far inside the 1 ns of phase_wide, and no timing figure is taken from this loop. XSPICE lowers ngspice's truncation tolerance from 7 to 1 in any deck with A devices, and the bench sets it back to 7 (`set xtrtol=7`), which nearly halves the time points and left every figure of a hand run at typical unchanged. Every XSPICE gate, flip-flop and bridge has its delay set.

## Logic top for d_cosim

vlnggen reorders the ports of the top module, so `mazik_cosim` has one input vector and one output vector. d_cosim maps the first node of each vector to its most significant bit.

| Vector | Bits, most significant first |
|---|---|
| inputs[5:0] | pclk, presetn, ref_clk, fb_clk, div8, phase_wide |
| outputs[28:0] | bias_en, osc_en, pump_en, park, band[3:0], irq, reference_on, stage[2:0], status[15:0] |

The Verilated logic cannot step back in time. When ngspice rejects an analog time step after the logic has already moved on, d_cosim reports that XSPICE time is behind its own and carries on, so a few of the logic's output edges land late, by at most 0.13 ns in the hand runs (eight reports in the run at fast_hot). The late edges are the logic's outputs (band, park, the enables and the sequencer's own nodes), which change only a few times in a run, so this does not reach any flag.

pclk is a 100 MHz XSPICE oscillator, the rate that the register block's bias wait assumes, and the reference is delayed by 3.7 ns so that the two clocks' edges never coincide. presetn rises at 50 ns. The oscillator runs while both bias_en and osc_en are high.

## Sequence

The sequencer writes the monitor's settings, enables the PLL with its band search and then steps through the stages below. It reads STATUS every 16 bus cycles and presents each read on `status`. The bench records the stage and STATUS nodes with `eprvcd` and counts the rising edges of each flag within each stage. ngspice stops when the sequence ends.

| Stage | Code | What happens | Ends |
|---|---|---|---|
| start | 0 | monitor settings, CTRL.enable with irq_enable, band search and acquisition | STATUS.locked, or failed on cal_fail or after 4000 reference cycles |
| settle | 1 | two windows, so that the first judged window is complete | after 512 reference cycles |
| quiet | 2 | sticky bits cleared, loop locked; any flag seen is counted and cleared | after 40 windows (10240 reference cycles), just after a poll |
| wrong | 3 | BAND.override set to the band farthest from 2.4 GHz, CTRL.restart with manual_band | freq_err seen, or after 800 reference cycles and 5 windows |
| stop | 4 | the bench's gate stops the reference | ref_lost seen, or after 200 reference cycles |
| done | 5 | | |
| failed | 7 | the loop did not lock; the bench fails | |

| Monitor setting | Value |
|---|---|
| MON_WINDOW | 256 reference cycles |
| MON_LOW, MON_HIGH | 254, 258 |
| MON_TIMEOUT | 64 feedback cycles |

A locked loop counts 256 feedback cycles in a window, give or take the one that the window's edges can split. With manual_band the logic releases the loop straight away and, after its 6 µs lock timeout, raises cal_fail and starts to judge the windows, so freq_err can rise only after that. The wrong band is chosen from the fit, and the bench fails if no band's whole range over the window lies more than twice the accepted count error (37.5 MHz) from 2.4 GHz.

## Figures

The bench prints `wrong_band_flagged`, `reference_stop_flagged` and `false_flags` for the rows monitor_wrong_band, monitor_reference_stop and monitor_quiet. It also prints the lock time of the cold start, the quiet stage's length in reference cycles, the band that the search chose, the wrong band and its distance from 2.4 GHz, the time from each stage's start to its flag, lock_lost events in the quiet stage, the fit's largest error and the pump currents at park.

## Results

The table below comes from `signoff sim signoff/mazik.toml monitor --corner CORNER -j 1 --out build/sim/monitor_CORNER_new` at each corner, one corner at a time, with the bank extracted and the oscillator, bias, pump and filter cells as schematics. The CPU times are the bench's own, on one core of the 8-core design machine while other runs shared it. The cold-start time is that of this behavioural loop, and the lock_time row is judged by the model bench, not from it.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| wrong_band_flagged (row: at least 1) | 1 | 1 | 1 |
| reference_stop_flagged (row: at least 1) | 1 | 1 | 1 |
| false_flags over the quiet stage (row: at most 0) | 0 | 0 | 0 |
| lock_lost events in the quiet stage | 0 | 0 | 0 |
| Quiet stage (reference cycles) | 10243 | 10243 | 10243 |
| Cold start to STATUS.locked (µs) | 15.17 | 14.79 | 14.60 |
| Band chosen by the search | 8 | 3 | 12 |
| Wrong band, and its distance from 2.4 GHz (MHz) | 0, 123 | 15, 226 | 0, 187 |
| Wrong band stage until freq_err was read (µs) | 10.70 | 11.08 | 11.27 |
| Reference stop until ref_lost was read (µs) | 0.78 | 0.78 | 0.78 |
| Largest error of the oscillator fit over its 30 points (MHz) | 3.41 | 1.94 | 4.42 |
| Pump UP and DN current at park (µA) | 99.6, 99.5 | 79.0, 79.0 | 125.2, 125.0 |
| CPU of the oscillator table (s) | 24.7 | 23.9 | 25.8 |
| CPU of the pump ramp (s) | 1.9 | 1.7 | 1.9 |
| CPU of the OpenVAF and Verilator builds (s) | 7.8 | 7.5 | 6.9 |
| CPU of the behavioural loop (s) | 28.5 | 29.0 | 28.6 |
| Bench CPU time (s) | 63.4 | 62.6 | 63.7 |

The same bench took 250, 209 and 279 s of CPU before its fits and loop settings changed (doc/notes/monitor-bench-time.md).

![Monitor sequence at typical](monitor_typical.png)

The plot comes from an earlier hand run of `benches/monitor.py --corner typical --plot`, with the bank as a schematic and the fit of every band, when the search chose band 7. vctrl sits at park through the band search, takes one large step when the pump is released at 12.4 µs, and holds 0.97 V through the quiet stage. In the wrong band (band 15, 122 MHz below 2.4 GHz at its top) the loop drives vctrl to ground and freq_err is read 11.8 µs after the restart, 6 µs of it the logic's lock timeout. When the reference stops, the PFD's DN stays on and vctrl rises to the supply, while the oscillator keeps running and ref_lost is read 0.78 µs later.

## Crossings

The bench was also run by hand (`benches/monitor.py --corner CORNER`, schematic bank, fit of every band) at two crossings of the specification's ranges, ss at 1.71 V and -40 °C, and ff at 1.71 V and 125 °C, with the passives as at the slow and fast corners. Both rows and the quiet row hold there too.

| Figure | slow_cold | fast_hot |
|---|---|---|
| wrong_band_flagged, reference_stop_flagged, false_flags | 1, 1, 0 | 1, 1, 0 |
| Band chosen by the search | 5 | 3 |
| Wrong band, and its distance from 2.4 GHz (MHz) | 15, 187 | 15, 148 |
| Cold start to STATUS.locked (µs) | 14.60 | 14.79 |
| Largest error of the oscillator fit (MHz) | 1.96 | 0.25 |
| Bench CPU time (s) | 195 | 170 |

## Sensitivity of the bench

Two hand runs at typical of the loop as the bench now runs it (extracted bank, the oscillator fit and pump table of a typical run, `set xtrtol=7`) show that each row can fail. With a copy of the logic in which STATUS.freq_err and STATUS.ref_lost are never set, the bench's figures were `wrong_band_flagged = 0` and `reference_stop_flagged = 0`, and the wrong band and stop stages ran to their full length (20.81 and 2.01 µs). With MON_LOW and MON_HIGH both at 256, the locked loop raised freq_err 13 times in the 40 quiet windows, because a window's count is not always 256 when its edges, crossed into the feedback domain, split a feedback cycle. The bench's margin of 2 counts covers that. Neither copy is kept in the project.
