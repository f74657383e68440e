# Pump bench: how it measures, and what went wrong on the way

The pump bench (`benches/pump.py`) runs the PFD, the pump and the filter on transistors at the locked vctrl, closed through a behavioural oscillator that stands for the oscillator and divider outside the blocks under test. Every run, and so every mismatch sample, measures its own lock point and gain, since benches share no results.

| Step | What runs | CPU at fast on this machine |
|---|---|---|
| Lock point | one ngspice run of the oscillator with its bias and divider load: the band search at park with the logic's threshold (a count above 764), then two transients 60 mV apart about the guessed lock point | 7 to 11 s |
| Zero-charge offset | PFD and pump with vctrl held at the lock point, one reference cycle at 0 and one at 20 ps of phase error, and the secant's zero | 4 s |
| Closed loop | PFD, pump, filter and the bank's varactors on vctrl, started at the zero-charge offset, four reference cycles | 6 s |
| Charge sweep | -50 to +50 ps in 5 ps steps, three cycles each, vctrl held; only when no mismatch sample is asked | 60 s |

The static phase error is the mean edge offset (ref_clk minus fb_clk) over the loop's last three cycles, and the bench prints its drift from the first two cycles to the last two as a check that the loop started settled. The spur comes from vctrl's first ten reference harmonics over the same three cycles, with a steady drift removed, by narrowband FM at the measured gain. With five loop cycles, a sample's whole run took 17 to 33 s of CPU in the 20-sample runs, two samples at a time on a shared machine. With four, hand runs without mismatch took 18.7 s at ss cold and 24.7 s at ff hot.

Three faults of the bench itself were found and mended:

- The first closed loop started with the feedback clock high at the operating point, so the DN flip-flop set at once and put a 0.4 V step on vctrl before the first reference edge. Both clocks now start low, with the first edges a quarter period in.
- The reference came from a PWL source and the feedback from the behavioural divider's tanh edge. The two input buffers then delayed them differently, by about 6 ps, which moved the loop's offset at the flip-flops away from the offset found at the inputs. Both clocks now have the same tanh edge.
- The charge of each cycle, integrated from the held source's current, moved by up to 1.5 fC from one phase error to the next when the step was allowed to grow to 200 ps, because the pump's current pulses fell between a few time points. A source on its own resistor now forces a time point every 20 ps through each cycle's pulses, and the sweep's steps are smooth within 0.07 fC.
