# Oscillator: device voltages over the cycle

The vco bench now saves every node of the core and the bank in its tuning transients and prints, for each kit MOS device, the largest gate-oxide voltage (gate against drain, source and body), drain-source voltage, junction voltage and forward junction bias over the settled part of each run. The figures are the largest over all sixteen bands at both window ends and at park (`max_oxide_v`, `max_drain_v`, `max_junction_v`, `max_forward_v`), and the bench lists the devices that reach them. The kit documents its 1.8 V devices' models up to 1.95 V.

## What failed

At fast (1.89 V, -40 °C) the first run of the new measurement gave 2.38 V of oxide and 2.39 V of junction on the off bank switches, and 2.12 V of oxide on the varactors.

An off bit held its plates at vdd through the hold resistors, and each plate carries about 0.8 of its tank node's swing, so an off switch's drain rose to 2.38 V against its grounded gate and body. The varactors see vctrl on their channel and well while the tank swings 0.55 to 0.59 V below ground at fast, and the window's top was vdd - 0.3 V, 1.59 V at fast.

## Fix

An off bit now holds its plates at plate_level, half of vdd from two 156 kΩ res_high_po units inside the bank, filtered by 1 pF to keep supply ripple off the switch junctions. The plates then swing between about 0.5 and 1.4 V. The inverters that drive the hold resistors take their high level from plate_level. The window's top is now the lower of vdd - 0.3 V and 1.40 V, which keeps the varactors' oxide under 1.95 V with the swing seen at fast. The loop must keep vctrl under 1.40 V, and the pump's source still reaches vdd - 0.3 V when the loop runs open (a stopped reference), so a clamp at the window's top belongs in the pump.

Moving the off plates from 1.8 V to 0.9 V adds junction capacitance to the highest band and lowered it by about 9 MHz at fast. With the varactors at 118 µm (see Oscillator: reach about park with the window's top at 1.40 V), the fixed capacitor went from 0.22 to 0.17 pF, which leaves the highest band 13 MHz above 2.46 GHz at the slow_passives_low crossing and the lowest band 18 MHz below 2.34 GHz at fast.

The on switches' gates sit on the band lines, and the plates' common mode at 2 f0 coupled into them, so a band line behind the bench's 1.2 kΩ driver bounced to 1.94 V at fast. Each band line now carries 0.12 pF of MIM a switch, which holds the bounce to about 20 mV. The on plates still dip about 60 mV below ground with the tank's common mode, which sets the largest oxide at fast.

## Results

Hand runs of `python benches/vco.py --corner CORNER` on the schematic. The crossings are in the corner crossings page.

| Figure (V) | typical | slow | fast |
|---|---|---|---|
| max_oxide_v, before | not measured | not measured | 2.379 (off switch) |
| max_oxide_v, after | 1.880 (varactor) | 1.773 (varactor) | 1.933 (on switch) |
| varactor oxide, after | 1.880 | 1.773 | 1.918 |
| max_drain_v, after | 1.505 | 1.436 | 1.550 |
| max_junction_v, after | 1.802 | 1.712 | 1.892 |
| max_forward_v, after | 0.057 | 0.040 | 0.061 |
| tank_low_v, after | -0.532 | -0.399 | -0.589 |

The largest drain-source voltage is a diode-connected device's VSG (cascode_diode). The largest junction voltage belongs to a device between vdd and vss, which sees the supply, and the largest forward bias is the 60 mV that an on switch's plates dip below its grounded body.

## On the extracted bank

`signoff sim signoff/mazik.toml vco` on the extracted bank, with the fixed MIM trimmed to 3.6 by 9 µm. The largest oxide voltage at fast rose by about 14 mV against the schematic's 1.933 V, and is 3 mV under the rating. The corner crossings page has the same figures at the four crossings.

| Figure (V) | typical | slow | fast |
|---|---|---|---|
| max_oxide_v | 1.871 | 1.767 | 1.947 |
| max_drain_v | 1.505 | 1.436 | 1.550 |
| max_junction_v | 1.803 | 1.712 | 1.893 |
| max_forward_v | 0.070 | 0.047 | 0.079 |
| tank_low_v | -0.509 | -0.383 | -0.566 |
