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

Every figure below comes from the schematic, since no layout is drawn yet, and the jitter, supply jitter, lock time, bandwidth and phase margin rows come from the loop model fed by block simulations at the same corner. The loop bench's figures come from `signoff sim signoff/mazik.toml loop --corner typical,slow,fast` on this design, and every other figure from one whole `signoff run signoff/mazik.toml` run just before, on the same 8-core machine. Between the two, the loop bench's filter fit was narrowed to 5 MHz, because at slow it missed the admittance by more than its own bound and the bench stopped. Mismatch rows give the range of three sigma about the mean over 20 fixed seeds.

| Row | Limit | Typical | Slow | Fast | Bench, source |
|---|---|---|---|---|---|
| Lowest band frequency (GHz) | ≤ 2.34 | 2.223 | 2.102 | 2.315 | vco, schematic |
| Highest band frequency (GHz) | ≥ 2.46 | 2.605 | 2.500 | 2.683 | vco, schematic |
| Least adjacent band overlap (% of a step) | ≥ 30 | 267 | 198 | 313 | vco, schematic |
| Integrated jitter, 10 kHz to 50 MHz (ps rms, estimate) | ≤ 1.5 (stretch 1.2) | 0.28 | 1.49 | 1.41 | model, from the ISF and .noise |
| Reference spur (dBc) | ≤ -42 (stretch -45) | -102.3 | -99.1 | -97.7 | pump, schematic with the fitted oscillator gain |
| Supply jitter, 10 mV at 10 MHz (ps pk-pk) | ≤ 4 | 0.58 | 0.73 | 1.16 | model, from a pushing transient |
| Static phase error (ps) | ±25 | -10.7 to 15.5 | -21.4 to 17.0 | -7.5 to 14.6 | pump, schematic, 20 seeds |
| I/Q phase error (°) | ±3 | -2.54 to 2.55 | -2.84 to 2.76 | -2.31 to 2.41 | divider, schematic, 20 seeds |
| Duty cycle (%) | 47 to 53 | 50.4 to 51.2 | 50.8 to 51.9 | 48.7 to 49.7 | divider, schematic, 20 seeds |
| Cold-start lock (µs) | ≤ 25 | 15.2 | 15.5 | 15.0 | model |
| Closed-loop bandwidth (MHz) | 1.4 to 2.8 | 2.06 | 1.79 | 2.31 | model |
| Phase margin (°) | ≥ 45 | 55.6 | 55.2 | 55.6 | model |
| Lock error over the last 10 reference cycles (ps) | ≤ 50 | 12.6 | 40.0 | 14.0 | loop, schematic |
| Model against transistors after a 0.2 ns step (% of the step) | ≤ 20 | 2.8 | 12.9 | 7.8 | loop, model and schematic |
| Supply power, outputs on the spine (mW) | ≤ 36 at typical | 32.8 | 30.0 | 37.3 | loop, schematic |
| Monitor flags a band that cannot reach 2.4 GHz | ≥ 1 | 1 | 1 | 1 | monitor, behavioural loop with the logic in d_cosim |
| Monitor flags a stopped reference | ≥ 1 | 1 | 1 | 1 | monitor, behavioural loop |
| Monitor flags on a locked loop | 0 | 0 | 0 | 0 | monitor, behavioural loop |
| Failed checks of the logic bench | 0 | 0 of 261 | | | logic, Verilator |
| Unknown outputs after reset | 0 | 0 | | | reset, Icarus |

The loop bench stops on the first ten edge errors that span less than 10 ps. At slow that falls on the overshoot of the step response, so its lock error of 40 ps is the overshoot's peak, not a static offset. The static phase error is the pump bench's row. Power is judged at typical, and at fast it is 37.3 mW, over the 36 mW that the specification states for typical.

The flow rows (setup and hold slack at the library's slow and fast corners, routing violations) are not measured, because the OpenROAD flow of the control logic is not built yet. They stand in signoff/pending with the other parts still to come. The jitter row is met at slow with 0.01 ps to spare, and the stretch row of 1.2 ps is missed at slow and fast. At slow and fast the oscillator's close-in noise is larger, because flicker noise of the bias cell reaches the tail with a steeper slope there (doc/noise.md).

Other figures of the same runs:

| Figure | Typical | Slow | Fast | Bench |
|---|---|---|---|---|
| Oscillator gain at park (MHz/V) | -108.0 | -108.0 | -109.2 | vco |
| Largest gate-oxide voltage over a cycle (V), rating 1.95 | 1.88 | 1.77 | 1.94 | vco |
| vctrl ripple at twice the oscillator frequency (mV peak) | 0.78 | 0.31 | 1.34 | vco |
| PFD and pump charge slope (µA) | 104.0 | 82.0 | 131.1 | model |
| PFD on-time in lock (ps) | 215 | 266 | 163 | model |
| Whole PLL disabled, supply current (µA) | 5.8 | 11.0 | 35.6 | model |
| Divider free-running rate with the tank still (MHz) | 4274 | 0 | 5155 | divider, no mismatch |

The whole sign-off run took 17 minutes for the benches and 9 minutes for the three planted faults, all of which were caught. CPU time of each bench run on that machine, with every core busy:

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| vco (wall) | 128 s | 119 s | 160 s |
| model | 347 s | 325 s | 359 s |
| loop | 489 s | 502 s | 513 s |
| monitor | 229 s | 213 s | 230 s |
| pump, nominal run with the charge sweep | 126 s | 136 s | 143 s |
| pump, largest of 20 samples | 28 s | 21 s | 29 s |
| divider, largest of 20 samples | 19 s | 16 s | 23 s |
| logic (Verilator build and run), reset | 30 s, 0.1 s | | |

![Lock transient at typical](doc/lock_typical.png)

The lock transient above is the loop bench's run at typical on the schematic. The pump is on from the start, the reference rises with the first feedback edges, and then steps 0.2 ns with vctrl 10 mV off its lock point, both toward the window's centre. The run ends once ten edge errors span less than 10 ps, and the model is compared with the same transient (doc/notes/loop-bench-time.md, doc/notes/loop-model-agreement.md).

![Tuning curves at typical](doc/vco_tuning.png)

The tuning curves come from a hand run of `benches/vco.py --corner typical --plot` on the final cells (schematic). The phase noise by source, an estimate, is in doc/noise.md, and the control logic, its registers and its bench are described in doc/control.md. The behavioural loop of the monitor bench is described in doc/behavioural_loop.md and the loop model in doc/model.md. Hand runs at the crossings of the specification's ranges are in doc/corners.md.

## Building and testing

| Command | What it does |
|---|---|
| `make` | builds the gm/ID and delay tables from the kit's models and runs the closed loop on transistors at typical, writing the lock transient plot to build/plots/ |
| `make test` | runs the pytest suites, then `signoff run` whole on every configuration in signoff/, then prints signoff/pending |

Each bench also runs by hand at one corner, for example `make vco CORNER=slow`, and likewise `model`, `loop`, `pump`, `divider`, `monitor`, `logic`, `reset`, `noise` and `standby`. `make loop-behavioural` runs the loop with every block behavioural and `make blocks` the block benches used for sizing. Outside CI, `make crossings`, `make cold-start-sweep` and `make temperature-ramp` run the sweeps whose results are recorded in doc/corners.md, and `make oscillator-tables` remakes the oscillator tables in tests/cases that the logic bench reads. `.ci/run` installs the Python packages into build/venv and calls `make test`.

The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice 45 (with XSPICE, d_cosim and its vlnggen script), Verilator, Icarus Verilog, OpenVAF and the SKY130 kit under `$PDK_ROOT`. The last line that `signoff run` prints decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which holds each row not yet met and each part not yet built, with its reason.

## Repository

| Folder | Holds |
|---|---|
| cells/ | one leaf subcircuit a file, with the reason for each size beside the device |
| netlist/ | the oscillator, the whole PLL and the clock spine load, which only connect leaves |
| rtl/ | the control logic in SystemVerilog |
| models/ | the coil's pi model, the behavioural blocks, and the behavioural loop of the monitor bench (Verilog-A oscillator, XSPICE parts, d_cosim top) |
| benches/ | the sign-off benches (vco, model, pump, divider, loop, monitor, logic, reset), the block benches used for sizing and the crossings script |
| mazik/ | Python: run helpers, tables, measurements, the loop model and noise budget, and the bench code |
| tests/ | pytest suites, the oscillator tables in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits copies and the pending list |
| doc/ | design review table, control logic, model, noise and behavioural loop descriptions, corner crossings, design notes and plots |
