# Bank Q: one varactor of 22 fingers against 22 one-finger varactors

The bank bench gives a least Q of 80.9 at typical on the schematic (code 14, vctrl 0.45 V) and 95.6 on the extracted draft of the bank (layout commit e8a357a, before LVS was clean). Most of that difference comes from how the varactors are described, not from the drawing. The schematic has each varactor as one pfet_01v8 with nf = 22, and Magic extracts every finger as its own device of w = 5.365 um.

A hand copy of the bank bench's deck at typical, with each schematic varactor replaced by 22 one-finger devices of the same total junction area, gives these differential admittances at 2.4 GHz.

| Code, vctrl | Conductance, nf = 22 (µS) | Conductance, 22 devices (µS) | Susceptance change |
|---|---|---|---|
| 0, 0.45 V | 54.5 | 25.2 | 0.1 % |
| 0, 1.40 V | 45.1 | 45.2 | 0.1 % |
| 15, 0.45 V | 173.7 | 144.4 | 0.04 % |
| 15, 1.40 V | 164.3 | 164.4 | 0.03 % |

The kit's model thus gives the 22-finger device about 29 µS more loss near the bottom of the window, where the varactor sits near threshold, and none at the top. The junction perimeter does not cause it, since 5.94 um and 11.31 um a finger gave the same figures. These runs do not tell which description matches silicon. The bank row is judged on the extracted netlist, so the schematic's least Q is the lower of the two.
