# Noise budget sources

The jitter and supply rows are judged on the model, which shapes each noise source through the loop's transfers. `mazik/noise.py` supplies those sources at the bench's corner: the oscillator's free-running phase noise, the pump's output current noise, R1's noise, and the oscillator's frequency deviation for a sine on VDD. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate built from simulated sensitivities and small-signal device noise.

## Oscillator

The oscillator runs as in the vco bench: `netlist/vco.sp` with the coil, the bias cell, and the CML divider as its load, in the band and at the vctrl of the lock point. One transient carries 32 charge kicks of 20 fC (about 1% of q_max), 16 phases over the cycle each kicked once with each sign, 10 cycles apart, at 200 time steps a cycle. Each kick's phase shift comes from a fit of the zero crossings between its neighbours, so the oscillator's slow drift stays out of it. The shifts over the charge give the impulse sensitivity function Γ(x) as a Fourier series, and the pairs of opposite kicks show how far the kicks are from small.

The device noise comes from `.noise` at 24 bias points over one cycle. At each point the tank nodes are held by DC sources at that phase's voltages, and the output is half the difference of their currents, which is the differential current noise that a floating source across the tank would inject. The sweep runs a point a decade from f0/10⁶ to f0. The parts combine in Hajimiri and Lee's form:

- near the carrier, mean(Γ² i²) / (2 q_max² Δω²), with i² the density at f0 at each point;
- the flicker of the sources that drive the tank directly (pair, bank, divider, coil), each generator on its own through its Γ_dc,eff = mean(Γ α);
- the tail current's baseband noise (every generator in the bias cell and in the core's tail devices), referred to the ib_vco current through `.ac` and taken through the frequency's static slope against that current, measured by sinking ±8 µA more from ib_vco.

The tail path is treated apart because the frozen points cannot follow a slow change of the tail current, which moves the amplitude and the tail node's swing together. Taken through the frozen points it came out four times too sensitive (see the design note on tail flicker). Common-mode noise is left out.

## Pump and filter

The pump's output current noise comes from `.noise` with vctrl held at the lock point, once with UP and DN both on and once with both off. In lock both are on only for the PFD's on-time, so the on-state spectrum is folded through a rectangular window of that duty d around the reference harmonics. Noise slower than the reference counts d², and wideband noise counts d. R1's noise comes from `.noise` of the lf cell alone at the node between R1 and C1, over that node's share of vctrl from `.ac`, which gives R1's series noise voltage with the kit's own res_high_po noise model.

## Supply pushing

A 10 mV, 10 MHz sine rides on the common supply of the oscillator, its bias and divider, and the idle pump and filter on vctrl. The zero crossings over two cycles of the tone are fitted with a drift polynomial and a sine at the tone, which gives the peak frequency deviation. A 15 ns run without the tone first measures how far vctrl dips as the oscillation starts, and the main run starts vctrl above its lock value by as much, because the dip's recovery through R1 would otherwise swamp the tone.

## Interface

| Function | Returns |
|---|---|
| `oscillator_noise(setup, code, vctrl)` | `OscillatorNoise`: L(Δf) in dBc/Hz on 1 kHz to 100 MHz (callable), its three parts, Γ samples and Fourier series, q_max, Γ_rms, Γ_dc, Γ_rms,eff, the 1/f³ corner |
| `pump_noise(setup, vctrl, on_share)` | `Spectrum` of the pump's output current in A²/Hz up to half the reference, one-sided |
| `resistor_noise(setup, vctrl)` | `Spectrum` of R1's series noise voltage in V²/Hz, one-sided |
| `pushing(setup, code, vctrl)` | peak frequency deviation in Hz for 10 mV at 10 MHz on VDD |
| `plot_phase_noise(offsets, sources, path, title, references)` | PNG of phase noise by source and their sum |

`benches/noise.py` (`make noise CORNER=...`) runs them all at one corner from the vco bench's lock point and the PFD block bench's on-time, and shapes the pump and R1 through a provisional loop with Icp 100 µA at the lock point's gain. Its filter defaults to the plan's (R1 32 kΩ, C1 16 pF, C2 1.2 pF, a closed-loop bandwidth near 3 MHz at typical) and is set with `--filter`. Its jitter figure is not the model's.

## Results

Hand runs of `benches/noise.py` at the three sign-off corners, schematic. CPU times are for this machine.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Lock point (band, vctrl) | 7, 0.967 V | 2, 0.896 V | 11, 1.129 V |
| PFD on-time at zero offset (ps) | 207.5 | 261.4 | 176.6 |
| Differential amplitude (V) | 0.93 | 0.75 | 1.00 |
| q_max (pC) | 2.05 | 1.66 | 2.20 |
| Γ_rms, Γ_dc | 0.736, -0.001 | 0.795, -0.002 | 0.783, -0.002 |
| Even part of the kick pairs over the odd part | 2.5% | 2.0% | 1.8% |
| Tail slope (kHz per µA of ib_vco) | -15.3 | 51.5 | 58.3 |
| L at 100 kHz, free running (dBc/Hz) | -84.0 | -74.5 | -71.4 |
| L at 1 MHz, free running (dBc/Hz) | -110.6 | -100.7 | -98.6 |
| L at 10 MHz, free running (dBc/Hz) | -138.0 | -129.0 | -127.5 |
| Pump current noise at 100 kHz (A²/Hz) | 1.72e-24 | 2.08e-24 | 1.55e-24 |
| R1 series noise (V²/Hz) | 5.30e-16 | 8.41e-16 | 3.44e-16 |
| Pushing, 10 mV at 10 MHz (kHz peak) | 93.5 | 8.4 | 50.7 |
| Jitter through the provisional loop, 10 kHz to 50 MHz (ps) | 0.38 | 0.87 | 1.03 |
| CPU: oscillator, pump and R1, pushing (s) | 53, 1.3, 54 | 53, 1.5, 50 | 55, 1.6, 55 |

The oscillator's close-in noise is set by flicker of the bias cell's beta multiplier (xcore_n_diode and xvco_diode), which reaches the tail through the reference mirror's gain of ten. At typical the frequency sits near its maximum against the tail current, so the slope is small, while at slow and fast it is three to four times larger and of the other sign. The loop suppresses this noise below its bandwidth. At slow the supply reaches the frequency through vctrl (1.0 mV at 10 MHz, about 95 kHz) and through the tail in nearly opposite phase, so the two paths mostly cancel.

The plot below comes from a hand run at typical on the extracted bank and the cells of this revision, with the tail mirror's and tail cascode's gates low-passed, `python3 benches/noise.py --corner typical --extracted bank --filter 19.98e3 26.06e-12 2.709e-12 --plot doc/phase_noise.png`, with the filter that the model bench measures at typical (`model_typical` in doc/datasheet.md). It gave 0.265 ps of jitter from 10 kHz to 50 MHz and -122.3 dBc/Hz at 1 MHz free-running, estimates, against the model bench's 0.257 ps, which uses the measured charge slope in place of Icp. The table above was run before the bank, bias, filter and tail-gate changes, so its figures are older.

![Phase noise by source at typical](phase_noise.png)
