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

The figures below come from the schematic (no layout is drawn yet), each from the run named beside it. The model, the pump and divider mismatch benches, the control logic and the layout are not built yet, so their rows stand in signoff/pending.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| Lowest band frequency | ≤ 2.34 GHz | 2.213 | 2.093 | 2.301 | vco bench, hand runs of `benches/vco.py`, schematic |
| Highest band frequency | ≥ 2.46 GHz | 2.597 | 2.493 | 2.675 | vco bench, hand runs, schematic |
| Least adjacent band overlap | ≥ 30% of a step | 248 | 170 | 324 | vco bench, hand runs, schematic |
| Oscillator gain at park | plan: -65 MHz/V | -98.9 | -100.5 | -100.9 | vco bench, hand runs, schematic |
| Lock error over the last 10 reference cycles | ≤ 50 ps | 35.2 | 22.5 | not measured | loop bench, `signoff sim` at each corner, schematic |
| Supply power, outputs on the spine | ≤ 36 mW at typical | 22.6 | 21.1 | not measured | loop bench, `signoff sim`, schematic |

The oscillator's gain at park is about 1.5 times the plan's -65 MHz/V (see doc/notes/vco-park-reach.md), so with the plan's 100 µA pump and filter the loop is wider than 2 MHz. The filter or the pump current is re-centred once the model measures the bandwidth at the lock point. The loop bench at fast does not run yet, because the whole loop's operating point fails to converge there (see signoff/pending).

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
