# Divider: did not divide in the first transients

The first transients of the CML divider on its own (typical, 2.4 GHz at 0.75 V through 50 Ω) never divided. With the clock gates biased at 0.9 V, the master latch's tail drain sat at 0.08 V at the operating point and the divider drew 0.84 mA instead of about 1.9 mA. With the bias raised to 1.09 V the current came back, but over the whole 10 ns run i_p and i_n were identical, and so were q_p and q_n, moving together between 1.59 V and 1.71 V.

At 0.9 V both clock devices conduct at the clock crossing, and each needed about 0.85 V of gate-source voltage, so their common source, the tail's drain, sat near ground with the L = 0.5 µm tail (0.25 V saturation voltage) deep in triode. At 1.09 V the cell was exactly symmetric and started from its balanced operating point. That state is a solution of the circuit's equations, and a transient in ngspice has no noise to push the latches off it. In silicon, mismatch and noise start the divider at once.

The cell is symmetric, with 6 fF of estimated wire load on each output. An earlier version carried 0.5 fF more on i_n so that a simulation left the balanced state, but that is a systematic I/Q asymmetry in the product cell, and the I/Q rows judge exactly that. The benches now start the divider instead. The divider bench and the divider block bench draw a 1.5 fC pulse (50 µA for 30 ps) from i_n at the start of the transient, after an operating point that leaves every AC coupling charged to its balanced level. An `.ic` on the latch outputs also starts it, but the buffers' couplings then charge to the unbalanced state and take about 10 ns longer to settle.

The clock common mode is 1.19 V at 1.8 V and the clock, data and keep devices are 16 µm wide, so the tail's drain stays above 0.29 V at typical, 0.25 V at slow and 0.36 V at fast in the transient (0.6 V tank amplitude). In the divider block bench the CML outputs are 0.2 V apart within 1 ns of the start at every corner (schematic, `python3 benches/divider_block.py`).
