# Buffers and divider while the PLL is disabled

The CML-to-CMOS buffers biased their first inverters from an always-on threshold replica. With the bias off and the tank still, every first inverter rested at its switching point, so each inverter of the four buffers drew crowbar current and the outputs sat at intermediate levels for the spine and the first TSPC stage. The CML divider's clock common-mode string also stayed on (32 µA).

The replica is gone (see the note on the divider's mismatch), and the first inverters now take their bias from their own outputs through 20 kΩ. Each buffer senses its bias as the pump does: a copy of the bias diode on ib_buf pulls bias_absent low against a 1 to 2 µA pull-up. While the bias is off, transmission gates open the feedback resistors, gate_p is pulled to vss and gate_n to vdd, so out_p rests low and out_n high, which is the state the keepers hold. Each input carries both pull devices, one always off, so the two inputs see equal loads. The divider senses ib_div the same way and opens its common-mode string with a pfet, so clock_cm falls to vss with the tails. No port changed.

`mazik/standby.py` runs the whole PLL (`netlist/pll.sp`) with every enable, band bit and park low and the reference held low through 1 kΩ. A plain operating point of that deck is not well posed. With the clocks stopped and the pump off, the TSPC dividers' dynamic nodes (the feedback node of each divide-by-two while its clock is low, the inverted state nodes of the divide-by-three) and vctrl have no DC path. The operating point leaves them wherever leakage balances, often mid-rail, and the inverters after them conduct. At fast it gave 78.5 µA in one version of the netlist and, after ngspice fell back to its transient operating point, 918 µA in the next, almost all of it in the TSPC dividers and the pump's output devices. The run therefore holds those nodes at valid levels by `.ic` (each divider in a valid state, the filter discharged) and starts a short transient from there.

| Corner | Supply current 100 ns after the held states (µA) | Operating point |
|---|---|---|
| typical | 16.0 | dynamic gmin stepping |
| slow | 20.7 | dynamic gmin stepping |
| fast | 70.3 | dynamic gmin stepping |

The buffers and the divider draw next to nothing in these runs. The current that remains flows in the PFD's and the TSPC dividers' dynamic nodes as they leak away from their held levels, so it depends on the time since the clocks stopped (8.8 µA after 1 µs at typical). Those cells need a keeper or a defined state while disabled before a disabled current can be a bound rather than an estimate.

The first version of the disabled-state run read the current at the last time point of a trap transient, where trap rang about the settled value by ±40 µA, and it printed negative currents. With gear the ringing is gone, but the operating point then kept the PFD's reset loop at its balanced solution, every stage near mid-rail and 1.8 mA in all. That solution is unstable, because a trap transient leaves it within 100 ns. The run now starts both PFD flip-flops reset, integrates with gear for 1 µs, and averages the current over the second half: 5.8, 10.7 and 35.6 µA at typical, slow and fast (hand runs of `python -m mazik.standby`, schematic).

The figure is no row, and its run costs 6 to 12 s of CPU, so it left the model bench, which ran it at every corner and in every fault and crossing run. `make standby CORNER=C` runs it by hand on the schematic. The model bench's last runs with it, on the extracted bank at commit 5e706fb (`signoff run signoff/mazik.toml`), gave 5.67, 10.87 and 35.38 µA at typical, slow and fast.
