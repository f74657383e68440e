# Mazik

Mazik is a 2.4 GHz integer-N charge-pump PLL on SKY130 for the DDR PHY of a memory controller. It locks an LC oscillator to a 100 MHz reference with N = 24 and a 2 MHz loop bandwidth, and a CML divide-by-two turns the oscillator into four 1.2 GHz phases (I, IB, Q, QB) for the DQ and DQS timing paths. Synthesised logic brings the loop up, searches the oscillator band, watches lock and checks the output frequency. Everything runs from one 1.8 V ±5% supply, from -40 to 125 °C.

The oscillator is what sets the design apart. A PMOS-only cross-coupled pair sits over a wide-swing PMOS cascode tail, and the tank is referred to ground through the coil's centre tap, so supply ripple reaches the tank only through the tail's output impedance. Tuning uses inversion-mode pfet_01v8 varactors (gates on the tank, well, source and drain on vctrl) and a 4-bit bank of cap_mim_m3_1 units.

```
ref_in --> [pfd: buffer] --up/dn--> [cp] --> [lf] --vctrl--> [vco_core + bank + coil] --> [cml_div2] --I,Q--> 2 x [cml2cmos] --> spine
fb ------> [pfd: buffer]             ^ park   ^ band[3:0]                                    | I (Q carries a matched dummy)
 ^                                                                                            v
 +---- [tspc_div3] <-- div8 <-- [tspc_div2] <-- [tspc_div2] <-- [cml2cmos, feedback] <--------+
[bias] feeds the oscillator tail, the pump, the CML tails and the buffers, and sets the park voltage.
```

## Results

The oscillator bank is drawn (`layout/bank.py`, doc/bank_floorplan.md) and every bench that holds the bank simulates its capacitance-only extraction, with each transistor's fingers merged into one device. Every other cell is its schematic. The figures below come from `signoff sim signoff/mazik.toml BENCH --corner C -j 1` of each bench at typical, slow and fast, the runs that doc/datasheet.md records and names. The jitter, supply jitter, lock time, bandwidth and phase margin rows come from the loop model fed by block simulations at the same corner. Mismatch rows give the range of three sigma about the mean over 20 fixed seeds. The flow rows come from OpenROAD and OpenSTA on the routed control logic.

| Row | Limit | Typical | Slow | Fast | Bench, source |
|---|---|---|---|---|---|
| Lowest band frequency (GHz) | ≤ 2.34 | 2.233 | 2.116 | 2.320 | vco, extracted bank |
| Highest band frequency (GHz) | ≥ 2.46 | 2.608 | 2.514 | 2.676 | vco, extracted bank |
| Least adjacent band overlap (% of a step) | ≥ 30 | 258 | 191 | 301 | vco, extracted bank |
| Start-up gain at park in the selected band | ≥ 2.5 | 3.77 | 2.53 | 4.79 | vco, extracted bank |
| Integrated jitter, 10 kHz to 50 MHz (ps rms, estimate) | ≤ 1.5 (stretch 1.2) | 0.26 | 0.36 | 0.21 | model, from the ISF and .noise, extracted bank |
| Reference spur (dBc) | ≤ -42 (stretch -45) | -107.8 | -112.2 | -99.4 | pump, extracted bank with the fitted oscillator gain |
| Supply jitter of the oscillator, 10 mV at 10 MHz (ps pk-pk) | ≤ 4 | 1.04 | 0.89 | 0.90 | model, from a pushing transient, extracted bank |
| Static phase error (ps) | ±25 | -10.5 to 16.5 | -20.4 to 17.2 | -7.1 to 14.7 | pump, extracted bank, 20 seeds |
| I/Q phase error (°) | ±3 | -2.09 to 2.23 | -2.21 to 2.31 | -1.71 to 2.17 | divider, schematic, 20 seeds |
| Duty cycle (%) | 47 to 53 | 49.1 to 49.8 | 49.1 to 50.8 | 48.5 to 49.3 | divider, schematic, 20 seeds |
| Cold-start lock (µs) | ≤ 25 | 15.2 | 15.4 | 15.0 | model, extracted bank |
| Closed-loop bandwidth (MHz) | 1.4 to 2.8 | 2.10 | 1.95 | 2.29 | model, extracted bank |
| Phase margin (°) | ≥ 45 | 55.1 | 53.9 | 54.7 | model, extracted bank |
| Lock error over the ten judged reference cycles (ps) | ≤ 50 | 1.3 | 6.7 | 5.5 | loop, extracted bank |
| Model against transistors after a 0.1 ns step (% of the step) | ≤ 20 | 6.8 | 9.0 | 8.4 | loop, model and extracted bank |
| Supply power of the analog blocks, outputs on the spine (mW) | ≤ 36 at typical | 35.5 | 32.6 | 40.2 | loop, extracted bank |
| Monitor flags a band that cannot reach 2.4 GHz | ≥ 1 | 1 | 1 | 1 | monitor, behavioural loop with the logic in d_cosim |
| Monitor flags a stopped reference | ≥ 1 | 1 | 1 | 1 | monitor, behavioural loop |
| Monitor flags on a locked loop | 0 | 0 | 0 | 0 | monitor, behavioural loop |
| Failed checks of the logic bench | 0 | 0 of 471 | | | logic, Verilator, oscillator tables of the extracted bank |
| Unknown outputs after reset | 0 | 0 | | | reset, Icarus |
| Setup slack at the slow and fast library corners, 5% derate (ns) | ≥ 0 | | 0.67 | 1.99 | flow, OpenSTA on the routed netlist |
| Hold slack at the slow and fast library corners, 5% derate (ns) | ≥ 0 | | 0.24 | 0.09 | flow, OpenSTA on the routed netlist |
| Routing violations after detailed routing | 0 | 0 | | | flow, OpenROAD |

The bank alone is signed off by `signoff run signoff/bank.toml`: no DRC error in Magic's full rules or the kit's KLayout deck, LVS matching `cells/bank.sp`, and a least Q at 2.4 GHz over every code at both ends of the vctrl window of 72.8, 49.8 and 81.7 at typical, slow and fast (row at least 30, bank bench on the extracted bank). The cell is 46.25 by 288.2 µm.

`signoff run signoff/crossings.toml` judges the oscillator and model rows again at three crossings of the specification's ranges, slow_cold (ss, 1.71 V, -40 °C, passives high, coil Q 10), slow_passives_low (ss, 1.71 V, 125 °C, passives low, coil Q 8) and slow_passives_split (as slow_passives_low with the MIMs high), on the same netlists, in the runs that doc/datasheet.md names (extracted bank). Jitter is 0.44, 0.50 and 0.51 ps and supply jitter 0.90, 1.69 and 1.47 ps. The highest band is 2.467 GHz at slow_passives_low, 7.0 MHz over its row, and 2.448 GHz at slow_passives_split, 12 MHz under it, because the resistors low raise the tail current and the amplitude while the MIMs high load the tank. That row stands in signoff/pending (doc/notes/bank-passives-split.md), and every other row holds at the three crossings. `make crossings` runs the vco, model, pump, divider and loop benches by hand at four crossings (slow_cold, fast_hot, slow_passives_low and fast_passives_high), and doc/corners.md has every figure.

The three ramp rows of signoff/mazik.toml judge the loop over temperature ramps between -40 and 125 °C after one calibration at either end. They need the tracking path, which is not built, so they have no bench yet and stand in signoff/pending (doc/notes/temperature-ramp.md).

The oscillator's tail mirror and tail cascode take their gates through low-passes of 3.3 to 5.2 kHz and 32 to 47 kHz, bypassed for at least the first microsecond after enable (1.07 µs at fast), so the bias cell's flicker and the supply no longer reach the tail (doc/notes/vco-tail-gate-lowpass.md). That brought the jitter rows, missed before at slow, fast, slow_cold and slow_passives_low, under their limits everywhere. The oscillator is still not current-limited everywhere. Its amplitude is over a replica of one pair block's saturation limit at typical, slow, fast and the hot crossings, and its slope against the tail current is over the plan's 30 kHz/µA at slow, fast and the crossings. The amplitude loop that would hold it is not built (doc/notes/vco-amplitude-rule.md), and the item stands in signoff/pending with the band ends' 1% margin and the tracking varactors' budget, which wait for it (doc/notes/tank-tracking-budget.md).

The loop bench judges lock on the ten reference cycles that follow a settled window of ten edge errors spanning less than 10 ps. Those ten must span less than 10 ps as well, a straight line through them must move by less than 3 ps, and the errors must not turn round between the two windows, which refuses the top of an overshoot. A refused window slides on one cycle at a time, a run with no judged window after 90 cycles fails the bench, and the lock error is the worst absolute edge error over the judged cycles (doc/notes/loop-lock-criterion.md). The static phase error is the pump bench's row. At the PFD's pins the static phase error depends on the reference's edge against the feedback clock's. A reference that reaches ref_in as a linear edge from 0 to VDD in 190 ps through 50 Ω, 114 ps from 20 to 80%, centres it at slow, and there it spans -33.4 to 32.7 ps over 20 seeds, so at the pins the row fails at slow. The pump bench's row reads the offset behind the PFD's input buffers, and their skew under mismatch takes one sigma from 7.0 ps there to 11.0 ps at the pins (doc/notes/static-phase-error-pins.md). The figure at the pins stands in signoff/pending as static_phase_error_pins. A reference edge as fast as the feedback clock's makes fb lead by 7.9 ps on average, and the row then fails at slow by more, from -40.3 to 24.5 ps. These figures come from hand runs of `make reference-edges` on the schematic, with fb from the divide-by-three, and the datasheet gives them at every corner. Power is judged at typical, where it is 35.5 mW since the divider and its buffers were widened for I/Q margin (doc/notes/divider-iq-margin.md), and at fast it is 40.2 mW. The figure counts the analog blocks alone, while the power row asks for the whole IP with its control logic. The logic's power is not yet counted, and that stands in signoff/pending as power_logic.

The control logic goes through the stock OpenROAD flow for sky130hd by `flow/run.py` (doc/flow.md). It repairs at the slow and fast library corners, and OpenSTA then times the routed netlist at each corner with that corner alone loaded. The slack columns above are the slow and fast library corners, not the analog corners.

The fixed MIM between the tank nodes is the trim of the drawn bank (3.6 by 9 µm). It keeps the highest band 54 MHz over 2.46 GHz at slow and 7.0 MHz over it at the hot crossing with the passives low, but with the MIMs high at the same point (slow_passives_split) it is 12 MHz under, which stands in signoff/pending. The lowest band is 20 MHz under 2.34 GHz at fast (doc/notes/bank-extracted-trim.md, doc/corners.md).

Other figures of the same runs:

| Figure | Typical | Slow | Fast | Bench |
|---|---|---|---|---|
| Oscillator gain at park (MHz/V) | -107.2 | -107.7 | -109.4 | vco, extracted bank |
| Largest gate-oxide voltage over a cycle (V), rating 1.95 | 1.871 | 1.767 | 1.947 | vco, extracted bank |
| vctrl ripple at twice the oscillator frequency (mV peak) | 0.63 | 0.25 | 1.11 | vco, extracted bank |
| Differential amplitude at park against the pair replica's limit (V) | 0.921 / 0.812 | 0.744 / 0.639 | 0.989 / 0.925 | vco, extracted bank |
| Free-running noise at 1 MHz (dBc/Hz, estimate) | -122.3 | -118.5 | -121.5 | model, extracted bank |
| Slope against the tail current (kHz/µA) and pushing for 10 mV at 10 MHz (kHz) | 12.9, 75 | 78.2, 65 | 77.2, 64 | model, extracted bank |
| Divider free-running rate with the tank still (MHz) | 0 | 0 | 0 | divider, without mismatch, run in the first sample |

The CPU of each bench at each corner, and of the whole CI run, is in doc/signoff.md.

![Bank layout](doc/bank_layout.png)

The bank's layout, drawn by `make layout-plot` from the built GDS, shows the control resistor and well-hold MIM at the top, the two varactors with the fixed MIM between them beside the tank ports, the switched array of 16 slices in a common-centroid order with the tank spines at both edges, and the hold resistors, inverters and hold capacitors below.

![Lock transient at typical](doc/lock_typical.png)

The lock transient above is the loop bench's recorded run at typical on the extracted bank (`loop_typical` in doc/datasheet.md). The pump is on from the start, the reference rises with the first feedback edges, and then steps 0.1 ns with vctrl 5 mV off its lock point, both toward the window's centre. The shaded cycles are those that judge lock, and the model is compared with the same transient (doc/notes/loop-lock-criterion.md, doc/notes/loop-model-agreement.md).

![Tuning curves at typical](doc/vco_tuning.png)

The tuning curves come from a hand run of `python3 benches/vco.py --corner typical --bank extracted --folder build/hand/vco_plot --plot doc/vco_tuning.png` on the extracted bank and the schematic of every other cell, on the cells of this revision. The phase noise by source, an estimate, is in doc/noise.md, and the control logic, its registers and its bench are described in doc/control.md. The behavioural loop of the monitor bench is described in doc/behavioural_loop.md and the loop model in doc/model.md. Hand runs at the crossings of the specification's ranges are in doc/corners.md. doc/datasheet.md gives every row at every corner with its margin, its run and its source.

## Building and testing

| Command | What it does |
|---|---|
| `make` | builds the gm/ID and delay tables from the kit's models and runs the closed loop on transistors at typical, writing the lock transient plot to build/plots/ |
| `make test` | runs the pytest suites, draws and extracts the bank, then runs `signoff run` whole on every configuration in signoff/ (signoff/bank.toml, signoff/crossings.toml and signoff/mazik.toml), then prints signoff/pending |

Each bench also runs by hand at one corner, for example `make vco CORNER=slow`, and likewise `model`, `loop`, `pump`, `divider`, `monitor`, `logic`, `reset`, `noise` and `standby`. `make loop-behavioural` runs the loop with every block behavioural and `make blocks` the block benches used for sizing. Outside CI, `make crossings`, `make drift`, `make cold-start-sweep` and `make temperature-ramp` run the sweeps whose results are recorded in doc/corners.md, `make divider-free-running` runs the feedback chain with the tank still (doc/notes/divider-free-running-chain.md), `make reference-edges` runs the static phase error at the PFD's pins at the three corners (doc/datasheet.md), and `make oscillator-tables` remakes the oscillator tables in tests/cases that the logic bench reads, from the extracted bank. `make layout` draws the bank into build/layout/bank.gds, `make extract` extracts it for hand runs and sign-off, and `make layout-plot` draws doc/bank_layout.png. `make flow` runs the control logic through the OpenROAD flow in build/flow, `make datasheet-runs` makes the recorded runs and `make datasheet` fills doc/datasheet.md from them. `make divider-second-draw` runs the divider bench on a second draw of 20 seeds at the three corners (doc/corners.md). `make oscillator-tables` must run again after any change to an input of the tables, which each table records and the logic bench checks. `.ci/run` installs the Python packages into build/venv and calls `make test`.

The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice 45 (with XSPICE, d_cosim and its vlnggen script), Verilator, Icarus Verilog, OpenVAF, Magic, netgen, KLayout, OpenROAD with OpenSTA, Yosys with read_slang, OpenROAD-flow-scripts under `$FLOW_HOME` and the SKY130 kit under `$PDK_ROOT`. The last line that `signoff run` prints decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which holds each row not yet met and each part not yet built, with its reason.

## Repository

| Folder | Holds |
|---|---|
| cells/ | one leaf subcircuit a file, with the reason for each size beside the device |
| layout/ | the bank's gdstk drawing, the merge of its extracted fingers, its extraction set-up and its plot |
| netlist/ | the oscillator, the whole PLL and the clock spine load, which only connect leaves |
| rtl/ | the control logic in SystemVerilog |
| flow/ | the OpenROAD flow's configuration, constraints and script for the control logic |
| models/ | the coil's pi model, the behavioural blocks, and the behavioural loop of the monitor bench (Verilog-A oscillator, XSPICE parts, d_cosim top) |
| benches/ | the sign-off benches (vco, model, pump, divider, loop, monitor, logic, reset), the block benches used for sizing and the crossings script |
| mazik/ | Python: run helpers, tables, measurements, the loop model and noise budget, and the bench code |
| tests/ | pytest suites, the oscillator tables in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits copies and the pending list |
| doc/ | datasheet and its generator, design review table, flow, control logic, model, noise and behavioural loop descriptions, corner crossings, design notes and plots |
