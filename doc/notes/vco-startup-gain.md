# Oscillator start-up gain at slow

The start-up gain is the core's negative conductance over the loss of the bank, coil and load, from an AC run at the DC point. With a single 2 mm pair device a side (L = 0.18 µm) it read 2.23 at slow with Q = 8, against the 2.5 of the plan. The tank also oscillated with a differential peak of only 0.47 V at slow.

Two things set it. At 125 °C in the ss corner the pfet_01v8 pair reaches only gm/ID of about 11 at 2 mA, and a wider device adds more capacitance than gm (the tank has about 1.5 pF of differential room for it). The kit model also puts 50 Ω of body resistance (rbodymod = 1) in each instance, whatever its width, so the drain junction of a wide device loads the tank through it. The core's conductance fell from -11.0 mS at 1 MHz to -9.5 mS at 2.4 GHz.

The pair is now 1.5 mm a side at L = 0.25 µm, split into four blocks of 375 µm that each have their own well tap. The start-up gain is 2.55 at slow for the band nearest 2.4 GHz at park, and the least differential peak rose to 0.55 V (hand runs of benches/vco.py, schematic). The lowest band at the top of the window oscillates near 2.09 GHz, where the coil's Q falls to about 7, and shows 1.91 at slow. That case stays below 2.5 with a 4 mA tail.
