# Loop model

The bandwidth, phase margin, lock time, jitter and supply jitter rows are judged on the model in `mazik/model.py`, whose parameters the model bench measures on transistors at the bench's own corner, with the bank's extraction and the schematic of every other cell. Nothing is carried between benches or corners.

## Linear loop

The PFD and pump give an average current of Kd = S/2π per radian of reference phase error, where S is the slope of net charge a reference cycle against the edge error. An ideal 100 µA pump has S = 100 µA. The filter is R1 in series with C1, with C2 across both, so

Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))),

and the oscillator integrates 2π Kvco / s with N = 24. The open-loop gain is G(s) = Kd Z(s) 2π Kvco / (s N), the closed loop from reference to output phase is N G / (1 + G), and the error transfer is 1 / (1 + G). The bandwidth is the highest frequency where the closed loop falls through -3 dB of its low-frequency value, and the phase margin is 180° plus the phase of G where |G| falls through 1. Kvco is the oscillator's gain at the lock point that the band search picks, and C2 counts the MIM, the oscillator's capacitance on vctrl at that point, the pump's port and the wire.

## Event-driven loop

The step response and the cold start run the loop edge by edge. A tri-state detector turns the pump on between a reference edge and the matching feedback edge, so the pump delivers its current for exactly the edge error. Between edges the filter is solved exactly for a constant current (the total charge rises linearly and the voltage across R1 relaxes with R1 C1 C2 / (C1 + C2)), and the oscillator's phase is integrated through f(vctrl) by five-point Gauss quadrature. The feedback edge is found where the divided phase reaches a whole cycle. Because edges are events, a loop far from lock slips cycles as the real detector does, and vctrl can run into the pump's compliance, where the measured I(vctrl) falls off.

For the loop bench's comparison, `step_response(step_s, icp, gain, r1, c1, c2)` returns the edge error (feedback minus reference) at each reference cycle after a reference step, and `preset_response(vctrl_offset, error_s, ...)` the same from a preset vctrl offset and a first edge error. Both use a linear f(vctrl) and an ideal pump. At fref/fbw = 50 the result follows the continuous-time loop to within 6% of the step, which the model's tests check.

## Cold start

The cold start follows the sequencer of the control logic document. After the 1.3 µs start-up wait, four trials of 16 + 256 reference cycles count div8 at park, and a trial keeps its bit when the count exceeds 764. The div8 phase runs on through the trials, so the count phase decides the bit when a band lies near the threshold. Park is then released with the pump on, and lock is declared after 128 consecutive cycles whose edge error stays under 0.4 ns, the narrowest pulse that phase_wide flags at fast less the detector's on-time. If that takes more than 6 µs, the sequencer parks again, moves one band toward the sign of the selected code's count error against 768 (counting that code first if the search never did), waits 16 cycles and releases once more. A retry past code 0 or 15, or a second timeout, is cal_fail, and the lock time is then infinite.

Each band's f(vctrl) is a monotonic cubic Hermite fit through its frequencies at the window ends and at park, with its measured gain at park. The bench sweeps 4 count phases and 8 phases at release, on the corner's own bands and with 2.4 GHz placed at 12 points between the two bands around it, and prints the worst lock time. `make cold-start-sweep` runs a finer sweep on the tables in tests/cases.

## Noise budget

`mazik/noise.py` gives the free-running oscillator's phase noise, the pump's output current noise folded through the PFD's on-time, R1's series noise voltage and the oscillator's frequency deviation for 10 mV at 10 MHz on VDD. The pump's noise and R1's noise, as the current vn / (R1 + 1/sC1) that it drives into vctrl, are referred to the reference through Kd and shaped by the closed loop. The oscillator's noise is shaped by the error transfer. Jitter is √(2∫L(f) df) / (2π f0) from 10 kHz to 50 MHz, and supply jitter is twice the deviation over the tone frequency times |1/(1 + G)| at the tone, over 2π f0. Both are estimates, because ngspice has no periodic noise analysis.

## The model bench

| Step | Runs |
|---|---|
| Oscillator | every band at park, and vctrl's capacitance at both window ends (vco bench deck); then the window ends of each band that a search of the cold start sweep selects, with the lock band 50 and 150 mV either side of park; then three runs around the lock point (vco bench's lock point search) |
| Filter | one AC point of the lf cell, which gives R1, C1 and the MIM part of C2 |
| Pump | source and sink current at the window ends and at park, and its port's capacitance (pump block bench's static run) |
| PFD and pump | net charge against phase error from -0.3 to 0.3 ns at the lock vctrl (`mazik.pump.charge_sweep`), and in the same run the on-time at zero error, on time points 10 ps apart through that cycle's pulses |
| Noise | the sources of `mazik/noise.py` at the lock point |

The pump's currents in the cold start are scaled by S over Icp, so a pulse carries the charge that the PFD and pump deliver together.

The cold start reads only the park frequencies of the bands that its searches pass through, and the whole curve of each band that a search selects. Those are the bands that the bench measures at the window ends. If a retry reaches a band measured at park alone, the model raises MissingBand, and the bench measures that band's window ends and runs the sweep again, so no lock time rests on a band that was not simulated. The whole PLL's supply current while disabled is not a row, and it is run by hand with `make standby CORNER=C` (doc/notes/buffer-disabled-state.md).

## Results

From the recorded runs `signoff sim signoff/mazik.toml model --corner CORNER -j 1` at each sign-off corner (`model_typical`, `model_slow` and `model_fast` in doc/datasheet.md), on the extracted bank and the schematic of every other cell, with the loop model. CPU times are for one run on an 8-core machine while other runs shared it.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Band, lock vctrl (V), gain there (MHz/V) | 8, 0.896, -107.7 | 3, 0.835, -108.2 | 12, 1.038, -109.5 |
| Icp (µA), charge slope S (µA) | 99.6, 103.3 | 79.0, 81.7 | 125.1, 129.8 |
| R1 (kΩ), C1 (pF), C2 in all (pF) | 19.98, 26.06, 2.71 | 23.92, 29.23, 2.92 | 16.70, 23.05, 2.59 |
| Bandwidth (MHz) | 2.10 | 1.95 | 2.29 |
| Phase margin (deg) | 55.1 | 53.9 | 54.7 |
| Lock time, worst of 416 cold starts (µs) | 15.19 | 15.44 | 15.01 |
| Jitter, 10 kHz to 50 MHz, estimate (ps rms) | 0.26 | 0.36 | 0.21 |
| Supply jitter, 10 mV at 10 MHz, estimate (ps pk-pk) | 1.04 | 0.89 | 0.90 |
| PFD on-time (ps), pushing (kHz) | 189, 75.2 | 238, 65.1 | 139, 64.5 |
| CPU (s) | 154 | 165 | 173 |

Every row is met at the three corners. The jitter rows, missed at slow and fast before the oscillator's tail gates were low-passed (doc/notes/vco-tail-gate-lowpass.md), hold with a margin of 1.1 ps or more, and the stretch row of 1.2 ps holds as well. signoff/crossings.toml runs the same bench at slow_cold and slow_passives_low, where every row holds too (doc/corners.md).
