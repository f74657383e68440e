# Oscillator: device voltages over the cycle

The vco bench now saves every node of the core and the bank in its tuning transients and prints, for each kit MOS device, the largest gate-oxide voltage (gate against drain, source and body), drain-source voltage, junction voltage and forward junction bias over the settled part of each run. The figures are the largest over all sixteen bands at both window ends and at park (`max_oxide_v`, `max_drain_v`, `max_junction_v`, `max_forward_v`), and the bench lists the devices that reach them. The kit documents its 1.8 V devices' models up to 1.95 V.

## What failed

At fast (1.89 V, -40 °C) the first run of the new measurement gave 2.38 V of oxide and 2.39 V of junction on the off bank switches, and 2.12 V of oxide on the varactors.

An off bit held its plates at vdd through the hold resistors, and each plate carries about 0.8 of its tank node's swing, so an off switch's drain rose to 2.38 V against its grounded gate and body. The varactors see vctrl on their channel and well while the tank swings 0.55 to 0.59 V below ground at fast, and the window's top was vdd - 0.3 V, 1.59 V at fast.

## Fix

An off bit now holds its plates at plate_level, half of vdd from two 156 kΩ res_high_po units inside the bank, filtered by 1 pF to keep supply ripple off the switch junctions. The plates then swing between about 0.5 and 1.4 V. The inverters that drive the hold resistors take their high level from plate_level. The window's top is now the lower of vdd - 0.3 V and 1.40 V, which keeps the varactors' oxide under 1.95 V with the swing seen at fast. The loop must keep vctrl under 1.40 V, and the pump's source still reaches vdd - 0.3 V when the loop runs open (a stopped reference), so a clamp at the window's top belongs in the pump.

Moving the off plates from 1.8 V to 0.9 V adds junction capacitance to the highest band and lowered it by about 9 MHz at fast. The fixed capacitor went from 0.22 to 0.19 pF, which puts the highest band's margin at the ff hot crossing at about 15 MHz and the lowest band's margin at fast at about 18 MHz.

## Results

Hand runs of `python benches/vco.py --corner CORNER` on the schematic.

| Figure | typical | slow | fast |
|---|---|---|---|
| max_oxide_v, before | not measured | not measured | 2.379 (off switch) |
| max_oxide_v, after | 1.883 (varactor) | 1.774 (varactor) | 1.942 (on switch) |
| varactor oxide, after | 1.883 | 1.774 | 1.921 |
| max_drain_v, after | 1.505 | 1.436 | 1.550 |
| max_junction_v, after | 1.802 | 1.712 | 1.892 |
| tank_low_v, after | -0.533 | -0.401 | -0.587 |

The largest oxide at fast is now an on switch, whose gate line (band bit through 1.2 kΩ in the bench) bounces to 1.942 V as the plates' common mode couples into it. The largest drain-source voltage is a diode-connected device's VSG (cascode_diode), and the largest junction voltage is a device between vdd and vss, which sees the supply.
