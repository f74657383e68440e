# phase_wide missed wide DN pulses

The first phase_wide sampled the wide-error latch on the reference edge. At slow, fb leading by 1.5 ns was not flagged, while the reference leading by 1.5 ns was. A wide DN pulse ends at the reference edge, so it could be found by its delay line only a few tens of picoseconds before the sample that was meant to count it.

The fix moves the sample about 0.5 ns after the reference edge (0.35 ns at fast, 0.77 ns at ss cold), when both pump pulses have ended, and clears the latch just after it. A wide DN pulse is then counted at its own reference edge, and a wide UP pulse, which is found later in its cycle, at the next one. The clear ends before the earliest wide UP pulse can be found (by 40 ps at ff hot, the tightest case), and the latch gives the clear priority over a wide pulse that is still high.

The first version of the sample latch had a keeper that was always on, and a sample pulse three inverters long, under 100 ps, could not overpower it, so phase_wide stayed high at every offset. The keeper is now clocked off while sampling, and the pulse spans five inverters (150 ps at typical, 110 ps at fast).
