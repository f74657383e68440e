# Oscillator tail: cascode bias

The first tail mirror biased its cascodes from its own reference current, with a res_high_po between the mirror gate and the cascode gate and ib_vco on the cascode gate. At slow (1.71 V, 125 °C) the PMOS mirror needed 1.09 V of VSG at 4 µA/µm and the resistor dropped 0.54 V, so ib_vco sat at 0.08 V. The bias cell's sink would have had no headroom. A second version took a 20 µA copy of the reference into a resistor to set the cascode gate. Its DC solution at typical had the reference shut off and ib_vco at -12.8 V against an ideal 400 µA sink.

The copy leg was not cascoded and fed back positively. When ib_vco fell, the copy drew more current, lifted the cascode gate towards vdd and turned the reference cascode off, which let ib_vco fall further. Both versions came from deriving the cascode bias from the same 400 µA that the bias cell sinks.

The cascode gates of the reference and the tail then sat at vss, with 0.54 to 0.57 V across the mirrors and ib_vco at 0.67 to 0.71 V. They now come from a wide-swing bias, whose current is a copy of the reference drawn out of the cascode gate through an NMOS mirror. A falling ib_vco therefore pulls the cascode gates down and opens the reference cascode, the opposite sign to the second version above. The note Oscillator tail: wide-swing cascode describes the bias and its measurements.
