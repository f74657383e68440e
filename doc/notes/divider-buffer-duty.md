# Divider buffers: duty cycle off 50 % and moving with the corner

The first CML-to-CMOS buffers did not hold a 50 % duty cycle at the spine. An NMOS pair over PMOS mirrors feeding current comparators gave 57.4 % at typical, because the comparator nodes slewed at only 3 to 5 V/ns and rose and fell at different rates. A pair with self-biased PMOS loads gave 63.2 %, and after adding a second inverter and a cross-coupled pair after the first inverters it gave 49.9 % at typical but 53.8 % at slow and 47.9 % at fast.

In each version the first inverter compared a slow single-ended edge with its own threshold. With PMOS loads, the stage's common mode sits one PMOS gate-source voltage below vdd, so it moved from 0.85 V at slow to 1.04 V at fast while the first inverter's threshold stayed near 0.87 V. At about 7 V/ns on the stage node, that offset moves the rising and falling crossings in opposite directions by up to 20 ps. A cross-coupled pair after the first inverters keeps their crossing differential but does not make the single-ended edges symmetric, so it did not help.

The stage now has res_high_po loads and is AC coupled into the first inverters, whose inputs are biased through 20 kΩ from a replica inverter (one finger of a first inverter with its input on its output). The input therefore swings about the inverter's own threshold at every corner. The cross-coupled pair after the first inverters is gone (removing it narrowed the spread from slow to fast from 1.5 to 0.7 points), the second inverter has the same fan-out as the driver so that their skews cancel, and the driver's p/n ratio of 2.8 centres what remains. The duty cycle is now 50.03 % at typical, 50.52 % at slow and 49.97 % at fast (schematic, `python3 benches/divider_block.py`).

The replica later failed under mismatch, because one small replica's threshold differs from each first inverter's by tens of millivolts. The first inverters now take their bias from their own outputs, and the driver's nfet was re-centred (see the note on the divider's mismatch). The figures above are those of the replica version.
