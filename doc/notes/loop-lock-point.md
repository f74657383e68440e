# Loop: the preset started further from lock than intended

At the slow corner the first transistor run of the loop had not settled by the reference step, and the largest edge error over the last ten cycles before the step was 88 ps. The phase error was still drifting at the step, in the slow tail that the filter's zero gives.

The preset was taken 50 mV from the lock point that the oscillator bench's search reports, but the loop locked elsewhere. At typical the search gave 0.953 V and the loop settled with C1 near 0.89 V, and at slow it gave 0.877 V against 0.847 V in the loop. The oscillator bench loads the tank differently from the divider in the loop, and it runs 50 time steps a cycle against the loop's 40, which alone moves the trapezoidal frequency by about 0.07 %. The real start was therefore up to 120 mV from lock, and the larger frequency error left a larger tail.

The bench now runs a short open-loop transient at the searched lock point, measures the feedback frequency there with the mean vctrl, and moves the lock point by the searched gain. The preset is 50 mV from that point. At slow the corrected lock point was 0.835 V and the loop settled at 0.839 V, and the edge error before the step fell to 22.5 ps (loop bench at slow).
