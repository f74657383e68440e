# Oscillator: ripple on vctrl

The band that vctrl carries before the pump is enabled comes from the varactors. Each varactor's channel and well sit on vctrl, and its C-V is steepest near park, so the tank's swing drives a current at twice the oscillator frequency into the wells. The two varactors add at 2 f0 and cancel at f0. The vco bench now drives vctrl through 1.2 kΩ into the loop filter cell itself and prints the ripple's peak amplitude at f0 and 2 f0 (`vctrl_ripple_f0_mv`, `vctrl_ripple_2f0_mv`) and its peak-to-peak value after start-up (`vctrl_ripple_pp_mv`), each the largest over every band at both window ends and at park. The tones come from a Fourier integral over the last whole periods of the settled transient, with a straight-line drift taken out.

With the wells on vctrl directly, the filter as it stands (0.55 pF of MIM in C2) took 77 mV peak at 2 f0 and 156 mV peak to peak at fast, in band 0 at park. The pump's output devices would see all of it.

The wells now reach vctrl through 2.1 kΩ of res_high_po, with 0.5 pF of MIM from the wells to vss inside the bank. With the varactors that pole sits between 55 and 110 MHz over the window, far above the 2 MHz loop, and the 0.5 pF counts as part of C2 (the bench's vctrl capacitance includes it). The resistor's noise on vctrl is white up to that pole and, at -110 MHz/V, gives about -127 dBc/Hz at 1 MHz offset (an estimate from 4kTR and the gain, not a simulation), which the noise budget should carry.

| Figure (mV) | typical | slow | fast |
|---|---|---|---|
| vctrl_ripple_2f0_mv, before | not measured | not measured | 76.8 |
| vctrl_ripple_2f0_mv, after | 1.76 | 0.71 | 3.01 |
| vctrl_ripple_f0_mv, after | 0.011 | 0.006 | 0.015 |
| vctrl_ripple_pp_mv, after | 7.9 | 4.1 | 10.3 |

These are hand runs of `python benches/vco.py --corner CORNER` on the schematic. The peak-to-peak figure includes vctrl's slow settling after the DC point, so it is larger than twice the tone. The ripple at the reference's harmonics comes from the pump and is measured in its own bench.

## On the extracted bank

`signoff sim signoff/mazik.toml vco` on the extracted bank, with the fixed MIM trimmed to 3.6 by 9 µm. The ripple at 2 f0 is about a fifth lower than the schematic's latest sign-off figures (0.78, 0.31 and 1.34 mV), and the extraction adds about 97 fF from varactor_well to vss beside the 0.5 pF well-hold capacitor.

| Figure (mV) | typical | slow | fast |
|---|---|---|---|
| vctrl_ripple_2f0_mv | 0.630 | 0.249 | 1.110 |
| vctrl_ripple_f0_mv | 0.007 | 0.003 | 0.011 |
| vctrl_ripple_pp_mv | 6.0 | 3.2 | 7.2 |
