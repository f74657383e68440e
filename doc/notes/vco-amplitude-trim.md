# Oscillator amplitude trim, tried and held back

A start-up amplitude trim was built in a trial of the whole design and run at every corner and crossing. It holds the start-up row and the band ends with the tank's tracking budget, but it is not in the design now. It leaves the amplitude over the replica's limit at three of the seven corners and crossings, it raises the largest gate-oxide voltage over the kit's 1.95 V at fast and fast_passives_high, and it about doubles the sign-off's CPU. The design keeps the static tail of doc/notes/vco-amplitude-rule.md.

## Design of the trial

At enable the tail is at its largest (trim code 15), so start-up and the start-up gain are judged there. Right after the oscillator's start-up wait, with the band at code 8 and vctrl parked, the sequencer runs a binary search over four trim bits, MSB first. Each trial sets its bit, waits 16 reference cycles (160 ns) and keeps the bit while the detector's output amp_high is low. The band search then runs at the trimmed tail.

| Part | Choice |
|---|---|
| Tail | a fixed mirror and cascode of 1125 µm and four binary segments of 75, 150, 300 and 600 µm at the reference density, so code 15 is 112.5% of today's 2000 µm tail and code 0 is 56.25% |
| Segment switch | an nfet from a trim rail and a pfet to vdd on each segment's cascode gate, so a trial moves the current within about 10 ns and nothing switches on the filtered tail gate |
| Detector | two pfets, each with one tank node on its source and the other on its gate through 40 fF, so the tank's even harmonics cancel, against a level from the same device at a steady current |
| Threshold | a resistor ratio (0.96) of a replica pair device's VSG at a twelfth of a pair block's density, which lies 0.963 of the way to VSG - VDSAT - 50 mV of the pair at full tail current within 0.5% over the corners (op sweep) |
| Sequencer | a TRIM register (override and selected code), CTRL.manual_trim, amp_high through the reference domain's synchroniser, and 0.64 µs more before the band search |
| Benches | every bench that runs the oscillator first runs the sequencer's trim search on the transistor deck (one continuing transient) and then runs at the code found |

The tank of the trial carries the tracking varactors' 0.15 pF budget, the floorplan's 35 fF a side of wiring and a 1.872 nH coil (doc/notes/tank-tracking-budget.md).

## Results

The vco bench on the extracted bank and the schematic of every other cell, through `signoff sim signoff/mazik.toml vco --corner C -j 1` at typical, slow and fast, `signoff sim signoff/crossings.toml vco --corner C -j 1` at slow_cold and slow_passives_low, and `python3 benches/vco.py --corner C --bank extracted` at fast_hot and fast_passives_high, on the trial's cells. Before is the same bench with today's static tail on the trial's tank.

| Figure | typical | slow | fast | slow_cold | slow_passives_low | fast_hot | fast_passives_high |
|---|---|---|---|---|---|---|---|
| Trim code found | 10 | 12 | 10 | 15 | 3 | 3 | 15 |
| Band selected at park | 6 | 2 | 10 | 5 | 5 | 5 | 5 |
| Amplitude at park in the lock band, static tail (V) | 0.872 | 0.689 | 0.935 | 0.678 | 0.956 | 0.876 | 0.652 |
| Amplitude at park in the lock band, trimmed (V) | 0.806 | 0.707 | 0.863 | 0.755 | 0.670 | 0.611 | 0.722 |
| Limit from the replica (V) | 0.811 | 0.640 | 0.924 | 0.973 | 0.639 | 0.578 | 0.921 |
| Detector threshold less limit, sine drive (mV) | -9 | -26 | -11 | -14 | +18 | +2 | -34 |
| Start-up gain at code 15, static tail | 3.52 | 2.34 | 4.44 | 3.44 | 3.19 | 2.99 | 3.35 |
| Start-up gain at code 15 (row 2.5) | 3.95 | 2.66 | 4.93 | 3.84 | 3.49 | 3.29 | 3.76 |
| Lowest band (GHz), 1% aim 2.3166 | 2.183 | 2.074 | 2.275 | 2.132 | 2.184 | 2.181 | 2.136 |
| Highest band (GHz), 1% aim 2.4846 | 2.625 | 2.514 | 2.698 | 2.645 | 2.553 | 2.552 | 2.651 |
| Largest gate-oxide voltage, static tail (V) | 1.857 | 1.748 | 1.949 | 1.759 | 1.870 | 1.836 | 1.937 |
| Largest gate-oxide voltage, trimmed (V) | 1.878 | 1.765 | 1.978 | 1.789 | 1.754 | 1.751 | 1.974 |
| Mirror, cascode margin over VDSAT (mV) | 119, 474 | 143, 414 | 101, 537 | 85, 323 | 161, 344 | 144, 451 | 76, 587 |
| vco bench CPU, static tail (s) | 60.5 | 61.8 | 72.7 | 92.7 | 77.3 | 57.8 | 81.8 |
| vco bench CPU, trimmed (s) | 142.5 | 138.1 | 165.6 | 157.7 | 152.4 | 148.4 | 207.9 |

The start-up row, the band ends 1% beyond their rows, the overlap and both tail margins hold at all seven. The core current at park in the lock band at typical falls from 4.44 to 4.28 mA.

The other benches ran once at typical on the trial with an earlier detector, which found code 8 there. The model bench (`signoff sim signoff/mazik.toml model --corner typical -j 1`, schematic) gave a jitter of 0.35 ps, a supply jitter of 0.72 ps, a lock time of 16.16 µs, a slope of 255 kHz/µA against the tail current and 52 kHz of pushing for 10 mV. The same bench with the static tail on the trial's tank gave 0.28 ps and 134 kHz/µA. The loop bench gave a lock error of 1.18 ps, a model agreement of 8.8% and 34.52 mW of power. The pump bench gave a static phase error of 17.9 ps (3σ of 20 samples), and the samples' trim codes spread from 5 to 12 with that detector's mismatch.

## What failed

| What failed | Cause | What would mend it |
|---|---|---|
| The amplitude in the lock band is over the limit at slow (by 67 mV), slow_passives_low (32 mV) and fast_hot (33 mV) | the trim is searched at band 8, and the bands the search then selects (2 at slow, 5 at the hot crossings) run 12 to 17 mV a band higher; a search at band 2 at slow found code 9 and 0.612 V | a second, downward-only trim at the selected band before park is released |
| The largest gate-oxide voltage is 1.978 V at fast and 1.974 V at fast_passives_high, over 1.95 V | the bank's band-0 switch gate at vdd against plates whose common-mode swing grew from ±80 to ±123 mV, as the tail node's swing grew from 0.61 to 0.86 V to 0.61 to 0.92 V with the split tail; a point at code 15 and one without the detector give the same | not isolated |
| A calibration started by CTRL.restart without a rise of en kept code 15 against 10 at typical (hand run) | the tail gates' bypass is open only after an enable, and each segment that turns on then moves the filtered tail gate, whose 37 µs time constant holds the error through the search | keep the trim on a restart and search it only after an enable |
| The trim search costs 46 to 55 s of CPU a call, and every bench that runs the oscillator calls it once a run, the pump bench's 60 samples included (about 3,000 s more in a whole sign-off); the split tail and the detector also make each tuning run about 45% slower | the emulation runs the sequencer's four 160 ns trials in full on the whole oscillator deck, since the detector lags a trim step by about 50 ns | a faster detector, whose trials an emulation could end once its nodes settle |
| Ending each emulated trial once amp_high had held a rail for 20 ns and the tank's peak had settled to 1% picked code 14 against 12 at slow and 12 against 10 at typical | the detector's answer was still moving | the same faster detector; the full 160 ns stays the reference |
| The slope against the tail current is 255 kHz/µA at typical | the tank of the trial (134 kHz/µA with the static tail, doc/notes/vco-tail-slope-bank.md) and an oscillator now current-limited, whose amplitude follows the tail | not addressed; the tail gate's low-pass keeps the jitter rows met |

At 16 steps a cycle instead of 25, the emulation found the same codes at typical, slow, fast and slow_passives_low, with every trial's peak within 1%, for 34 to 42 s of CPU a call instead of 50 to 57 s (hand runs of `amplitude_trim` on the trial, extracted bank).

## Further trial runs

Three of the failures above were then worked on in the same trial, and none of it is in the design.

| Failure | Change tried | Result |
|---|---|---|
| Gate-oxide stress | 4 pF MIM (45 by 45 µm) from the tail node to ground. Hand runs of one tuning point at fast, band 1 and park took the split tail apart: the trim rail, the switches, the gate drive and the cascode delays changed nothing, the off segments' cascodes on the tail node gave 8 mV of the 30 mV, and an ideal 1, 2 and 4 pF on the tail node gave 1.954, 1.941 and 1.933 V | largest oxide 1.935 V at fast and 1.936 V at fast_passives_high (vco bench). The capacitor raises the peak by about 10% at the same current, so the trim code falls from 10 to 8 at typical and fast, and the lock band's amplitude is now 80 mV over the limit at slow and 56 mV at slow_passives_low; the start-up gain at slow is 2.62 |
| Slow detector and the emulation's CPU | sensing devices fed 0.6 µA at 0.12 µA/µm, 15 fF holds, a 15 µA comparator with 0.25 µm loads; the emulation at 16 steps a cycle, ending a trial once amp_high holds a rail and the detector's internal nodes have settled, with the sequencer's 160 ns as the fallback | the detector answers a step of the tank's peak in 4.5 to 15 ns against 16 to 46 ns, its threshold lies 23 mV under to 23 mV over the limit, and the emulation finds the full 160 ns emulation's code at typical, slow, fast, slow_passives_low and fast_hot for 10 to 24 s of CPU a call against 46 to 63 s. With the kit's mismatch on, ten seeds at typical spread the code from 8 to 14 and the threshold from 32 mV under to 14 mV over the limit (13 mV one sigma), which the corners' margin does not cover |
| Band-8 search and the restart | after the band search, the sequencer steps the trim down one code at a time at the selected band while amp_high is high, and CTRL.restart keeps the trim it holds | the logic bench passes its cases (a hand run past the stale oscillator tables), but a cold start with one retry and a recount would take 26.3 µs under the model's assumed refinement against the 25 µs row, and the refinement was not yet run on transistors |

The oscillator tables were not remade on these changes, and of the benches only the vco bench and the logic bench ran again.
