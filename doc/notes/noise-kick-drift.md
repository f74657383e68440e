# Noise: kick phase shifts swamped by the oscillator's drift

The first impulse sensitivity run at typical (band 7, vctrl 0.967 V, 48 kicks of 20 fC, 16 cycles apart) fitted every zero crossing of the transient with one line and a quadratic term. The even part of each pair of opposite kicks came out 1.6 times the odd part, so the kicks looked far from small, and it moved smoothly from kick to kick.

The cause was the oscillator's own drift, not the kicks. With the idle pump and filter on vctrl, the start-up takes charge from vctrl, which then shares it with C1 through R1 over about 50 ns. The frequency drifted by about 2 MHz during the kicks, which one quadratic over 340 ns cannot follow.

Each kick is now fitted on its own, over the crossings between its neighbours, with its own quadratic. The impulse sensitivity run also holds vctrl behind 1.2 kOhm as the vco bench does, which settles within the first cycles. The even part is now 2.4% of the odd part (32 kicks, 10 cycles apart, benches/noise.py at typical), and the result moves by under 2% when the cycles left out after each kick go from 2 to 8. The run takes 42 s of CPU against 200 s before.
