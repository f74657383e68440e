# Divider: I/Q margin on a second draw of seeds

The design of the note on the divider's mismatch (attempt 16) met the I/Q row on the sign-off draw of 20 seeds with little margin, -2.84 to 2.76° at slow, and an earlier draw had given 3.35°. `make divider-second-draw` now runs the divider bench on a second fixed draw (`signoff sim signoff/mazik.toml divider --seed 31` at all three corners, into build/divider-seed-31). On that draw attempt 16 gives -3.07 to 3.00° at slow (schematic), which misses the row. The aim here was ±2.5° on both draws at every corner, within the power left (36 mW at typical against 32.8 mW, about 1.8 mA).

## Where the spread comes from

The kit's mismatch is a threshold shift for each transistor (σ 5.86 mV·µm over the root of the area for pfet_01v8, and 3.36 mV·µm with a factor of 1.42 at L = 0.15 µm for nfet_01v8) and a sheet-resistance shift for each resistor. Its only other use of a device's `mult` is in that term, so `mult=1e12` on a device switches its mismatch off and leaves the device as it was. Runs of 20 slow samples of attempt 16 on the sign-off seeds, with mismatch left in one group of devices only, gave these σ (divider bench, schematic):

| Mismatch left in | Rising-edge error (°) | Falling-edge error (°) | iq_error_deg (°) |
|---|---|---|---|
| CML divider | 0.30 | 0.32 | 0.35 |
| buffers' stage (tail, pair, loads) | 0.21 | 0.20 | 0.28 |
| buffers' first inverters | 0.14 | 0.47 | 0.47 |
| buffers' second inverters | 0.44 | 0.27 | 0.48 |
| buffers' drivers | 0.31 | 0.25 | 0.38 |
| buffers' keepers | 0.15 | 0.11 | 0.16 |
| every device | 0.84 | 0.65 | 0.93 |

The first inverters carry most of the falling edges' spread, because their nfets (12 µm, 3.6 mV) switch on the stage node's slope of about 4 V/ns. The second inverters carry most of the rising edges' spread through the drive of their nfets (4 µm, 6.1 mV) into the driver. In the divider, a second breakdown (of attempt 19) put most of it in the clock pairs (σ 0.35° alone) and some in the load resistors (0.23°), with the data, keep and tail devices under 0.11°.

## Attempts

Each attempt is 20 samples at slow on the sign-off seeds unless named otherwise (divider bench, schematic). Currents are the divider and its four buffers together, the mean of the samples, against 12.42 mA for attempt 16 at slow.

| Attempt | Change | I/Q error at 3σ (°) | Duty at 3σ (%) | Current change at slow (mA) |
|---|---|---|---|---|
| 16 | design of the note on the divider's mismatch | -2.84 to 2.76 | 50.80 to 51.86 | |
| 16, seed 31 | the same on the second draw | -3.07 to 3.00 | 50.92 to 51.67 | |
| 17 | second inverters 16/8 µm (from 12/4) | -2.82 to 2.57 | 53.09 to 54.04 | +0.35 |
| 18 | second inverters 24/8 µm, first inverters' nfets 24 µm, stage tail 0.8 mA with 675 Ω loads and 12 µm pair | -2.51 to 2.33 | 49.21 to 49.79 | +1.74 |
| 19 | as 18 with the first inverters' pfets at 24 µm (from 36) | -2.40 to 2.41 | 48.06 to 48.59 | +1.22 |
| 19, seed 31 | the same on the second draw | -2.52 to 2.52 | 47.83 to 48.82 | |
| 20 | as 19 with the divider's loads four times the area and the drivers' nfets at 12 µm | -2.36 to 2.52 | 50.13 to 50.97 | +1.19 |
| 21 | as 19 with the divider's loads four times the area and the second inverters' nfets at 12 µm | -2.28 to 2.39 | 49.13 to 50.86 | +1.51 |
| 22 | as 21 with the keepers twice as wide | -2.31 to 2.29 | 48.61 to 49.18 | +2.32 |
| 23 | as 21 with the divider's clock couplings 15 by 15 µm (from 12 by 12) | -2.21 to 2.31 | 49.14 to 50.85 | +1.53 |
| 24 | as 23 with the couplings 18 by 18 µm and the first inverters' pfets at 20 µm | -2.19 to 2.32 | 48.96 to 49.53 | +1.32 |
| 24, seed 31 | the same on the second draw | -2.42 to 2.48 | 48.78 to 49.73 | |
| 25, seed 31 | as 23 with the first inverters' pfets at 20 µm and the stage tail at 0.9 mA with 600 Ω loads | -2.40 to 2.48 | 48.73 to 49.66 | +0.16 against 23 |

Attempt 17 moved the second inverters' ratio, which pushed the duty cycle up by 2.2 points and helped the rising edges only. Attempt 18 attacked the two largest terms and the stage node's slope together, and gave the largest step. Attempt 19 showed that the first inverters' pfets, which switch on the falling edge of the stage node, could be smaller, saving 0.13 mA a buffer with no loss, but it left the duty cycle 2.3 to 3 points lower and missed 2.5° on the second draw. Smaller drivers' nfets (attempt 20) put the duty cycle back but cost more in I/Q than the larger loads gained. Larger second inverters' nfets (attempt 21) did both. Wider keepers (attempt 22) averaged the two outputs of a buffer a little but drew 0.2 mA a buffer, so they were dropped. Larger clock couplings (attempt 23) steepen the clock's crossing at the clock pairs, whose offsets lead the divider's share, for about 4 fF more on each side of the tank. Going on to 18 µm (attempt 24) gained nothing further and was dropped, and so was a faster stage (attempt 25), which left the second draw at slow where attempt 23 had it.

## Design

The design is attempt 23. Its runs on both draws (divider bench, schematic) are:

| Corner | I/Q error, sign-off seeds (°) | I/Q error, seed 31 (°) | Duty, sign-off seeds (%) | Duty, seed 31 (%) |
|---|---|---|---|---|
| typical | -2.09 to 2.23 | -2.24 to 2.28 | 49.14 to 49.81 | 49.08 to 49.87 |
| slow | -2.21 to 2.31 | -2.42 to 2.49 | 49.14 to 50.85 | 49.08 to 50.77 |
| fast | -1.71 to 2.17 | -2.03 to 2.13 | 48.46 to 49.30 | 48.54 to 49.24 |

Both draws hold within ±2.5° at every corner, the slow corner of the second draw by 0.01°. The duty cycle stays within 48.5 to 50.9 %, inside the plan's ±2 %.

Without mismatch at typical (`python3 benches/divider_block.py --corner typical`, schematic) the divider draws 3.62 mA, buffers I and Q 3.23 mA each and the feedback buffer and its dummy 2.26 mA each, 14.59 mA in all against 13.13 mA before, and it divides from 0.5 to 10 GHz with a duty cycle of 49.68 %. In the typical runs of the divider bench the divider and buffers draw 1.49 mA more than attempt 16 on the same seeds, about 2.7 mW. The loop bench at typical (`signoff sim signoff/mazik.toml loop --corner typical -j 1`, extracted bank) gives 35.43 mW against the 36 mW row (32.8 mW before), with a lock error of 13.1 ps and a model agreement of 5.7 %. At fast the divider and buffers draw 1.50 mA more, so the 37.3 mW there becomes about 40.1 mW.

The larger clock couplings load the tank. The vco bench at slow on the extracted bank (`signoff sim signoff/mazik.toml vco --corner slow -j 1`) gives the highest band at 2.5136 GHz against 2.5150 GHz with the earlier cells, the lowest at 2.1154 against 2.1166 GHz, the least overlap at 190.6 % against 190.7 % and a start-up gain of 2.530 against 2.536. The highest band's 8.8 MHz over 2.46 GHz at the hot crossing with the passives low should fall by about the same 1.4 MHz, and the oscillator tables in tests/cases come from the earlier load.
