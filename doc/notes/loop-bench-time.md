# Loop: the transistor loop bench runs longer than planned

The plan gives the loop bench 10 minutes a corner on one core. The whole transistor loop at typical, with the reference step, took 12.5 minutes of CPU under `signoff sim signoff/mazik.toml loop --corner typical` (658 s in the closed-loop transient alone), for 1.55 µs of simulated time.

The deck holds about 520 transistors, the largest shares in the PFD (125, most of them in the phase_wide sampler), the pump (88, with its replica amplifier and unit sources) and the four buffers with their spine inverters (164). With a 10.4 ps step limit for 40 steps a 2.4 GHz cycle, ngspice kept about 130 time points a second once the PFD and pump were switching. Doubling the step limit saved only a fifth of the time in a 60 ns trial, because each step then took more Newton iterations, and a looser reltol (2e-3) or vntol (1e-5) saved nothing.

No fix is in yet. The next step is to merge the pump's repeated unit transistors into single multi-finger devices of the same area, which keeps their matching, and to slim the PFD's sampler, before the run is shortened in any other way.
