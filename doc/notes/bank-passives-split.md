# Highest band with the resistors low and the MIMs high

The kit's resistors and MIMs are separate corners, and the crossing slow_passives_split takes the resistors low and the MIMs high at ss, 1.71 V, 125 °C and a coil Q of 8. There the highest band reaches 2.4478 GHz, 12 MHz under the specification's 2.46 GHz, while every other oscillator and model row holds. The figures below are the vco bench's in the whole `.ci/run` of commit 5b82be6 (`signoff run` of signoff/mazik.toml and signoff/crossings.toml, extracted bank and the schematic of every other cell). A hand run of `signoff sim signoff/crossings.toml vco --corner slow_passives_split -j 1` gave the same highest band.

| Corner | Resistors | MIMs | Tail current (mA) | Amplitude at park (V) | Highest band (GHz) |
|---|---|---|---|---|---|
| slow | high | high | 4.04 | 0.744 | 2.5135 |
| slow_passives_low | low | low | 5.85 | 0.995 | 2.4670 |
| slow_passives_split | low | high | 5.85 | 0.994 | 2.4478 |

The resistors cost the most. From slow to slow_passives_split only the resistors change. The bias cell's beta-multiplier sets its current with a res_high_po resistor, so the tail carries 45% more current, the amplitude grows by a third and the highest band falls by 66 MHz. From slow_passives_low to slow_passives_split only the MIMs change, and the fixed MIM and the units' added capacitance lower the highest band by a further 19 MHz.

The plan's fix is to hold the amplitude, so that a higher tail current at the resistors' low corner no longer raises the swing. That is the amplitude control that stands in signoff/pending as amplitude_loop, and with it the tank's 1% margin of band_ends_budget. The fixed MIM's trim was not changed here. The tank is to be resized together with the tracking varactors' budget and the amplitude control, which move every band end, and the lowest band has only 20 MHz to spare at fast. The row stands in signoff/pending as crossings:spec:band_high.
