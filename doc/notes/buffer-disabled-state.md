# Buffers and divider while the PLL is disabled

The CML-to-CMOS buffers biased their first inverters from an always-on threshold replica. With the bias off and the tank still, every first inverter rested at its switching point, so each inverter of the four buffers drew crowbar current and the outputs sat at intermediate levels for the spine and the first TSPC stage. The CML divider's clock common-mode string also stayed on (32 µA).

The replica is gone (see the note on the divider's mismatch), and the first inverters now take their bias from their own outputs through 20 kΩ. Each buffer senses its bias as the pump does: a copy of the bias diode on ib_buf pulls bias_absent low against a 1 to 2 µA pull-up. While the bias is off, transmission gates open the feedback resistors, gate_p is pulled to vss and gate_n to vdd, so out_p rests low and out_n high, which is the state the keepers hold. Each input carries both pull devices, one always off, so the two inputs see equal loads. The divider senses ib_div the same way and opens its common-mode string with a pfet, so clock_cm falls to vss with the tails. No port changed.

`mazik/standby.py` runs an operating point of the whole PLL (`netlist/pll.sp`) with every enable, band bit and park low and the reference held low through 1 kΩ.

| Corner | Supply current while disabled | Operating point |
|---|---|---|
| typical | 0.057 µA | source stepping |
| slow | 1.0 µA | dynamic gmin stepping |
| fast | 78.5 µA | true gmin stepping |

The fast figure does not come from the buffers or the divider. With the clocks stopped, the TSPC dividers keep nodes with no DC path (the feedback node of each divide-by-two while its clock is low, and the inverted state nodes of the divide-by-three). At fast the operating point leaves them at 1.13 to 1.15 V, where the leakage of their off devices balances, and the inverters that follow them draw 15 to 18 µA each (device currents of the same operating point). That is a property of the dynamic cells, which need a keeper or a defined state while disabled. Where such a node settles in silicon depends on leakage, so the figure is an estimate of one possible state rather than a bound.
