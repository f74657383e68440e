# Oscillator tail gate low-pass

The tail mirror of mazik_vco_core took its gate straight from ib_vco, so the flicker of the bias cell's beta multiplier and of the reference mirror reached the tail current ten times over at every offset. Through the oscillator's slope against its tail current that set the close-in noise, and the extracted bank's higher slope took the jitter row over 1.5 ps at slow and fast (see the note on jitter on the extracted bank). At the crossings the same path carried most of the supply pushing.

## Change

The tail mirror's gate (tail_gate) now takes ib_vco through 600 kΩ of res_high_po, and a 9.8 pF MIM holds it to vdd beside the mirror's own 5.5 pF of gate. The corner, from an AC run of the bias cell and the core from ib_vco to tail_gate, is 17 kHz at typical, 14 kHz at slow, 21 kHz at fast and at most 22 kHz at the crossings. Both capacitances are to vdd, so the mirror's VSG holds under supply ripple. The first version had 300 kΩ and 5 pF (corner about 50 kHz), which left the free-running noise at the crossings near -98 dBc/Hz at 1 MHz, about 3 dB worse than this one.

At enable the gate would take several microseconds to follow the reference. An nfet_01v8 switch across the resistor holds it open for about the first 0.8 µs after en: en charges a 5 pF MIM through 300 kΩ, an inverter of long devices turns that ramp into the switch's gate, and an nfet clears the ramp while en is low, so every enable gets its bypass. While en is low the switch is on, so the tail shuts as fast as before. Nothing of this sits on the tank, so the core's capacitance there is unchanged (1773.5 fF differential at slow_cold with either core, hand AC run).

The resistor's own noise is new. The model's noise budget counted only MOS generators of the bias cell and the core's tail as tail current. It now also counts their resistors, the beta multiplier's and this one, which ngspice names onoise_r.PATH. On the first version at typical that moved the jitter from 0.270 to 0.271 ps and the free-running noise at 1 MHz from -121.65 to -121.54 dBc/Hz, and at slow from 0.444 to 0.468 ps.

## Results

The start-up time is the time from en to the tank's differential peak reaching 90% of its final value, with the bias and the oscillator enabled together, band 8 at 0.9 V, from `python3 benches/vco.py --corner typical --bank extracted --start-up` (extracted bank, schematic of every other cell). It was 273 ns before the change and is 296 ns after it. The bypass opens 763 ns after en in the same run, so the tail has followed the reference well before it opens.

Model bench, `signoff sim signoff/mazik.toml model --corner C -j 1` (`signoff/crossings.toml` at the crossings), extracted bank, estimates. Before is the sign-off run of the previous revision, whose budget counted no resistor as tail current.

| Figure | typical | slow | fast | slow_cold | slow_passives_low |
|---|---|---|---|---|---|
| Jitter (ps rms), before | 0.49 | 1.79 | 1.73 | 7.38 | 10.75 |
| Jitter (ps rms), after | 0.27 | 0.41 | 0.30 | 1.04 | 1.15 |
| Supply jitter (ps pk-pk), before | 0.42 | 1.07 | 1.36 | 9.56 | 9.27 |
| Supply jitter (ps pk-pk), after | 0.99 | 0.78 | 0.69 | 0.28 | 2.82 |
| Free running at 1 MHz (dBc/Hz), after | -121.8 | -115.1 | -113.2 | -101.1 | -103.3 |
| Slope against ib_vco (kHz/µA), after | 12.3 | 78.7 | 78.0 | 460.0 | -358.7 |
| Pushing, 10 mV at 10 MHz (kHz), after | 71.7 | 57.3 | 49.1 | 20.3 | 205.8 |

The supply jitter at typical rose. The tail current's own response to a supply tone at 10 MHz fell from 1.67 to 0.25 mA/V (hand AC run, tank held at 0 V, typical), so the tail path no longer cancels part of the pushing that reaches the tank by another path. That other path was not traced. The slope against the tail current is not changed by the filter. It stays above 30 kHz/µA at slow, fast and both crossings (see the note on the amplitude rule).
