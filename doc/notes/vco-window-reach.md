# Oscillator: reach about park with the window's top at 1.40 V

Bounding the window's top at 1.40 V (see Oscillator: device voltages over the cycle) took the reach below park at fast from 32.0 to 24.8 MHz, under the 25 MHz that the plan asks on each side of park. Park followed the varactor's threshold, so it was highest when cold (1.10 V at fast, 1.11 V at slow_cold), and only 0.30 V of the window then lay above it, on the flattening part of the C-V. When hot, park was lowest (0.81 V at fast_hot, 0.85 V at slow_passives_low), and the tank swing is largest there, because the tail current grows as the resistors fall (5.9 and 6.5 mA against 4.4 mA at typical). There the reach above park, towards 0.45 V, was the short side.

The oscillator's steepest tuning point moves less over the corners than the threshold does (0.74 to 0.90 V against 0.85 to 1.11 V for park, from the note Oscillator reach about park), because the tank's swing spreads the C-V over about a volt.

## Attempts

| Attempt | fast, below park | slow_cold, below park | fast_hot, above park | slow_passives_low, below and above park | Gain at park, fast |
|---|---|---|---|---|---|
| Window top vdd - 0.3 V (before) | 32.0 MHz | 22.9 MHz | 22.3 MHz | not run | -101.5 MHz/V |
| Window top 1.40 V, varactors 110 µm | 24.8 MHz | 21.8 MHz | 22.6 MHz | 27.4, 23.6 MHz | -100.4 MHz/V |
| Varactors 118 µm, fixed capacitor 0.17 pF | 26.8 MHz | 23.7 MHz | 24.2 MHz | 27.4, 25.3 MHz | -108.3 MHz/V |
| Park at 13/14 of a replica at 0.9 µA/µm | 30.3 MHz | 28.5 MHz | 26.6 MHz | 25.1, 27.6 MHz | -109.4 MHz/V |
| Park at 10/11 of the same replica (kept) | 33.8 MHz | 33.0 MHz | 26.0 MHz | 25.6, 27.1 MHz | -110.0 MHz/V |

Every figure is the least over the sixteen bands, from hand runs of `python benches/vco.py --corner CORNER` on the schematic.

A top above 1.40 V would take the varactors' oxide past 1.95 V at fast, where a tank node swings 0.59 V below ground. Larger varactors raise the reach on both sides and the gain with it, and reaching 25 MHz at every crossing with the varactors alone would have needed about 127 µm and -115 MHz/V. The varactors stay at 118 µm, which the loop filter must take up (about 7 % more gain than before).

## Fix

The park replica now runs at 0.9 µA/µm instead of 0.3 µA/µm. Its VSG there moves 1.69 mV/K instead of 1.85 mV/K (tt, -40 to 125 °C, DC sweep of the replica alone), and a divider of ten to one res_high_po units takes park as 10/11 of it, which moves 1.54 mV/K. Park is 0.07 V lower when cold (1.03 V at fast) and 0.02 to 0.03 V higher when hot (0.84 V at slow, 0.84 V at fast_hot) than before, and 0.03 V lower at typical (0.96 V). The divider's source impedance is about 3.6 kΩ. The 13/14 divider of the fourth attempt left 25.1 MHz below park at slow_passives_low, so the park was taken lower. Parking the filter to within 10 mV takes 1.51 µs at typical, 1.97 µs at slow_cold and 1.19 µs at fast (the start-up run of benches/pump_block.py, called by hand), against 1.43, 1.89 and 1.13 µs before.

An amplitude control on the tail was not tried. It would hold the swing near the typical one at the hot, low-resistance crossings and would also return margin to the highest band there.
