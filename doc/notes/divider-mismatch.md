# Divider bench: I/Q error and duty cycle under mismatch

The divider bench (`benches/divider.py`) drives the CML divider through the coil's pi model and a 2.1 pF MIM standing in for the bank, from a 2.4 GHz sine behind 100 Ω a side, with the real bias cell, the four buffers on their spine loads, and the feedback buffer and Q dummy each into a first TSPC stage. It judges `iq_error_deg`, the larger of the rising-edge and falling-edge I/Q errors between clk_i and clk_q, and `duty_pct`, the duty cycle of the output farthest from 50 %. Both rows take three sigma about the mean of 20 fixed-seed samples at every corner.

The first run under mismatch failed by a factor of seven. With the buffers as they were (first inverters biased from one shared threshold replica, one finger wide), 20 samples at typical gave I/Q errors from -20.0° to 21.1° at three sigma and duty cycles from 43.0 % to 58.5 %. Probing each stage showed the CML outputs within about 0.5° and the buffers' first inverters adding the rest. The replica and each first inverter are small devices whose thresholds differ by tens of millivolts (44 mV between the I and Q replicas in one sample), and the gate swings through the threshold at only 7.5 V/ns, so each millivolt costs about 0.13 ps on every edge.

| Attempt | Change | Samples, corner | I/Q error at 3σ (°) | Duty at 3σ (%) |
|---|---|---|---|---|
| 0 | replica-biased first inverters | 20, typical | -20.0 to 21.1 | 43.0 to 58.5 |
| 1 | first inverters biased from their own outputs through 20 kΩ, replica removed | 8, typical | -3.40 to 3.97 | 51.4 to 52.4 |
| 2 | first and second inverters doubled, coupling 200 fF, driver nfet 11.4 µm to re-centre the duty | 8, slow | -2.43 to 2.53 | 51.2 to 51.8 |
| 3 | as 2, stage tail 0.45 mA with 1.2 kΩ loads (+0.15 mA a buffer) | 8, slow | -2.39 to 2.48 | 51.2 to 51.8 |
| 4 | as 2, first inverters four times the first size, coupling 400 fF | 8, slow | -2.27 to 2.36 | 51.3 to 51.9 |
| 4 | the same | 20, slow | -3.69 to 3.24 | 51.3 to 51.9 |
| 5 | as 4 without the second inverters, driver nfet 7.5 µm | 20, slow | -4.10 to 3.95 | 49.9 to 51.0 |
| 6 | as 4, second inverters four times the first size | 20, slow | -3.72 to 3.49 | 51.4 to 51.9 |
| 7 | as 4, stage loads 2.7 kΩ for a 0.8 V swing | 12, slow | -3.39 to 3.50 | 51.3 to 51.8 |

Self-biasing removed the replica's mismatch and divides each first inverter's own threshold offset by about three, because a duty error moves the output's mean and the resistor carries that back to the input. The 8-sample runs of attempts 2 to 4 share their seeds and devices, so their differences are paired, but 8 samples underestimate the spread. Attempts 3 and 7 show that the stage's slope and swing are not what limits, and attempts 5 and 6 were no better, so they were dropped.

To find where the rest comes from, 12 slow samples of attempt 4 were run again with the kit's mismatch switched off in chosen devices (copies of the device models with the mismatch term removed, substituted in a copy of the cell netlist). The spread of `iq_error_deg` with mismatch left only in the named devices was:

| Mismatch left in | σ of iq_error_deg at slow (°) |
|---|---|
| every device | 1.17 |
| the CML divider alone | 0.58 |
| the buffers' first inverters alone | 0.69 |
| the buffers' second inverters, drivers and keepers alone | 0.48 |
| the buffers' differential stages alone | 0.25 |
| neither the divider nor the buffers (bias, TSPC loads, spine receivers) | 0.02 |

No single part dominates. The first inverters still lead, and their share falls mostly on the falling edges. A threshold offset in a first inverter moves its input bias, which changes the drive of the other device as well, so both edges of that inverter shift by nearly the same time and the self-bias cannot return it. What remains needs more area or current in both the divider and the buffers, against the plan's 2 mA for each.

The design is attempt 4 with 10 kΩ self-bias resistors, which settle within the bench's 12 ns (20 kΩ with the 400 fF coupling left 0.07° at 12 ns), and the driver's nfet at 13.2 µm to re-centre the duty. Its 20-sample runs (divider bench, schematic) are:

| Corner | I/Q error, mean ± 3σ (°) | Duty, mean ± 3σ (%) | σ of the clk_ib to clk_qb error (°) | Buffer I current (mA) |
|---|---|---|---|---|
| typical | -3.38 to 2.98 | 49.19 to 51.04 | 1.32 | 2.26 |
| slow | -3.68 to 3.66 | 51.01 to 51.76 | 1.46 | 2.17 |
| fast | -2.83 to 2.63 | 48.03 to 48.91 | 1.14 | 2.45 |

The duty row is met at every corner, within the plan's ±2 %. The I/Q row is missed at typical and slow, and the best figures are those above. Splitting each typical sample's error into the part common to both edges (a delay difference between the I and Q paths) and the part of opposite sign (a duty difference) gives σ of 0.75° and 0.48°. The clk_ib to clk_qb pair is printed but not judged, and its spread is larger.

## Area and current against the remaining spread

The later attempts share the 20 fixed seeds of the design above, and each changes only device sizes, so the kit draws the same normalised mismatch for every device and the samples are paired from one attempt to the next. Each row is 20 samples at slow on the schematic (divider bench), with the I/Q error and the duty cycle as mean ± 3σ.

| Attempt | Change | I/Q error at 3σ (°) | Duty at 3σ (%) |
|---|---|---|---|
| 8 | first inverters twice as wide (coupling 800 fF, self-bias 5 kΩ), second inverters twice, divider tails 1.9 mA with data and keep pairs twice as wide and 225 Ω loads | -3.25 to 3.68 | 52.54 to 53.34 |
| 9 | as 8 with the second inverters back, stage pair and loads twice the area, keepers at twice the length and width | -3.77 to 4.08 | 51.88 to 52.74 |
| 10 | as 9 with the second inverters, drivers and keepers twice as wide | -3.55 to 3.92 | 53.53 to 54.39 |
| 11 | as 10 with the divider's clock pairs twice as wide | -3.31 to 3.55 | 53.68 to 54.54 |
| 12 | as 11 with the stage pair four times the first width | -3.84 to 3.84 | 54.04 to 54.98 |
| 13 | as 11 with the stage pair at its first width, stage tail 0.6 mA and 900 Ω loads | -3.18 to 3.12 | 53.07 to 53.88 |
| 14 | buffers as the design above except the stage of 13, divider as 10 | -3.65 to 3.61 | 50.57 to 51.44 |
| 15 | as 13 with the driver's nfet at 32.4 µm to re-centre the duty | -3.26 to 3.18 | 52.12 to 52.95 |
| 16 | as 15 with the second inverters, drivers and keepers at their first sizes and the driver's nfet at 16.2 µm | -3.35 to 3.35 | 50.88 to 51.76 |

Widening the CMOS stages alone did little (attempts 8 to 10). A probe of 12 samples of attempt 11, which takes the I and Q crossings at each stage of the chain, showed the largest steps at the stage node and at the first inverters, and wider first inverters load the stage node through the coupling. A wider stage pair made it worse (attempt 12), while doubling the stage's current at the same swing gave the largest single gain (attempt 13). The stage node's slope therefore limits, through the first inverters' offsets, and faster stage edges help more than area in the inverters. Attempt 15 met the row at typical (-2.97 to 2.91 °) and fast (-2.50 to 2.59 °) but drew about 7 mA more than the design above at typical, over the 8 mW left for the divider and buffers, so its drivers, second inverters and keepers went back to their first sizes in attempt 16.

The design is attempt 16. Its 20-sample runs (divider bench, schematic) are:

| Corner | I/Q error, mean ± 3σ (°) | Duty, mean ± 3σ (%) | Divider current (mA) | Buffer I current (mA) | Feedback buffer current (mA) |
|---|---|---|---|---|---|
| typical | -3.00 to 2.99 | 50.46 to 51.18 | 3.34 to 3.91 | 2.83 to 2.90 | 1.86 to 1.94 |
| slow | -3.35 to 3.35 | 50.88 to 51.76 | 3.16 to 3.47 | 2.72 to 2.76 | 1.79 to 1.85 |
| fast | -2.61 to 2.66 | 48.74 to 49.66 | 3.43 to 4.16 | 3.14 to 3.21 | 2.10 to 2.19 |

The currents are the lowest and highest of the 20 samples. Without mismatch at typical (`benches/divider_block.py`, schematic) the currents are:

| Block | Before (mA) | Now (mA) |
|---|---|---|
| CML divider | 1.83 | 3.61 |
| buffer I, buffer Q (each) | 2.25 | 2.86 |
| feedback buffer, Q dummy (each) | 1.27 | 1.90 |

That is 4.24 mA or 7.6 mW more in all. The same run still divides from 0.5 to 10 GHz with a worst duty cycle of 50.59 %, and the disabled PLL draws 9.6 µA at typical (`python3 -m mazik.standby --corner typical`). The duty row is met at every corner. The I/Q row is met at typical without margin and at fast, and missed at slow by 0.35°. Attempt 15 is the best figure at slow (-3.26 to 3.18 °) but does not fit the power left. Each sample took at most 20 s of CPU on this machine (slow).

The divider's clock pairs are twice their first width, which adds an estimated 30 fF to each side of the tank through the coupling. The tank itself was not changed in the bench, and the VCO's bands were not run again with this load.

The whole sign-off run that followed (`signoff run signoff/mazik.toml`, its own 20 seeds, schematic) judged the same design met at every corner: -2.54 to 2.55 ° at typical, -2.84 to 2.76 ° at slow and -2.31 to 2.41 ° at fast. The 20-sample runs above came from `signoff sim`, which drew other seeds. Two draws of 20 samples therefore put the slow corner's three sigma at 2.84 ° and 3.35 °, so the row is met in sign-off with little margin, and a larger draw would judge it better than either. In that run the vco bench, with the wider clock pairs loading the tank, still met every band row (band_high 2.500 GHz at slow).

A second fixed draw of 20 seeds later put attempt 16 at -3.07 to 3.00° at slow. The sizes that hold both draws within ±2.5° are in the note on the divider's I/Q margin.
