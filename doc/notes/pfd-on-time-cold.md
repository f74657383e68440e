# PFD: on-time at the budget at ss cold

The on-time of UP and DN in lock was 299.9 ps at slow_cold (ss, 1.71 V, -40 °C, passives high) in the model bench, and 307.1 ps at zero offset in `benches/pfd_block.py` there, against the 300 ps that the static phase error budget allows. Cold ss is the slowest case for the reset path, so the margin there was nil.

The edges of one cycle at zero offset in the block bench's deck at slow_cold, with every internal node saved, show where the time goes. From the later flip-flop's core output to DN falling, the reset path took 410 ps: the NAND 38 ps, the two delay inverters 72 ps, the driver 32 ps, the arming node's discharge 20 ps, the reset pull-up raising dn_n 93 ps, the core inverter 68 ps, the driver 66 ps and the output 20 ps. The reset pull-up was the slowest step. At 4.5 µm it drove the 12/6 µm core inverter and the keeper, a pfet fan-out of 4.6, which took about one FO4 rise of the kit's delay tables at that corner (97 ps, `python3 -m mazik.tables --corner slow_cold`).

The reset pull-up of each flip-flop is now 6.5 µm, a fan-out of about 3. dn_n rises 61 ps after the arming node falls at slow_cold, and its sharper edge also shortens the core inverter's step from 68 to 52 ps. The NAND, the reset delay and the driver are unchanged, so the reset still rises at the same time after the later flip-flop at every corner, and both pump currents still settle before it at fast (the note on the PFD's reset delay). Only the time from the reset to the end of the pulses is shorter. A 9 µm pull-up gave 235.4 ps at slow_cold and 133.9 ps at fast, more margin than the budget needs with less of the pulse left at fast, so 6.5 µm was kept.

On-time at zero offset from `python3 benches/pfd_block.py --corner C --skip dividers`, schematic, with the pump cell as load.

| Corner or crossing | 4.5 µm (ps) | 6.5 µm (ps) | Width gain near zero, 4.5 µm | Width gain near zero, 6.5 µm |
|---|---|---|---|---|
| typical | 219.3 | 193.3 | 1.121 to 1.200 | 1.070 to 1.186 |
| slow | 270.5 | 242.0 | 1.080 to 1.152 | 1.088 to 1.153 |
| fast | 166.4 | 144.3 | 1.149 to 1.215 | 0.984 to 1.171 |
| slow_cold | 307.1 | 256.7 | 1.156 to 1.273 | 1.038 to 1.176 |
| slow_passives_low | 270.3 | 241.8 | 1.076 to 1.150 | 1.083 to 1.145 |
| fast_hot | 209.4 | 191.5 | 1.070 to 1.154 | 1.049 to 1.125 |
| fast_passives_high | 166.7 | 144.6 | 1.145 to 1.229 | 0.995 to 1.174 |

The on-time in lock from the model bench (`signoff sim signoff/mazik.toml model` at the sign-off corners, `signoff sim signoff/crossings.toml model` at slow_cold and slow_passives_low, and `python3 benches/model.py --corner C --bank extracted` at fast_hot and fast_passives_high), extracted bank and the schematic of every other cell. The 4.5 µm figures at the sign-off corners and the two crossings in sign-off are the recorded runs on the main branch before this change, and those at fast_hot and fast_passives_high are hand runs of the same cells. The detector's slope is the net charge against phase error from -0.3 to 0.3 ns at the lock point, over Icp.

| Corner or crossing | On-time, 4.5 µm (ps) | On-time, 6.5 µm (ps) | Detector slope over Icp, 4.5 µm | 6.5 µm |
|---|---|---|---|---|
| typical | 215.7 | 189.0 | 1.045 | 1.038 |
| slow | 266.8 | 238.2 | 1.039 | 1.034 |
| fast | 161.5 | 139.2 | 1.047 | 1.038 |
| slow_cold | 299.9 | 249.3 | 1.081 | 1.053 |
| slow_passives_low | 266.7 | 238.1 | 1.046 | 1.041 |
| fast_hot | 205.8 | 187.9 | 1.037 | 1.034 |
| fast_passives_high | 161.4 | 139.0 | 1.045 | 1.035 |

The width gain near zero is the change of UP's width less DN's over the offset, at offsets of 5 to 20 ps. Its least value, 0.984 at fast and 0.995 at fast_passives_high, comes at -5 ps, where the charge gain is 118 and 146 µA against 116 and 121 µA at -20 ps, so the charge against phase error stays linear through zero with no dead zone. The charge's largest deviation from the model bench's line fell from 0.74 to 0.56 fC at fast and from 0.63 to 0.50 fC at fast_passives_high.

The rows that the PFD bears on hold. The pump bench (`signoff sim signoff/mazik.toml pump --corner C -j 2`, 20 mismatch samples, schematic) gives the figures below, with the 4.5 µm figures from the main branch's recorded runs. The model bench's bandwidth and phase margin move by less than 1% and 0.1° at the three corners, and by 2.0% and 0.3° at slow_cold, and the loop bench at typical locks with 1.21 ps of error and 6.9% model agreement.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Static phase error, 3 sigma about the mean (ps), 4.5 µm | -10.9 to 16.9 | -20.7 to 17.8 | -7.8 to 14.7 |
| Static phase error, 3 sigma about the mean (ps), 6.5 µm | -10.3 to 16.6 | -20.2 to 17.1 | -7.0 to 14.7 |
| Spur (dBc), 4.5 µm | -108.2 | -113.2 | -97.4 |
| Spur (dBc), 6.5 µm | -107.6 | -112.8 | -98.7 |
