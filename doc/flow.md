# Control logic flow

The control logic `mazik_ctrl` goes through the stock OpenROAD flow for sky130hd by one script, `flow/run.py`. Synthesis reads the SystemVerilog in `rtl/` with read_slang. The flow repairs at two library corners, slow (ss_100C_1v60) and fast (ff_n40C_1v95), with a hold margin of 0.1 ns. The script then writes the routed netlist with its antenna diodes, and OpenSTA times it against the flow's SPEF at each corner with that corner's Liberty alone. It prints the worst setup and hold slack at each corner, the violation count of the last detailed routing pass, the cells, area and die of the finished design, and the user and system CPU of each flow step from the end of its log (also written to cpu.txt in the work folder). A missing log, netlist or report, a fault found by check_setup, or any OpenSTA line it does not expect stops the script with an error. `make flow` runs it in build/flow, and the sign-off runs it as the bench flow.

| File | Holds |
|---|---|
| flow/config.mk | design, platform, corners, margins, floorplan, placement density and padding |
| flow/fastroute.tcl | global routing layers and their adjustments |
| flow/constraint.sdc | clocks, derate, crossings, port budgets |
| flow/run.py | the flow, the routed netlist, OpenSTA at each corner, the routing count, the CPU of each step |

## Constraints

Every delay is derated by 5%, early by 0.95 and late by 1.05. fb_clk and div8 are constrained 7.6% above their rates in the highest band at the fast corner, 2.677 GHz at the low end of the vctrl window (vco bench, extracted bank), which gives 112 and 335 MHz.

| Clock | Period (ns) | Rate in lock | Highest band at fast |
|---|---|---|---|
| pclk | 10.0 | at most 100 MHz | |
| ref_clk | 10.0 | 100 MHz | |
| fb_clk | 8.333 | 100 MHz | 112 MHz |
| div8 | 2.778 | 300 MHz | 335 MHz |

The div8 and fb_clk domains are not timed at a free-running rate of the feedback divider. With the tank still, the divider and everything after it stand still at typical, fast and slow_cold, and a start at full swing dies within a nanosecond (schematic, see the note on the feedback chain free-running with the tank still). Both clocks then stop, and the watchdog raises cal_fail 32 reference cycles after the start-up wait. The earlier cells' CML stage rang at 3.6 to 4.4 GHz. Driven in its place at 4.4 and 5.2 GHz, the feedback buffer and the TSPC stages follow at fast and typical, which would put div8 at 1.1 to 1.3 GHz and fb_clk at 367 to 433 MHz, and at slow_cold the buffer does not follow 4.4 GHz. The logic cannot be timed there. OpenSTA was run by hand on the routed netlist and SPEF of the datasheet's flow run of this RTL (`flow_typical`), with these constraints and only the two periods changed, div8 to 0.769 ns and fb_clk to 2.31 ns. With today's periods the same script gives that run's own worst div8 paths, 0.844 ns of setup slack at slow and 1.994 ns at fast.

| Path at div8 0.769 ns, fb_clk 2.31 ns | Slack at slow (ns) | Slack at fast (ns) |
|---|---|---|
| Johnson counter, one bit to the next | -0.462 | 0.333 |
| div8 reset release (recovery) | -1.165 | -0.015 |
| fb_clk domain, reference timeout | -3.654 | 0.400 |
| fb_clk reset release (recovery) | -0.085 | 1.356 |

The counter's sky130_fd_sc_hd__dfrtp_1 alone takes 0.83 ns from clock to Q and 0.30 ns of setup at ss_100C_1v60, more than the 0.77 ns period, so a shift register of that flip-flop cannot close there whatever its placement.

The logic still judges such an oscillator dead, since none of its judgements rests on these two domains keeping time.

| Clock seen | What the logic does |
|---|---|
| div8 stopped | the watchdog raises cal_fail when the count does not move for 32 reference cycles |
| div8 at 1.1 to 1.3 GHz, counted correctly | the Johnson state advances 11 to 13 a reference cycle, read correctly up to 15, so a trial counts 2,816 to 3,328 against the accepted 650 to 880, and the first trial raises cal_fail |
| div8 miscounted or erratic | a count outside 650 to 880, or two successive trials less than 3 counts apart, as a rate that no band code moves gives, raises cal_fail |
| a count that passes both by chance | the loop is released, but lock needs 128 consecutive reference cycles with phase_wide low, and phase_wide stood high throughout the runs with fb_clk still and with fb_clk at 433 MHz, so the lock timeout, its retry and a second timeout raise cal_fail |
| fb_clk stopped or too fast after that cal_fail, with the loop released | the monitor judges every window, a window with no answer counts zero, and a count outside MON_LOW to MON_HIGH or none raises freq_err |

A free-running rate of 1.6 GHz or more would alias in the Johnson decode, and 1.854 to 1.944 GHz would give trial counts inside the accepted range. No ring near those rates has been seen, since the earlier cells' ring reached 4.4 GHz (div8 at 1.1 GHz), and the step test between trials and the lock timeout would still fail such a calibration.

The clocks are asynchronous. Every crossing goes through a two-flop synchroniser or a toggle handshake, so no crossing has a hold check, and its data delay is held under one period of the capturing clock, without clock latency. A handshake loads its data two synchroniser stages after the request, so this bounds the skew among its bits well inside that time. The Johnson state from div8 to ref_clk is held under one div8 period, so a sample sees at most one bit in flight. presetn is asynchronous and is released in each domain by that domain's own synchroniser. osc_en also resets the feedback domain's reference timeout through a synchroniser of its own, so the path from osc_en to it is a crossing from pclk to fb_clk under the same bound. park and pump_en leave through a gate driven by a pclk flop, which is a crossing from pclk to their ref_clk output budget. The APB ports have 30% of the bus period outside, the outputs to the analog side 20% of their clock's period, and phase_wide, which enters a synchroniser, only its setup to ref_clk.

## Placement and routing

The core is sized for 35% utilisation, which gives a die of 311.95 µm square on this RTL (307.16 µm on the earlier one). Every cell is padded by two sites on each side in global placement and one in detailed placement, so no two cells abut, and the padded cells fill 55% of the core. The placement density of 0.56 spreads them evenly over all of it. Global routing holds back half of met1 and 0.2 of the other layers (flow/fastroute.tcl), against 0.2 on every layer in the platform's file.

| Setting | Value | Reason |
|---|---|---|
| CORE_UTILIZATION | 35 | die of 311.95 µm on this RTL |
| PLACE_DENSITY | 0.56 | the padded cells fill 55% of the core, so they spread over all of it |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT | 2 | padded cells leave room for the detailed placer's gaps |
| CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1 | no two cells abut |
| met1 adjustment in global routing | 0.5 | pin access takes met1 tracks that global routing does not see |

With a density of 0.55 and no padding, the cells covered about two thirds of the core in abutting runs. Pin access then checked the access patterns of each pair of neighbours, and each of its three runs (once in global routing, once before detailed routing and once more after antenna diodes) took about 125 s of CPU. Every sky130hd pin is on li1 and lands on met1, so abutting cells crowd met1 between the rails, and the first detailed routing pass ended with 1,562 violations, 1,290 of them on met1. Routing needed eight passes and an antenna repair, and took 779 s of the flow's 1,033 s. With the padding each pin access run takes 60 to 70 s, and the first pass ends with about 900 violations and converges in five passes. A second detailed routing seed gave the same route, and runs at 34% utilisation, a slightly different placement, kept the same gains, so they do not rest on one seed. Whether an antenna diode is needed after routing depends on the route, and when it is, pin access and a short reroute add about 90 s. doc/notes/flow-route-cpu.md has the runs that separate the settings.

## Results

The figures below come from `signoff sim signoff/mazik.toml flow -j 1 --out build/sim/flow2` with FLOW_CORES=1 on the RTL with the enable handshake, the self-correcting div8 counter and the repeated search trial (2,952 cells after synthesis). The earlier RTL (2,774 cells after synthesis) was rerun the same way just after, in a copy of the project at the earlier commit, and gave the same route and slack as recorded before with four threads. Both ran on this machine with other work beside them.

| Figure | Earlier RTL | This RTL | Limit |
|---|---|---|---|
| Worst setup slack at slow (ns) | 0.84 | 0.67 | at least 0 |
| Worst setup slack at fast (ns) | 1.99 | 1.99 | at least 0 |
| Worst hold slack at slow (ns) | 0.30 | 0.24 | at least 0 |
| Worst hold slack at fast (ns) | 0.10 | 0.09 | at least 0 |
| Routing violations after detailed routing | 0 | 0 | 0 |
| Cells without fill and taps | 3,002 | 3,175 | |
| Area of cells (µm²) and utilisation | 37,606, 41% | 39,126, 41% | |
| Die (µm) | 307.16 square | 311.95 square | |
| Violations after the first detailed routing pass | 892 | 883 | |
| Detailed routing passes | 5 | 5, then one antenna diode and three more | |
| User CPU of the flow's steps (s) | 371 | 487 | |
| of which global routing (s) | 80 | 81 | |
| of which detailed routing (s) | 226 | 348 | |
| User CPU of the whole script (s) | 388 | 503 | |
| Wall time (minutes) | 6.7 | 8.6 | |

Most of the extra CPU is in detailed routing, which on this RTL went on after its five passes with an antenna diode and three more passes, where the earlier route needed none.

The worst setup path at slow is now the div8 counter's majority gate, from bit 5 through a maj3_1 back to bit 5, with 0.67 ns left of the 2.78 ns period. The plain shift paths keep about 1.5 ns. The div8 domain therefore closes at slow up to about 475 MHz, against about 780 MHz for the shift register alone, and both are below the 1.1 to 1.3 GHz that a free-running CML stage could give (design review row 39). The SDC still times div8 at 360 MHz.

The first run on the earlier settings missed setup at the slow corner by 0.32 ns, in the reference domain's decode of the Johnson state, which fed its 12-bit count in the same cycle. A second run, with the decode registered, missed nothing but met setup by only 0.05 ns, from the sequencer's subtraction of the window start into its trial decisions. The window's count is now registered as well, and each trial is judged one cycle after its 256 cycles. Both changes are in the logic bench and the monitor bench, which passed after them.
