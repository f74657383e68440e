# Loop: the pump delivered its first charge late after its enable

The first single-transient loop bench enabled the pump 4 ns before the first reference edge, as the earlier bench did. The pump's output cascode gates then took about 90 ns to reach their bias (the sink cascode gate reached 1.0 V and the source cascode gate 0.55 V about 85 ns after the enable, typical, schematic), so the loop received almost no charge for the first few reference cycles and full charge only after nine. The model has no such ramp, and its comparison with the transistors would have measured the pump's start rather than the loop.

The cause is in the pump's enable path, which charges each output cascode gate and its 0.2 pF decoupling MIM from a diode at a quarter of the cascode's current density. That is the product's behaviour at park release, and it is not changed here.

The loop bench now starts with the pump enabled at the operating point and both PFD flip-flops cleared. The reference rises with each of the first three feedback edges, placed from the short open-loop run and then from the edges of the run itself, which holds the loop at its preset while nothing is in error. The 0.2 ns step comes on the fourth feedback edge, about 32 ns into the run at typical.
