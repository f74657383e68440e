# Oscillator reach about park

With the varactors sized for -65 MHz/V at park, each band reached only about 21 MHz below park (towards the top of the window) at every corner, and 21 MHz above park at slow. The plan asks for 25 MHz on each side.

The bias cell's vpark (1.00 V at typical, 0.83 V at slow, 1.11 V at fast) follows the small-signal C-V of the varactor, but the tank's swing spreads the C-V, and its steepest point in the oscillator lies lower, at about 0.82, 0.74 and 0.90 V. Park therefore sits on the flattening upper part of the curve. The whole curve is also narrow, so at slow the range of a band over the window is about 0.67 V times its steepest gain.

The varactors are now 110 µm a side at L = 0.5 µm. The reach is at least 25.5 MHz on each side at every corner, and the gain at park is -95 to -101 MHz/V instead of -65 (hand runs of benches/vco.py, schematic). A park about 0.15 V lower would put it at the steepest point, which would raise the gain at park further, so the gain cannot reach -65 MHz/V together with 25 MHz of reach at slow with this curve. The loop's filter has to use the measured gain.
