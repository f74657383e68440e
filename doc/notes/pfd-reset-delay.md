# PFD: explicit reset delay

The specification asks for a tri-state PFD with a reset delay, but the first PFD reset both flip-flops through a NAND and one inverter. Its on-time was the logic depth alone, shortest at fast, where the pump's switched nodes must settle within it.

The reset now passes two inverters between the NAND and the driver that clears the arming nodes. The first try used minimum inverters (1/0.5 µm), which added about 100 ps at slow and gave an on-time of 315 ps at zero offset, above the 300 ps that the static phase error budget allows. Tapered inverters (2/1 µm, then 3/1.5 µm into the 3/1.5 µm driver) added 52 ps at fast and about 75 ps at slow. With the later threefold widening of the timing path (see the note on PFD mismatch) the delay stages are 6/3 and 9/4.5 µm.

| Figure at zero offset (`benches/pfd_block.py`, schematic) | Typical | Slow | Fast |
|---|---|---|---|
| On-time (ps) | 219 | 270 | 166 |
| Reset rising after the later flip-flop (ps) | 113 | 148 | 80 |
| Width gain near zero, offsets of 5 to 20 ps | 1.12 to 1.20 | 1.08 to 1.15 | 1.15 to 1.22 |

At fast, with vctrl at the lock point (1.13 V), both switch currents reach 120 µA, 95% of the pump current of 125 µA, before the reset rises: UP 11 ps and DN 21 ps before it at zero offset, and the later pulse still 7 ps before it at offsets of ±50 ps. The charge against phase error is linear through zero with no dead zone at every corner (the pump bench's sweep from -50 to +50 ps, in the note on the pump gain).

At the crossings the on-time is 307 ps at ss, -40 °C and 1.71 V, 7 ps above the 300 ps that the budget sets at the slow corner, and 209 ps at ff, 125 °C and 1.71 V (`benches/pfd_block.py`, which lists the first as a miss of its own limit). The static phase error there is small, 1.8 ps at ss cold and -5.0 ps at ff hot in the pump bench's hand runs without mismatch, so the delay was not shortened at the cost of the margin at fast.

The reset pull-ups of both flip-flops were later widened from 4.5 to 6.5 µm, which shortens the time from the reset to the end of the pulses and leaves the reset's timing after the later flip-flop as it was. The on-time at ss cold is now 256.7 ps in the block bench (see the note on the on-time at ss cold).
