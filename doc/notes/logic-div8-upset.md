# div8 Johnson counter did not correct itself

The eight-bit Johnson counter on div8 shifted with one inverter, so any of its 240 states outside the legal sixteen stayed in a cycle of its own until presetn. A single-bit upset in the middle of a run of ones or zeros put it there, and every later calibration read advances that no band gives. On the earlier logic the new case div8_states finds 240 states that never reach the sequence, and div8_upset, which flips one bit after lock (00000001 to 00000101), ends the next calibration on code 7 instead of code 8 with no flag.

Bit 5 now takes the majority of bits 4, 0 and 5 instead of bit 4 alone. On the legal states the majority equals bit 4, so the sequence and the one-bit-a-step property are unchanged. An exhaustive search here over the next-state function of one bit found no function of that bit's own input and one other bit that corrects the counter. With two other bits it found 16, all majorities, reaching the sequence within 13 or 19 edges, and this one takes 13. div8_states sets each of the 256 states through the simulator, and every one reaches the sequence within 13 edges and then follows it. div8_upset passes with the next calibration on the expected band.

The majority gate is now the slowest path of the div8 domain, with 0.67 ns of setup slack at the slow library corner against the 360 MHz that the SDC sets, where the shift paths keep about 1.5 ns. The domain therefore closes at slow up to about 475 MHz instead of about 780 MHz (doc/flow.md).
