# Mazik

Mazik is a 2.4 GHz integer-N charge-pump PLL on SKY130 for the DDR PHY of a memory controller. It locks an LC oscillator to a 100 MHz reference with N = 24 and a 2 MHz loop bandwidth, and a CML divide-by-two turns the oscillator into four 1.2 GHz phases (I, IB, Q, QB) for the DQ and DQS timing paths. Synthesised logic will bring the loop up, search the oscillator band and watch the output frequency. Everything runs from one 1.8 V ±5% supply, from -40 to 125 °C.

The oscillator is what sets the design apart. A PMOS-only cross-coupled pair sits over a wide-swing PMOS cascode tail, and the tank is referred to ground through the coil's centre tap, so supply ripple reaches the tank only through the tail's output impedance. Tuning uses inversion-mode pfet_01v8 varactors (gates on the tank, well, source and drain on vctrl) and a 4-bit bank of cap_mim_m3_1 units.

```
ref_in --> [pfd: buffer] --up/dn--> [cp] --> [lf] --vctrl--> [vco_core + bank + coil] --> [cml_div2] --I,Q--> 2 x [cml2cmos] --> spine
fb ------> [pfd: buffer]             ^ park   ^ band[3:0]                                    | I (Q carries a matched dummy)
 ^                                                                                            v
 +---- [tspc_div3] <-- div8 <-- [tspc_div2] <-- [tspc_div2] <-- [cml2cmos, feedback] <--------+
[bias] feeds the oscillator tail, the pump, the CML tails and the buffers, and sets the park voltage.
```

## Results

The figures below come from the schematic (no layout is drawn yet), from one `signoff run signoff/mazik.toml` in a clean clone through `.ci/run`. The model, the pump and divider mismatch benches, the control logic and the layout are not built yet, so their rows stand in signoff/pending.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Lowest band frequency (GHz) | ≤ 2.34 | 2.213 | 2.093 | 2.301 | vco |
| Highest band frequency (GHz) | ≥ 2.46 | 2.597 | 2.493 | 2.675 | vco |
| Least adjacent band overlap (% of a step) | ≥ 30 | 248 | 170 | 324 | vco |
| Oscillator gain at park (MHz/V) | plan: -65 | -98.9 | -100.5 | -100.9 | vco |
| Lock error over the last 10 reference cycles (ps) | ≤ 50 | 24.6 | 22.8 | 39.5 | loop |
| Supply power, outputs on the spine (mW) | ≤ 36 at typical | 22.6 | 21.1 | 25.2 | loop |
| Loop bench time on one core (s) | plan: 600 | 553 | 522 | 578 | loop |

The oscillator's gain at park is about 1.5 times the plan's -65 MHz/V (see doc/notes/vco-park-reach.md), so with the plan's 100 µA pump and filter the loop is wider than 2 MHz. The filter or the pump current is re-centred once the model measures the bandwidth at the lock point.

![Lock transient at typical](doc/lock_typical.png)

The lock transient above is the loop bench's run at typical in the same sign-off run (schematic). The loop starts 50 mV off its lock point with a 1 ns phase error, and the 0.2 ns reference step at 0.65 µs gives the step response that the model will be compared with. The band of vctrl is already there before the pump is enabled at 50 ns, so it comes from the oscillator's coupling through the varactor wells rather than from the pump. Its frequency was not measured.

![Tuning curves at typical](doc/vco_tuning.png)

The tuning curves come from a hand run of `benches/vco.py` at typical (schematic) made before the oscillator's tail became a wide-swing cascode. The sign-off run after that change moved the band edges by less than 0.1%.

## Building and testing

| Command | What it does |
|---|---|
| `make` | builds the gm/ID and delay tables from the kit's models and runs the closed loop on transistors at typical, writing the lock transient plot to build/plots/ |
| `make test` | runs the pytest suites, then `signoff run` whole on every configuration in signoff/, then prints signoff/pending |

Other targets are `make vco`, `make loop CORNER=slow`, `make loop-behavioural` (every block behavioural) and `make blocks` (the block benches used for sizing). `.ci/run` installs the Python packages into build/venv and calls `make test`.

The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice 45 and the SKY130 kit under `$PDK_ROOT`. The last line that `signoff run` prints decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which holds each row not yet met and each part not yet built, with its reason.

## Repository

| Folder | Holds |
|---|---|
| cells/ | one leaf subcircuit a file, with the reason for each size beside the device |
| netlist/ | the oscillator, the whole PLL and the clock spine load, which only connect leaves |
| models/ | the coil's pi model and the behavioural blocks |
| benches/ | the sign-off benches (vco, loop) and the block benches used for sizing |
| mazik/ | Python: run helpers, tables, measurements, the oscillator and loop benches |
| tests/ | pytest suites, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| doc/ | design review table, control logic rules, design notes and plots |
