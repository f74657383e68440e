# Control logic flow

The control logic `mazik_ctrl` goes through the stock OpenROAD flow for sky130hd by one script, `flow/run.py`. Synthesis reads the SystemVerilog in `rtl/` with read_slang. The flow repairs at two library corners, slow (ss_100C_1v60) and fast (ff_n40C_1v95), with a hold margin of 0.1 ns. The script then writes the routed netlist with its antenna diodes, and OpenSTA times it against the flow's SPEF at each corner with that corner's Liberty alone. It prints the worst setup and hold slack at each corner and the violation count of the last detailed routing pass. A missing log, netlist or report, a fault found by check_setup, or any OpenSTA line it does not expect stops the script with an error. `make flow` runs it in build/flow, and the sign-off runs it as the bench flow.

| File | Holds |
|---|---|
| flow/config.mk | design, platform, corners, margins, floorplan density |
| flow/constraint.sdc | clocks, derate, crossings, port budgets |
| flow/run.py | the flow, the routed netlist, OpenSTA at each corner, the routing count |

## Constraints

Every delay is derated by 5%, early by 0.95 and late by 1.05. fb_clk and div8 are constrained at the fastest rates they reach, which is a free-running divider, not at their rates in lock.

| Clock | Period (ns) | Rate in lock |
|---|---|---|
| pclk | 10.0 | at most 100 MHz |
| ref_clk | 10.0 | 100 MHz |
| fb_clk | 8.333 | 100 MHz |
| div8 | 2.778 | 300 MHz |

The clocks are asynchronous. Every crossing goes through a two-flop synchroniser or a toggle handshake, so no crossing has a hold check, and its data delay is held under one period of the capturing clock, without clock latency. A handshake loads its data two synchroniser stages after the request, so this bounds the skew among its bits well inside that time. The Johnson state from div8 to ref_clk is held under one div8 period, so a sample sees at most one bit in flight. presetn is asynchronous and is released in each domain by that domain's own synchroniser. The APB ports have 30% of the bus period outside, the outputs to the analog side 20% of their clock's period, and phase_wide, which enters a synchroniser, only its setup to ref_clk.

## Results

The figures below come from `python3 flow/run.py --cores 2` on the RTL of this commit (2,774 cells after synthesis, 37,700 µm² of cells at 41% utilisation), in 9.6 minutes on this machine.

| Figure | Slow | Fast | Limit |
|---|---|---|---|
| Worst setup slack (ns) | 0.62 | 1.99 | at least 0 |
| Worst hold slack (ns) | 0.28 | 0.12 | at least 0 |
| Routing violations after detailed routing | 0 | | 0 |

The first run missed setup at the slow corner by 0.32 ns, in the reference domain's decode of the Johnson state, which fed its 12-bit count in the same cycle. A second run, with the decode registered, missed nothing but met setup by only 0.05 ns, from the sequencer's subtraction of the window start into its trial decisions. The window's count is now registered as well, and each trial is judged one cycle after its 256 cycles. Both changes are in the logic bench and the monitor bench, which passed after them.
