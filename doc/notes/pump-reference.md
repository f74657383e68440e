# Pump: reference that started slowly, rang, or did not start

The first pump drove its five source units, the sink's feed and the amplifier tails straight from the amplifier that forces ib_cp across Rcp, and its reference took 2.9 µs to settle after the bias enable at typical. The next version, with that amplifier driving only two small devices, had three faults. At fast it came up with source_gate at 0 V and 0.8 mA drawn from the supply. With the bias off it drew 375 µA at typical. At slow and cold (ss, 1.71 V, -40 °C) reference_top rang by ±60 mV with a period near 1 µs, and once that was compensated the reference did not start within 3 µs.

The first amplifier's output carried about 10 pF of gate and slewed at 0.15 V/µs. In the next version the sink's cascode bias came from the source mirror, whose cascode bias came from the sink mirror, so the loop had a state with both cascodes off, and with ib_cp at 0 nothing drove source_gate. The reference loop had no compensation and crossed over near 200 MHz with 4 to 30 degrees of margin. Its amplifier took its tail from the sink mirror that it sets, and the detector that was to start it released at a drive voltage where the cold PMOS devices were still off, so the tail stayed near zero.

The sink's cascode bias is now fed from the amplifier's output, and the amplifier has 1 pF of compensation, which gives 67 to 77 degrees of margin at the three corners and both crossings (loop-gain `.ac`, a hand run). Its tail comes from a long-channel source that runs only while ib_cp is up. A detector on ib_cp clamps the mirror gates while the bias is off, and a start pair pulls the amplifier's output down until the sink's diode conducts. The reference now settles within 0.3 µs of the bias enable, the output within 0.13 µs of the pump's en, and the pump draws 5 nA with both enables low at typical (schematic, `python3 benches/pump_block.py`).
