# Loop: the transistor loop is faster than planned

The whole transistor loop at typical locks, but its response to the 0.2 ns reference step is clearly faster than the plan's loop. Fitted outside the bench to the continuous-time linear loop (Icp 100 µA, R1 32 kΩ, C1 16 pF, C2 1.2 pF, N = 24) with the loop gain as the only free parameter, the step response matches a gain 1.88 times the nominal one within 8 % of the step, which puts the closed-loop bandwidth near 3.6 MHz. The bandwidth row allows 1.4 to 2.8 MHz. The same fit gives 1.52 times nominal at the slow corner (about 3.0 MHz) and 2.32 times at the fast corner (about 4.3 MHz). The fully behavioural loop, built with the plan's values, fits a gain of 0.90 within 9 %, its XSPICE edges being quantised to the 10.4 ps time step.

Swapping one transistor block at a time into the behavioural loop shows where the gain comes from. The fitted gains are 1.44 with the transistor oscillator, 1.22 with the transistor PFD, 0.94 with the transistor pump, and between 0.90 and 1.06 with each of the other blocks (the behavioural loop alone gives 0.90). The oscillator's lock point search gives about -100 MHz/V at its lock point (0.95 to 0.97 V, band 7), against the plan's -65 MHz/V, and the cycle-by-cycle frequency of the whole loop against vctrl during acquisition gives -102 MHz/V between 0.73 and 0.89 V. The whole loop also settles at a C1 voltage near 0.9 V, 65 to 70 mV below the lock point that the oscillator bench finds. The part from the PFD has not been explained yet, and the fits with behavioural edges carry about 10 % of scatter.

This is not fixed. Either the pump current can come down to about 65 µA, which keeps Icp times the oscillator gain at the plan's value, or the varactors can be made smaller so that the gain at the lock point returns to about -65 MHz/V. The pump change is the smaller one, because it moves neither the tuning range nor C2. The runs are `python3 benches/loop.py --corner typical` and `python3 benches/loop.py --behavioural LIST`, with the step responses in each run's `*_step.csv`.
