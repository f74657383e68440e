# Bank: the fixed MIM trimmed on the extracted bank

The extracted bank carries more capacitance on the tank than its schematic, most of it at code 0, where the off units' plates see the wiring across and beside each switch. Every band moved down, and the highest band at slow fell under the specification's 2.46 GHz. The fixed MIM between tank_p and tank_n is the trim. It is now 3.6 by 9 µm, about 69 fF at nominal, and holds the highest band at least 9 MHz over its limit at every corner and crossing, with the lowest band at fast 19 MHz under its own.

## What failed

With the fixed MIM at 9 by 9 µm (0.17 pF), the vco bench on the extracted bank gave a highest band of 2.439 GHz at slow, against 2.5034 GHz on the schematic. The bank bench shows the cause. The differential capacitance of code 0 at the window's low end at slow rose from 447 fF on the schematic to 554 fF, and that of code 15 at the window's top at fast from 982 fF to 1054 fF. The bands move by about 0.6 MHz a femtofarad at code 0 and slow, and 0.52 MHz a femtofarad at code 15 and fast.

The first trim restored the schematic's margin at slow, about 40 MHz, and on the drawing with less plate capacitance that took a MIM of 4.6 by 9 µm. The crossings then showed that this was not enough. At slow_passives_low the highest band was 2.45997 GHz, 0.03 MHz under the limit, and at fast_hot 2.46294 GHz. On the extracted bank the hot crossings with the passives low sit 38 to 46 MHz under slow. The schematic's crossings recorded in the corner crossings page put them 22 to 30 MHz under slow, but that run is older than the present cells: a hand run of the vco bench on today's schematic at slow_passives_low, with the MIM at 9 by 9 µm, gives 2.4685 GHz, 35 MHz under slow's 2.5034 GHz.

## Fix

The MIM keeps its 9 µm height and its right edge, where the bottom plate meets the tank_n bar, and only its width is trimmed. The layout call is `fixed = mim(cell, 0.76, fy, 3.6, 9.0)` in `draw_top` of the layout script, and the schematic's `xfixed` is `w=3.6 l=9`. The width was chosen with the bank bench, which takes seconds, and confirmed with the vco bench at the three corners and at the four crossings. The margin at slow is now 55 MHz, more than the schematic's, because the hot crossings with the passives low set the highest band's least margin. At slow_passives_low it is 8.8 MHz, against 8.5 MHz in today's schematic run.

| Drawing, fixed MIM | Code 0 at slow, 0.45 V (fF) | Code 15 at fast, 1.40 V (fF) | Highest band at slow (GHz) | Highest band at slow_passives_low (GHz) | Lowest band at fast (GHz) |
|---|---|---|---|---|---|
| schematic, 9 by 9 µm | 447.1 | 981.8 | 2.5034 | 2.4685 | 2.3176 |
| earlier drawing, 9 by 9 µm | 553.5 | 1053.7 | 2.4390 | 2.418 | 2.2801 |
| earlier drawing, 4.25 by 9 µm | 451.6 | 973.1 | 2.5010 | not run | 2.3214 |
| less plate capacitance, 9 by 9 µm | 546.3 | 1067.0 | 2.4433 | not run | 2.2733 |
| less plate capacitance, 4.6 by 9 µm | 451.8 | 992.4 | 2.5014 | 2.45997 | 2.3118 |
| less plate capacitance, 3.6 by 9 µm | 430.3 | 975.3 | 2.5150 | 2.4688 | 2.3208 |

The capacitances are hand runs of the bank bench (`benches/bank.py --bank extracted`, and without it for the schematic). The bands on the earlier drawing come from the vco bench with every finger extracted as its own device, those on the drawing with less plate capacitance at 4.6 and 3.6 µm from `signoff sim signoff/mazik.toml vco` and `make crossings` with the fingers merged, and the schematic's from the vco bench before extraction, except at slow_passives_low, which is today's hand run (`benches/vco.py --corner slow_passives_low`). The earlier drawing's slow_passives_low figure is from the note on the highest band on the extracted bank, and the drawing with less plate capacitance at 9 by 9 µm from the bank layout's note on plate capacitance. On the earlier drawing at 4.25 by 9 µm, merging the fingers moved the highest band at slow from 2.5010 to 2.5016 GHz.

With the trim, the highest band's least margin is 8.8 MHz at slow_passives_low and 11.8 MHz at fast_hot, and the lowest band's is 19.2 MHz at fast, against 22 MHz on the schematic. Moving both to about 14 MHz would take about another 0.6 µm off the MIM's width, an estimate from the two trims above that was not run. The least overlap is 191 % at slow. The bank's least Q at slow falls from 55 to 50 with the smaller MIM, against the bank row's 30.
