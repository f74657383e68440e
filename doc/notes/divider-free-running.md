# Divider: free-running with the tank still

With the tank still, the CML divider's clock gates rest at their common mode, so both clock devices of each latch conduct and the two latches form a ring. The divider bench shows what that ring does on transistors. In the first mismatch sample of each corner it repeats its deck with the tank source at 0 V and the kit's mismatch switched off, so the tank holds its DC level of 0 V through the coil, kicks i_n as in the clocked run, and prints the divider's output rate (`free_running_mhz`, 0 when it does not keep toggling), its differential swing, and the rate and levels of the feedback buffer's output and of the first TSPC stage's output (div4).

| Corner | Divider (MHz) | Swing (mV) | Feedback buffer | div4 (MHz) |
|---|---|---|---|---|
| typical | 3608 | 5 | rests at 1.79 V | 0 |
| slow | 0 | 0 | rests at 1.70 V | 0 |
| fast | 4366 | 61 | toggles, 0.48 to 1.93 V | 2182 |

The figures come from the divider bench with no mismatch (schematic). The ring sits close to the point where it starts, so its amplitude is small (millivolts at typical, tens of millivolts at fast) and a sample's mismatch or a few millivolts of clock common mode decides whether it runs at typical. At fast the feedback buffer turns it into full CMOS swing and the first TSPC stage divides it, so the feedback divider does run from a dead oscillator, and the oscillator watchdog, which only looks for div8 toggles, passes. At typical and slow the feedback buffer's output rests near vdd instead, and nothing after the divider toggles. Either way the oscillator cannot be judged by div8 toggling alone, and the control logic judges it by its count.

The table above came from an earlier version of the cells. With the cells before the I/Q margin changes the rate without mismatch was 4379 MHz at typical, while the first mismatch sample's own mismatch gave 4274 MHz. With the present cells (larger clock couplings and buffers) the divider does not keep running at any corner without mismatch (divider bench, first sample of each corner, schematic). The runs with mismatch were not repeated with the present cells.

The whole feedback chain with the tank still, and whether the buffer and the TSPC stages follow a ring, is measured in the note on the feedback chain free-running with the tank still.
