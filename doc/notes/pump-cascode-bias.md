# Pump: UP/DN mismatch from the cascode bias

The first low-voltage cascodes gave 3.3% of UP/DN mismatch at vctrl = 1.0 V and 5.2% at 1.5 V at typical, with vctrl held by the bench, where the plan's budget for random mismatch alone is 2.5%. The replica amplifier could not absorb the difference and its output stage saturated.

The sink's cascode bias was 0.2 V too low, so the sink's reference unit ran at 0.09 V, in triode, while the output units, behind a cascode with a different drain voltage, ran at 0.11 V. The short cascodes (L 0.15 µm) then passed their drain voltage on to the units, so the mismatch grew with vctrl.

Each cascode bias now comes from a diode at a quarter of its cascode's current density, which leaves 0.2 to 0.31 V across the units at every corner, and the cascodes are longer (L 0.35 µm for PMOS, 0.5 µm for NMOS). The systematic mismatch is now 0.04 to 0.14% at park, -0.29 to -0.07% at 0.45 V, and 1.0 to 2.0% at VDD - 0.3 V, where the source's cascode runs out of headroom (schematic, `python3 benches/pump_block.py`).
