# Model: jitter and supply jitter at the crossings

The model bench meets the jitter and supply jitter rows at the three sign-off corners (0.41, 1.17 and 1.23 ps rms, 0.22, 0.66 and 1.89 ps pk-pk at typical, slow and fast). At all four crossings it does not. Jitter is 7.1 to 11.2 ps rms and supply jitter 9.4 to 10.2 ps pk-pk, because the oscillator's pushing for 10 mV at 10 MHz is 675 to 737 kHz against 16 to 134 kHz at the corners, and its phase noise through the loop at 1 MHz is about 15 dB worse.

The pushing is a property of the oscillator at those conditions, not of the hand runs. Repeated alone with hand-built headers, the pushing run gives 48.3 kHz at slow, as in the sign-off run, and 714.7 kHz at slow_passives_low, which differs from slow only in its passives. There the tank swings 1.00 V against 0.75 V at slow, and vctrl's own ripple explains only about 100 kHz, so the supply reaches the tank mainly through the core and its tail. The review's finding on device voltages already asks for the tank swing to be limited where the tail current is highest, which is the likely fix. It belongs to the oscillator, and the model only reports it. All figures are estimates from the oscillator's impulse sensitivity and `.noise` at frozen bias points.
