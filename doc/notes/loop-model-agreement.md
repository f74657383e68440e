# Loop: model against transistors on one settling transient

The loop bench compares the loop model with the whole transistor loop on the same transient that the lock rows judge. The transistor loop starts 10 mV off its lock point with the reference 0.2 ns off a feedback edge, both asking for the same correction, and it runs until it has settled. The model is the event-driven loop of the model (detector and pump pulses, the filter's exact response, the oscillator's phase) started from the same state.

## What the bench measures for the model

Benches share no results, so the loop bench measures at its own corner only what the comparison needs.

| Quantity | Where it comes from |
|---|---|
| Oscillator gain | the oscillator bench at the loop's own lock point, a secant 60 mV wide in the lock band |
| Detector and pump slope, locked offset | the pump's charge sweep at the lock point's vctrl, four edge errors from 0.2 ns on the step's side to 0.05 ns on the other, fitted by a straight line |
| R1, C1, C2 in all | the admittance into vctrl from 1 kHz to 10 MHz, with the filter, the idle pump and the resting oscillator, fitted by C2 beside R1 and C1 in series |
| Start | vctrl's and C1's offsets from the C1 voltage where the loop settled, averaged over the last period before the step, and the first edge error |

The model has no static phase error, so the measured errors are compared after removing the offset at which the charge sweep delivers no net charge. The row's figure is the largest difference over every reference cycle of the run, as a share of the 0.2 ns step.

## Failures on the way

The first comparisons took vctrl's offset from the oscillator's frequency over the last period before the step, and started C1 at the same offset. With the step toward the window centre the model missed by 10.8% at typical. vctrl was still 3 mV below C1 at the step, because the tank's start pulls vctrl down through the varactors and vctrl relaxes back through R1 with a time constant of about 40 ns. Starting C1 from its own offset brought the difference to 6.2%.

At slow the same comparison missed by 20.4%. The frequency before the step implied a vctrl offset of 14 mV, but vctrl stood only 6.4 mV from the voltage where the loop settled. The oscillator's frequency still drifts during the first 30 ns after the tank starts, so a frequency taken that early does not give the offset. The gain was also taken at the oscillator bench's own lock point, 72 mV above the loop's, where the varactor is flatter (-95.7 against -100.6 MHz/V). The bench now takes both offsets as voltages from the settled C1 voltage and the gain at the loop's lock point, and the slow corner agrees within 6.4%.

## Results

| Corner | model_error_pct | Pump slope (µA) | Offset (ps) | R1 (kΩ) | C1 (pF) | C2 (pF) | Run |
|---|---|---|---|---|---|---|---|
| typical | 8.5 | 112.2 | -17.7 | 20.7 | 26.3 | 2.09 | `signoff sim signoff/mazik.toml loop --corner typical -j 1`, schematic |
| slow | 6.4 | 87.7 | -17.1 | 24.4 | 29.2 | 2.32 | the same at slow |
| fast | 11.7 | 141.2 | -15.1 | 17.5 | 23.3 | 2.04 | the same at fast |
| typical, later cells | 5.0 | 105.2 | -3.2 | 19.3 | 25.0 | 2.54 | the same at typical, after the later cell changes |
| fast, later cells | 7.9 | 135.2 | -3.8 | 16.8 | 23.0 | 2.48 | the same at fast, after the later cell changes |

At every corner the transistor loop settles a little further from zero than the charge sweep's zero-charge offset (-14.6 against -17.7 ps at typical, -32.3 against -15.1 ps at fast), and at fast it also responds faster than the model, which gives most of the 11.7%. The sweep drives the PFD from ideal edges with a held vctrl, while in the loop the feedback edge comes from the TSPC divider and vctrl carries the oscillator's ripple, and neither is in the model.

All three runs use the filter of R1 20 kΩ, C1 26 pF and C2 2.0 pF in all, with the other cells as they stood before the bank, bias, buffer, divider and PFD changes, and they fitted the admittance up to 100 MHz. With those later cells the resting tank adds a series loss to the varactors above about 10 MHz, and the fit up to 100 MHz missed by 26% at typical, so the fit now stops at 10 MHz, a few times the loop's bandwidth.

