# Flow: setup at the slow library corner

The first run of `flow/run.py` missed setup at the slow corner (ss_100C_1v60 with the 5% derate) by 0.32 ns. The worst path ran from the Johnson state's synchroniser through the decode of the state, its negation, the advance against the last state and the 12-bit add into the reference domain's div8 count, all in one 10 ns cycle. The decoded state is now registered before the accumulator. The count moves one cycle later, which a difference over a window does not see.

The second run met setup by only 0.05 ns. The worst path then ran from the sequencer's window start through the subtraction that forms the window's count, the comparisons against the threshold and the last trial, and the state machine into the trial registers. The window's count is now a register, and the COUNT state judges it one cycle after its 256 cycles, so the count covers the same 256 cycles as before. The third run met setup by 0.62 ns at slow and 1.99 ns at fast, and hold by 0.28 and 0.12 ns. The logic bench (261 checks), the reset test and the monitor bench at typical passed after both changes.
