# Pump: replica amplifier railed after a lone pulse

In the first pulse runs, a single 1 or 2 ns UP or DN pulse moved the replica node by 0.5 to 0.9 V, and it took more than 50 ns to return. The next pulse then found the switched nodes far from vctrl, and a 0.3 ns UP and DN pair, as in lock, put 2.4 fC on vctrl at typical, about 24 ps of static phase error.

During a lone pulse one source runs into the replica node with nothing to balance it, and the amplifier's class-A output could supply only 10 µA against 100 µA. Its first stage then slewed its 0.3 pF Miller capacitor at 8 mV/ns, so the output stage recovered slowly. A class-AB output with only the original compensation was unstable once a hold capacitor was added, and larger input loads for a lower offset made it oscillate, because their mirror poles fell below 25 MHz.

The output stage is now class AB with a floating control pair and 18 µA at rest, the replica node has a 2 pF hold capacitor, and each gate of the output stage has 2.1 pF of Miller capacitance. The loop crosses over at 1.4 to 6.3 MHz with 55 to 74 degrees of phase margin at the three corners and both crossings over vctrl 0.45 to 1.41 V (loop-gain `.ac` with the loop broken at the amplifier's inverting inputs, a hand run). A lone 1 ns pulse now moves the replica node by 105 to 210 mV, and the 0.3 ns pair puts -0.32 to -0.45 fC on vctrl at park, 3.6 to 4.2 ps (schematic, `python3 benches/pump_block.py`). The amplifier settles in about 100 ns, which is why the bench spaces its pulses 150 ns apart.
