# phase_wide threshold at ss cold

With the delay line at 1.04 ns (typical), fb leading or lagging by 1.5 ns was not flagged at ss, -40 °C, 1.71 V. There the pulses are 1.79 ns wide, and the delay line's pfet, starved by its length, took 1.72 ns. The sign-off corners passed.

The delay of a starved stage moves by a factor of about 2.4 between fast and ss cold, and an RC stage of res_high_po and MIM moved as much in the same check, because the passive corners follow the MOS corners. Putting an nfet-timed stage in series balanced hot against cold, but did not narrow the overall spread.

The MIM was reduced from 3.0 µm to 2.6 µm square, which sets the delay to 0.85 ns at typical, 0.60 ns at fast, 1.16 ns at slow and 1.40 ns at ss cold. The 0.3 ns offsets (pulses of 0.48 to 0.6 ns) stay unflagged and the 1.5 ns offsets flagged at all five conditions of the block bench.
