# Bias: start-up that stuck or overshot

The first start-up circuit connected core_p_gate to core_n_gate through a switch that was held on while the core was dead and released by a sense device of W 2 µm, L 0.5 µm. It started the core, but slowly, so the switch was widened to 4 µm. At fast (-40 °C) the bias then came up at 150 µA into ib_vco instead of 400 µA and stayed there. A switch that pulled core_p_gate to vss instead started the core within 50 ns, but ib_vco peaked at 1.8 mA at typical and 2.5 mA at fast before it settled.

In the stuck case the switch shorted the two core gates, so the core settled where the PMOS and NMOS diodes shared the supply, at a few µA a branch. There core_n_gate sat at 0.66 V, too low for the small sense device to beat the start-up's pull-up, which is strongest when cold, and the switch never let go. In the overshoot case the switch kept pulling core_p_gate down until core_n_gate caught up, and that node carried the 1.7 pF gate of the oscillator reference's 400 µA device.

The oscillator reference now has its own 10 µA leg, so core_n_gate carries only the core's gates. The start-up lifts core_n_gate through a source follower and draws core_p_gate down through a long device (W 1 µm, L 2 µm), both released by a sense device of 0.6 times the core's diode. Against the 1 to 2 µA pull-up that device wins once the core carries a few µA, so the shorted state cannot form, and it lets go before core_p_gate overshoots. ib_vco is within 5% of its final value 177 ns after en at typical, 273 ns at slow and 113 ns at fast, with a peak of at most 1.014 times the final value (schematic, `python3 benches/pump_block.py`).
