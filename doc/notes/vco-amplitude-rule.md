# Oscillator amplitude against the pair's saturation limit

The plan asks that the oscillator stay current-limited at every corner and crossing: a differential peak under a replica of one pair device's VSG - VDSAT at the full tail current, less 50 mV, with the tail's mirror and cascode at least 50 mV above VDSAT over the whole cycle. The vco bench now prints both sides of that rule. The replica is one 375 µm block of the pair at a quarter of the tail current (one side's four blocks carry all of it at a peak), gate and drain at the tank's centre, and the limit is its VSG less the model's VDSAT less 50 mV. The tail margins are the least source-drain voltage over a cycle at any tuning point, less each device's VDSAT at the operating point.

## What failed

The core is over the limit at every corner and at the two hot crossings, not only at slow_passives_low. The figures are from `signoff sim signoff/mazik.toml vco --corner C -j 1` (`signoff/crossings.toml` at slow_cold and slow_passives_low, `python3 benches/vco.py --corner C --bank extracted` at fast_hot and fast_passives_high) on the extracted bank and the core with the tail gate low-pass, which moves the amplitude by at most 3 mV against the core before it at typical, slow and slow_passives_low.

| Figure | typical | slow | fast | slow_cold | slow_passives_low | fast_hot | fast_passives_high |
|---|---|---|---|---|---|---|---|
| Tail current (mA) | 3.98 | 4.04 | 4.15 | 3.04 | 5.85 | 5.32 | 2.88 |
| Amplitude at park in the lock band (V) | 0.921 | 0.744 | 0.989 | 0.725 | 0.995 | 0.913 | 0.691 |
| Largest amplitude at any tuning point (V) | 1.022 | 0.804 | 1.117 | 0.870 | 1.025 | 0.942 | 0.828 |
| Limit from the replica (V) | 0.812 | 0.639 | 0.925 | 0.970 | 0.652 | 0.591 | 0.918 |
| Mirror margin over VDSAT (V) | 0.119 | 0.143 | 0.101 | 0.085 | 0.164 | 0.146 | 0.075 |
| Cascode margin over VDSAT (V) | 0.525 | 0.444 | 0.600 | 0.359 | 0.381 | 0.478 | 0.612 |
| Start-up gain | 3.77 | 2.53 | 4.79 | 3.69 | 3.42 | 3.21 | 3.59 |

The tail margins hold everywhere. The amplitude holds only at the two cold crossings, slow_cold and fast_passives_high. At slow_cold the slope against the tail current is still 460 kHz/µA, so the limit is not the whole story: at slow_cold the lock point sits at vctrl 1.10 V, where the varactors turn the amplitude into frequency at about 170 MHz/V (hand runs of the tail-current step, 2.7 mV and 460 kHz for each µA of ib_vco), against a frequency that is flat in the amplitude at typical. That part is the tank's AM-to-FM, and only a quieter tail or a held amplitude reduces what reaches it.

## Cause

The tail current follows the beta multiplier's 1/R², so it is 45% higher at slow_passives_low than at slow, where the process and temperature are the same and only the resistors differ. The tank's Rp follows the coil's Q and does not follow the resistors at all. A static tail current that holds slow_passives_low under its limit would leave slow with about 0.5 V of amplitude and a start-up gain near 1.7. At slow itself, the start-up gain is proportional to the amplitude times the pair's gm/ID, so cutting the current by the 14% that the limit asks would drop the gain from 2.53 to about 2.2.

The tank with the tracking MIM (150 fF across the tank, coil at 1.85 nH, a local copy only) makes this worse. With this core, `python3 benches/vco.py --corner C --bank extracted` on that copy gives a start-up gain of 2.36 at slow (amplitude 0.695 V, limit 0.639 V) and 3.18 at slow_passives_low (0.957 V, limit 0.652 V), so the start-up row would be missed at slow by 0.14.

## Alternatives weighed

| Way | For | Against |
|---|---|---|
| Static tail current, resized pair | no new block, every bench runs as it is | cannot cover the resistor corner; hand runs at slow with the tracking MIM gave +0.9% of start-up gain for L = 0.22 µm at equal gate area (+62 fF differential on the tank), +0.6% for L = 0.20 µm (+127 fF) and +1.0% for eight blocks a side instead of four (+3 fF), against the +6% that the start-up row needs and the +15 to 25% that the amplitude limit needs |
| Amplitude loop: peak detector against the replica, slow integrator on the tail mirror's gate | holds the amplitude at every corner; at enable the tail is at its largest, so the start-up gain no longer sets the running amplitude | the loop settles in microseconds, while the vco, model, pump, monitor and loop benches start the oscillator from an operating point without amplitude and measure it within 16 to 750 ns; each would have to hold the loop's state at a value it first finds with a settling run |
| Start-up trim held on a capacitor or in the logic | no loop dynamics in lock | the same operating-point problem in every bench, and a sequencer change |
| Fast proportional limiter that steals tail current | settles within the benches' transients | a threshold built from the replica through several level shifts, a second pole near the tank's envelope pole, its own device noise straight into the tail, and a proportional error that grows with the excess current |

The amplitude loop is the way that meets the rule, and its tail mirror gate is already the slow node it needs (see the note on the tail gate low-pass). It was not built in this change, because it cannot be judged until every bench that runs the oscillator holds the loop's state, which is a larger change than the core itself. The rule stays unmet at typical, slow, fast, slow_passives_low and fast_hot, as the table shows.

A start-up amplitude trim, searched by the sequencer with a peak detector against a replica threshold, was then built in a trial of the whole design and held back (doc/notes/vco-amplitude-trim.md). It holds the amplitude at typical and fast, and at the cold crossings, and the start-up row with the tank's tracking budget, but misses the limit at slow and at the hot crossings and raises the gate-oxide stress over the kit's rating at fast.
