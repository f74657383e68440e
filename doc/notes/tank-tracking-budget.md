# Tank: the tracking budget and the floorplan's wiring, tried and held back

The plan budgets the tracking varactors' least capacitance, about 0.15 pF differential with its wiring, in the tank before the band ends are trimmed, and asks that each band end lie 1% beyond its row with the tank's wiring estimated from a floorplan. Both were built in a trial bank drawing and extracted, and run at every corner and crossing. They are not in the design now, because with them the start-up gain at slow falls under its row. The tank keeps its 2.0 nH coil, its fixed MIM trim and the 15 fF a side of wiring in netlist/vco.sp until the core's amplitude loop lets the start-up current rise (doc/notes/vco-amplitude-rule.md).

## Floorplan

Positions are in µm, with x = 0 on the tank axis and y = 0 at the bank's top edge.

| Block | Size (µm) | Place | Basis |
|---|---|---|---|
| Coil, 1.872 nH centre-tapped, two octagonal turns of 10 µm met5 with a met4 underpass | 220 by 220 | x -110 to 110, y 87 to 307, terminals at its lower edge at x = ±10, centre tap at its top edge | a differential coil of this inductance on the top metals |
| Pair, eight devices of 375 µm, 600 fingers of 5 µm at 0.53 µm pitch in four rows, the tank_p and tank_n devices interleaved | 90 by 32 | x -45 to 45, y 10 to 42 | the core's device widths |
| Tail mirror and cascode, 2 by 2000 µm at L = 0.5 µm, in two halves | 75 by 55 each | x ±50 to ±125, y 5 to 60, 27 µm under the coil | the core's device widths |
| Bank, as in the trial drawing | 46.25 by 309.0 | x -23.1 to 23.1, y -309 to 0, tank ports at the spines' top ends, y = -45 | the drawn bank |
| CML divider with its coupling MIMs | 60 by 50 | x 40 to 100, y -70 to -20 | the divider's devices and two 15 µm MIMs |

```
 y (um)
  307 +----------------------------------------+
      |     coil 1.872 nH, 220 x 220, met5     |   centre tap to vss at the top edge
   87 +------------------|--|------------------+
                         |  |   coil leads, met5 8 um wide, 45 um
   60   +----------+  +--------+  +----------+
        | tail     |  |  pair  |  | tail     |     collector buses, met4 4 um wide along the pair
    5   +----------+  +--------+  +----------+
                         |  |   core to bank, met4 5 um wide, 50 um
    0               +-----------+
                    |  control  |
  -45               |p  vctrl  n|---- divider taps, met4 2 um wide, 70 um ----+
                    |           |                                              |
                    |   bank    |                                   +----------+---+
                    | 46 x 309  |                                   | CML divider  |
                    |           |                                   | 60 x 50      |
 -309               +-----------+                                   +--------------+
```

## Estimate

Each route runs once a side, mirrored about the axis, and the divider's two taps are matched in length. Metal 4 has 8.42 aF/µm² of area and 36.68 aF/µm of fringe capacitance to the substrate, and metal 5 6.32 aF/µm² and 38.85 aF/µm. The collector bus runs over the pair's own met2 straps, so it takes metal 4's overlap to metal 2, 20.33 aF/µm² and 46.38 aF/µm, all of it counted to vss.

| Route | Layer, width by length (µm) | Area (fF) | Fringe (fF) | A side to vss (fF) |
|---|---|---|---|---|
| Coil leads, from the coil's terminals to the pair | met5, 8 by 45 | 2.3 | 4.1 | 6.4 |
| Collector bus along the pair | met4, 4 by 90 | 7.3 | 8.7 | 16.0 |
| Core to the bank's spines, beside the bank's control region | met4, 5 by 50 | 2.1 | 4.0 | 6.1 |
| Divider taps | met4, 2 by 70 | 1.2 | 5.3 | 6.5 |
| All routes | | | | 35.0 |

Between the two sides, the coil leads 12 µm apart couple 0.6 fF (met5's 155 aF over the spacing plus 0.5 µm, a µm of length) and the divider taps 5 µm apart 1.2 fF, 1.7 fF in all. The coil's own capacitance is the coil model's 100 fF at each end and is not counted again.

Each route runs once a side, mirrored about the axis. From the metal capacitances of Magic's SKY130 technology file, the routes come to 35 fF a side to vss (coil leads 6.4, the collector bus along the pair 16.0, core to bank 6.1, divider taps 6.5) and 1.7 fF between the two sides. The pair's finger straps were not estimated. Against today's netlists this is 20 fF a side and 1.7 fF across more in the oscillator bench, and 10 fF a side more in the PLL.

## What was tried

| Part | Before | Trial | Reason |
|---|---|---|---|
| fixed MIM trim | 3.6 by 9 µm, 69 fF, top plate on tank_p | removed | the coil trims the centre, and fixed capacitance narrows the range |
| tracking budget | none | two MIMs of 9.7 by 3.65 µm, 75 fF each, in parallel and turned opposite ways | the tracking varactors' least capacitance with their wiring, 0.15 pF differential, until they are drawn |
| MIM unit | 6.7 by 6.7 µm, 94 fF | 6.7 by 8 µm, 111 fF | switches 45 fF differential against 37 fF on the schematic, so the range grows by about a quarter |
| slice pitch, cell height | 8.6 µm, 288.2 µm | 9.9 µm, 309.0 µm | the taller unit |
| coil | 2.0 nH | 1.872 nH | pays for the budget and the wiring, and puts 2.4 GHz below park in the bands that the search selects at typical, slow and fast, where the gain is nearest its old figure |
| tank wiring | 15 fF a side | 35 fF a side and 1.7 fF across | the floorplan's estimate |

## Results

The vco bench on the trial's extracted bank and the schematic of every other cell, with the core before its tail-gate low-pass (`signoff sim signoff/mazik.toml vco --corner C -j 1`, `signoff sim signoff/crossings.toml vco --corner C -j 1`, and `python3 benches/vco.py --corner C --bank extracted` at fast_hot and fast_passives_high). "Before" is the recorded runs of the bank as it is.

| Corner | Lowest band (GHz) | Highest band (GHz) | Least overlap (%) | Start-up gain | Gain at park (MHz/V) | Gain at the lock point (MHz/V) | Reach below, above park (MHz) |
|---|---|---|---|---|---|---|---|
| typical, before | 2.2328 | 2.6090 | 258.2 | 3.768 | -107.4 | -107.8 | 31.9, 38.2 |
| typical, trial | 2.1944 | 2.6241 | 190.0 | 3.522 | -105.6 | -106.9 | 29.3, 35.4 |
| slow, before | 2.1158 | 2.5137 | 190.8 | 2.530 | -108.0 | -108.6 | 28.9, 29.9 |
| slow, trial | 2.0763 | 2.5194 | 136.4 | **2.342** | -105.0 | -106.7 | 25.6, 27.1 |
| fast, before | 2.3196 | 2.6769 | 301.2 | 4.786 | -109.9 | -109.7 | 33.2, 41.8 |
| fast, trial | 2.2870 | 2.6969 | 228.3 | 4.443 | -107.4 | -108.4 | 31.1, 39.6 |
| slow_cold, before | 2.1732 | 2.6462 | 221.2 | 3.689 | -147.0 | -138.6 | 32.7, 40.0 |
| slow_cold, trial | 2.1244 | 2.6349 | 164.8 | 3.435 | -143.7 | -139.5 | 29.7, 33.9 |
| slow_passives_low, before | 2.2153 | 2.4677 | 310.2 | 3.418 | -81.6 | -81.9 | 25.7, 27.1 |
| slow_passives_low, trial | 2.2046 | 2.4998 | 229.1 | 3.190 | -80.0 | -80.5 | 24.6, 26.7 |
| fast_hot, before | 2.2130 | 2.4718 | 303.2 | 3.218 | -85.3 | -86.0 | 27.1, 26.2 |
| fast_hot, trial | 2.2007 | 2.5030 | 224.0 | 2.993 | -83.9 | -83.8 | 26.1, 25.7 |
| fast_passives_high, before | 2.1722 | 2.6560 | 231.4 | 3.595 | -151.4 | -137.0 | 34.8, 39.7 |
| fast_passives_high, trial | 2.1247 | 2.6436 | 172.1 | 3.351 | -148.5 | -138.8 | 31.6, 33.4 |

Every band end holds 1% beyond its row, and 0.5% more, at all seven corners and crossings (highest band 1.62% over 2.46 GHz at slow_passives_low, lowest 2.26% under 2.34 GHz at fast). The start-up gain at slow falls from 2.53 to 2.34, under the row's 2.5, since the smaller coil lowers the tank's Rp by 6.4% and the bank's least Q at slow fell from 49.8 to 45.0. The core of today, with its tail gate low-pass, gives 2.36 at slow on a tank with a 1.85 nH coil and 150 fF across it. Resizing the pair at equal gate area gained 0.6 to 1.0% (same note), against the 6% needed.

The oscillator's slope against its tail current also rose with every femtofarad added across the tank, at every code (hand runs of the noise module's tail_sensitivity at typical, vctrl 0.92 V, kHz/µA):

| Tank | Code 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|
| commit 1790832: 2.0 nH, fixed MIM trim, 6.7 µm units | -119 | | -40 | | 26 | | 84 |
| the same bank with 1.872 nH and the wiring estimate | | | -6 | 26 | 56 | | |
| tracking budget and 6.7 µm units, 1.872 nH | | 31 | | 86 | | 127 | |
| tracking budget and 6.7 by 8 µm units, 2.0 nH | 31 | | | 123 | | | |
| tracking budget and 6.7 by 8 µm units, 1.872 nH (trial drawing) | 56 | | 119 | 140 | 158 | | 185 |

The model bench on the trial tank and the core before its tail-gate low-pass gave (`signoff sim signoff/mazik.toml model --corner C -j 1`):

| Corner | Jitter (ps rms) | Supply jitter (ps pk-pk) | Slope (kHz/µA) | Pushing (kHz for 10 mV) | Bandwidth (MHz) | Phase margin (°) | Lock time (µs) |
|---|---|---|---|---|---|---|---|
| typical, before | 0.49 | 0.42 | 20.1 | 30.5 | 2.12 | 55.0 | 15.18 |
| typical, trial | 2.85 | 2.57 | 137.8 | 186.0 | 2.10 | 55.0 | 15.38 |
| slow, before | 1.79 | 1.07 | 82.6 | 78.5 | 1.96 | 53.9 | 15.44 |
| slow, trial | 3.48 | 2.83 | 162.7 | 206.7 | 1.94 | 54.3 | 15.80 |
| fast, before | 1.73 | 1.36 | 85.2 | 97.4 | 2.31 | 54.7 | 15.00 |
| fast, trial | 2.85 | 2.95 | 140.3 | 210.7 | 2.30 | 54.9 | 15.13 |

The kit's MIM is a linear capacitor, so the added capacitance itself does not depend on the swing. Which amplitude-dependent capacitance (varactors, switch junctions or pair) it unbalances was not isolated.

## Fix

Not yet in the tank. The budget, the wiring estimate and the band-end margin need the start-up gain raised at slow, which the amplitude loop gives by starting at full current and holding the running amplitude under the replica's limit. The band_ends_budget item in signoff/pending stands until then.

The trial of the amplitude trim (doc/notes/vco-amplitude-trim.md) ran on this tank. With the tail at 112.5% of today's at trim code 15, the start-up gain at slow was 2.66 and every band end held 1% beyond its row at all seven corners and crossings (vco bench, extracted bank). The trim itself was held back, so the tank stays as it is.
