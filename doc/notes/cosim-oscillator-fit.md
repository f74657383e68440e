# Behavioural loop: the oscillator fit with the LC law missed by 8 MHz

The first fit of the Verilog-A oscillator took f = f0 / sqrt(1 + bank + varactor), with one relative capacitance for each bank bit and a tanh for the varactor's C-V. Fitted to the oscillator table at typical (every band at the window ends, at park and 50 mV either side, schematic), it missed by up to 8.3 MHz. The misses followed the band code in a smooth bow, about +8 MHz at the top band's low window end and -3 MHz in the middle bands, so the error was in the law, not in the bank bits. A linear term beside the tanh changed nothing.

With the exponent of the law left free, the same table fits within 1.5 MHz (0.06%) and the exponent comes out at 1.11. The measured bands are closer together in frequency at the low end of the code range than the LC law with an ideal binary bank allows, because the swing and the off switches' capacitance change with the band. The fit is empirical, and the monitor bench prints its largest error at each corner as `fit_error_mhz`.
