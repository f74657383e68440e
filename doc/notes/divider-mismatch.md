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
| 5 | as 4 without the second inverters, driver nfet 7.5 µm | 20, slow | -4.10 to 3.95 | 49.9 to 51.0 |

Self-biasing removed the replica's mismatch and divides each first inverter's own threshold offset by about three, because a duty error moves the output's mean and the resistor carries that back to the input. The 8-sample runs of attempts 2 to 4 share their seeds and devices, so their differences are paired, but 8 samples underestimate the spread. Attempt 3 shows that the stage's slope is not what limits. Attempt 5 was worse and was dropped. Attempt 4 is the design, and its 20-sample runs are:

| Corner | I/Q error at 3σ (°) | Duty at 3σ (%) | I/Q, clk_ib to clk_qb, σ (°) |
|---|---|---|---|
| typical | -3.20 to 2.92 | 49.4 to 51.0 | 1.27 |
| slow | -3.69 to 3.24 | 51.3 to 51.9 | 1.39 |
| fast | -2.63 to 2.52 | 48.6 to 49.4 | |

The duty row is met at every corner with its spread well inside the plan's ±2 %. The I/Q row misses at typical and slow. Splitting each sample's error into the part common to both edges (a delay difference between the I and Q paths) and the part of opposite sign (a duty difference) gave σ of 0.83° and 0.50° at slow. Stage by stage on 12 slow samples, the common part builds up as 0.38° at the CML outputs, then 0.45° added by the first inverters, 0.31° by the second inverters and 0.22° by the drivers and keepers. No single stage dominates, so the remaining error needs more area or current in every stage of both the divider and the buffers, against the plan's 2 mA for each. The clk_ib to clk_qb pair is printed but not judged, and its spread is larger.
