# Noise: tail flicker overstated through the frozen points

The first estimate at typical gave -73 dBc/Hz at 100 kHz, with a 1/f corner above 20 MHz. Nearly all of it was flicker of the bias cell's beta multiplier (xcore_n_diode, xvco_diode), which reaches the tank through the oscillator's reference mirror and the tail. .noise at the frozen points gives each generator's density but not its sign, and the tail current's share changes sign with the tank voltage, so its sign was restored from .ac with a current into ib_vco.

Taken that way, the tail's flicker upconverts through the small sine part of the impulse sensitivity function (its peak sits about 0.3 rad after the zero crossing). The frozen points and the ISF predicted 6.0 MHz per mA of tail current. Two checks on the same oscillator disagreed. A current steered into the tank as the tail would steer it (40 µA times tanh of the differential voltage over 50 mV) moved the frequency by 499 kHz against the 471 kHz that the ISF predicts for it, so the ISF itself holds. A real change of the tail current, made by sinking ±20 µA more from ib_vco, moved the frequency by only 1.5 MHz per mA of tail current, and f is near its maximum at the nominal current. The frozen points cannot show how a slow tail change also moves the amplitude and the tail node's 2f0 swing.

The tail path's baseband noise (every generator in the bias cell and in the core's tail devices, referred to the ib_vco current through the .ac gain) now goes through the measured static slope, -15.3 kHz per µA of ib_vco at typical. The result is -84 dBc/Hz at 100 kHz and -110.6 dBc/Hz at 1 MHz (benches/noise.py, typical, schematic). The bias cell's flicker still sets the oscillator's close-in noise, and the loop suppresses it below 2 MHz.
