# Loop: the transistor loop bench ran longer than planned

The plan gives the loop bench 10 minutes a corner on one core. An early version of the bench took 12.5 minutes of CPU at typical under `signoff sim signoff/mazik.toml loop --corner typical`, 658 s of it in the closed-loop transient, for 1.55 µs of simulated time.

The deck holds about 520 transistors, the largest shares in the PFD (125, most of them in the phase_wide sampler), the pump (88, with its replica amplifier and unit sources) and the four buffers with their spine inverters (164). With a 10.4 ps step limit, 40 steps a 2.4 GHz cycle, ngspice kept about 130 time points a second once the PFD and pump were switching. In a 60 ns trial, doubling the step limit saved only a fifth of the time, because each step then took more Newton iterations, and a looser reltol (2e-3) or vntol (1e-5) saved nothing.

The bench now runs 1.15 µs of closed loop after a short open-loop run, and took 553 s at typical, 522 s at slow and 578 s at fast in the sign-off run. That is inside the plan's 10 minutes with less than 10% to spare. Merging the pump's repeated unit transistors into multi-finger devices of the same area, and slimming the PFD's sampler, are the next steps if the margin is needed.
