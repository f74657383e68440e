# Model: lock does not hold over the temperature ramp

The temperature ramp in the model (`make temperature-ramp`) calibrates at one end of the range at 1.71 V, typical process, and then moves the temperature to the other end with the band held. Lock holds while the calibrated band still reaches 2.4 GHz inside the vctrl window. It does not hold over the whole range. Calibrated at -40 °C the search picks band 8, and lock is lost at 55 °C with vctrl at 0.495 V, the bottom of the window. Calibrated at 125 °C it picks band 3, and lock is lost at 90 °C with vctrl at 1.394 V, the top. Calibrated at 27 °C, lock holds from -40 to 77 °C.

The cause is the oscillator's drift. The oscillator tables at -40, 27 and 125 °C (vco bench deck, schematic) show the bands falling by 62 to 128 MHz at park between -40 and 125 °C, and by 83 to 166 MHz at vctrl = 0.45 V, while one band tunes over 54 to 99 MHz across the whole window. Park follows the varactor's threshold (1.10, 0.99 and 0.82 V), but at 125 °C the bottom of the window lies only 0.37 V below park, where the varactor has not reached its smallest capacitance. A wider window cannot hold lock, because the drift exceeds the band's whole tuning range.

Lock over the whole range needs either a recalibration, or an oscillator whose drift over temperature is smaller than one band's range. The recalibration could be triggered when vctrl nears a window end or on lock_lost. That is a change to the control logic and the oscillator, not to the model, so it is left open and listed.
