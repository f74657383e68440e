# div8 counter too slow for 300 MHz at ss

The first div8 domain held a 12-bit binary counter with a registered Gray copy, which the reference domain synchronised and converted back. Synthesised alone with Yosys onto sky130_fd_sc_hd at ss_100C_1v60 and timed in OpenSTA with an ideal clock and no wires, its carry chain left 34 ps of setup slack against a period of 3.33 ns less 5%. Placement, wires and the clock tree would take that and more.

The domain now holds a 16-state Johnson counter, which is a shift register with one inverter. The reference domain decodes the synchronised state and accumulates its advance, about 3 states a reference cycle, into the 12-bit count. The same Yosys and OpenSTA run gives 2.18 ns of slack on it. The logic bench gives the same counts as before (771 for a band at 2.410 GHz).
