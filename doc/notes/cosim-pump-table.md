# Behavioural loop: the pump table sank current below ground

The behavioural pump is a B source that looks up the transistor pump's UP and DN currents against vctrl. The first sweep ran from 0.1 V to VDD - 0.1 V, and ngspice's `pwl()` carried the end values beyond it. In the wrong-band stage at typical, where the loop drives vctrl to its lower end, UP kept sinking 60 µA at 0.1 V and below, and vctrl reached -0.05 V.

The sweep now runs from rail to rail, where the transistor pump's own currents fall to zero, and the table holds the end values a volt beyond. The same first run also read the sweep with the wrong sign (the current through the holding source flows into it, so a sinking UP reads negative), which `fit_pump` refused at mid-window before any loop ran.
