# Feedback chain free-running with the tank still

The constraints timed fb_clk at 120 MHz and div8 at 360 MHz as the rates of a free-running divider, while the divider's own note had recorded its CML stage ringing at 3.6 to 4.4 GHz with the tank still on earlier cells, and nothing had measured whether the feedback buffer and the TSPC stages follow such a ring. `benches/free_running.py` now runs the whole chain as `netlist/pll.sp` connects it. The deck takes the PLL netlist, renamed mazik_pll_still, and ties each tank node to vss by a 0 V source, which is where the coil's centre tap holds the tank before the oscillator starts. The core stays enabled and biased, with its tail current flowing into the two sources. The bias, the CML divider, both output buffers with their spine loads, the feedback buffer and its dummy, both TSPC divide-by-two stages, the divide-by-three, the PFD, the pump and the filter are the schematic cells with the netlist's wire loads, and a clkinv_8 of the logic loads each of ref_clk, fb_clk, div8 and phase_wide. The reference runs at 100 MHz, enable and bias_en are high, park is high and the pump is off, as in the band search. A 1.5 fC pulse on i_n leaves the balanced state, as in the divider bench. A second start sets the CML outputs to one state of their cycle at full swing (0.4 V) in place of the pulse, which asks whether a ring that has once started keeps running. Each run is a trap transient of 120 ns with a 3 ps step, 64 steps a period at 5.2 GHz, judged from 20 ns on. A node counts as running when it crosses its threshold (0 V for the CML difference, vdd/2 for the others) with at least 5 mV, or 80% of half the supply, on each side and at least four rising edges. The spread is the range of its cycle lengths over their mean.

`make divider-free-running` makes every run below but the mismatch samples, one ngspice at a time.

## Tank still

| Corner | CML difference | Feedback buffer rests at | div4 | div8 | fb | fb_clk | phase_wide high | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| typical | 0 V | 0.140 V | vdd | 0 V | 0 V | 0 V | all the time | 196 |
| fast | 0 V | 0.137 V | vdd | 0 V | 0 V | 0 V | all the time | 198 |
| slow_cold | 0 V | 0.023 V | vdd | 0 V | 0 V | 0 V | all the time | 181 |

No node makes a single edge after 20 ns at any corner (`python3 benches/free_running.py --corner C`, schematic, kit mismatch off). The kick dies within about 4 ns. Started at full swing (`--full-start`), the CML difference falls from 0.4 V to 6 mV in the first nanosecond at fast and then decays on, and every node rests at the same levels as above (CPU 232, 193 and 203 s at fast, slow_cold and typical). The latches of today's cells do not form a ring with the clock gates at their common mode, so the chain gives no free-running rate at all. The device that ends the ring was not separated. The cells have changed since the ring was seen by larger clock couplings and pairs.

With the kit's mismatch on (seeds 1 to 4 at fast, `--seed N --stop 60e-9`, so judged over 40 ns), the CML difference settles at -0.2, 5.5, -4.9 and -4.0 mV and stays there, the feedback buffer rests at 0.107 to 0.165 V, and no node toggles (CPU 143, 130, 152 and 178 s). Four seeds at one corner are a look and not a mismatch run.

## Chain after a ring

In case a later cell or a sample does ring, `--drive HZ SWING` replaces the CML divider by quadrature sines through the latches' 225 Ω loads, centred 0.16 V under vdd, at 4.4 GHz, the top of the earlier cells' rates, and at 5.2 GHz. Each run is 80 ns, judged over 60 ns.

| Corner | Drive | Feedback buffer (MHz) | div4 (MHz) | div8 (MHz) | fb_clk (MHz) | Largest spread | phase_wide high | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| fast | 5.2 GHz, 0.4 V | 5200, 312 edges | 2600 | 1300 | 433.3, 26 edges | 1.2% (div4) | all the time | 183 |
| fast | 4.4 GHz, 0.06 V | 4400, 264 edges | 2200 | 1100 | 366.7, 22 edges | 1.0% (div4) | not saved | 189 |
| typical | 4.4 GHz, 0.4 V | 4400, 264 edges | 2200 | 1100 | 366.7, 22 edges | 1.0% (div4) | not saved | 234 |
| slow_cold | 4.4 GHz, 0.4 V | 0, swings 1.05 to 1.64 V | 0 | 0 | 0 | | not saved | 164 |

At fast and typical every stage follows cleanly, rail to rail, and the ratios are 1, 2, 2 and 3 within 0.01%. The feedback buffer follows 4.4 GHz at fast from a 56 mV difference, about the earlier ring's 61 mV there. At slow_cold its output swings 1.05 to 1.64 V and never reaches the first TSPC stage's threshold, so nothing after it moves. A ring of 4.4 to 5.2 GHz would therefore run div8 at 1.1 to 1.3 GHz and fb_clk at 367 to 433 MHz at fast and typical. The spread of 1.0 to 1.2% is one to two time steps on div4's 385 to 455 ps period.

## Constraints

The logic cannot close at those rates. With div8 at 0.769 ns and fb_clk at 2.31 ns, OpenSTA on the recorded routed netlist leaves the Johnson counter's shift path at -0.46 ns at the slow library corner and the fb_clk domain's reference timeout at -3.65 ns, and the counter's sky130hd dfrtp_1 alone needs 1.13 ns of clock to Q and setup at ss_100C_1v60. The SDC therefore keeps div8 and fb_clk 7.6% above the highest band at the fast corner (335 and 112 MHz), no longer calls that the free-running rate, and the flow document states why the free-running rate is not timed and what the logic does with a stopped, too fast or erratic div8 or fb_clk. Every case ends in cal_fail. A still chain is caught by the watchdog, a chain at 1.1 to 1.3 GHz by the count range (2,816 to 3,328 against 650 to 880), and any count left by an erratic clock by the step test between trials or the lock timeout, since phase_wide stood high throughout every run above in which it was saved. The flow was not rerun, because the periods did not change. Whether vctrl below the window's low end, with the pump running after a failed lock, lifts the oscillator above 2.677 GHz at fast was not measured.
