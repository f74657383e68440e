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
| Highest band frequency (GHz) | ≥ 2.46 | 2.609 | 2.514 | 2.677 | vco, extracted bank |
| Least adjacent band overlap (% of a step) | ≥ 30 | 258 | 191 | 301 | vco, extracted bank |
| Start-up gain at park in the selected band | ≥ 2.5 | 3.77 | 2.53 | 4.79 | vco, extracted bank |
| Integrated jitter, 10 kHz to 50 MHz (ps rms, estimate) | ≤ 1.5 (stretch 1.2) | 0.49 | **1.79, missed** | **1.73, missed** | model, from the ISF and .noise, extracted bank |
| Reference spur (dBc) | ≤ -42 (stretch -45) | -108.2 | -113.2 | -97.4 | pump, extracted bank with the fitted oscillator gain |
| Supply jitter, 10 mV at 10 MHz (ps pk-pk) | ≤ 4 | 0.42 | 1.07 | 1.36 | model, from a pushing transient, extracted bank |
| Static phase error (ps) | ±25 | -10.9 to 16.9 | -20.7 to 17.8 | -7.8 to 14.7 | pump, extracted bank, 20 seeds |
| I/Q phase error (°) | ±3 | -2.09 to 2.23 | -2.21 to 2.31 | -1.71 to 2.17 | divider, schematic, 20 seeds |
| Duty cycle (%) | 47 to 53 | 49.1 to 49.8 | 49.1 to 50.8 | 48.5 to 49.3 | divider, schematic, 20 seeds |
| Cold-start lock (µs) | ≤ 25 | 15.2 | 15.4 | 15.0 | model, extracted bank |
| Closed-loop bandwidth (MHz) | 1.4 to 2.8 | 2.12 | 1.96 | 2.31 | model, extracted bank |
| Phase margin (°) | ≥ 45 | 55.0 | 53.9 | 54.7 | model, extracted bank |
| Lock error over the ten judged reference cycles (ps) | ≤ 50 | 3.4 | 2.1 | 5.2 | loop, extracted bank |
| Model against transistors after a 0.2 ns step (% of the step) | ≤ 20 | 6.4 | 8.5 | 4.6 | loop, model and extracted bank |
| Supply power, outputs on the spine (mW) | ≤ 36 at typical | 35.4 | 32.6 | 40.1 | loop, extracted bank |
| Monitor flags a band that cannot reach 2.4 GHz | ≥ 1 | 1 | 1 | 1 | monitor, behavioural loop with the logic in d_cosim |
| Monitor flags a stopped reference | ≥ 1 | 1 | 1 | 1 | monitor, behavioural loop |
| Monitor flags on a locked loop | 0 | 0 | 0 | 0 | monitor, behavioural loop |
| Failed checks of the logic bench | 0 | 0 of 261 | | | logic, Verilator, oscillator tables of the extracted bank |
| Unknown outputs after reset | 0 | 0 | | | reset, Icarus |
| Setup slack at the slow and fast library corners, 5% derate (ns) | ≥ 0 | | 0.84 | 1.99 | flow, OpenSTA on the routed netlist |
| Hold slack at the slow and fast library corners, 5% derate (ns) | ≥ 0 | | 0.30 | 0.10 | flow, OpenSTA on the routed netlist |
| Routing violations after detailed routing | 0 | 0 | | | flow, OpenROAD |

The bank alone is signed off by `signoff run signoff/bank.toml`: no DRC error in Magic's full rules or the kit's KLayout deck, LVS matching `cells/bank.sp`, and a least Q at 2.4 GHz over every code at both ends of the vctrl window of 72.8, 49.8 and 81.7 at typical, slow and fast (row at least 30, bank bench on the extracted bank). The cell is 46.25 by 288.2 µm.

`signoff run signoff/crossings.toml` judges the oscillator and model rows again at two crossings of the specification's ranges, slow_cold (ss, 1.71 V, -40 °C, passives high, coil Q 10) and slow_passives_low (ss, 1.71 V, 125 °C, passives low, coil Q 8), on the same netlists. The band rows and the start-up gain hold there, with the highest band at 2.468 GHz at slow_passives_low, 7.7 MHz over its row. Jitter is 7.4 and 10.7 ps and supply jitter 9.6 and 9.3 ps, several times over their rows, because the oscillator leaves its current-limited regime at the crossings (design review rows 26 and 27). Both rows stand in signoff/pending, and doc/datasheet.md gives every crossing figure.

The jitter row is missed at slow and fast on the extracted bank. Flicker noise of the bias cell's beta multiplier reaches the oscillator's tail, and the extracted bank raises the oscillator's slope against its tail current from about 59 to 80 kHz/µA at slow. The trim of the fixed MIM does not mend it, and the first change to the bias cell made it worse (doc/notes/jitter-extracted-bank.md, doc/notes/noise-slow-extracted-jitter.md). The row stands in signoff/pending with its figures. The stretch row of 1.2 ps is missed at slow and fast.

The loop bench judges lock on the ten reference cycles that follow a settled window of ten edge errors spanning less than 10 ps. Those ten must span less than 10 ps as well, a straight line through them must move by less than 3 ps, and the errors must not turn round between the two windows, which refuses the top of an overshoot. A refused window slides on one cycle at a time, a run with no judged window after 90 cycles fails the bench, and the lock error is the worst absolute edge error over the judged cycles (doc/notes/loop-lock-criterion.md). The static phase error is the pump bench's row. Power is judged at typical, where it is 35.4 mW since the divider and its buffers were widened for I/Q margin (doc/notes/divider-iq-margin.md), and at fast it is 40.1 mW.

The control logic goes through the stock OpenROAD flow for sky130hd by `flow/run.py` (doc/flow.md). It repairs at the slow and fast library corners, and OpenSTA then times the routed netlist at each corner with that corner alone loaded. The slack columns above are the slow and fast library corners, not the analog corners.

The fixed MIM between the tank nodes is the trim of the drawn bank (3.6 by 9 µm). It keeps the highest band 54 MHz over 2.46 GHz at slow and 7.7 MHz over it at the hot crossing with the passives low, the least margin of the crossings, and the lowest band 20 MHz under 2.34 GHz at fast (doc/notes/bank-extracted-trim.md, doc/corners.md).

Other figures of the same runs:

| Figure | Typical | Slow | Fast | Bench |
|---|---|---|---|---|
| Oscillator gain at park (MHz/V) | -107.4 | -108.0 | -109.9 | vco, extracted bank |
| Largest gate-oxide voltage over a cycle (V), rating 1.95 | 1.870 | 1.766 | 1.947 | vco, extracted bank |
| vctrl ripple at twice the oscillator frequency (mV peak) | 0.63 | 0.25 | 1.10 | vco, extracted bank |
| Divider free-running rate with the tank still (MHz) | 0 | 0 | 0 | divider, without mismatch, run in the first sample |

The CPU of each bench at each corner, and of the whole CI run, is in doc/signoff.md.

![Bank layout](doc/bank_layout.png)

The bank's layout, drawn by `make layout-plot` from the built GDS, shows the control resistor and well-hold MIM at the top, the two varactors with the fixed MIM between them beside the tank ports, the switched array of 16 slices in a common-centroid order with the tank spines at both edges, and the hold resistors, inverters and hold capacitors below.

![Lock transient at typical](doc/lock_typical.png)

The lock transient above is the loop bench's recorded run at typical on the extracted bank (`loop_typical` in doc/datasheet.md). The pump is on from the start, the reference rises with the first feedback edges, and then steps 0.2 ns with vctrl 10 mV off its lock point, both toward the window's centre. The shaded cycles are those that judge lock, and the model is compared with the same transient (doc/notes/loop-lock-criterion.md, doc/notes/loop-model-agreement.md).

![Tuning curves at typical](doc/vco_tuning.png)

The tuning curves come from a hand run of `python3 benches/vco.py --corner typical --bank extracted --folder build/hand/vco_plot --plot doc/vco_tuning.png` on the extracted bank and the schematic of every other cell, before the divider's clock couplings were widened, which lowers the bands by about 1 MHz. The phase noise by source, an estimate, is in doc/noise.md, and the control logic, its registers and its bench are described in doc/control.md. The behavioural loop of the monitor bench is described in doc/behavioural_loop.md and the loop model in doc/model.md. Hand runs at the crossings of the specification's ranges are in doc/corners.md. doc/datasheet.md gives every row at every corner with its margin, its run and its source.

## Building and testing

| Command | What it does |
|---|---|
| `make` | builds the gm/ID and delay tables from the kit's models and runs the closed loop on transistors at typical, writing the lock transient plot to build/plots/ |
| `make test` | runs the pytest suites, draws and extracts the bank, then runs `signoff run` whole on every configuration in signoff/ (signoff/bank.toml, signoff/crossings.toml and signoff/mazik.toml), then prints signoff/pending |

Each bench also runs by hand at one corner, for example `make vco CORNER=slow`, and likewise `model`, `loop`, `pump`, `divider`, `monitor`, `logic`, `reset`, `noise` and `standby`. `make loop-behavioural` runs the loop with every block behavioural and `make blocks` the block benches used for sizing. Outside CI, `make crossings`, `make cold-start-sweep` and `make temperature-ramp` run the sweeps whose results are recorded in doc/corners.md, and `make oscillator-tables` remakes the oscillator tables in tests/cases that the logic bench reads, from the extracted bank. `make layout` draws the bank into build/layout/bank.gds, `make extract` extracts it for hand runs and sign-off, and `make layout-plot` draws doc/bank_layout.png. `make flow` runs the control logic through the OpenROAD flow in build/flow, `make datasheet-runs` makes the recorded runs and `make datasheet` fills doc/datasheet.md from them. `make divider-second-draw` runs the divider bench on a second draw of 20 seeds at the three corners (doc/corners.md). `make oscillator-tables` must run again after any change to an input of the tables, which each table records and the logic bench checks. `.ci/run` installs the Python packages into build/venv and calls `make test`.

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
