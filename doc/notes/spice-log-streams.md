# ngspice batch runs: printed values split by convergence notes

The vco bench failed at slow_cold with "bank admittance not printed: bank_g_8_low", on the core with the tail gate low-pass. The small-signal run printed every value, but one of its operating points needed gmin stepping, and ngspice's note about it ("Note: Starting dynamic gmin stepping") landed in the middle of the printed line, which then read "baNote: ...".

## Cause

`mazik.spice.run` took ngspice's stderr into its stdout. ngspice writes its notes to stderr unbuffered and its printed values to stdout through a buffer, so the two streams can interleave inside one line. Each run's operating points are solved again for every `ac`, and at slow_cold several of them now go through true gmin stepping. The runs converge, and only the log was garbled.

## Fix

`mazik.spice.run` keeps the two streams apart and writes stdout, then stderr, into the log. The error check reads both, as before, and the values are read from whole lines of stdout.
