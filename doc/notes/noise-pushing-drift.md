# Noise: supply pushing depended on the fitting window

The first pushing run at typical (10 mV, 10 MHz on VDD, 3 cycles of the tone, idle pump and filter on vctrl) gave 297 kHz of peak deviation when fitted from 20 ns, and 90 to 144 kHz when fitted from 60 or 100 ns. vctrl fell by 26 mV as the oscillation started and recovered over about 100 ns through R1, and that drift leaked into the fit at 10 MHz.

The run is now preceded by 15 ns without the tone, which measures the dip. The main run starts vctrl above its lock value by the dip, with C1 at the lock value, and the fit removes a fourth-order drift. Fitted from 20, 60 and 100 ns the deviation is 93.5, 92.9 and 90.1 kHz, each with a standard error under 0.2 kHz (benches/noise.py, typical, schematic). The two runs take 54 s of CPU. The spread of 4% with the window is the uncertainty that remains.
