# Loop: vctrl's ripple in lock

vctrl carries a band of ripple that is there before the pump is enabled, and its frequency had not been measured in the loop. The loop bench now prints vctrl's peak amplitude at the first three reference harmonics and at twice the oscillator frequency, over the ten reference cycles of its lock window. Each amplitude is the waveform's projection on that frequency over the window, after removing a straight line, so the slow settling of vctrl does not leak into the harmonics.

| Corner | 100 MHz (mV) | 200 MHz (mV) | 300 MHz (mV) | 4.8 GHz (mV) | Run |
|---|---|---|---|---|---|
