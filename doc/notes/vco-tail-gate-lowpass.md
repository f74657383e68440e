# Oscillator tail gate low-pass

The tail mirror of mazik_vco_core took its gate straight from ib_vco, so the flicker of the bias cell's beta multiplier and of the reference mirror reached the tail current ten times over at every offset. Through the oscillator's slope against its tail current that set the close-in noise, and the extracted bank's higher slope took the jitter row over 1.5 ps at slow and fast (see the note on jitter on the extracted bank). At the crossings the same path carried most of the supply pushing.

## Change

The tail mirror's gate (tail_gate) now takes ib_vco through 1.5 MΩ of res_high_po, and a 20 pF MIM holds it to vdd beside the mirror's own 5.5 pF of gate. The corner, from an AC run of the bias cell and the core from ib_vco to tail_gate, is 4.2 kHz at typical, 3.3 kHz at slow, 5.2 kHz at fast and 3.3 to 5.2 kHz at the crossings. Both capacitances are to vdd, so the mirror's VSG holds under supply ripple. Leakage through the resistor at 125 °C moves the tail current by under 0.1% (vco bench at slow, 4.037 mA against 4.034 mA before the change).

Once that gate was quiet, the copy branch that biases the cascodes (xcopy, xcopy_diode, xcascode_sink) reached the tail through the tail cascode's gate, and so did the bias cell's flicker through xcopy. The cascode's gate now takes cascode_gate through 1.2 MΩ into a 1.6 pF MIM to vdd, a corner of 39 kHz at typical and 32 to 47 kHz elsewhere. The cascode's own gate holds almost no charge, since its source follows it, so the MIM is needed. The 10 kΩ enable delay after it is unchanged.

| Version | Free running at 1 MHz at slow_passives_low and slow_cold (dBc/Hz) |
|---|---|
| 300 kΩ and 5 pF on the mirror's gate (corner about 50 kHz), model bench | -99.2 and -98.3 |
| 600 kΩ and 9.8 pF (corner 17 kHz), model bench | -103.3 and -101.1 |
| 600 kΩ and 20 pF, hand run | -105.3, slow_cold not run |
| 1.5 MΩ and 20 pF, cascode gate 300 kΩ without a MIM, hand runs | -110.2 and -108.4 |
| 1.5 MΩ and 20 pF, cascode gate 300 kΩ into 6 pF, hand runs | -111.5 and -110.8, start-up 365 ns |
| 1.5 MΩ and 20 pF, cascode gate 1.2 MΩ into 1.6 pF (this design), hand run | -111.7 at slow_cold, start-up 341 ns |

A hand run calls `mazik.noise.oscillator_noise` at the lock band and vctrl that the model bench found at that crossing, on a copy of the core that was not kept. The model bench's own figures for this design are under Results.

At enable the gates would take tens of microseconds to follow the reference. Two nfet_01v8 switches, one across each resistor, hold them open for at least the first microsecond after en: en charges a 5 pF MIM through 580 kΩ, an inverter of long devices turns that ramp into the switches' gate, and an nfet clears the ramp while en is low, so every enable gets its bypass. While en is low the switches are on, so the tail shuts as fast as before. Nothing of this sits on the tank, so the core's capacitance there is unchanged (1773.5 fF differential at slow_cold with either core, hand AC run of the first version; the later changes add no device on the tank).

The resistors' own noise is new. The model's noise budget counted only MOS generators of the bias cell and the core's tail as tail current. It now also counts their resistors, the beta multiplier's and these, which ngspice names onoise_r.PATH. On the first version at typical that moved the jitter from 0.270 to 0.271 ps and the free-running noise at 1 MHz from -121.65 to -121.54 dBc/Hz, and at slow from 0.444 to 0.468 ps.

The noise budget refers each tail generator to the ib_vco current through the gain at the lowest point of its sweep, 2.4 kHz, which now lies under the tail gate's corner. That gain is 0.65 to 0.75 of the gain at DC in power, so the referred densities, and the tail part of the noise, are overstated by 1.2 to 1.9 dB. The estimate errs on the pessimistic side, and the sweep was not changed.

## Results

The start-up time is the time from en to the tank's differential peak reaching 90% of its final value, with the bias and the oscillator enabled together, band 8 at 0.9 V, from `python3 benches/vco.py --corner typical --bank extracted --start-up` (extracted bank, schematic of every other cell). It was 273 ns before the change, 296 ns with the first version and is 341 ns now. The bypass opens 767 ns after en in the same run, after the tank has reached its swing. The 68 ns come mostly from the 20 pF that the bias cell's 400 µA must pull down with ib_vco at enable, and they stay well inside the sequencer's 1.3 µs before the band search.

Model bench, `signoff sim signoff/mazik.toml model --corner C -j 1` (`signoff/crossings.toml` at the crossings), extracted bank, estimates. Before is the recorded sign-off run of the previous revision (doc/datasheet.md), whose budget counted no resistor as tail current. Its free-running noise and slope at the three corners are those of the design review's row 27, and its slope and pushing at the crossings those recorded with the crossings' jitter rows.

| Figure | typical | slow | fast | slow_cold | slow_passives_low |
|---|---|---|---|---|---|
| Jitter (ps rms), before | 0.49 | 1.79 | 1.73 | 7.38 | 10.75 |
| Jitter (ps rms), after | 0.27 | 0.37 | 0.21 | 0.45 | 0.50 |
| Supply jitter (ps pk-pk), before | 0.42 | 1.07 | 1.36 | 9.56 | 9.27 |
| Supply jitter (ps pk-pk), after | 1.04 | 0.89 | 0.90 | 0.90 | 1.69 |
| Free running at 1 MHz (dBc/Hz), before | -110 | -97 | -96 | not recorded | not recorded |
| Free running at 1 MHz (dBc/Hz), after | -122.2 | -118.5 | -121.4 | -111.7 | -112.0 |
| Slope against ib_vco (kHz/µA), before | 17 | 80 | 82 | 459 | -358 |
| Slope against ib_vco (kHz/µA), after | 12.9 | 78.2 | 77.2 | 459.9 | -359.6 |
| Pushing, 10 mV at 10 MHz (kHz), before | not recorded | not recorded | not recorded | 691 | 675 |
| Pushing, 10 mV at 10 MHz (kHz), after | 75.2 | 65.1 | 64.5 | 65.2 | 123.0 |

The same bench at typical on the previous core with today's budget (resistors counted) gives 0.50 ps, 0.42 ps of supply jitter, -108.5 dBc/Hz, 20.1 kHz/µA and 30.5 kHz of pushing.

The supply jitter at typical rose. The tail current's own response to a supply tone at 10 MHz fell from 1.67 to 0.25 mA/V on the first version (hand AC run, tank held at 0 V, typical), so the tail path no longer cancels part of the pushing that reaches the tank by another path. That other path was not traced. The slope against the tail current is not changed by the filters. It stays above 30 kHz/µA at slow, fast and both crossings (see the note on the amplitude rule), and the filters only keep the tail's noise away from it.

## Bypass length

The bypass first opened 0.77 µs after en at typical, with 300 kΩ on the delay's MIM, short of the microsecond that the plan asks. With 450 kΩ it opened at 1.14 µs at typical but at 0.83 µs at fast, where the resistors are low. With 580 kΩ it opens at 1.07, 1.46 and 2.03 µs at fast, typical and slow (`python3 benches/vco.py --corner C --bank extracted --start-up`, bypass_off_ns, extracted bank, with the run lengthened to 2.5 µs so that the slow corner's opening falls inside it). The start-up itself is unchanged, 341 ns at typical, 271 ns at fast and 427 ns at slow, and every vco bench figure at typical is the same to the fifth digit.
